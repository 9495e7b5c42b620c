// spmuller__drcd4_1: four-bit dual-rail completion detector.
// Bit i is the dual-rail pair (Ti, Fi); it is valid when Vi = Ti | Fi = 1 and
// empty when Vi = 0.  D is a Muller C-element of V0..V3: D rises when all
// four bits are valid, falls when all four bits are empty, and holds
// otherwise.
// Ti = Fi = 1 is an illegal dual-rail code: the model prints a warning but
// still computes Vi = Ti | Fi (the circuit does the same), so every input
// vector is a legal vector for simulation.
// (The warnings are macros defined outside the module so that the module
// text has no ");" that a simple port parser could mistake for its header.)
`timescale 1ns/1ps
`define SPMULLER_DRCD4_WARN0 $display("%m: warning: illegal dual-rail code T0 = F0 = 1 at %0t", $time);
`define SPMULLER_DRCD4_WARN1 $display("%m: warning: illegal dual-rail code T1 = F1 = 1 at %0t", $time);
`define SPMULLER_DRCD4_WARN2 $display("%m: warning: illegal dual-rail code T2 = F2 = 1 at %0t", $time);
`define SPMULLER_DRCD4_WARN3 $display("%m: warning: illegal dual-rail code T3 = F3 = 1 at %0t", $time);
module spmuller__drcd4_1 (input T0, input F0, input T1, input F1, input T2, input F2, input T3, input F3, output reg D);
  initial D = 1'b0;
  always @(T0 or F0 or T1 or F1 or T2 or F2 or T3 or F3) begin : complete
    reg V0, V1, V2, V3;
    V0 = T0 | F0;
    V1 = T1 | F1;
    V2 = T2 | F2;
    V3 = T3 | F3;
    if (T0 === 1'b1 && F0 === 1'b1) `SPMULLER_DRCD4_WARN0
    if (T1 === 1'b1 && F1 === 1'b1) `SPMULLER_DRCD4_WARN1
    if (T2 === 1'b1 && F2 === 1'b1) `SPMULLER_DRCD4_WARN2
    if (T3 === 1'b1 && F3 === 1'b1) `SPMULLER_DRCD4_WARN3
    if (V0 === 1'b1 && V1 === 1'b1 && V2 === 1'b1 && V3 === 1'b1) D <= 1'b1;
    else if (V0 === 1'b0 && V1 === 1'b0 && V2 === 1'b0 && V3 === 1'b0) D <= 1'b0;
  end
endmodule
