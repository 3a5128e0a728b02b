// Filler of 4 sites, with no logic.
module fill_x4 ();
endmodule
