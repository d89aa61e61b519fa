* ----------------------------------------------------------------------------
* core_fixture.spice   Drawn core with drives, coils and loads
* ----------------------------------------------------------------------------
* Every kit device of the model runs sits in this file, so the comparison run
* and the parameter runs draw the same mismatch in the same order. The decks
* around it add only sources and set the schedule through these nodes:
*   env_i2, env_q2   0 to 1, amplitude of the I2 and Q2 drives
*   sel              0 for channel 1, 1 for channel 3
* Trim pins come from trim_table.spice unless the deck sets trim_force.

.param per16  = {1/499.2e6}
.param period = {2/499.2e6}

* ============================================================================
* supply, bias
* ============================================================================
Vramp  vramp 0     dc {vdd} pwl(0 0 2n {vdd})
Vrip   vcc   vramp pulse(-10m 10m 0 100p 100p {period/2 - 100p} {period})

Ibias  vcc   ibias 100u
Rbias  vcc   ibias 1meg
Xbias  vcc   0 ibias vbn bias

* ============================================================================
* drives
* ============================================================================
* f0/2 LO at vcc - 0.15 V, 125 mV per side, through 100 ohm. With its
* envelope at zero a bus sits at its mean level, where each quad splits its
* current evenly and its cell gives the tank no differential signal.
Bi2p   si2p  vcc   v = -0.15 + 0.125*v(env_i2)*cos(2*pi*3993.6e6*time)
Bi2n   si2n  vcc   v = -0.15 - 0.125*v(env_i2)*cos(2*pi*3993.6e6*time)
Bq2p   sq2p  vcc   v = -0.15 + 0.125*v(env_q2)*sin(2*pi*3993.6e6*time)
Bq2n   sq2n  vcc   v = -0.15 - 0.125*v(env_q2)*sin(2*pi*3993.6e6*time)
Ri2p   si2p  i2p   100
Ri2n   si2n  i2n   100
Rq2p   sq2p  q2p   100
Rq2n   sq2n  q2n   100

* f0/16 from latch-like outputs through copies of the divider's followers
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

* sideband select through 100 ohm
Bsb    ssb   0     v = {vdd}*v(sel)
Bsbb   ssbb  0     v = {vdd}*(1 - v(sel))
Rsb    ssb   sb    100
Rsbb   ssbb  sbb   100
Vtrim0 trim0 0     {vlogic*trim_bit0}
Vtrim1 trim1 0     {vlogic*trim_bit1}
Vtrim2 trim2 0     {vlogic*trim_bit2}

* ============================================================================
* core, coils and multiplexer inputs
* ============================================================================
Xcore  vcc 0 vbn i2p i2n q2p q2n i16p i16n q16p q16n sb sbb trim0 trim1 trim2
+      tip tin tqp tqn ssb_core
Xli    tip tin vcc coil
Xlq    tqp tqn vcc coil
Cwtip  tip   0     20f                                   ; estimated wire load, tank to coil and mux
Cwtin  tin   0     20f                                   ; estimated wire load, tank to coil and mux
Cwtqp  tqp   0     20f                                   ; estimated wire load, tank to coil and mux
Cwtqn  tqn   0     20f                                   ; estimated wire load, tank to coil and mux

* multiplexer inputs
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

* AC sources, zero in the transient: 1 A differential into each tank, and a
* positive-sequence current into the limiter collectors of the f0/16 path
Iati   tin   tip   dc 0 ac 1
Iatq   tqn   tqp   dc 0 ac 1
Iafip  0 xcore.xfi_xp dc 0 ac 0.5
Iafin  0 xcore.xfi_xn dc 0 ac 0.5 180
Iafqp  0 xcore.xfq_xp dc 0 ac 0.5 -90
Iafqn  0 xcore.xfq_xn dc 0 ac 0.5 90

.option method=gear reltol=1e-4
.option warn=1 maxwarns=1000000
