// Self-checking bench of the cam_word model.
module cam_word_tb;
    localparam [7:0] STORED = 8'b0101_0101;

    reg CLK = 1'b0;
    reg WL = 1'b0;
    reg [7:0] BL = 8'b0;
    reg [7:0] BLB = 8'b0;
    reg [7:0] SL = 8'b0;
    reg [7:0] SLB = 8'b0;
    wire MATCH;
    wire MISS;
    integer failures = 0;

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

    // STEPS
    task automatic expect_outputs(input match, input miss, input string when);
        if (MATCH !== match || MISS !== miss) begin
            $display("FAIL %s: MATCH = %b, MISS = %b, expected %b and %b", when, MATCH, MISS, match, miss);
            failures = failures + 1;
        end
    endtask

    task automatic write(input [7:0] value);
        BL = value;
        BLB = ~value;
        #1 WL = 1'b1;
        #1 WL = 1'b0;
        #1;
    endtask

    // The key moves while CLK is low, and the result must hold through a new key until CLK falls
    task automatic search(input [7:0] key, input match, input string name);
        SL = key;
        SLB = ~key;
        #1 CLK = 1'b1;
        #1 expect_outputs(match, !match, {name, ", evaluation"});
        SL = ~key;
        SLB = key;
        #1 expect_outputs(match, !match, {name, ", key moved during evaluation"});
        CLK = 1'b0;
        #1 expect_outputs(1'b0, 1'b0, {name, ", precharge"});
        SL = 8'b0;
        SLB = 8'b0;
        #1;
    endtask

    // SEQUENCE
    initial begin
        #1 expect_outputs(1'b0, 1'b0, "power-up precharge");
        write(STORED);
        expect_outputs(1'b0, 1'b0, "precharge after the write");
        search(STORED, 1'b1, "matching key");
        search(STORED ^ 8'b0000_1000, 1'b0, "key differing in bit 3, a stored 0");
        search(STORED ^ 8'b0000_0001, 1'b0, "key differing in bit 0, a stored 1");

        if (failures != 0)
            $fatal(1, "%0d expectations failed", failures);
        $display("cam_word model: write, match and mismatch as expected");
        $finish;
    end
endmodule
