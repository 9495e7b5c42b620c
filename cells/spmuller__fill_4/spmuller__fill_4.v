// spmuller__fill_4: filler, no logic.
module spmuller__fill_4 ();
endmodule
