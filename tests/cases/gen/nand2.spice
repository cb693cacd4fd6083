* nand2 at the sizes of sg13g2_nand2_1
.subckt nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNA Y A NS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMNB NS B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
