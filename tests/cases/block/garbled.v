// Hand-written test input for egret block netlist: a netlist cut short inside an instance, with
// text that is no Verilog after it.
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
  egret_inv_x1 ack_inv (.A(ack_in), .Y(ack_0
[ERROR ODB-0001] write failed
