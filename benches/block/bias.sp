bias block bench: power-up of the gate line under the full tail load
* ----------------------------------------------------------------------------
* bias.sp   Bias start-up and loop step block testbench
* ----------------------------------------------------------------------------
.include ../../circuit/bias.spice

Vvcc    vcc 0 pwl(0 0 2n {vdd})
Iref    vcc ibias 100u
Rref    vcc ibias 1meg
Xbias   vcc 0 ibias vbn bias

* tail load: 2000 units, more than the whole circuit carries
XMload  dload vbn 0 0 sg13_lv_nmos w=8000u l=1u ng=2000 as=2.72e-9 ad=2.72e-9 ps=17.4m pd=17.4m
Vload   dload 0 0.6

* current step on the reference for the loop's step response
Istep   ibias 0 pwl(0 0 40n 0 40.1n 10u)

.option method=gear reltol=1e-4
.control
tran 10p 80n uic
meas tran vbn_final find v(vbn) at=39n
meas tran iload find i(vload) at=39n
let vlow = 0.99*vbn_final
meas tran t_settle when v(vbn)=vlow rise=1
meas tran vmax max v(vbn) from=40n to=80n
meas tran vmin min v(vbn) from=41n to=80n
meas tran vend find v(vbn) at=79n
let settle_ns = t_settle*1e9
let tail_ua = -iload*1e6/2000
let undershoot_pct = 100*(vend - vmin)/(vbn_final - vend)
echo "vbn_v = $&vbn_final"
echo "unit_tail_ua = $&tail_ua"
echo "settle_ns = $&settle_ns"
echo "step_undershoot_pct = $&undershoot_pct"
.endc
.end
