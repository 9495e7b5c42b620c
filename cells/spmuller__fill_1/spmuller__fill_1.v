// spmuller__fill_1: filler, no logic.
module spmuller__fill_1 ();
endmodule
