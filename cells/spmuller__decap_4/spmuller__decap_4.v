// spmuller__decap_4: decoupling capacitor, no logic.
module spmuller__decap_4 ();
endmodule
