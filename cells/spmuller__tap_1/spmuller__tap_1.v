// spmuller__tap_1: well and substrate tap, no logic.
module spmuller__tap_1 ();
endmodule
