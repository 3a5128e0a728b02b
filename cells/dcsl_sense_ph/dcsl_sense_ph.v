// Precharge-high DCSL sense gate of one CAM word.
module dcsl_sense_ph (
    input  CLK,
    inout  ML,
    inout  MLR,
    output MATCH,
    output MISS
);
    reg out;
    reg outb;

    // Precharge while CLK is low, decide on its rising edge
    always @(CLK)
        if (!CLK) begin
            out = 1'b1;
            outb = 1'b1;
        end else begin
            out = (ML !== 1'b0);
            outb = (ML === 1'b0);
        end

    assign MISS = ~out;
    assign MATCH = ~outb;
endmodule
