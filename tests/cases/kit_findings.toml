# Abutment markers on the PDK's cells, one entry a marker
#
# egret qa --kit abutment matches each entry to a marker by cell, category and marker text, and lists
# them with their reasons in reports/qa_kit.md.

[[finding]]
rule = "abutment"
cell = "sg13g2_a21o_2"
category = "edge_clearance"
marker = "pSD 0.120 past right edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.120 um past the edge, 0.050 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_antennanp"
category = "unknown_layer"
marker = "shape on layer 99/31 at y 0.470 to 1.290, which has no spacing rule here"
reason = "Layer 99/31 (Recog diode) marks the n+ antenna diode (label dant, y 0.47 to 1.29 um) for LVS. It is no mask layer and the PDK gives it no spacing rule, so the deck cannot judge it. The shape lies 0.330 um inside the left edge and 0.290 um inside the right edge."

[[finding]]
rule = "abutment"
cell = "sg13g2_antennanp"
category = "unknown_layer"
marker = "shape on layer 99/31 at y 2.060 to 3.400, which has no spacing rule here"
reason = "Layer 99/31 (Recog diode) marks the p+ antenna diode (label dpant, y 2.06 to 3.40 um) for LVS. It is no mask layer and the PDK gives it no spacing rule, so the deck cannot judge it. The shape lies 0.215 um inside the left edge and 0.175 um inside the right edge."

[[finding]]
rule = "abutment"
cell = "sg13g2_buf_2"
category = "edge_clearance"
marker = "pSD 0.160 past right edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_buf_8"
category = "edge_clearance"
marker = "pSD 0.240 past left edge at y -0.180 to 0.180, clearance 0.155"
reason = "The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.240 um past the edge, 0.170 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_buf_8"
category = "edge_clearance"
marker = "pSD 0.160 past left edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_buf_8"
category = "edge_clearance"
marker = "pSD 0.240 past right edge at y -0.180 to 0.180, clearance 0.155"
reason = "The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.240 um past the edge, 0.170 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_buf_8"
category = "edge_clearance"
marker = "pSD 0.160 past right edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_decap_4"
category = "edge_clearance"
marker = "pSD 0.160 past left edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_dfrbp_1"
category = "edge_clearance"
marker = "pSD 0.080 past right edge at y -0.180 to 0.180, clearance 0.155"
reason = "The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_dfrbp_1"
category = "edge_clearance"
marker = "pSD 0.080 past right edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_dlhq_1"
category = "nwell"
marker = "NWell beyond template at left edge, x -0.250 to -0.240, y 1.750 to 4.170"
reason = "NWell is drawn 0.250 um past the edge, 0.010 um beyond the template's 0.240 um, over the template's y range (1.75 to 4.17 um). In a row it overlaps the neighbour's own NWell wherever that NWell covers the band 0.250 um inside its edge, as sg13g2_inv_1 and every egret cell do across their whole width. It is still off the template."

[[finding]]
rule = "abutment"
cell = "sg13g2_dlhq_1"
category = "nwell"
marker = "NWell beyond template at right edge, x 8.400 to 8.460, y 1.750 to 4.170"
reason = "NWell is drawn 0.300 um past the edge, 0.060 um beyond the template's 0.240 um, over the template's y range (1.75 to 4.17 um). In a row it overlaps the neighbour's own NWell wherever that NWell covers the band 0.300 um inside its edge, as sg13g2_inv_1 and every egret cell do across their whole width. It is still off the template."

[[finding]]
rule = "abutment"
cell = "sg13g2_dlhr_1"
category = "edge_clearance"
marker = "pSD 0.080 past left edge at y -0.180 to 0.180, clearance 0.155"
reason = "The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_dlhr_1"
category = "edge_clearance"
marker = "pSD 0.080 past left edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_ebufn_2"
category = "edge_clearance"
marker = "pSD 0.300 past left edge at y -0.180 to 0.180, clearance 0.155"
reason = "The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.300 um past the edge, 0.230 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_ebufn_2"
category = "edge_clearance"
marker = "pSD 0.300 past right edge at y -0.180 to 0.180, clearance 0.155"
reason = "The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.300 um past the edge, 0.230 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_ebufn_4"
category = "edge_clearance"
marker = "pSD 0.080 past right edge at y -0.180 to 0.180, clearance 0.155"
reason = "The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_ebufn_4"
category = "edge_clearance"
marker = "pSD 0.080 past right edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_nor2b_1"
category = "edge_clearance"
marker = "pSD 0.100 past left edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.100 um past the edge, 0.030 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_nor2b_1"
category = "nwell"
marker = "NWell beyond template at left edge, x -0.270 to -0.240, y 1.750 to 4.170"
reason = "NWell is drawn 0.270 um past the edge, 0.030 um beyond the template's 0.240 um, over the template's y range (1.75 to 4.17 um). In a row it overlaps the neighbour's own NWell wherever that NWell covers the band 0.270 um inside its edge, as sg13g2_inv_1 and every egret cell do across their whole width. It is still off the template."

