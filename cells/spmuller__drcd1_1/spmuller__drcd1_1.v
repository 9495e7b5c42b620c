// spmuller__drcd1_1: one-bit dual-rail validity detector.
// The bit is the dual-rail pair (T, F): V = T | F is 1 when the bit is valid
// (T = 1 or F = 1) and 0 when it is empty (T = F = 0).
// T = F = 1 is an illegal dual-rail code: the model prints a warning and the
// output is still T | F (what the circuit does), so every input vector is a
// legal vector for simulation.
// (The warning is a macro defined outside the module so that the module text
// has no ");" that a simple port parser could mistake for its header.)
`timescale 1ns/1ps
`define SPMULLER_DRCD1_WARN $display("%m: warning: illegal dual-rail code T = F = 1 at %0t", $time);
module spmuller__drcd1_1 (input T, input F, output V);
  assign V = T | F;
  always @(T or F)
    if (T === 1'b1 && F === 1'b1) `SPMULLER_DRCD1_WARN
endmodule
