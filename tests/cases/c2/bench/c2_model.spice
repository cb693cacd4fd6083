* c2_model: behavioural C-element for the schematic bench cases
* kind 0 is a C-element, 1 an AND gate and 2 an OR gate. The inputs switch at
* th times VDD. lo and hi are the output levels in volts, for the 1.2 V supply
* of tt. rise and fall are the delays from the switching point to Q at half the
* supply. A pulse of glitch volts and 40 ps is added to Q at glitch_at.
.subckt c2_model A B Q VDD VSS kind=0 th=0.5 lo=0 hi=1.2 rise=100p fall=100p glitch=0 glitch_at=1u

* compute the next state
BN next VSS V = {kind} == 1 ? (v(A,VSS) > {th}*v(VDD,VSS) && v(B,VSS) > {th}*v(VDD,VSS) ? 1 : 0)
+ : {kind} == 2 ? (v(A,VSS) > {th}*v(VDD,VSS) || v(B,VSS) > {th}*v(VDD,VSS) ? 1 : 0)
+ : (v(A,VSS) > {th}*v(VDD,VSS) && v(B,VSS) > {th}*v(VDD,VSS) ? 1
+ : v(A,VSS) < {th}*v(VDD,VSS) && v(B,VSS) < {th}*v(VDD,VSS) ? 0
+ : v(state,VSS) > 0.5 ? 1 : 0)
RN next state 1k
CN state VSS 1f

* Delay the state through an RC whose resistance depends on the direction, and
* square it up again at half way. From a settled RC the delay is R*C*ln(2) plus
* about 3 ps. A delay of several hundred ps leaves the RC unsettled 2 ns later,
* so the next edge comes through sooner.
BD VSS slow I = (v(state,VSS) - v(slow,VSS)) / (v(state,VSS) > v(slow,VSS) ? {rise/0.693147/1p} : {fall/0.693147/1p})
CD slow VSS 1p
BS sharp VSS V = v(slow,VSS) > 0.5 ? 1 : 0
RS sharp smooth 1k
CS smooth VSS 1f

* drive Q at its levels, with the glitch
BQ out VSS V = {lo} + ({hi} - {lo})*v(smooth,VSS)
VG Q out PWL(0 0 {glitch_at} 0 {glitch_at + 20p} {glitch} {glitch_at + 40p} 0)
.ends
