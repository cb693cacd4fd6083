// egret_inv_x4
`timescale 1ns / 1ps

module egret_inv_x4 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
