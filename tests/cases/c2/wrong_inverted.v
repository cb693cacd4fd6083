// egret_c2_x1 with an inverted output
`timescale 1ns / 1ps

primitive egret_c2_x1_udp (Q, A, B);
  output Q;
  reg Q;
  input A, B;

  table
  // A B : Q : Q+
     0 0 : ? : 1;
     1 1 : ? : 0;
     0 1 : ? : -;
     1 0 : ? : -;
  endtable
endprimitive

module egret_c2_x1 (A, B, Q);
  input A, B;
  output Q;

  egret_c2_x1_udp state (Q, A, B);
endmodule
