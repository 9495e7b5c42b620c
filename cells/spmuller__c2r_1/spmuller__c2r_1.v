// spmuller__c2r_1: two-input Muller C-element with active-low asynchronous
// reset.
//   RESET_B = 0 : Q = 0, whatever A and B are (reset dominates, also with
//                 A = B = 1: the reset NMOS cuts the set path and the reset
//                 PMOS holds the internal node QB high).
//   RESET_B = 1 : C-element rule: Q rises when A = B = 1, falls when
//                 A = B = 0, and holds otherwise.
// Release of reset with A = B = 1: the set path conducts again as soon as
// RESET_B rises, so Q rises (the C-element's set condition is true); the
// always block below is re-evaluated on the RESET_B edge and does the same.
`timescale 1ns/1ps
module spmuller__c2r_1 (input A, input B, input RESET_B, output reg Q);
  initial Q = 1'b0;
  always @(A or B or RESET_B)
    if (RESET_B === 1'b0) Q <= 1'b0;
    else if (RESET_B === 1'b1) begin
      if (A === 1'b1 && B === 1'b1) Q <= 1'b1;
      else if (A === 1'b0 && B === 1'b0) Q <= 1'b0;
    end
endmodule
