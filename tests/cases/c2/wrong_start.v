// egret_c2_x1 with its state set to 0 at the start
`timescale 1ns / 1ps

primitive egret_c2_x1_udp (Q, A, B);
  output Q;
  reg Q;
  input A, B;

  initial Q = 1'b0;

  table
  // A B : Q : Q+
     0 0 : ? : 0;
     1 1 : ? : 1;
     0 1 : ? : -;
     1 0 : ? : -;
     x 0 : 0 : 0;
     0 x : 0 : 0;
     x 1 : 1 : 1;
     1 x : 1 : 1;
  endtable
endprimitive

module egret_c2_x1 (A, B, Q);
  input A, B;
  output Q;

  egret_c2_x1_udp state (Q, A, B);
endmodule
