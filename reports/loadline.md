# Load lines of the MOS-NDR C-elements

Written by `egret loadline --config benches/loadline.toml --jobs 8 --out build/loadline --report build/reports/loadline.md` at commit c54ea63bc905. Each figure comes from DC sweeps of x on the schematic in 5 mV steps, in every input state. The limits are the rows of the specification, which binds tt and ss; ff, sf and fs are the study's own corners.

## Bias

| bias | fraction of VDD | tt (1.2 V, 25 C) | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) | sf (1.2 V, 25 C) | fs (1.2 V, 25 C) |
|---|---|---|---|---|---|---|
| VNMOS | 0.65 | 0.780 V | 0.702 V | 0.858 V | 0.780 V | 0.780 V |
| VINV | 1 | 1.200 V | 1.080 V | 1.320 V | 1.200 V | 1.200 V |
| VBIAS | 1 | 1.200 V | 1.080 V | 1.320 V | 1.200 V | 1.200 V |

## Sizes

Every device has a 0.13 um gate.

egret_ndrc2_x1:

| device | model | drain | gate | source | width (um) | fingers |
|---|---|---|---|---|---|---|
| MPA | sg13_lv_pmos | s1 | A | VDD | 0.380 | 1 |
| MPB | sg13_lv_pmos | s1 | B | VDD | 0.380 | 1 |
| MNL | sg13_lv_nmos | s1 | VNMOS | VSS | 0.150 | 1 |
| MNA | sg13_lv_nmos | s2 | A | VSS | 0.415 | 1 |
| MNB | sg13_lv_nmos | s2 | B | VSS | 0.415 | 1 |
| MPL | sg13_lv_pmos | s2 | VSS | VDD | 0.260 | 1 |
| MC1 | sg13_lv_pmos | x | s1 | VBIAS | 3.000 | 3 |
| MC2 | sg13_lv_pmos | x | s2 | VBIAS | 1.460 | 2 |
| NMOS1 | sg13_lv_nmos | g | x | VSS | 0.170 | 1 |
| PMOS1 | sg13_lv_pmos | g | x | VINV | 2.580 | 3 |
| NMOS2 | sg13_lv_nmos | x | g | VSS | 1.390 | 2 |
| PMOS2 | sg13_lv_pmos | VSS | g | x | 2.910 | 3 |
| MB1N | sg13_lv_nmos | y | x | VSS | 1.700 | 2 |
| MB1P | sg13_lv_pmos | y | x | VDD | 2.520 | 3 |
| MB2N | sg13_lv_nmos | Q | y | VSS | 0.740 | 1 |
| MB2P | sg13_lv_pmos | Q | y | VDD | 1.120 | 1 |

egret_ndrc4_x1:

| device | model | drain | gate | source | width (um) | fingers |
|---|---|---|---|---|---|---|
| MPA | sg13_lv_pmos | s1 | A | VDD | 0.225 | 1 |
| MPB | sg13_lv_pmos | s1 | B | VDD | 0.225 | 1 |
| MPC | sg13_lv_pmos | s1 | C | VDD | 0.225 | 1 |
| MPD | sg13_lv_pmos | s1 | D | VDD | 0.225 | 1 |
| MNL | sg13_lv_nmos | s1 | VNMOS | VSS | 0.150 | 1 |
| MNA | sg13_lv_nmos | s2 | A | VSS | 0.150 | 1 |
| MNB | sg13_lv_nmos | s2 | B | VSS | 0.150 | 1 |
| MNC | sg13_lv_nmos | s2 | C | VSS | 0.150 | 1 |
| MND | sg13_lv_nmos | s2 | D | VSS | 0.150 | 1 |
| MPL | sg13_lv_pmos | s2 | VSS | VDD | 0.260 | 1 |
| MC1 | sg13_lv_pmos | x | s1 | VBIAS | 3.000 | 3 |
| MC2 | sg13_lv_pmos | x | s2 | VBIAS | 1.460 | 2 |
| NMOS1 | sg13_lv_nmos | g | x | VSS | 0.170 | 1 |
| PMOS1 | sg13_lv_pmos | g | x | VINV | 2.580 | 3 |
| NMOS2 | sg13_lv_nmos | x | g | VSS | 1.390 | 2 |
| PMOS2 | sg13_lv_pmos | VSS | g | x | 2.910 | 3 |
| MB1N | sg13_lv_nmos | y | x | VSS | 1.700 | 2 |
| MB1P | sg13_lv_pmos | y | x | VDD | 2.520 | 3 |
| MB2N | sg13_lv_nmos | Q | y | VSS | 0.740 | 1 |
| MB2P | sg13_lv_pmos | Q | y | VDD | 1.120 | 1 |

