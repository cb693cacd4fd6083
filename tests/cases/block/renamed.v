// Hand-written test input for egret block netlist: the intended netlist written as the flow writes
// it, with every internal net renamed, escaped names and the outputs reached through assigns.
module stage_pair (req_in,
    ack_in,
    req_out,
    ack_out,
    VNMOS,
    VINV,
    VBIAS);
 input req_in;
 input ack_in;
 output req_out;
 output ack_out;
 input VNMOS;
 input VINV;
 input VBIAS;

 wire net1;
 wire \ack_inv/Y ;
 wire _002_;
 wire net4;
 wire net5;
 wire net6;

 egret_buf_x2 req_buf (.A(req_in),
    .X(net1));
 egret_inv_x1 ack_inv (.A(ack_in),
    .Y(\ack_inv/Y ));
 egret_inv_x1 \ack_inv_b  (.A(\ack_inv/Y ),
    .Y(_002_));
 egret_ndrc2_x1 celem (.A(net1),
    .B(_002_),
    .Q(net4),
    .VBIAS(VBIAS),
    .VINV(VINV),
    .VNMOS(VNMOS));
 egret_inv_x4 req_drive (.A(net4),
    .Y(net5));
 egret_clkbuf_x4 ack_drive (.A(net4),
    .X(net6));
 assign req_out = net5;
 assign ack_out = net6;
endmodule
