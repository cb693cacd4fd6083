# Load lines of the MOS-NDR C-elements

Written by `egret loadline --config benches/loadline.toml --out build/loadline --report build/reports/loadline.md` at commit 3be39e11f982. Each figure comes from DC sweeps of x on the schematic in 5 mV steps, in every input state. The limits are the rows of the specification, which binds tt and ss; ff, sf and fs are the study's own corners.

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
| MPA | sg13_lv_pmos | s1 | A | VDD | 0.760 | 1 |
| MPB | sg13_lv_pmos | s1 | B | VDD | 0.760 | 1 |
| MNL | sg13_lv_nmos | s1 | VNMOS | VSS | 0.150 | 1 |
| MNA | sg13_lv_nmos | s2 | A | VSS | 0.545 | 1 |
| MNB | sg13_lv_nmos | s2 | B | VSS | 0.545 | 1 |
| MPL | sg13_lv_pmos | s2 | VSS | VDD | 0.300 | 1 |
| MC1 | sg13_lv_pmos | x | s1 | VBIAS | 2.990 | 3 |
| MC2 | sg13_lv_pmos | x | s2 | VBIAS | 1.455 | 2 |
| NMOS1 | sg13_lv_nmos | g | x | VSS | 0.170 | 1 |
| PMOS1 | sg13_lv_pmos | g | x | VINV | 3.400 | 3 |
| NMOS2 | sg13_lv_nmos | x | g | VSS | 1.390 | 2 |
| PMOS2 | sg13_lv_pmos | VSS | g | x | 3.845 | 4 |
| MB1N | sg13_lv_nmos | y | x | VSS | 2.350 | 3 |
| MB1P | sg13_lv_pmos | y | x | VDD | 3.340 | 3 |
| MB2N | sg13_lv_nmos | Q | y | VSS | 0.740 | 1 |
| MB2P | sg13_lv_pmos | Q | y | VDD | 1.120 | 1 |

egret_ndrc4_x1:

| device | model | drain | gate | source | width (um) | fingers |
|---|---|---|---|---|---|---|
| MPA | sg13_lv_pmos | s1 | A | VDD | 0.300 | 1 |
| MPB | sg13_lv_pmos | s1 | B | VDD | 0.300 | 1 |
| MPC | sg13_lv_pmos | s1 | C | VDD | 0.300 | 1 |
| MPD | sg13_lv_pmos | s1 | D | VDD | 0.300 | 1 |
| MNL | sg13_lv_nmos | s1 | VNMOS | VSS | 0.150 | 1 |
| MNA | sg13_lv_nmos | s2 | A | VSS | 0.150 | 1 |
| MNB | sg13_lv_nmos | s2 | B | VSS | 0.150 | 1 |
| MNC | sg13_lv_nmos | s2 | C | VSS | 0.150 | 1 |
| MND | sg13_lv_nmos | s2 | D | VSS | 0.150 | 1 |
| MPL | sg13_lv_pmos | s2 | VSS | VDD | 0.225 | 1 |
| MC1 | sg13_lv_pmos | x | s1 | VBIAS | 2.990 | 3 |
| MC2 | sg13_lv_pmos | x | s2 | VBIAS | 1.455 | 2 |
| NMOS1 | sg13_lv_nmos | g | x | VSS | 0.170 | 1 |
| PMOS1 | sg13_lv_pmos | g | x | VINV | 3.400 | 3 |
| NMOS2 | sg13_lv_nmos | x | g | VSS | 1.390 | 2 |
| PMOS2 | sg13_lv_pmos | VSS | g | x | 3.845 | 4 |
| MB1N | sg13_lv_nmos | y | x | VSS | 2.350 | 3 |
| MB1P | sg13_lv_pmos | y | x | VDD | 3.340 | 3 |
| MB2N | sg13_lv_nmos | Q | y | VSS | 0.740 | 1 |
| MB2P | sg13_lv_pmos | Q | y | VDD | 1.120 | 1 |

## Figures

egret_ndrc2_x1 (peak_ratio at least 1.25, hold_ratio at least 1.25, set_ratio at least 1.25, reset_ratio at least 100, buffer_margin at least 0.1):

| corner | peak_ratio | hold_ratio | set_ratio | reset_ratio | buffer_margin (V) | unmet |
|---|---|---|---|---|---|---|
| tt | 1.855 | 307.087 | 1.634 | 4411.140 | 0.227 | none |
| ss | 1.784 | 211.241 | 1.732 | 551.982 | 0.220 | none |
| ff | 1.781 | 105.753 | 1.730 | 38215.885 | 0.239 | none |
| sf | 1.564 | 187.517 | 1.973 | 2943.327 | 0.197 | none |
| fs | 2.167 | 571.169 | 1.398 | 6155.247 | 0.267 | none |

| corner | state of peak_ratio and L2 | state of hold_ratio and H2 | V_peak | I_peak (uA) | V_valley | I_valley (uA) | L2 | H2 | H1 | buffer threshold |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | A0 B1 | A0 B1 | 0.578 | 458.00 | 0.728 | 0.62 | 0.150 | 0.829 | 0.989 | 0.602 |
| ss | A0 B1 | A1 B0 | 0.527 | 248.76 | 0.661 | 0.51 | 0.134 | 0.762 | 0.902 | 0.542 |
| ff | A0 B1 | A1 B0 | 0.646 | 738.48 | 0.818 | 2.95 | 0.193 | 0.902 | 1.075 | 0.664 |
| sf | A0 B1 | A1 B0 | 0.604 | 417.26 | 0.762 | 1.06 | 0.179 | 0.830 | 0.985 | 0.633 |
| fs | A0 B1 | A1 B0 | 0.552 | 493.55 | 0.694 | 0.31 | 0.129 | 0.838 | 0.996 | 0.570 |