## Figures

egret_ndrc2_x1 (peak_ratio at least 1.25, hold_ratio at least 1.25, set_ratio at least 1.25, reset_ratio at least 100, buffer_margin at least 0.1):

| corner | peak_ratio | hold_ratio | set_ratio | reset_ratio | buffer_margin (V) | unmet |
|---|---|---|---|---|---|---|
| tt | 1.928 | 422.953 | 1.658 | 1413.760 | 0.253 | none |
| ss | 1.862 | 274.811 | 1.752 | 273.802 | 0.243 | none |
| ff | 1.863 | 152.902 | 1.766 | 7433.423 | 0.257 | none |
| sf | 1.664 | 252.752 | 2.000 | 1243.153 | 0.213 | none |
| fs | 2.225 | 794.935 | 1.420 | 1682.273 | 0.298 | none |

| corner | state of peak_ratio and L2 | state of hold_ratio and H2 | V_peak | I_peak (uA) | V_valley | I_valley (uA) | L2 | H2 | H1 | buffer threshold |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | A0 B1 | A1 B0 | 0.564 | 454.90 | 0.715 | 0.43 | 0.141 | 0.855 | 1.024 | 0.602 |
| ss | A0 B1 | A1 B0 | 0.515 | 247.35 | 0.650 | 0.38 | 0.126 | 0.785 | 0.931 | 0.542 |
| ff | A0 B1 | A1 B0 | 0.627 | 730.93 | 0.801 | 1.97 | 0.181 | 0.922 | 1.115 | 0.665 |
| sf | A0 B1 | A0 B1 | 0.590 | 415.05 | 0.749 | 0.75 | 0.163 | 0.847 | 1.020 | 0.633 |
| fs | A0 B1 | A1 B0 | 0.538 | 489.36 | 0.681 | 0.22 | 0.124 | 0.868 | 1.030 | 0.570 |

egret_ndrc4_x1 (peak_ratio at least 1.25, hold_ratio at least 1.25, set_ratio at least 1.25, reset_ratio at least 100, buffer_margin at least 0.1):

| corner | peak_ratio | hold_ratio | set_ratio | reset_ratio | buffer_margin (V) | unmet |
|---|---|---|---|---|---|---|
| tt | 1.674 | 289.460 | 1.670 | 1969.318 | 0.212 | none |
| ss | 1.604 | 177.761 | 1.765 | 313.411 | 0.202 | none |
| ff | 1.585 | 88.668 | 1.778 | 13274.914 | 0.208 | none |
| sf | 1.385 | 88.103 | 2.015 | 1523.742 | 0.148 | none |
| fs | 1.978 | 620.359 | 1.429 | 2756.551 | 0.269 | none |

| corner | state of peak_ratio and L2 | state of hold_ratio and H2 | V_peak | I_peak (uA) | V_valley | I_valley (uA) | L2 | H2 | H1 | buffer threshold |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | A0 B1 C1 D1 | A1 B0 C0 D0 | 0.564 | 454.90 | 0.715 | 0.43 | 0.169 | 0.815 | 1.024 | 0.602 |
| ss | A0 B1 C1 D1 | A0 B0 C0 D1 | 0.515 | 247.35 | 0.650 | 0.38 | 0.154 | 0.744 | 0.932 | 0.542 |
| ff | A0 B1 C1 D1 | A0 B1 C0 D0 | 0.627 | 730.93 | 0.801 | 1.97 | 0.221 | 0.873 | 1.115 | 0.665 |
| sf | A0 B1 C1 D1 | A1 B0 C0 D0 | 0.590 | 415.05 | 0.749 | 0.75 | 0.212 | 0.781 | 1.020 | 0.633 |
| fs | A0 B1 C1 D1 | A1 B0 C0 D0 | 0.538 | 489.36 | 0.681 | 0.22 | 0.143 | 0.840 | 1.030 | 0.570 |

## Input sequence

Each input rises in turn and falls in turn, in both orders, from every input low, with 50 ps edges, 2 ns a vector and 5 fF on Q. Q must end each vector within 10 % of VDD of the rail that a C-element gives.

| cell | corner | vectors | wrong | lowest high Q (V) | highest low Q (V) |
|---|---|---|---|---|---|
| egret_ndrc2_x1 | tt | 9 | none | 1.200 | 0.000 |
| egret_ndrc2_x1 | ss | 9 | none | 1.080 | 0.000 |
| egret_ndrc4_x1 | tt | 17 | none | 1.200 | 0.000 |
| egret_ndrc4_x1 | ss | 17 | none | 1.080 | 0.000 |

