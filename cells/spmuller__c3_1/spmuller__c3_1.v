// spmuller__c3_1: three-input Muller C-element.
// Q rises when A = B = C = 1, falls when A = B = C = 0, and holds otherwise.
`timescale 1ns/1ps
module spmuller__c3_1 (input A, input B, input C, output reg Q);
  initial Q = 1'b0;
  always @(A or B or C)
    if (A === 1'b1 && B === 1'b1 && C === 1'b1) Q <= 1'b1;
    else if (A === 1'b0 && B === 1'b0 && C === 1'b0) Q <= 1'b0;
endmodule
