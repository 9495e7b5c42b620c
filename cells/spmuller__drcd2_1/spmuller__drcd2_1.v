// spmuller__drcd2_1: two-bit dual-rail completion detector.
// Bit i is the dual-rail pair (Ti, Fi); it is valid when Vi = Ti | Fi = 1 and
// empty when Vi = 0.  D is a Muller C-element of V0 and V1: D rises when both
// bits are valid, falls when both bits are empty, and holds otherwise.
// Ti = Fi = 1 is an illegal dual-rail code: the model prints a warning but
// still computes Vi = Ti | Fi (the circuit does the same), so every input
// vector is a legal vector for simulation.
// (The warnings are macros defined outside the module so that the module
// text has no ");" that a simple port parser could mistake for its header.)
`timescale 1ns/1ps
`define SPMULLER_DRCD2_WARN0 $display("%m: warning: illegal dual-rail code T0 = F0 = 1 at %0t", $time);
`define SPMULLER_DRCD2_WARN1 $display("%m: warning: illegal dual-rail code T1 = F1 = 1 at %0t", $time);
module spmuller__drcd2_1 (input T0, input F0, input T1, input F1, output reg D);
  initial D = 1'b0;
  always @(T0 or F0 or T1 or F1) begin : complete
    reg V0, V1;
    V0 = T0 | F0;
    V1 = T1 | F1;
    if (T0 === 1'b1 && F0 === 1'b1) `SPMULLER_DRCD2_WARN0
    if (T1 === 1'b1 && F1 === 1'b1) `SPMULLER_DRCD2_WARN1
    if (V0 === 1'b1 && V1 === 1'b1) D <= 1'b1;
    else if (V0 === 1'b0 && V1 === 1'b0) D <= 1'b0;
  end
endmodule