egret_ndrc4_x1 (peak_ratio at least 1.25, hold_ratio at least 1.25, set_ratio at least 1.25, reset_ratio at least 100, buffer_margin at least 0.1):

| corner | peak_ratio | hold_ratio | set_ratio | reset_ratio | buffer_margin (V) | unmet |
|---|---|---|---|---|---|---|
| tt | 1.666 | 231.749 | 1.642 | 3996.801 | 0.203 | none |
| ss | 1.588 | 156.873 | 1.741 | 521.924 | 0.196 | none |
| ff | 1.581 | 70.387 | 1.737 | 32859.728 | 0.211 | none |
| sf | 1.371 | 97.863 | 1.983 | 2769.224 | 0.163 | none |
| fs | 1.975 | 467.997 | 1.404 | 5279.540 | 0.247 | none |

| corner | state of peak_ratio and L2 | state of hold_ratio and H2 | V_peak | I_peak (uA) | V_valley | I_valley (uA) | L2 | H2 | H1 | buffer threshold |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | A0 B1 C1 D1 | A1 B0 C0 D0 | 0.578 | 458.00 | 0.728 | 0.62 | 0.172 | 0.805 | 0.990 | 0.602 |
| ss | A0 B1 C1 D1 | A0 B1 C0 D0 | 0.527 | 248.76 | 0.661 | 0.51 | 0.157 | 0.738 | 0.903 | 0.542 |
| ff | A0 B1 C1 D1 | A0 B1 C0 D0 | 0.646 | 738.48 | 0.818 | 2.95 | 0.225 | 0.875 | 1.075 | 0.664 |
| sf | A0 B1 C1 D1 | A1 B0 C0 D0 | 0.604 | 417.26 | 0.762 | 1.06 | 0.217 | 0.796 | 0.985 | 0.633 |
| fs | A0 B1 C1 D1 | A1 B0 C0 D0 | 0.552 | 493.55 | 0.694 | 0.31 | 0.145 | 0.817 | 0.997 | 0.570 |

## Input sequence

Each input rises in turn and falls in turn, in both orders, from every input low, with 50 ps edges, 2 ns a vector and 5 fF on Q. Q must end each vector within 10 % of VDD of the rail that a C-element gives.

| cell | corner | vectors | wrong | lowest high Q (V) | highest low Q (V) |
|---|---|---|---|---|---|
| egret_ndrc2_x1 | tt | 9 | none | 1.200 | 0.000 |
| egret_ndrc2_x1 | ss | 9 | none | 1.080 | 0.000 |
| egret_ndrc4_x1 | tt | 17 | none | 1.200 | 0.000 |
| egret_ndrc4_x1 | ss | 17 | none | 1.080 | 0.000 |

## Static current at tt

Supply power over VDD at the end of each vector of the tt sequence, for VDD and the three bias sources together. A mixed state appears once with Q low and once with Q high.

egret_ndrc2_x1:

| state | Q | current (uA) | power (uW) |
|---|---|---|---|
| A0 B0 | 0 | 24.02 | 28.8 |
| A1 B0 | 0 | 326.97 | 392.4 |
| A1 B1 | 1 | 468.86 | 562.6 |
| A0 B1 | 1 | 259.30 | 311.2 |
| A0 B1 | 0 | 326.97 | 392.4 |
| A1 B0 | 1 | 259.30 | 311.2 |

egret_ndrc4_x1:

| state | Q | current (uA) | power (uW) |
|---|---|---|---|
| A0 B0 C0 D0 | 0 | 23.99 | 28.8 |
| A1 B0 C0 D0 | 0 | 250.76 | 300.9 |
| A1 B1 C0 D0 | 0 | 322.04 | 386.4 |
| A1 B1 C1 D0 | 0 | 338.94 | 406.7 |
| A1 B1 C1 D1 | 1 | 456.10 | 547.3 |
| A0 B1 C1 D1 | 1 | 258.64 | 310.4 |
| A0 B0 C1 D1 | 1 | 250.94 | 301.1 |
| A0 B0 C0 D1 | 1 | 213.00 | 255.6 |
| A0 B0 C0 D1 | 0 | 250.76 | 300.9 |
| A0 B0 C1 D1 | 0 | 322.04 | 386.4 |
| A0 B1 C1 D1 | 0 | 338.94 | 406.7 |
| A1 B1 C1 D0 | 1 | 258.64 | 310.4 |
| A1 B1 C0 D0 | 1 | 250.94 | 301.1 |
| A1 B0 C0 D0 | 1 | 213.00 | 255.6 |

## Cross-check at tt

A current source drives x of the NDR alone (NMOS1, PMOS1, NMOS2 and PMOS2 cut out of the schematic). It rises to 1.3 times the peak current in 100 us, drops to twice the valley current in 1 us and falls to zero in 100 us. The currents at which x jumps through the middle of the NDR region are set beside the peak and valley of the DC sweep.

| cell | I_peak DC (uA) | I_peak ramp (uA) | I_valley DC (uA) | I_valley ramp (uA) |
|---|---|---|---|---|
| egret_ndrc2_x1 | 458.00 | 458.05 | 0.62 | 0.61 |
| egret_ndrc4_x1 | 458.00 | 458.03 | 0.62 | 0.61 |

The static currents of the all-low and all-high states, where the cell has one operating point, are set beside an operating-point run.

| cell | state | sequence (uA) | operating point (uA) |
|---|---|---|---|
| egret_ndrc2_x1 | all low | 24.02 | 24.02 |
| egret_ndrc2_x1 | all high | 468.86 | 469.62 |
| egret_ndrc4_x1 | all low | 23.99 | 23.99 |
| egret_ndrc4_x1 | all high | 456.10 | 456.82 |