[[finding]]
rule = "abutment"
cell = "sg13g2_nor2b_2"
category = "edge_clearance"
marker = "pSD 0.100 past left edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.100 um past the edge, 0.030 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_nor2b_2"
category = "nwell"
marker = "NWell beyond template at left edge, x -0.270 to -0.240, y 1.750 to 4.170"
reason = "NWell is drawn 0.270 um past the edge, 0.030 um beyond the template's 0.240 um, over the template's y range (1.75 to 4.17 um). In a row it overlaps the neighbour's own NWell wherever that NWell covers the band 0.270 um inside its edge, as sg13g2_inv_1 and every egret cell do across their whole width. It is still off the template."

[[finding]]
rule = "abutment"
cell = "sg13g2_nor3_2"
category = "edge_clearance"
marker = "Metal1 0.005 past right edge at y -0.220 to 0.220, clearance 0.090"
reason = "The VSS rail polygon runs to x = 4.325 um, 5 nm past the boundary, while its pin shape ends at 4.320 um. In a row it overlaps the neighbour's VSS rail on the same net, so it is harmless, but it is off the template."

[[finding]]
rule = "abutment"
cell = "sg13g2_o21ai_1"
category = "nwell"
marker = "NWell beyond template at right edge, x 2.640 to 2.690, y 1.750 to 4.170"
reason = "NWell is drawn 0.290 um past the edge, 0.050 um beyond the template's 0.240 um, over the template's y range (1.75 to 4.17 um). In a row it overlaps the neighbour's own NWell wherever that NWell covers the band 0.290 um inside its edge, as sg13g2_inv_1 and every egret cell do across their whole width. It is still off the template."

[[finding]]
rule = "abutment"
cell = "sg13g2_slgcp_1"
category = "edge_clearance"
marker = "pSD 0.300 past left edge at y -0.180 to 0.180, clearance 0.155"
reason = "The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.300 um past the edge, 0.230 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_slgcp_1"
category = "edge_clearance"
marker = "pSD 0.160 past left edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_slgcp_1"
category = "edge_clearance"
marker = "pSD 0.300 past right edge at y -0.180 to 0.180, clearance 0.155"
reason = "The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.300 um past the edge, 0.230 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_slgcp_1"
category = "edge_clearance"
marker = "pSD 0.160 past right edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_slgcp_1"
category = "nwell"
marker = "NWell beyond template at left edge, x -0.300 to -0.240, y 1.750 to 4.170"
reason = "NWell is drawn 0.300 um past the edge, 0.060 um beyond the template's 0.240 um, over the template's y range (1.75 to 4.17 um). In a row it overlaps the neighbour's own NWell wherever that NWell covers the band 0.300 um inside its edge, as sg13g2_inv_1 and every egret cell do across their whole width. It is still off the template."

[[finding]]
rule = "abutment"
cell = "sg13g2_slgcp_1"
category = "nwell"
marker = "NWell beyond template at right edge, x 8.400 to 8.460, y 1.750 to 4.170"
reason = "NWell is drawn 0.300 um past the edge, 0.060 um beyond the template's 0.240 um, over the template's y range (1.75 to 4.17 um). In a row it overlaps the neighbour's own NWell wherever that NWell covers the band 0.300 um inside its edge, as sg13g2_inv_1 and every egret cell do across their whole width. It is still off the template."

[[finding]]
rule = "abutment"
cell = "sg13g2_xnor2_1"
category = "edge_clearance"
marker = "pSD 0.080 past left edge at y -0.180 to 0.180, clearance 0.155"
reason = "The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."

[[finding]]
rule = "abutment"
cell = "sg13g2_xnor2_1"
category = "edge_clearance"
marker = "pSD 0.080 past left edge at y 1.760 to 3.600, clearance 0.155"
reason = "The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD."