## Reset over the operating range

The same sequence runs on the schematic at every crossing of process, supply and temperature below, with the biases at their fractions of VDD. The last vector runs on for 10 ns. A reset is the time from the middle of the last falling input edge to x falling through V_peak of that crossing, in each vector that every input falls into with Q high. The NDR current is least near the valley on both sides of it, so x has passed the valley only once it is below the peak. The row asks for no wrong vector and for every reset within 1 ns.

| cell | process | VDD (V) | temperature (C) | I_valley (uA) | V_valley | V_peak | longest reset in a vector (ns) | last reset (ns) | wrong vectors | met |
|---|---|---|---|---|---|---|---|---|---|---|
| egret_ndrc2_x1 | tt | 1.08 | -40 | 0.0104 | 0.617 | 0.508 | over 2 | 15.908 | 4, 5, 8 | no |
| egret_ndrc2_x1 | tt | 1.08 | 25 | 0.1424 | 0.635 | 0.508 | 1.304 | 1.304 | none | no |
| egret_ndrc2_x1 | tt | 1.08 | 125 | 2.5232 | 0.671 | 0.516 | 0.405 | 0.405 | none | yes |
| egret_ndrc2_x1 | tt | 1.2 | -40 | 0.0415 | 0.698 | 0.562 | over 2 | 2.183 | 4, 5, 8 | no |
| egret_ndrc2_x1 | tt | 1.2 | 25 | 0.4336 | 0.715 | 0.564 | 0.593 | 0.593 | none | yes |
| egret_ndrc2_x1 | tt | 1.2 | 125 | 5.4649 | 0.752 | 0.576 | 0.274 | 0.274 | none | yes |
| egret_ndrc2_x1 | tt | 1.32 | -40 | 0.1717 | 0.781 | 0.618 | 0.625 | 0.625 | none | yes |
| egret_ndrc2_x1 | tt | 1.32 | 25 | 1.3285 | 0.798 | 0.621 | 0.337 | 0.337 | none | yes |
| egret_ndrc2_x1 | tt | 1.32 | 125 | 11.0902 | 0.836 | 0.639 | 0.199 | 0.199 | none | yes |
| egret_ndrc2_x1 | ss | 1.08 | -40 | 0.0003 | 0.599 | 0.519 | over 2 | 790.444 | 4, 5, 8 | no |
| egret_ndrc2_x1 | ss | 1.08 | 25 | 0.0099 | 0.617 | 0.515 | over 2 | 14.466 | 4, 5, 8 | no |
| egret_ndrc2_x1 | ss | 1.08 | 125 | 0.3778 | 0.650 | 0.515 | 0.926 | 0.926 | none | yes |
| egret_ndrc2_x1 | ss | 1.2 | -40 | 0.0014 | 0.676 | 0.570 | over 2 | 140.209 | 4, 5, 8 | no |
| egret_ndrc2_x1 | ss | 1.2 | 25 | 0.0318 | 0.694 | 0.567 | over 2 | 3.193 | 4, 5, 8 | no |
| egret_ndrc2_x1 | ss | 1.2 | 125 | 0.9251 | 0.729 | 0.569 | 0.533 | 0.533 | none | yes |
| egret_ndrc2_x1 | ss | 1.32 | -40 | 0.0067 | 0.758 | 0.620 | over 2 | 10.947 | 4, 5, 8 | no |
| egret_ndrc2_x1 | ss | 1.32 | 25 | 0.1087 | 0.775 | 0.618 | 0.955 | 0.955 | none | yes |
| egret_ndrc2_x1 | ss | 1.32 | 125 | 2.2768 | 0.811 | 0.625 | 0.343 | 0.343 | none | yes |
| egret_ndrc2_x1 | ff | 1.08 | -40 | 0.1461 | 0.634 | 0.504 | 1.106 | 1.106 | none | no |
| egret_ndrc2_x1 | ff | 1.08 | 25 | 1.1525 | 0.653 | 0.509 | 0.445 | 0.445 | none | yes |
| egret_ndrc2_x1 | ff | 1.08 | 125 | 10.0718 | 0.692 | 0.528 | 0.226 | 0.226 | none | yes |
| egret_ndrc2_x1 | ff | 1.2 | -40 | 0.5464 | 0.717 | 0.555 | 0.455 | 0.455 | none | yes |
| egret_ndrc2_x1 | ff | 1.2 | 25 | 3.1516 | 0.735 | 0.572 | 0.271 | 0.271 | none | yes |
| egret_ndrc2_x1 | ff | 1.2 | 125 | 18.5808 | 0.776 | 0.595 | 0.166 | 0.166 | none | yes |
| egret_ndrc2_x1 | ff | 1.32 | -40 | 1.9710 | 0.801 | 0.627 | 0.254 | 0.254 | none | yes |
| egret_ndrc2_x1 | ff | 1.32 | 25 | 7.8301 | 0.820 | 0.637 | 0.183 | 0.183 | none | yes |
| egret_ndrc2_x1 | ff | 1.32 | 125 | 32.0001 | 0.863 | 0.665 | 0.127 | 0.127 | none | yes |
| egret_ndrc4_x1 | tt | 1.08 | -40 | 0.0104 | 0.617 | 0.508 | over 2 | 18.506 | 8, 9, 10, 11, 16 | no |
| egret_ndrc4_x1 | tt | 1.08 | 25 | 0.1424 | 0.635 | 0.508 | 1.385 | 1.385 | none | no |
| egret_ndrc4_x1 | tt | 1.08 | 125 | 2.5232 | 0.671 | 0.516 | 0.404 | 0.404 | none | yes |
| egret_ndrc4_x1 | tt | 1.2 | -40 | 0.0415 | 0.698 | 0.562 | over 2 | 2.605 | 8, 9, 10, 11, 16 | no |
| egret_ndrc4_x1 | tt | 1.2 | 25 | 0.4336 | 0.715 | 0.564 | 0.617 | 0.617 | none | yes |
| egret_ndrc4_x1 | tt | 1.2 | 125 | 5.4649 | 0.752 | 0.576 | 0.270 | 0.270 | none | yes |
| egret_ndrc4_x1 | tt | 1.32 | -40 | 0.1717 | 0.781 | 0.618 | 0.696 | 0.696 | none | yes |
| egret_ndrc4_x1 | tt | 1.32 | 25 | 1.3285 | 0.798 | 0.621 | 0.344 | 0.344 | none | yes |
| egret_ndrc4_x1 | tt | 1.32 | 125 | 11.0902 | 0.836 | 0.639 | 0.193 | 0.193 | none | yes |
| egret_ndrc4_x1 | ss | 1.08 | -40 | 0.0003 | 0.599 | 0.519 | over 2 | 821.625 | 8, 9, 10, 11, 16 | no |
| egret_ndrc4_x1 | ss | 1.08 | 25 | 0.0099 | 0.617 | 0.515 | over 2 | 17.220 | 8, 9, 10, 11, 16 | no |
| egret_ndrc4_x1 | ss | 1.08 | 125 | 0.3778 | 0.650 | 0.515 | 0.963 | 0.963 | none | yes |
| egret_ndrc4_x1 | ss | 1.2 | -40 | 0.0014 | 0.676 | 0.570 | over 2 | 163.692 | 8, 9, 10, 11, 16 | no |
| egret_ndrc4_x1 | ss | 1.2 | 25 | 0.0318 | 0.694 | 0.567 | over 2 | 3.834 | 8, 9, 10, 11, 16 | no |
| egret_ndrc4_x1 | ss | 1.2 | 125 | 0.9251 | 0.729 | 0.569 | 0.548 | 0.548 | none | yes |
| egret_ndrc4_x1 | ss | 1.32 | -40 | 0.0067 | 0.758 | 0.620 | over 2 | 17.090 | 8, 9, 10, 11, 16 | no |
| egret_ndrc4_x1 | ss | 1.32 | 25 | 0.1087 | 0.775 | 0.618 | 1.094 | 1.094 | none | no |
| egret_ndrc4_x1 | ss | 1.32 | 125 | 2.2768 | 0.811 | 0.625 | 0.348 | 0.348 | none | yes |
| egret_ndrc4_x1 | ff | 1.08 | -40 | 0.1461 | 0.634 | 0.504 | 1.234 | 1.234 | none | no |
| egret_ndrc4_x1 | ff | 1.08 | 25 | 1.1525 | 0.653 | 0.509 | 0.459 | 0.459 | none | yes |
| egret_ndrc4_x1 | ff | 1.08 | 125 | 10.0718 | 0.692 | 0.528 | 0.221 | 0.221 | none | yes |
| egret_ndrc4_x1 | ff | 1.2 | -40 | 0.5464 | 0.717 | 0.555 | 0.492 | 0.492 | none | yes |
| egret_ndrc4_x1 | ff | 1.2 | 25 | 3.1516 | 0.735 | 0.572 | 0.275 | 0.275 | none | yes |
| egret_ndrc4_x1 | ff | 1.2 | 125 | 18.5808 | 0.776 | 0.595 | 0.160 | 0.160 | none | yes |
| egret_ndrc4_x1 | ff | 1.32 | -40 | 1.9710 | 0.801 | 0.627 | 0.268 | 0.268 | none | yes |
| egret_ndrc4_x1 | ff | 1.32 | 25 | 7.8301 | 0.820 | 0.637 | 0.183 | 0.183 | none | yes |
| egret_ndrc4_x1 | ff | 1.32 | 125 | 32.0001 | 0.863 | 0.665 | 0.120 | 0.120 | none | yes |

