// egret block without an instance, which the dont_touch hook must refuse

module egret_block (req_in, req_out, ack_in, ack_out);
  input req_in;
  input ack_in;
  output req_out;
  output ack_out;
endmodule
