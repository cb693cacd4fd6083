// egret block cut off mid-netlist, which the flow must refuse

module egret_block (req_in, req_out, ack_in, ack_out);
  input req_in;
  input ack_in;
  output req_out;
  output ack_out;

  wire req_0, req_1, req_2, req_3, req_4, req_5, req_6, req_7, req_8, req_9, req_10;
  wire ack_0, ack_1, ack_2, ack_3, ack_4, ack_5, ack_6, ack_7, ack_8, ack_9, ack_10;

  // request path
  egret_buf_x2 req_buf_in (.A(req_in), .X(req_0));
  egret_inv_x1 req_delay_0a (.A(req_0), .Y(req_1));
  egret_inv_x1 req_delay_0b (.A(req_1), .Y(req_2));
  egret_inv_x1 req_delay_1a (.A(req_2), .Y(req_3));
  egret_inv_x1 req_delay_1b (.A(req_3), .Y(req_4));
  egr