The row is unmet at 19 of 54 points.

## Static current at tt

Supply power over VDD at the end of each vector of the tt sequence, for VDD and the three bias sources together. A mixed state appears once with Q low and once with Q high.

egret_ndrc2_x1:

| state | Q | current (uA) | power (uW) |
|---|---|---|---|
| A0 B0 | 0 | 23.85 | 28.6 |
| A1 B0 | 0 | 308.26 | 369.9 |
| A1 B1 | 1 | 407.64 | 489.2 |
| A0 B1 | 1 | 237.42 | 284.9 |
| A0 B1 | 0 | 308.26 | 369.9 |
| A1 B0 | 1 | 237.42 | 284.9 |

egret_ndrc4_x1:

| state | Q | current (uA) | power (uW) |
|---|---|---|---|
| A0 B0 C0 D0 | 0 | 23.94 | 28.7 |
| A1 B0 C0 D0 | 0 | 232.63 | 279.2 |
| A1 B1 C0 D0 | 0 | 321.96 | 386.4 |
| A1 B1 C1 D0 | 0 | 341.45 | 409.7 |
| A1 B1 C1 D1 | 1 | 408.48 | 490.2 |
| A0 B1 C1 D1 | 1 | 251.46 | 301.8 |
| A0 B0 C1 D1 | 1 | 243.65 | 292.4 |
| A0 B0 C0 D1 | 1 | 197.84 | 237.4 |
| A0 B0 C0 D1 | 0 | 232.63 | 279.2 |
| A0 B0 C1 D1 | 0 | 321.96 | 386.4 |
| A0 B1 C1 D1 | 0 | 341.45 | 409.7 |
| A1 B1 C1 D0 | 1 | 251.46 | 301.8 |
| A1 B1 C0 D0 | 1 | 243.65 | 292.4 |
| A1 B0 C0 D0 | 1 | 197.84 | 237.4 |

