* c2_schematic: egret_c2_x1 schematic through every input order

* set the corner (tt)
* For ss, use section mos_ss, .temp 125 and vdd = 1.08. Each run takes one corner,
* because ngspice expands every .lib line, even inside .if, and the last section's
* values win.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd = 1.2
.option num_threads=1

* load the cell from the project's root
.include cells/next/egret_c2_x1.spice
VDD vdd 0 {vdd}
VSS vss 0 0
XDUT a b q vdd vss egret_c2_x1
CQ q vss 20f

* Step the inputs every 2 ns with 0.1 ns edges. The states after each step are
* 10 00 01 00 10 11 01 11 10 11 01 00 01 11 10 00 11 00 10 01 10 11 10 01 10 00,
* which takes every single-input step at both values of Q, both orders of a rise
* and of a fall, both inputs together, and swaps between the mixed states.
VA a 0 PWL(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0
+ 16n 0 16.1n {vdd} 22n {vdd} 22.1n 0 28n 0 28.1n {vdd} 32n {vdd} 32.1n 0
+ 34n 0 34.1n {vdd} 36n {vdd} 36.1n 0 38n 0 38.1n {vdd} 40n {vdd} 40.1n 0
+ 42n 0 42.1n {vdd} 48n {vdd} 48.1n 0 50n 0 50.1n {vdd} 52n {vdd} 52.1n 0)
VB b 0 PWL(0 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 18n {vdd} 18.1n 0
+ 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0 26n 0 26.1n {vdd} 30n {vdd} 30.1n 0
+ 34n 0 34.1n {vdd} 36n {vdd} 36.1n 0 40n 0 40.1n {vdd} 42n {vdd} 42.1n 0
+ 44n 0 44.1n {vdd} 46n {vdd} 46.1n 0 48n 0 48.1n {vdd} 50n {vdd} 50.1n 0)

.tran 1p 54n 0 2p

* check the hold with Q low
.meas tran low1 max v(q) from=0 to=12n
.meas tran low2 max v(q) from=25n to=28n
.meas tran low3 max v(q) from=33n to=34n
.meas tran low4 max v(q) from=37n to=40n
.meas tran low5 max v(q) from=53n to=54n
.meas tran hold_low_max_v param='max(max(max(low1, low2), max(low3, low4)), low5)'

* check the hold with Q high
.meas tran high1 min v(q) from=13n to=24n
.meas tran high2 min v(q) from=29n to=32n
.meas tran high3 min v(q) from=35n to=36n
.meas tran high4 min v(q) from=45n to=48n
.meas tran hold_high_min_v param='min(min(high1, high2), min(high3, high4))'

* check the swaps between mixed states
.meas tran swap_low_max_v max v(q) from=40n to=44n
.meas tran swap_high_min_v min v(q) from=48n to=52n

* measure delays from the last input to Q
.meas tran rise_b_last_s trig v(b) val={vdd/2} td=11.5n rise=1 targ v(q) val={vdd/2} td=11.5n rise=1
.meas tran rise_a_last_s trig v(a) val={vdd/2} td=27.5n rise=1 targ v(q) val={vdd/2} td=27.5n rise=1
.meas tran rise_both_s trig v(a) val={vdd/2} td=33.5n rise=1 targ v(q) val={vdd/2} td=33.5n rise=1
.meas tran fall_b_last_s trig v(b) val={vdd/2} td=23.5n fall=1 targ v(q) val={vdd/2} td=23.5n fall=1
.meas tran fall_a_last_s trig v(a) val={vdd/2} td=31.5n fall=1 targ v(q) val={vdd/2} td=31.5n fall=1
.meas tran fall_both_s trig v(a) val={vdd/2} td=35.5n fall=1 targ v(q) val={vdd/2} td=35.5n fall=1
.meas tran rise_b_last_ps param='rise_b_last_s*1e12'
.meas tran rise_a_last_ps param='rise_a_last_s*1e12'
.meas tran rise_both_ps param='rise_both_s*1e12'
.meas tran fall_b_last_ps param='fall_b_last_s*1e12'
.meas tran fall_a_last_ps param='fall_a_last_s*1e12'
.meas tran fall_both_ps param='fall_both_s*1e12'
.meas tran delay_min_ps param='min(min(min(rise_b_last_ps, rise_a_last_ps), rise_both_ps), min(min(fall_b_last_ps, fall_a_last_ps), fall_both_ps))'
.meas tran delay_max_ps param='max(max(max(rise_b_last_ps, rise_a_last_ps), rise_both_ps), max(max(fall_b_last_ps, fall_a_last_ps), fall_both_ps))'

* judge the figures
* Q must stay within 10% of the supply from its rail in the hold windows, which
* leave out 1 ns after each switch of Q. Every delay must be more than 0 and at
* most 500 ps.
.meas tran hold_pass param='hold_low_max_v <= 0.1*vdd && hold_high_min_v >= 0.9*vdd'
.meas tran swap_pass param='swap_low_max_v <= 0.1*vdd && swap_high_min_v >= 0.9*vdd'
.meas tran delay_pass param='delay_min_ps > 0 && delay_max_ps <= 500'
.meas tran pass param='hold_pass && swap_pass && delay_pass'

* load the kit's PSP models
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
.endc

.end
