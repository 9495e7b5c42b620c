// spmuller__mutex_1: two-way mutual-exclusion element (four-phase arbiter).
// Grant follows request: G1 rises after R1 rises if G2 is low, and falls
// after R1 falls; likewise G2 with R2. A request that arrives while the
// other grant is high waits and is granted when the other request is
// released. G1 and G2 are never high together.
// Simultaneous requests (R1 and R2 rising in the same step from both low)
// grant exactly one; this model is deterministic there: R1 wins the tie.
// The circuit does not promise that winner for a true tie (a metastable
// race: its switch point is R2 about 0.2-0.3 ps after R1, see
// reports/mutex.md); it promises exactly one clean grant after a
// resolution time. tests/checks/sim.tcl applies inputs that change in
// one step in declaration order, 100 ps apart (R1 first), far outside
// that window, so the circuit and this model agree there.
`timescale 1ns/1ps
module spmuller__mutex_1 (input R1, input R2, output reg G1, output reg G2);
  initial begin G1 = 1'b0; G2 = 1'b0; end
  always @(R1 or R2) begin
    if (R1 !== 1'b1) G1 = 1'b0;
    if (R2 !== 1'b1) G2 = 1'b0;
    if (R1 === 1'b1 && !G2) G1 = 1'b1;       // R1 wins a tie
    if (R2 === 1'b1 && !G1) G2 = 1'b1;
  end
endmodule
