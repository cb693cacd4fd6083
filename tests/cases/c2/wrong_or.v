// egret_c2_x1 built wrongly as an OR gate
`timescale 1ns / 1ps

module egret_c2_x1 (A, B, Q);
  input A, B;
  output Q;

  or (Q, A, B);
endmodule
