* egret_c2_x1 wired as an AND gate, which lets Q fall when one input falls
.subckt egret_c2_x1 A B Q VDD VSS
XMNA ZN A N1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMNB N1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMPA ZN A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMPB ZN B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMNO Q ZN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMPO Q ZN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
