bias block bench: power-up of the gate line under the full tail load
* ----------------------------------------------------------------------------
* bias.sp   Bias start-up, step and loop gain block testbench
* ----------------------------------------------------------------------------
.include ../../circuit/bias.spice

Vvcc    vcc 0 dc {vdd} pwl(0 0 2n {vdd})
Iref    vcc ibias 100u
Rref    vcc ibias 1meg
Xbias   vcc 0 ibias vbn bias

* tail load: 2000 units, more than the whole circuit carries
XMload  dload vbn 0 0 sg13_lv_nmos w=8000u l=1u ng=2000 as=2.72e-9 ad=2.72e-9 ps=17.4m pd=17.4m
Vload   dload 0 0.6

* current step on the reference for the loop's step response
Istep   ibias 0 pwl(0 0 40n 0 40.1n 10u)

* ----------------------------------------------------------------------------
* Loop-gain probe
* ----------------------------------------------------------------------------
* Tian's method, with the series voltage injected as its Norton equivalent
* across the gate resistor, so both sources are AC only and the operating
* point is kept. A replica of the resistor gives its impedance.
Iinjv   xbias.vref xbias.vgate dc 0 ac 1
Iinji   0 xbias.vgate dc 0 ac 0
XRcal   rcal 0 0 rsil w=0.5u l=14u b=0
Ical    0 rcal dc 0 ac 1

.option method=gear reltol=1e-4 warn=1 maxwarns=1000
.save v(vbn) i(vload) v(vcc) v(ibias) v(xbias.vref) v(xbias.vcol) v(xbias.vgate) v(rcal)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
tran 10p 80n uic

* start-up and step
meas tran vbn_final find v(vbn) at=39n
meas tran iload find i(vload) at=39n
let vlow = 0.99*vbn_final
meas tran t_settle when v(vbn)=vlow rise=1
meas tran vmin min v(vbn) from=41n to=80n
meas tran vend find v(vbn) at=79n
let settle_ns = t_settle*1e9
let tail_ua = -iload*1e6/2000
let undershoot_pct = 100*(vend - vmin)/(vbn_final - vend)

* follower VCE, power-up included
let vce_follower = v(xbias.vcol) - v(xbias.vref)
meas tran vce_follower_max max vce_follower
meas tran vce_follower_v find vce_follower at=39n

echo "vbn_v = $&vbn_final"
echo "unit_tail_ua = $&tail_ua"
echo "settle_ns = $&settle_ns"
echo "step_undershoot_pct = $&undershoot_pct"

* loop gain: voltage injection, then current injection
ac dec 40 1e5 1e11
alter @iinjv[acmag] = 0
alter @iinji[acmag] = 1
ac dec 40 1e5 1e11
let rgate = v(rcal)
let tv = ac1.v(rcal)/ac1.v(xbias.vgate) - 1
let ia = (v(xbias.vgate) - v(xbias.vref))/rgate
let ti = ia/(1 - ia)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = 180/pi*cph(tloop)
meas ac f_cross when tloop_db=0 fall=1
meas ac phase_cross find tloop_deg at=f_cross
meas ac dc_gain_db find tloop_db at=1e5
let phase_margin_deg = 180 + phase_cross
let crossover_mhz = f_cross/1e6

echo "loop_dc_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* safe-operating-area warnings, and the run's CPU time
shell echo soa_warnings EQ `grep -c 'has exceeded' run.log` | sed 's/EQ/=/'
shell python3 -c "import os; p=os.getppid(); g=int(open('/proc/%d/stat' % p).read().split()[3]); q=g if 'ngspice' in open('/proc/%d/comm' % g).read() else p; s=open('/proc/%d/stat' % q).read().split(); print(); print('cpu_s', chr(61), round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'), 1))"
.endc
.end
