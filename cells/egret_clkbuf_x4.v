// egret_clkbuf_x4
`timescale 1ns / 1ps

module egret_clkbuf_x4 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
