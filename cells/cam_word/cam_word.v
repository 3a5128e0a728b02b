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
                if (WL && !CLK)
                    stored[position] = (bit_line[position] != bit_line_b[position]) ? bit_line[position] : 1'bx;
        end
    endgenerate

    // COMPARE
    wire [7:0] differs = (search & ~stored) | (search_b & stored);

    always @(posedge CLK)
        missed <= |differs;

    // Gated by CLK itself, so both outputs read 0 through the precharge even before the first edge
    assign MISS = CLK & missed;
    assign MATCH = CLK & ~missed;

    // DELAYS
    // Kept here for signoff, which reads this model, and checked by char/verilog.py against the Liberty files
    specify
        (CLK => MATCH) = (1.440, 0.419);
        (CLK => MISS) = (0.971, 0.421);
    endspecify
endmodule
