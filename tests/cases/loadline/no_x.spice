* egret_ndrc2_x1 without its core node
.subckt egret_ndrc2_x1 A B Q VNMOS VINV VBIAS VDD VSS
XMB1N y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMB1P y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMB2N Q y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMB2P Q y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
