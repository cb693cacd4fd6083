* egret_ndrc2_x1 with a device of no model
.subckt egret_ndrc2_x1 A B Q VNMOS VINV VBIAS VDD VSS
XNMOS2 x g VSS VSS sg13_lv_nofet w=0.8u l=0.13u ng=1
XNMOS1 g x VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB1N y x VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMB1P y x VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends
