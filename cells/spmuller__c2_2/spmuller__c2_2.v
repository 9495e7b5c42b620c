// spmuller__c2_2: two-input Muller C-element.
// Q rises when A = B = 1, falls when A = B = 0, and holds otherwise.
`timescale 1ns/1ps
module spmuller__c2_2 (input A, input B, output reg Q);
  initial Q = 1'b0;
  always @(A or B)
    if (A === 1'b1 && B === 1'b1) Q <= 1'b1;
    else if (A === 1'b0 && B === 1'b0) Q <= 1'b0;
endmodule
