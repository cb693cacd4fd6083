* aoi22 at the sizes of sg13g2_a22oi_1
.subckt aoi22 A1 A2 B1 B2 Y VDD VSS
XMNA1 Y A1 NA VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMNA2 NA A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMNB2 Y B2 NB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMNB1 NB B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMPA1 PM A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMPA2 PM A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMPB1 Y B1 PM VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMPB2 Y B2 PM VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
