// The stimulus of the cam_word_high_write deck, applied to the word model.
`timescale 1ns / 1ps
module cam_word_high_write_tb;
    // Times in ns, given by the test
    parameter real PRELOAD_RISE = 0.0;
    parameter real PRELOAD_FALL = 0.0;
    parameter real FIRST_RISE = 0.0;
    parameter real HIGH = 0.0;
    parameter real LOW = 0.0;
    parameter real DATA_TURN = 0.0;
    parameter real WRITE_RISE = 0.0;
    parameter real WRITE_WIDTH = 0.0;
    parameter real KEY_TURN = 0.0;
    parameter real SAMPLE_LEAD = 0.0;

    localparam [7:0] STORED = 8'hB2;
    localparam [7:0] WRITTEN = 8'h4D;
    localparam real FIRST_FALL = FIRST_RISE + HIGH;
    localparam real SECOND_RISE = FIRST_FALL + LOW;

    reg CLK = 1'b0;
    reg WL = 1'b0;
    reg [7:0] BL = STORED;
    reg [7:0] BLB = ~STORED;
    reg [7:0] SL = STORED;
    reg [7:0] SLB = ~STORED;
    wire MATCH;
    wire MISS;

    cam_word word (
        .CLK(CLK), .WL(WL),
        .BL0(BL[0]), .BL1(BL[1]), .BL2(BL[2]), .BL3(BL[3]),
        .BL4(BL[4]), .BL5(BL[5]), .BL6(BL[6]), .BL7(BL[7]),
        .BLB0(BLB[0]), .BLB1(BLB[1]), .BLB2(BLB[2]), .BLB3(BLB[3]),
        .BLB4(BLB[4]), .BLB5(BLB[5]), .BLB6(BLB[6]), .BLB7(BLB[7]),
        .SL0(SL[0]), .SL1(SL[1]), .SL2(SL[2]), .SL3(SL[3]),
        .SL4(SL[4]), .SL5(SL[5]), .SL6(SL[6]), .SL7(SL[7]),
        .SLB0(SLB[0]), .SLB1(SLB[1]), .SLB2(SLB[2]), .SLB3(SLB[3]),
        .SLB4(SLB[4]), .SLB5(SLB[5]), .SLB6(SLB[6]), .SLB7(SLB[7]),
        .MATCH(MATCH), .MISS(MISS)
    );

    task automatic show(input string evaluation);
        $display("%s MATCH=%b MISS=%b", evaluation, MATCH, MISS);
    endtask

    // SEQUENCE
    initial begin
        if (HIGH <= SAMPLE_LEAD || LOW <= KEY_TURN || PRELOAD_RISE <= 0.0 || FIRST_RISE <= PRELOAD_FALL)
            $fatal(1, "the times in ns must come from the test");
        fork
            #(PRELOAD_RISE) WL = 1'b1;
            #(PRELOAD_FALL) WL = 1'b0;
            #(FIRST_RISE) CLK = 1'b1;
            #(FIRST_RISE + DATA_TURN) begin
                BL = WRITTEN;
                BLB = ~WRITTEN;
            end
            #(FIRST_RISE + WRITE_RISE) WL = 1'b1;
            #(FIRST_RISE + WRITE_RISE + WRITE_WIDTH) WL = 1'b0;
            #(FIRST_FALL - SAMPLE_LEAD) show("first");
            #(FIRST_FALL) CLK = 1'b0;
            #(FIRST_FALL + KEY_TURN) begin
                SL = WRITTEN;
                SLB = ~WRITTEN;
            end
            #(SECOND_RISE) CLK = 1'b1;
            #(SECOND_RISE + HIGH - SAMPLE_LEAD) show("second");
        join
        $finish;
    end
endmodule
