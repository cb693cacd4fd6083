// egret_c2_x1
`timescale 1ns / 1ps

// Q is fed back through an inertial delay of 1 ps, so that when inputs swap in one
// time step the second change cancels the first one's event and Q holds, as in the cell.
// Q starts at x and stays there until the inputs set it, because with mixed inputs the
// cell can power up in either state.
primitive egret_c2_x1_Q_next (next, A, B, Q);
  output next;
  input A, B, Q;

  table
  // A B Q : next
     0 0 ? : 0;
     0 1 0 : 0;
     0 1 1 : 1;
     0 x 0 : 0;
     1 0 0 : 0;
     1 0 1 : 1;
     1 1 ? : 1;
     1 x 1 : 1;
     x 0 0 : 0;
     x 1 1 : 1;
  endtable
endprimitive

module egret_c2_x1 (A, B, Q);
  input A;
  input B;
  output Q;

  egret_c2_x1_Q_next #0.001 state_Q (Q, A, B, Q);
endmodule
