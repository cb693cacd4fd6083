# Abutment deck on the PDK's cells

Written from a run of `decks/abutment.drc` and `decks/qa.rb` at commit 4bf6962 (blobs eea18bc and 54b1423) with KLayout 0.30.8, on every one of the 84 top cells of `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` (md5 1d6a521c9fcb95c1142913b25d9af93a). Each cell was run from the repository root as

```
klayout -b -r decks/abutment.drc -rd input=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
  -rd cell=CELL -rd report=OUT.lyrdb \
  -rd site=0.48 -rd row_height=3.78 -rd vss_rail=-0.22,0.22 -rd vdd_rail=3.56,4.0 \
  -rd metal2_pitch=0.48 -rd metal2_offset=0 \
  -rd rules=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json \
  -rd reference=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds -rd reference_cell=sg13g2_inv_1
```

The deck measured this template from sg13g2_inv_1: NWell from y 1.75 to 4.17 um, 0.24 um past each edge, and two pSD bands that may cross the edge, y -0.18 to 0.18 um (substrate tap) and y 1.76 to 3.60 um (PMOS row), each 0.07 um past each edge. The PDK draws no nSD.

All 84 runs ended with status 0. 70 cells are clean. The other 14 cells carry 26 markers, and none of them comes from a fault of the deck. Every marker shape was read back from the layout. The `width`, `height`, `vss_rail`, `vdd_rail` and `nwell` categories are empty on every cell.

Most markers are pSD that reaches further past the edge than the template's 0.07 um (23 markers in 12 cells). Every such piece stays inside its band's y range. Every PDK cell and both egret cells cover both bands with pSD for at least 0.30 um inside each edge, which is as far as the largest overhang found reaches, so in a row the extra pSD lands on the neighbour's own pSD and breaks no rule. It is still off the template, and the deck flags it because exempting it would mean exempting more than sg13g2_inv_1 draws. 71 of the 84 cells draw the PMOS-row band exactly 0.07 um past both edges, against the 61 given in design review row 2.

## Markers

| cell | category | marker | reason |
|---|---|---|---|
| sg13g2_a21o_2 | edge_clearance | pSD 0.120 past right edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.120 um past the edge, 0.050 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_antennanp | unknown_layer | shape on layer 99/31, which has no spacing rule here | Layer 99/31 (Recog diode) marks the n+ antenna diode (label dant, y 0.47 to 1.29 um) for LVS. It is no mask layer and the PDK gives it no spacing rule, so the deck cannot judge it. The shape lies 0.330 um inside the left edge and 0.290 um inside the right edge. |
| sg13g2_antennanp | unknown_layer | shape on layer 99/31, which has no spacing rule here | Layer 99/31 (Recog diode) marks the p+ antenna diode (label dpant, y 2.06 to 3.40 um) for LVS. It is no mask layer and the PDK gives it no spacing rule, so the deck cannot judge it. The shape lies 0.215 um inside the left edge and 0.175 um inside the right edge. |
| sg13g2_buf_2 | edge_clearance | pSD 0.160 past right edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_buf_8 | edge_clearance | pSD 0.240 past left edge, clearance 0.155 | The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.240 um past the edge, 0.170 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_buf_8 | edge_clearance | pSD 0.160 past left edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_buf_8 | edge_clearance | pSD 0.240 past right edge, clearance 0.155 | The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.240 um past the edge, 0.170 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_buf_8 | edge_clearance | pSD 0.160 past right edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_decap_4 | edge_clearance | pSD 0.160 past left edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_dfrbp_1 | edge_clearance | pSD 0.080 past right edge, clearance 0.155 | The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_dfrbp_1 | edge_clearance | pSD 0.080 past right edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_dlhr_1 | edge_clearance | pSD 0.080 past left edge, clearance 0.155 | The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_dlhr_1 | edge_clearance | pSD 0.080 past left edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_ebufn_2 | edge_clearance | pSD 0.300 past left edge, clearance 0.155 | The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.300 um past the edge, 0.230 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_ebufn_2 | edge_clearance | pSD 0.300 past right edge, clearance 0.155 | The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.300 um past the edge, 0.230 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_ebufn_4 | edge_clearance | pSD 0.080 past right edge, clearance 0.155 | The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_ebufn_4 | edge_clearance | pSD 0.080 past right edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_nor2b_1 | edge_clearance | pSD 0.100 past left edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.100 um past the edge, 0.030 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_nor2b_2 | edge_clearance | pSD 0.100 past left edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.100 um past the edge, 0.030 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_nor3_2 | edge_clearance | Metal1 0.005 past right edge, clearance 0.090 | The VSS rail polygon runs to x = 4.325 um, 5 nm past the boundary, while its pin shape ends at 4.320 um. In a row it overlaps the neighbour's VSS rail on the same net, so it is harmless, but it is off the template. |
| sg13g2_slgcp_1 | edge_clearance | pSD 0.300 past left edge, clearance 0.155 | The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.300 um past the edge, 0.230 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_slgcp_1 | edge_clearance | pSD 0.160 past left edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_slgcp_1 | edge_clearance | pSD 0.300 past right edge, clearance 0.155 | The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.300 um past the edge, 0.230 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_slgcp_1 | edge_clearance | pSD 0.160 past right edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.160 um past the edge, 0.090 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_xnor2_1 | edge_clearance | pSD 0.080 past left edge, clearance 0.155 | The substrate-tap pSD (y -0.18 to 0.18 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |
| sg13g2_xnor2_1 | edge_clearance | pSD 0.080 past left edge, clearance 0.155 | The PMOS-row pSD band (y 1.76 to 3.60 um) is drawn 0.080 um past the edge, 0.010 um beyond the template's 0.070 um. It stays inside the band, so in a row it lands on the neighbour's own pSD. |

## Deviations that are not markers

These differ from sg13g2_inv_1 but lie outside what the deck compares, so they give no marker.

| cells | deviation | why it is not flagged |
|---|---|---|
| sg13g2_dlhq_1, sg13g2_nor2b_1, sg13g2_nor2b_2, sg13g2_o21ai_1, sg13g2_slgcp_1 | NWell drawn 0.25 to 0.30 um past an edge, against the template's 0.24 um | The NWell is compared only inside a strip 0.24 um wide on each side of each edge, and it matches the template there. |
| sg13g2_buf_1, sg13g2_inv_16, sg13g2_and2_2 | pSD drawn less far past an edge than the template, 0.065 um in sg13g2_buf_1 and sg13g2_inv_16 and 0.03 um for the tap band of sg13g2_and2_2 | Less pSD than the template lies inside the exempt band and breaks no clearance. |

The same markers, one entry each, are in `tests/cases/kit_findings.toml`.