## Cross-check at tt

A current source drives x of the NDR alone (NMOS1, PMOS1, NMOS2 and PMOS2 cut out of the schematic). It rises to 1.3 times the peak current in 100 us, drops to twice the valley current in 1 us and falls to zero in 100 us. The currents at which x jumps through the middle of the NDR region are set beside the peak and valley of the DC sweep.

| cell | I_peak DC (uA) | I_peak ramp (uA) | I_valley DC (uA) | I_valley ramp (uA) |
|---|---|---|---|---|
| egret_ndrc2_x1 | 454.90 | 454.92 | 0.43 | 0.43 |
| egret_ndrc4_x1 | 454.90 | 454.93 | 0.43 | 0.43 |

The static currents of the all-low and all-high states, where the cell has one operating point, are set beside an operating-point run.

| cell | state | sequence (uA) | operating point (uA) |
|---|---|---|---|
| egret_ndrc2_x1 | all low | 23.85 | 23.85 |
| egret_ndrc2_x1 | all high | 407.64 | 407.64 |
| egret_ndrc4_x1 | all low | 23.94 | 23.94 |
| egret_ndrc4_x1 | all high | 408.48 | 408.49 |

The pull-up current in the state of peak_ratio is read again from two operating points of the whole cell, with x held at V_peak and at V_valley, through zero-volt sources in series with the drains of MC1 and MC2. The threshold of the first buffer inverter is the operating point of MB1N and MB1P alone (cut out of the schematic) with the input tied to the output.

| cell | state | pull-up at V_peak, sweep (uA) | operating point (uA) | pull-up at V_valley, sweep (uA) | operating point (uA) | threshold, sweep (V) | operating point (V) |
|---|---|---|---|---|---|---|---|
| egret_ndrc2_x1 | A0 B1 | 201.35 | 201.35 | 183.40 | 183.40 | 0.6023 | 0.6023 |
| egret_ndrc4_x1 | A0 B1 C1 D1 | 230.24 | 230.24 | 207.94 | 207.94 | 0.6023 | 0.6023 |
