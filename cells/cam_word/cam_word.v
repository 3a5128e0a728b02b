// One CAM word of eight cam_bit cells sensed by one dcsl_sense_ph gate.
module cam_word (
    input  CLK,
    input  WL,
    input  BL0,
    input  BL1,
    input  BL2,
    input  BL3,
    input  BL4,
    input  BL5,
    input  BL6,
    input  BL7,
    input  BLB0,
    input  BLB1,
    input  BLB2,
    input  BLB3,
    input  BLB4,
    input  BLB5,
    input  BLB6,
    input  BLB7,
    input  SL0,
    input  SL1,
    input  SL2,
    input  SL3,
    input  SL4,
    input  SL5,
    input  SL6,
    input  SL7,
    input  SLB0,
    input  SLB1,
    input  SLB2,
    input  SLB3,
    input  SLB4,
    input  SLB5,
    input  SLB6,
    input  SLB7,
    output MATCH,
    output MISS
);
    wire [7:0] bit_line = {BL7, BL6, BL5, BL4, BL3, BL2, BL1, BL0};
    wire [7:0] bit_line_b = {BLB7, BLB6, BLB5, BLB4, BLB3, BLB2, BLB1, BLB0};
    wire [7:0] search = {SL7, SL6, SL5, SL4, SL3, SL2, SL1, SL0};
    wire [7:0] search_b = {SLB7, SLB6, SLB5, SLB4, SLB3, SLB2, SLB1, SLB0};

    reg [7:0] stored;
    reg missed;

    // WRITE
    genvar position;
    generate
        for (position = 0; position < 8; position = position + 1) begin : write
            always @*
                if (WL)
                    stored[position] = (bit_line[position] != bit_line_b[position]) ? bit_line[position] : 1'bx;
        end
    endgenerate

    // COMPARE
    wire [7:0] differs = (search & ~stored) | (search_b & stored);

    // Latched at the CLK rise, so a write while CLK is high shows from the next evaluation on
    always @(posedge CLK)
        missed <= |differs;

    // Gated by CLK itself, so both outputs read 0 through the precharge even before the first edge
    assign MISS = CLK & missed;
    assign MATCH = CLK & ~missed;

    // DELAYS
    // Kept here for signoff, which reads this model, and checked by char/verilog.py against the Liberty files.
    // Each timing check takes the Liberty value at the quickest edges that every corner's table holds.
    specify
        (CLK => MATCH) = (1.443, 0.418);
        (CLK => MISS) = (1.000, 0.421);
        $setup(negedge WL, posedge CLK, 0.386);
        $hold(posedge CLK, posedge WL, 1.687);
        $setuphold(negedge WL, posedge BL0, 0.084, -0.081);
        $setuphold(negedge WL, negedge BL0, 0.077, -0.073);
        $setuphold(negedge WL, posedge BLB0, 0.077, -0.073);
        $setuphold(negedge WL, negedge BLB0, 0.084, -0.081);
        $setuphold(negedge WL, posedge BL1, 0.084, -0.081);
        $setuphold(negedge WL, negedge BL1, 0.077, -0.073);
        $setuphold(negedge WL, posedge BLB1, 0.077, -0.073);
        $setuphold(negedge WL, negedge BLB1, 0.084, -0.081);
        $setuphold(negedge WL, posedge BL2, 0.084, -0.081);
        $setuphold(negedge WL, negedge BL2, 0.077, -0.073);
        $setuphold(negedge WL, posedge BLB2, 0.077, -0.073);
        $setuphold(negedge WL, negedge BLB2, 0.084, -0.081);
        $setuphold(negedge WL, posedge BL3, 0.084, -0.081);
        $setuphold(negedge WL, negedge BL3, 0.077, -0.073);
        $setuphold(negedge WL, posedge BLB3, 0.077, -0.073);
        $setuphold(negedge WL, negedge BLB3, 0.084, -0.081);
        $setuphold(negedge WL, posedge BL4, 0.084, -0.081);
        $setuphold(negedge WL, negedge BL4, 0.077, -0.073);
        $setuphold(negedge WL, posedge BLB4, 0.077, -0.073);
        $setuphold(negedge WL, negedge BLB4, 0.084, -0.081);
        $setuphold(negedge WL, posedge BL5, 0.084, -0.081);
        $setuphold(negedge WL, negedge BL5, 0.077, -0.073);
        $setuphold(negedge WL, posedge BLB5, 0.077, -0.073);
        $setuphold(negedge WL, negedge BLB5, 0.084, -0.081);
        $setuphold(negedge WL, posedge BL6, 0.084, -0.081);
        $setuphold(negedge WL, negedge BL6, 0.077, -0.073);
        $setuphold(negedge WL, posedge BLB6, 0.077, -0.073);
        $setuphold(negedge WL, negedge BLB6, 0.084, -0.081);
        $setuphold(negedge WL, posedge BL7, 0.084, -0.081);
        $setuphold(negedge WL, negedge BL7, 0.077, -0.073);
        $setuphold(negedge WL, posedge BLB7, 0.077, -0.073);
        $setuphold(negedge WL, negedge BLB7, 0.084, -0.081);
        $setuphold(posedge CLK, posedge SL0, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SL0, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SLB0, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SLB0, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SL1, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SL1, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SLB1, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SLB1, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SL2, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SL2, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SLB2, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SLB2, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SL3, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SL3, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SLB3, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SLB3, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SL4, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SL4, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SLB4, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SLB4, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SL5, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SL5, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SLB5, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SLB5, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SL6, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SL6, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SLB6, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SLB6, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SL7, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SL7, -0.184, 0.962);
        $setuphold(posedge CLK, posedge SLB7, -0.184, 0.856);
        $setuphold(posedge CLK, negedge SLB7, -0.184, 0.962);
    endspecify
endmodule
