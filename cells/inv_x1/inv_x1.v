// Inverter of the row library.
module inv_x1 (
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
