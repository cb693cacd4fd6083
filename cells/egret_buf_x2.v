// egret_buf_x2
`timescale 1ns / 1ps

module egret_buf_x2 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
