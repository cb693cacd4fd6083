// Hand-written test input for egret block netlist: the intended netlist with two fill instances.
module stage_pair (req_in, ack_in, req_out, ack_out, VNMOS, VINV, VBIAS);
  input req_in;
  input ack_in;
  output req_out;
  output ack_out;
  input VNMOS;
  input VINV;
  input VBIAS;

  wire req_0, ack_0, ack_1, join_q;

  egret_buf_x2 req_buf (.A(req_in), .X(req_0));
  egret_inv_x1 ack_inv (.A(ack_in), .Y(ack_0));
  egret_inv_x1 ack_inv_b (.A(ack_0), .Y(ack_1));
  egret_ndrc2_x1 celem (.A(req_0), .B(ack_1), .Q(join_q), .VNMOS(VNMOS), .VINV(VINV), .VBIAS(VBIAS));
  egret_inv_x4 req_drive (.A(join_q), .Y(req_out));
  egret_clkbuf_x4 ack_drive (.A(join_q), .X(ack_out));
  sg13g2_fill_1 FILLER_0_0 ();
  sg13g2_fill_2 FILLER_0_1 ();
endmodule
