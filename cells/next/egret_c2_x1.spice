* egret_c2_x1
.subckt egret_c2_x1 A B Q VDD VSS
XMNA1 ZN A N1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMNB1 N1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMNQ ZN Q N2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMNA2 N2 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMNB2 N2 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMPA1 ZN A P1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMPB1 P1 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMPQ ZN Q P2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMPA2 P2 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMPB2 P2 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMNO Q ZN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMPO Q ZN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
