// Well and substrate ties, with no logic.
module tap ();
endmodule
