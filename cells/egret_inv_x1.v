// egret_inv_x1
`timescale 1ns / 1ps

module egret_inv_x1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
