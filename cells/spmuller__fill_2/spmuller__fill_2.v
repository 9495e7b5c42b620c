// spmuller__fill_2: filler, no logic.
module spmuller__fill_2 ();
endmodule
