// egret block with a kit buffer, which the dont_touch hook must refuse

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
  egret_inv_x1 req_delay_2a (.A(req_4), .Y(req_5));
  egret_inv_x1 req_delay_2b (.A(req_5), .Y(req_6));
  egret_buf_x2 req_buf_mid (.A(req_6), .X(req_7));
  egret_inv_x4 req_drive_a (.A(req_7), .Y(req_8));
  egret_inv_x4 req_drive_b (.A(req_8), .Y(req_9));
  sg13g2_buf_1 req_extra (.A(req_9), .X(req_10));
  egret_clkbuf_x4 req_buf_out (.A(req_10), .X(req_out));

  // acknowledge path
  egret_buf_x2 ack_buf_in (.A(ack_in), .X(ack_0));
  egret_inv_x1 ack_delay_0a (.A(ack_0), .Y(ack_1));
  egret_inv_x1 ack_delay_0b (.A(ack_1), .Y(ack_2));
  egret_inv_x1 ack_delay_1a (.A(ack_2), .Y(ack_3));
  egret_inv_x1 ack_delay_1b (.A(ack_3), .Y(ack_4));
  egret_inv_x1 ack_delay_2a (.A(ack_4), .Y(ack_5));
  egret_inv_x1 ack_delay_2b (.A(ack_5), .Y(ack_6));
  egret_buf_x2 ack_buf_mid (.A(ack_6), .X(ack_7));
  egret_inv_x4 ack_drive_a (.A(ack_7), .Y(ack_8));
  egret_inv_x4 ack_drive_b (.A(ack_8), .Y(ack_9));
  egret_clkbuf_x4 ack_line (.A(ack_9), .X(ack_10));
  egret_clkbuf_x4 ack_buf_out (.A(ack_10), .X(ack_out));
endmodule
