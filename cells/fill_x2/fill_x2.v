// Filler of 2 sites, with no logic.
module fill_x2 ();
endmodule
