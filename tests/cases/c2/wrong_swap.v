// egret_c2_x1 as a sequential UDP, which switches Q when A and B swap in one time step
`timescale 1ns / 1ps

// Q starts at x and stays there until A and B first agree, because with mixed
// inputs the cell can power up in either state.
primitive egret_c2_x1_udp (Q, A, B);
  output Q;
  reg Q;
  input A, B;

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
