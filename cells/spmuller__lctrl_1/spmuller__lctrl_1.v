// spmuller__lctrl_1: simple four-phase latch controller (Furber and Day).
// Rout = Ain = Lt = C(Rin, ~Aout): all three rise when Rin = 1 and
// Aout = 0, fall when Rin = 0 and Aout = 1, and hold otherwise.
// Lt = 1 closes the (normally transparent, active-low enable) latch.
// Signal transition graph: see the header of spmuller__lctrl_1.spice.
`timescale 1ns/1ps
module spmuller__lctrl_1 (input Rin, input Aout, output reg Rout, output reg Ain, output reg Lt);
  initial begin Rout = 1'b0; Ain = 1'b0; Lt = 1'b0; end
  always @(Rin or Aout)
    if (Rin === 1'b1 && Aout === 1'b0) begin Rout <= 1'b1; Ain <= 1'b1; Lt <= 1'b1; end
    else if (Rin === 1'b0 && Aout === 1'b1) begin Rout <= 1'b0; Ain <= 1'b0; Lt <= 1'b0; end
endmodule
