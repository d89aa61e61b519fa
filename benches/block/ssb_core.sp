ssb_core block bench: tank amplitude, image and spurs on channels 1 and 3
* ----------------------------------------------------------------------------
* ssb_core.sp   Block testbench for the SSB mixer core
* ----------------------------------------------------------------------------
.include ../../circuit/bias.spice
.include ../../circuit/coil.spice
.include ../../circuit/ssb_core.spice

.param code   = 3
.param sbsel  = 0
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4)}
.param per16  = {1/499.2e6}
.param edge16 = 80p
.param period = {2/499.2e6}

* ============================================================================
* supply, bias
* ============================================================================
* 20 mVpp square ripple at 249.6 MHz on top of a 2 ns ramp
Vramp  vramp 0     pwl(0 0 2n {vdd})
Vrip   vcc   vramp pulse(-10m 10m 0 100p 100p {period/2 - 100p} {period})
Vmeas  vcc   vccm  0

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

* f0/16 square waves at the divider followers' level, vcc - 0.94 V, 125 mV
* per side, through 30 ohm. They ride on vcc, so the limiter bases never sit
* above an unpowered core during the ramp.
Vi16p  si16p vcc pulse(-1.065 -0.815 {0.75*per16 - edge16/2} {edge16} {edge16} {per16/2 - edge16} {per16})
Vi16n  si16n vcc pulse(-0.815 -1.065 {0.75*per16 - edge16/2} {edge16} {edge16} {per16/2 - edge16} {per16})
Vq16p  sq16p vcc pulse(-1.065 -0.815 {per16 - edge16/2} {edge16} {edge16} {per16/2 - edge16} {per16})
Vq16n  sq16n vcc pulse(-0.815 -1.065 {per16 - edge16/2} {edge16} {edge16} {per16/2 - edge16} {per16})
Ri16p  si16p i16p  30
Ri16n  si16n i16n  30
Rq16p  sq16p q16p  30
Rq16n  sq16n q16n  30

* sideband select from the 2.5 V level shifter, trim from vlogic
Vsb    ssb   0     {vdd*sbsel}
Vsbb   ssbb  0     {vdd*(1 - sbsel)}
Rsb    ssb   sb    100
Rsbb   ssbb  sbb   100
Vtrim0 trim0 0     {vlogic*bit0}
Vtrim1 trim1 0     {vlogic*bit1}
Vtrim2 trim2 0     {vlogic*bit2}

* ============================================================================
* core, coils and output multiplexer inputs
* ============================================================================
Xcore  vccm 0 vbn i2p i2n q2p q2n i16p i16n q16p q16n sb sbb trim0 trim1 trim2
+      tip tin tqp tqn ssb_core
Xli    tip tin vccm coil
Xlq    tqp tqn vccm coil
Cwtip   tip 0 20f                                   ; estimated wire load, tank to coil and mux
Cwtin   tin 0 20f                                   ; estimated wire load, tank to coil and mux
Cwtqp   tqp 0 20f                                   ; estimated wire load, tank to coil and mux
Cwtqn   tqn 0 20f                                   ; estimated wire load, tank to coil and mux

* one EF base per tank node, 1 mA into the multiplexer pair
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

.option method=gear reltol=1e-4 klu
.save v(tip) v(tin) v(tqp) v(tqn) i(Vmeas)
.save v(xcore.xcii.e1) v(xcore.xcii.e2) v(xcore.xcii.sa1) v(xcore.xcii.tail)

* ============================================================================
* runs
* ============================================================================
* Each channel is one run from the supply ramp, sampled over one 4.006 ns
* repetition period after 60 ns. The bias line needs about 50 ns to charge
* the tail gates from the 100 uA reference. A DFT at 249.6 MHz bins gives
* the tones.
.control
let twopi = 2*3.14159265358979
let window = 2/499.2e6
foreach side 0 1
  alterparam sbsel = $side
  reset
  tran 1p 64.00641n 60n 2p uic
  * quad collector-emitter peak, lower pair and tail headroom
  let vce = vecmax(v(tip) - v(xcore.xcii.e2))
  let vce2 = vecmax(v(tin) - v(xcore.xcii.e1))
  if vce2 > vce
    let vce = vce2
  end
  let vdsl = vecmin(v(xcore.xcii.e1) - v(xcore.xcii.sa1))
  let vdst = vecmin(v(xcore.xcii.tail))
  set quad_vce = "$&vce"
  set pair_vds = "$&vdsl"
  set tail_vds = "$&vdst"
  linearize v(tip) v(tin) v(tqp) v(tqn) i(vmeas)
  let supply = 1000*mean(i(vmeas))
  set supply_ma = "$&supply"
  let last = length(time) - 2
  let tt = time[0,last] - time[0]
  let vi = v(tip)[0,last] - v(tin)[0,last]
  let vq = v(tqp)[0,last] - v(tqn)[0,last]
  if $side = 0
    let carrier = 14
    let image = 18
    set chan = 1
  else
    let carrier = 18
    let image = 14
    set chan = 3
  end

  * tone amplitude at every even bin up to 2*f0 (bin 64), both tanks
  let ampi = vector(65)*0
  let ampq = vector(65)*0
  let k = 2
  while k < 65
    let ci = 2*mean(vi*cos(twopi*k*tt/window))
    let si = 2*mean(vi*sin(twopi*k*tt/window))
    let cq = 2*mean(vq*cos(twopi*k*tt/window))
    let sq = 2*mean(vq*sin(twopi*k*tt/window))
    let ampi[k] = sqrt(ci^2 + si^2)
    let ampq[k] = sqrt(cq^2 + sq^2)
    let k = k + 2
  end

  let ac = ampi[carrier]
  let aq = ampq[carrier]
  let imgi = 20*log10(ampi[image]/ac)
  let imgq = 20*log10(ampq[image]/aq)
  let feedi = 20*log10(ampi[16]/ac)
  let feedq = 20*log10(ampq[16]/aq)

  * worst other tone, carrier harmonics and image left out
  let spur = -200
  let spurbin = 0
  let k = 2
  while k < 65
    let harmonic = (k - carrier*floor(k/carrier)) = 0
    if (k <> image) & (harmonic = 0)
      let si = 20*log10(ampi[k]/ac)
      let sq = 20*log10(ampq[k]/aq)
      if si > spur
        let spur = si
        let spurbin = k
      end
      if sq > spur
        let spur = sq
        let spurbin = k
      end
    end
    let k = k + 2
  end

  let ppi = 2000*ac
  let ppq = 2000*aq
  let image_dbc = imgi
  if imgq > imgi
    let image_dbc = imgq
  end
  let spur_mhz = spurbin*249.6
  echo "ch{$chan}_tank_i_mvppd = $&ppi"
  echo "ch{$chan}_tank_q_mvppd = $&ppq"
  echo "ch{$chan}_image_i_dbc = $&imgi"
  echo "ch{$chan}_image_q_dbc = $&imgq"
  echo "ch{$chan}_image_dbc = $&image_dbc"
  echo "ch{$chan}_feedthrough_dbc = $&feedi"
  echo "ch{$chan}_spur_dbc = $&spur"
  echo "ch{$chan}_spur_mhz = $&spur_mhz"
  echo "ch{$chan}_supply_ma = $supply_ma"
  echo "ch{$chan}_quad_vce_max = $quad_vce"
  echo "ch{$chan}_pair_vds_min = $pair_vds"
  echo "ch{$chan}_tail_vds_min = $tail_vds"
end
.endc
.end
