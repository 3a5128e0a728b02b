// Constant high and low outputs of the row library.
module tie (
    output HI,
    output LO
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
