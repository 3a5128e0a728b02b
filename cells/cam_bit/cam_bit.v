// Upset-tolerant storage bit of the CAM with its compare pair on the match line.
module cam_bit (
    input  WL,
    input  BL,
    input  BLB,
    input  SL,
    input  SLB,
    output ML,
    inout  MLR
);
    reg stored;

    always @*
        if (WL)
            stored = (BL != BLB) ? BL : 1'bx;

    assign ML = ((SL & ~stored) | (SLB & stored)) ? 1'b0 : 1'bz;
endmodule
