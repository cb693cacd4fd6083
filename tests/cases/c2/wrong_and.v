// egret_c2_x1 built wrongly as an AND gate
`timescale 1ns / 1ps

module egret_c2_x1 (A, B, Q);
  input A, B;
  output Q;

  and (Q, A, B);
endmodule
