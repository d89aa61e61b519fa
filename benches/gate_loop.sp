Gate amplitude loop gain: ssb_core with its drives, injection across XRbrk
* ----------------------------------------------------------------------------
* gate_loop.sp   Loop gain of the gate amplitude loop
* ----------------------------------------------------------------------------
* The loop carries its error as the envelope of the 499.2 MHz gate drive, so
* it is measured in a transient around the running core. Eleven tones at
* 20.8 to 228.8 MHz, each a whole number of cycles in the 48.08 ns window,
* are injected across the probe resistor between ctl and ctlg, first as a
* Norton voltage source and then as a current into ctlg, each from its own
* power-up. The post script fits both nodes' tones and solves the two runs
* for the loop gain (Tian's two injections).
.include ../circuit/bias.spice
.include ../circuit/coil.spice
.include ../circuit/divchain.spice
.include ../circuit/ssb_core.spice
.include ../circuit/trim_table.spice

.param per16  = {1/499.2e6}
.param fbin   = {249.6e6/12}

* ============================================================================
* supply, bias
* ============================================================================
* No ripple: the loop gain is taken at the operating point, and a ripple
* tone would mix the injected tones onto each other.
Vvcc   vcc   0     pwl(0 0 2n {vdd})
Ibias  vcc   ibias 100u
Rbias  vcc   ibias 1meg
Xbias  vcc   0 ibias vbn bias

* ============================================================================
* drives, as in the core bench
* ============================================================================
Vi2p   si2p  vcc   sin(-0.15  0.125 3993.6e6 0 0 90)
Vi2n   si2n  vcc   sin(-0.15 -0.125 3993.6e6 0 0 90)
Vq2p   sq2p  vcc   sin(-0.15  0.125 3993.6e6 0 0 0)
Vq2n   sq2n  vcc   sin(-0.15 -0.125 3993.6e6 0 0 0)
Ri2p   si2p  i2p   100
Ri2n   si2n  i2n   100
Rq2p   sq2p  q2p   100
Rq2n   sq2n  q2n   100

.subckt latchout vcc gnd op on params: start=0
XRp    vcc   op    gnd rsil w=0.5u l=77.4u b=0
XRn    vcc   on    gnd rsil w=0.5u l=77.4u b=0
Ip     op    gnd   pulse(0 0.2m {start} 60p 60p {per16/2 - 60p} {per16})
In     on    gnd   pulse(0.2m 0 {start} 60p 60p {per16/2 - 60p} {per16})
Cp     op    gnd   20f
Cn     on    gnd   20f
.ends latchout

Xli16  vcc 0 m4p m4n latchout start={0.75*per16 - 30p}
Xlq16  vcc 0 s4p s4n latchout start={per16 - 30p}
Xfi16p vcc 0 m4p i16p follower rlen=272u
Xfi16n vcc 0 m4n i16n follower rlen=272u
Xfq16p vcc 0 s4p q16p follower rlen=272u
Xfq16n vcc 0 s4n q16n follower rlen=272u
Ci16p  i16p  0     20f
Ci16n  i16n  0     20f
Cq16p  q16p  0     20f
Cq16n  q16n  0     20f

* channel 1
Vsb    sb    0     0
Vsbb   sbb   0     {vdd}
Vtrim0 trim0 0     {vlogic*trim_bit0}
Vtrim1 trim1 0     {vlogic*trim_bit1}
Vtrim2 trim2 0     {vlogic*trim_bit2}

* ============================================================================
* core, coils and tank loads
* ============================================================================
Xcore  vcc 0 vbn i2p i2n q2p q2n i16p i16n q16p q16n sb sbb trim0 trim1 trim2
+      tip tin tqp tqn ssb_core
Xli    tip tin vcc coil
Xlq    tqp tqn vcc coil
Cwtip  tip 0 20f
Cwtin  tin 0 20f
Cwtqp  tqp 0 20f
Cwtqn  tqn 0 20f
XEip   vcc tip eip 0 npn13G2 Nx=1
XEin   vcc tin ein 0 npn13G2 Nx=1
XEqp   vcc tqp eqp 0 npn13G2 Nx=1
XEqn   vcc tqn eqn 0 npn13G2 Nx=1
REip   eip 0 1.6k
REin   ein 0 1.6k
REqp   eqp 0 1.6k
REqn   eqn 0 1.6k
CEip   eip 0 50f
CEin   ein 0 50f
CEqp   eqp 0 50f
CEqn   eqn 0 50f

* ============================================================================
* injection
* ============================================================================
* Schroeder phases keep the eleven tones' sum near 3.3 times one tone's
* peak. 20 uA a tone across the 200 ohm probe is 4 mV, and 3 uA a tone into
* ctlg moves it by about 3 mV. Their mixing products stay near 0.3% of the
* tones even at slow_hot. Every tone lies under 249.6 MHz, so no tone
* is another's image about 499.2 MHz.
.func tones(t) = sin(2*pi*fbin*t) + sin(4*pi*fbin*t - 0.5712) + sin(6*pi*fbin*t - 1.7136)
+ + sin(8*pi*fbin*t + 2.8560) + sin(10*pi*fbin*t + 0.5712) + sin(12*pi*fbin*t - 2.2848)
+ + sin(14*pi*fbin*t + 0.5712) + sin(16*pi*fbin*t + 2.8560) + sin(18*pi*fbin*t - 1.7136)
+ + sin(20*pi*fbin*t - 0.5712) + sin(22*pi*fbin*t)

Vselv  selv  0     dc 1
Vseli  seli  0     dc 0
Binjv  xcore.ctl xcore.ctlg i = 20u*v(selv)*tones(time)
Binji  0 xcore.ctlg i = 3u*v(seli)*tones(time)
Bprv   probe_v 0 v = 20u*v(selv)*tones(time)
Bpri   probe_i 0 v = 3u*v(seli)*tones(time)

.option method=gear reltol=1e-3

* ============================================================================
* runs
* ============================================================================
.control
save v(xcore.ctl) v(xcore.ctlg) v(probe_v) v(probe_i)
set wr_singlescale
set wr_vecnames
option numdgt=12

tran 1p 74.2n 0 6p uic
let ctl = v(xcore.ctl)
let ctlg = v(xcore.ctlg)
let inj_v = v(probe_v)
let inj_i = v(probe_i)
wrdata gate_v.txt ctl ctlg inj_v inj_i

alter vselv dc = 0
alter vseli dc = 1
tran 1p 74.2n 0 6p uic
let ctl = v(xcore.ctl)
let ctlg = v(xcore.ctlg)
let inj_v = v(probe_v)
let inj_i = v(probe_i)
wrdata gate_i.txt ctl ctlg inj_v inj_i
rusage time

echo "window loop 26.0e-9" > marks.txt
echo "length loop 48.0769e-9" >> marks.txt
echo "tones loop 11" >> marks.txt
.endc
.end
