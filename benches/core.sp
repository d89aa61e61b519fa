ssb_core alone: tank waveforms of both mixers on channels 1 and 3
* ----------------------------------------------------------------------------
* core.sp   SSB core testbench with quadrature drives and coils
* ----------------------------------------------------------------------------
.include ../circuit/bias.spice
.include ../circuit/coil.spice
.include ../circuit/divchain.spice
.include ../circuit/ssb_core.spice
.include ../circuit/trim_table.spice

.param per16    = {1/499.2e6}
.param period   = {2/499.2e6}
.param hop      = 30.2n
.param clean16  = 0
.param ctl_hold = 0
.param ctl_from = 1.0
.param ripple_at = 0

* ============================================================================
* supply, bias
* ============================================================================
* ripple_at moves the ripple's edges against the f0/16 edges (diagnostic only)
Vramp  vramp 0     pwl(0 0 2n {vdd})
Vrip   vcc   vramp pulse(-10m 10m {ripple_at} 100p 100p {period/2 - 100p} {period})

* Diagnostic only: clean16=1 feeds the f0/16 source from the ramp without
* the ripple, which parts the core's own ripple share from the common mode
* that reaches it on the f0/16 inputs.
B16    vcc16 0     v = clean16*v(vramp) + (1 - clean16)*v(vcc)

Ibias  vcc   ibias 100u
Rbias  vcc   ibias 1meg
Xbias  vcc   0 ibias vbn bias

* ============================================================================
* drives
* ============================================================================
* f0/2 LO at vcc - 0.15 V, 125 mV per side, through 100 ohm
Vi2p   si2p  vcc   sin(-0.15  0.125 3993.6e6 0 0 90)
Vi2n   si2n  vcc   sin(-0.15 -0.125 3993.6e6 0 0 90)
Vq2p   sq2p  vcc   sin(-0.15  0.125 3993.6e6 0 0 0)
Vq2n   sq2n  vcc   sin(-0.15 -0.125 3993.6e6 0 0 0)
Ri2p   si2p  i2p   100
Ri2n   si2n  i2n   100
Rq2p   sq2p  q2p   100
Rq2n   sq2n  q2n   100

* f0/16 from the divider's last latch outputs (1.08 kohm rsil loads, 0.2 mA
* switched with 60 ps edges) through copies of the divider's output followers
.subckt latchout vcc gnd op on params: start=0
XRp    vcc   op    gnd rsil w=0.5u l=77.4u b=0
XRn    vcc   on    gnd rsil w=0.5u l=77.4u b=0
Ip     op    gnd   pulse(0 0.2m {start} 60p 60p {per16/2 - 60p} {per16})
In     on    gnd   pulse(0.2m 0 {start} 60p 60p {per16/2 - 60p} {per16})
Cp     op    gnd   20f
Cn     on    gnd   20f
.ends latchout

Xli16  vcc16 0 m4p m4n latchout start={0.75*per16 - 30p}
Xlq16  vcc16 0 s4p s4n latchout start={per16 - 30p}
Xfi16p vcc16 0 m4p i16p follower rlen=272u
Xfi16n vcc16 0 m4n i16n follower rlen=272u
Xfq16p vcc16 0 s4p q16p follower rlen=272u
Xfq16n vcc16 0 s4n q16n follower rlen=272u
Ci16p  i16p  0     20f
Ci16n  i16n  0     20f
Cq16p  q16p  0     20f
Cq16n  q16n  0     20f

* channel 1 until the hop, channel 3 after it
Vsb    ssb   0     pwl(0 0 {hop} 0 {hop + 50p} {vdd})
Vsbb   ssbb  0     pwl(0 {vdd} {hop} {vdd} {hop + 50p} 0)
Rsb    ssb   sb    100
Rsbb   ssbb  sbb   100
Vtrim0 trim0 0     {vlogic*trim_bit0}
Vtrim1 trim1 0     {vlogic*trim_bit1}
Vtrim2 trim2 0     {vlogic*trim_bit2}

