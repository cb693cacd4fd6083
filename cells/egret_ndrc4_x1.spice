* egret_ndrc4_x1
.subckt egret_ndrc4_x1 A B C D Q VNMOS VINV VBIAS VDD VSS
XMPA s1 A VDD VDD sg13_lv_pmos w=0.225u l=0.13u ng=1
XMPB s1 B VDD VDD sg13_lv_pmos w=0.225u l=0.13u ng=1
XMPC s1 C VDD VDD sg13_lv_pmos w=0.225u l=0.13u ng=1
XMPD s1 D VDD VDD sg13_lv_pmos w=0.225u l=0.13u ng=1
XMNL s1 VNMOS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNA s2 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNB s2 B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNC s2 C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMND s2 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPL s2 VSS VDD VDD sg13_lv_pmos w=0.26u l=0.13u ng=1
XMC1 x s1 VBIAS VDD sg13_lv_pmos w=3u l=0.13u ng=3
XMC2 x s2 VBIAS VDD sg13_lv_pmos w=1.46u l=0.13u ng=2
XNMOS1 g x VSS VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
XPMOS1 g x VINV VDD sg13_lv_pmos w=2.58u l=0.13u ng=3
XNMOS2 x g VSS VSS sg13_lv_nmos w=1.39u l=0.13u ng=2
XPMOS2 VSS g x VDD sg13_lv_pmos w=2.91u l=0.13u ng=3
XMB1N y x VSS VSS sg13_lv_nmos w=1.7u l=0.13u ng=2
XMB1P y x VDD VDD sg13_lv_pmos w=2.52u l=0.13u ng=3
XMB2N Q y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMB2P Q y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
