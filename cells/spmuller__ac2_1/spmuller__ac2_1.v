// spmuller__ac2_1: asymmetric two-input C-element.
// A acts on both edges, P only on the rising edge, M only on the falling edge:
//   Q rises when A = P = 1, falls when A = M = 0, and holds otherwise
//   (static: a keeper holds the state indefinitely).
`timescale 1ns/1ps
module spmuller__ac2_1 (input A, input P, input M, output reg Q);
  initial Q = 1'b0;
  always @(A or P or M)
    if (A === 1'b1 && P === 1'b1) Q <= 1'b1;
    else if (A === 1'b0 && M === 1'b0) Q <= 1'b0;
endmodule
