* clkbuf_balance: rise and fall delays of egret_clkbuf_x4 at the middle of its table

* supplies and the cell under test
VDD vdd 0 {vdd}
VSS vss 0 0
XDUT a x vdd vss egret_clkbuf_x4

* Drive a linear ramp of 0.549 ns from rail to rail, which is 0.3294 ns from 20% to 80%.
VA a 0 PWL(0 0 1n 0 1.549n {vdd} 5n {vdd} 5.549n 0)
CLOAD x vss 0.2592p

.tran 1p 10n 0 1p

* Measure each delay from input to output at 50% of the supply. The output edge is looked for only
* after its own input edge has begun, so an inverting cell fails a measure instead of giving a delay.
.meas tran rise_s trig v(a) val={vdd/2} rise=1 targ v(x) val={vdd/2} td=1n rise=1
.meas tran fall_s trig v(a) val={vdd/2} fall=1 targ v(x) val={vdd/2} td=5n fall=1
.meas tran rise_ps param='rise_s*1e12'
.meas tran fall_ps param='fall_s*1e12'
.meas tran imbalance_pct param='100*(max(rise_ps,fall_ps)/min(rise_ps,fall_ps)-1)'

.end
