// Filler of 1 site, with no logic.
module fill_x1 ();
endmodule
