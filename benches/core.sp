ssb_core alone: tank waveforms of both mixers on channels 1 and 3
* ----------------------------------------------------------------------------
* core.sp   SSB core testbench with quadrature drives and coils
* ----------------------------------------------------------------------------
.include ../circuit/bias.spice
.include ../circuit/coil.spice
.include ../circuit/ssb_core.spice

.param code   = 3
.param per16  = {1/499.2e6}
.param edge16 = 80p
.param period = {2/499.2e6}
.param hop    = 64.2n

* ============================================================================
* supply, bias
* ============================================================================
Vramp  vramp 0     pwl(0 0 2n {vdd})
Vrip   vcc   vramp pulse(-10m 10m 0 100p 100p {period/2 - 100p} {period})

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

* f0/16 square waves at 1.4 V, 125 mV per side, through 30 ohm
Vi16p  si16p 0 pulse(1.275 1.525 {0.75*per16 - edge16/2} {edge16} {edge16} {per16/2 - edge16} {per16})
Vi16n  si16n 0 pulse(1.525 1.275 {0.75*per16 - edge16/2} {edge16} {edge16} {per16/2 - edge16} {per16})
Vq16p  sq16p 0 pulse(1.275 1.525 {per16 - edge16/2} {edge16} {edge16} {per16/2 - edge16} {per16})
Vq16n  sq16n 0 pulse(1.525 1.275 {per16 - edge16/2} {edge16} {edge16} {per16/2 - edge16} {per16})
Ri16p  si16p i16p  30
Ri16n  si16n i16n  30
Rq16p  sq16p q16p  30
Rq16n  sq16n q16n  30

* channel 1 until the hop, channel 3 after it
Vsb    ssb   0     pwl(0 0 {hop} 0 {hop + 50p} {vdd})
Vsbb   ssbb  0     pwl(0 {vdd} {hop} {vdd} {hop + 50p} 0)
Rsb    ssb   sb    100
Rsbb   ssbb  sbb   100
Vtrim0 trim0 0     {vlogic*(code - 2*floor(code/2))}
Vtrim1 trim1 0     {vlogic*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trim2 0     {vlogic*floor(code/4)}

* ============================================================================
* core, coils and output multiplexer inputs
* ============================================================================
Xcore  vcc 0 vbn i2p i2n q2p q2n i16p i16n q16p q16n sb sbb trim0 trim1 trim2
+      tip tin tqp tqn ssb_core
Xli    tip tin vcc coil
Xlq    tqp tqn vcc coil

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

.option method=gear reltol=1e-4
.save v(tip) v(tin) v(tqp) v(tqn)

* ============================================================================
* run
* ============================================================================
* Channel 1 is sampled from 60 ns, after the bias line has charged, and
* channel 3 from 70 ns, 5.8 ns after the hop. Each window is one 4.006 ns
* repetition period on a 1 ps grid.
.control
tran 1p 74.00641n 60n 2p uic
linearize v(tip) v(tin) v(tqp) v(tqn)
let vi = v(tip) - v(tin)
let vq = v(tqp) - v(tqn)
let npts = 4006
let start3 = 10000
let twopi = 2*3.14159265358979
let window = 2/499.2e6
set wr_singlescale
set wr_vecnames
set tranplot = $curplot

foreach chan 1 3
  setplot $tranplot
  if $chan = 1
    let first = 0
  else
    let first = start3
  end
  let last = first + npts - 1
  let tt = time[first,last] - time[first]
  let wi = vi[first,last]
  let wq = vq[first,last]

  * image estimate from a DFT at the carrier and image bins
  if $chan = 1
    let kc = 14
    let km = 18
  else
    let kc = 18
    let km = 14
  end
  let cc = mean(wi*cos(twopi*kc*tt/window))
  let sc = mean(wi*sin(twopi*kc*tt/window))
  let cm = mean(wi*cos(twopi*km*tt/window))
  let sm = mean(wi*sin(twopi*km*tt/window))
  let imgi = 10*log10((cm^2 + sm^2)/(cc^2 + sc^2))
  let cc = mean(wq*cos(twopi*kc*tt/window))
  let sc = mean(wq*sin(twopi*kc*tt/window))
  let cm = mean(wq*cos(twopi*km*tt/window))
  let sm = mean(wq*sin(twopi*km*tt/window))
  let imgq = 10*log10((cm^2 + sm^2)/(cc^2 + sc^2))
  if imgq > imgi
    let imgi = imgq
  end
  set img{$chan} = "$&imgi"

  * window written as its own plot with time as the scale
  let wt = time[first,last]
  setplot new
  let time = {$tranplot}.wt
  let vi_core = {$tranplot}.wi
  let vq_core = {$tranplot}.wq
  setscale time
  wrdata core_ch{$chan}.txt vi_core vq_core
end

let worst = $img1
if $img3 > $img1
  let worst = $img3
end
echo "core_image_ch1_dbc = $img1"
echo "core_image_ch3_dbc = $img3"
echo "core_image_est_dbc = $&worst"
.endc
.end