* ============================================================================
* core, coils and output multiplexer inputs
* ============================================================================
Xcore  vcc 0 vbn i2p i2n q2p q2n i16p i16n q16p q16n sb sbb trim0 trim1 trim2
+      tip tin tqp tqn ssb_core
Xli    tip tin vcc coil
Xlq    tqp tqn vcc coil
Cwtip   tip 0 20f                                   ; estimated wire load, tank to coil and mux
Cwtin   tin 0 20f                                   ; estimated wire load, tank to coil and mux
Cwtqp   tqp 0 20f                                   ; estimated wire load, tank to coil and mux
Cwtqn   tqn 0 20f                                   ; estimated wire load, tank to coil and mux

* Diagnostic only: ctl_hold (farads) holds the loop's control node from
* ctl_from volts, which takes the amplitude loop out of the ripple path.
.if (ctl_hold > 0)
Chold  xcore.ctl 0 {ctl_hold} ic={ctl_from}
.endif

* gate follower current references: a copy of the followers' series rsil at
* their current, and the MIM coupling capacitance at this corner
.csparam ccouple = {cap_carea*75*75 + 40e-18*4*75}
Ifref  0     rfref 2.5m
XRfref rfref 0     0 rsil w=2u l=51.4u b=0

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

* KLU stopped the drawn core with 'timestep too small' at 2.7 ns at
* slow_cold, slow_hot and fast_cold, in the Q16 input follower; the sparse
* solver runs through at about 1.3 times the CPU time.
.option method=gear reltol=1e-4
.option warn=1 maxwarns=1000000

* ============================================================================
* run
* ============================================================================
* Channel 1 is sampled from 26 ns, after the bias line, the AC coupling and
* the gate amplitude loop have settled, and channel 3 from 36 ns, 5.8 ns
* after the hop. The loop is within 2% of its channel 1 value by 20 ns at
* every corner (gate_settle_ns).
*
* The 3 ps maximum step keeps the tank amplitudes within 1% and the dBc
* figures within 0.4 dB of a 1.5 ps run at typical, in half its CPU time.
.control
save v(tip) v(tin) v(tqp) v(tqn)
save v(xcore.i16fp) v(xcore.i16fn) v(xcore.q16fp) v(xcore.q16fn)
save v(xcore.xcii.sa1) v(xcore.xcii.sa2) v(xcore.xcii.ca) v(xcore.ctl) v(rfref)
save v(xcore.xfi.efp) v(xcore.xfi.efn) v(xcore.xfq.efp) v(xcore.xfq.efn)
save v(xcore.xfi.sfp) v(xcore.xfi.sfn) v(xcore.xfq.sfp) v(xcore.xfq.sfn)
save v(xcore.i16cp) v(xcore.i16cn) v(xcore.q16cp) v(xcore.q16cn)
tran 1p 40.2n 0 3p uic
rusage time

* gate follower emitter currents: series resistor plus coupling capacitor
let rfollow = v(rfref)[length(v(rfref)) - 1]/2.5e-3
let follow_ip = (v(xcore.xfi.efp) - v(xcore.xfi.sfp))/rfollow + ccouple*deriv(v(xcore.xfi.efp) - v(xcore.i16cp))
let follow_in = (v(xcore.xfi.efn) - v(xcore.xfi.sfn))/rfollow + ccouple*deriv(v(xcore.xfi.efn) - v(xcore.i16cn))
let follow_qp = (v(xcore.xfq.efp) - v(xcore.xfq.sfp))/rfollow + ccouple*deriv(v(xcore.xfq.efp) - v(xcore.q16cp))
let follow_qn = (v(xcore.xfq.efn) - v(xcore.xfq.sfn))/rfollow + ccouple*deriv(v(xcore.xfq.efn) - v(xcore.q16cn))
let ctl = v(xcore.ctl)

* tanks, lower-pair gates, and the I16 cell's always-on pair
let tank_i = v(tip) - v(tin)
let tank_q = v(tqp) - v(tqn)
let gate_i = v(xcore.i16fp) - v(xcore.i16fn)
let gate_q = v(xcore.q16fp) - v(xcore.q16fn)
let pair_diff = v(xcore.xcii.sa1) - v(xcore.xcii.sa2)
let pair_sum = v(xcore.xcii.sa1) + v(xcore.xcii.sa2) - 2*v(xcore.xcii.ca)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata core.txt tank_i tank_q gate_i gate_q pair_diff pair_sum ctl follow_ip follow_in follow_qp follow_qn

echo "window ch1 26.0e-9" > marks.txt
echo "window ch3 36.0e-9" >> marks.txt
.endc
.end
