* ----------------------------------------------------------------------------
* ssb_core.spice   I and Q single-sideband mixers with tank trim
* ----------------------------------------------------------------------------

* ============================================================================
* Gilbert cell with two switched lower pairs
* ============================================================================
* Pair a passes in, pair b (crossed gates) passes its inverse. The tail is
* steered by sela/selb. With pair a on, v(outp)-v(outn) follows -lo*in.

.subckt ssb_cell outp outn lop lon inp inn sela selb vbn gnd

* switching quad
* Each device is four Nx=1 instances. With one Nx=2 instance a device, at
* 1 mA peak per emitter, the kit's 10% area mismatch for each instance left
* the f0/2 feedthrough at the tanks as high as -27.7 dBc over five samples.
* Four instances at half that current density gave -38 dBc at worst.
XQ1a outp lop e1 gnd npn13G2 Nx=1                ; 0.25 mA mean each, 0.5 mA peak, below the fT peak
XQ1b outp lop e1 gnd npn13G2 Nx=1                ; as XQ1a
XQ1c outp lop e1 gnd npn13G2 Nx=1                ; as XQ1a
XQ1d outp lop e1 gnd npn13G2 Nx=1                ; as XQ1a
XQ2a outn lon e1 gnd npn13G2 Nx=1                ; as XQ1a
XQ2b outn lon e1 gnd npn13G2 Nx=1                ; as XQ1a
XQ2c outn lon e1 gnd npn13G2 Nx=1                ; as XQ1a
XQ2d outn lon e1 gnd npn13G2 Nx=1                ; as XQ1a
XQ3a outp lon e2 gnd npn13G2 Nx=1                ; as XQ1a
XQ3b outp lon e2 gnd npn13G2 Nx=1                ; as XQ1a
XQ3c outp lon e2 gnd npn13G2 Nx=1                ; as XQ1a
XQ3d outp lon e2 gnd npn13G2 Nx=1                ; as XQ1a
XQ4a outn lop e2 gnd npn13G2 Nx=1                ; as XQ1a
XQ4b outn lop e2 gnd npn13G2 Nx=1                ; as XQ1a
XQ4c outn lop e2 gnd npn13G2 Nx=1                ; as XQ1a
XQ4d outn lop e2 gnd npn13G2 Nx=1                ; as XQ1a

* lower pair a
XMa1 e1 inp sa1 gnd sg13_lv_nmos w=240u l=0.5u ng=24 as=42p ad=40p ps=105u pd=99u  ; 120 um2 for 0.36 mV offset sigma, short for gm
XMa2 e2 inn sa2 gnd sg13_lv_nmos w=240u l=0.5u ng=24 as=42p ad=40p ps=105u pd=99u  ; as XMa1
XRa1 sa1 ca gnd rsil w=4u l=57u b=0                                                       ; 100 ohm, gm*Rs above 1
XRa2 sa2 ca gnd rsil w=4u l=57u b=0                                                       ; as XRa1

* lower pair b, gates crossed
XMb1 e1 inn sb1 gnd sg13_lv_nmos w=240u l=0.5u ng=24 as=42p ad=40p ps=105u pd=99u  ; as XMa1
XMb2 e2 inp sb2 gnd sg13_lv_nmos w=240u l=0.5u ng=24 as=42p ad=40p ps=105u pd=99u  ; as XMa1
XRb1 sb1 cb gnd rsil w=4u l=57u b=0                                                       ; as XRa1
XRb2 sb2 cb gnd rsil w=4u l=57u b=0                                                       ; as XRa1

* tail steering
XSa  ca sela tail gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=4.4p ad=3.4p ps=26u pd=20u  ; about 30 ohm on, 2.5 V gate drive
XSb  cb selb tail gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=4.4p ad=3.4p ps=26u pd=20u  ; as XSa
XMt  tail vbn gnd gnd sg13_lv_nmos w=400u l=1u ng=100 as=70p ad=68p ps=500u pd=486u  ; 100 units, 2.5 mA

.ends ssb_cell

* ============================================================================
* f0/16 limiter, low-pass, followers and AC coupling
* ============================================================================
* The limiter gives the divider followers a base load only and restores a
* square. Part of its tail comes from the gate amplitude loop in ssb_core
* through ctl. The ladder only has to take the fifth harmonic and above,
* because the polyphase notch in ssb_core takes the third, so its poles sit
* near 2 GHz where rsil and MIM move the fundamental little. The poles sit
* ahead of the followers, so the gate capacitance does not set them.

.subckt ssb_lowpass vcc gnd vbn vcl vkc ctl inp inn outp outn bias

* limiter
* The cascodes hold the off side's collector about one threshold under vcc.
* On vcc it would sit two VBE over the tail, past the kit's 1.6 V VCE in the
* cold. HBT cascodes would instead forward-bias a base-collector junction by
* 0.5 V at slow_hot, where the load swings 0.9 V. The cascodes are hv devices
* because their gates sit on vcc, 2.6 V over the bulk, past the lv oxide.
XQlp   kn   inp  lim  gnd npn13G2 Nx=1            ; switches fully on the 0.4 to 0.5 Vppd follower swing
XQln   kp   inn  lim  gnd npn13G2 Nx=1            ; as XQlp
XMcasn xn   vcc  kn   gnd sg13_hv_nmos w=60u l=0.45u ng=12 as=13.2p ad=10.2p ps=78u pd=60u  ; one hv threshold under vcc, limiter VCE 0.5 to 0.8 V
XMcasp xp   vcc  kp   gnd sg13_hv_nmos w=60u l=0.45u ng=12 as=13.2p ad=10.2p ps=78u pd=60u  ; as XMcasn

* limiter tail
* The emitter node follows the divider's common mode, and with it the whole
* supply ripple. The cascode keeps that ripple off the tail devices, whose
* drains and loop-share gates otherwise turned it into 1% of tail current
* and an alternating f0/16 amplitude.
XMlc  lim  vcl  tl   gnd sg13_lv_nmos w=64u l=0.5u ng=8 as=11.6p ad=10.9p ps=70u pd=64u  ; 0.25 V over the tail devices
XMl   tl   vbn  gnd  gnd sg13_lv_nmos w=64u l=1u ng=16 as=21.8p ad=21.8p ps=139u pd=139u  ; 16 units, 0.4 mA, about fast_cold's need
XMc   tl   ctl  lims gnd sg13_lv_nmos w=64u l=1u ng=16 as=21.8p ad=21.8p ps=139u pd=139u  ; loop share
XMk   lims vkc  gnd  gnd sg13_lv_nmos w=192u l=1u ng=24 as=65.3p ad=65.3p ps=395u pd=395u  ; 48 units in 8 um fingers, cap from the rsil replica in ssb_core

* limiter load, pole 1
XRlp  vcc  xp   gnd rsil w=1u l=85.7u b=0         ; 600 ohm
XRln  vcc  xn   gnd rsil w=1u l=85.7u b=0         ; as XRlp
XC1   xp   xn   cap_cmim w=5.6u l=5.6u            ; 47 fF differential, which with the cascode drains keeps pole 1 in place

* pole 2
XR2p  xp   n2p  gnd rsil w=0.5u l=42.9u b=0       ; 600 ohm
XR2n  xn   n2n  gnd rsil w=0.5u l=42.9u b=0       ; as XR2p
XC2   n2p  n2n  cap_cmim w=7.3u l=7.3u            ; 80 fF differential

* pole 3
XR3p  n2p  n3p  gnd rsil w=0.5u l=107u b=0        ; 1.5 kohm
XR3n  n2n  n3n  gnd rsil w=0.5u l=107u b=0        ; as XR3p
XC3   n3p  n3n  cap_cmim w=3.2u l=3.2u            ; 15 fF differential, plus about 14 fF of follower input per side

* followers into the gates
* Four instances a side average the kit's per-instance area draw, which
* otherwise moves the follower pole and the f0/16 phase between I and Q.
* The gates and the notch draw about 1.5 mA at each trough of the
* fundamental, which took a 1.5 mA sink to 1% of its current at slow_hot,
* so the sinks are 100 units. In 8 um fingers they carry 3.1 mA at typical,
* more than a hundred 4 um tail-line units.
XQfp1 vcc  n3p  efp  gnd npn13G2 Nx=1             ; 3.1 mA in four
XQfp2 vcc  n3p  efp  gnd npn13G2 Nx=1             ; as XQfp1
XQfp3 vcc  n3p  efp  gnd npn13G2 Nx=1             ; as XQfp1
XQfp4 vcc  n3p  efp  gnd npn13G2 Nx=1             ; as XQfp1
XQfn1 vcc  n3n  efn  gnd npn13G2 Nx=1             ; as XQfp1
XQfn2 vcc  n3n  efn  gnd npn13G2 Nx=1             ; as XQfp1
XQfn3 vcc  n3n  efn  gnd npn13G2 Nx=1             ; as XQfp1
XQfn4 vcc  n3n  efn  gnd npn13G2 Nx=1             ; as XQfp1
XRfp  efp  sfp  gnd rsil w=2u l=51.4u b=0         ; 180 ohm, keeps the sink's VDS under 1.3 V at fast_cold
XRfn  efn  sfn  gnd rsil w=2u l=51.4u b=0         ; as XRfp
XMfp  sfp  vbn  gnd gnd sg13_lv_nmos w=400u l=1u ng=50 as=136p ad=136p ps=821u pd=821u  ; 100 units in 8 um fingers
XMfn  sfn  vbn  gnd gnd sg13_lv_nmos w=400u l=1u ng=50 as=136p ad=136p ps=821u pd=821u  ; as XMfp

* AC coupling
XCap  efp  outp cap_cmim w=75u l=75u              ; 8.4 pF
XCan  efn  outn cap_cmim w=75u l=75u              ; as XCap
XRbp  outp bias gnd rsil w=0.5u l=49u b=0         ; 700 ohm, settles the coupling in 8 ns
XRbn  outn bias gnd rsil w=0.5u l=49u b=0         ; as XRbp

.ends ssb_lowpass

* ============================================================================
* tank trim bank, one node
* ============================================================================
* A bit set to 1 switches its capacitor to ground and lowers the frequency.

.subckt ssb_trim node trim0 trim1 trim2 gnd
XC0  node d0 cap_cmim w=6.1u l=6.1u               ; LSB
XM0  d0 trim0 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=1.7p ad=1.4p ps=9u pd=9u      ; Q of the switched branch above 30
XC1  node d1 cap_cmim w=8.65u l=8.65u              ; 2 LSB
XM1  d1 trim1 gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=3.4p ad=2.7p ps=18u pd=17u   ; twice XM0
XC2  node d2 cap_cmim w=12.2u l=12.2u              ; 4 LSB
XM2  d2 trim2 gnd gnd sg13_lv_nmos w=32u l=0.13u ng=8 as=6.8p ad=5.4p ps=36u pd=34u   ; four times XM0
.ends ssb_trim

* ============================================================================
* both mixers
* ============================================================================

.subckt ssb_core vcc gnd vbn i2p i2n q2p q2n i16p i16n q16p q16n sb sbb
+ trim0 trim1 trim2 tip tin tqp tqn

* lower-pair gate bias, 0.1 V over the quad emitters
* The gates take their bias through the coupling capacitors' feed resistors.
* A follower with its collector on vcc drives lpb, so the capacitors charge at
* power-up without pulling gb down through XRg. The extra 0.1 V goes to the
* tail, which has the least headroom at slow_hot.
XRg  vcc  gb   gnd rsil w=0.5u l=71u b=0          ; 50 mV at 50 uA, against the LO's 150 mV
XQg  gb   gb   ref gnd npn13G2 Nx=1               ; diode
XMr  ref  vbn  gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=1.7p ad=1.4p ps=9u pd=9u  ; two units, 50 uA
XQh  vcc  gb   lpb gnd npn13G2 Nx=1               ; follower at the current of XQg, one VBE under gb
XMg  lpb  vbn  gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=1.7p ad=1.4p ps=9u pd=9u  ; two units, 50 uA
XCg  lpb  gnd  cap_cmim w=26u l=26u               ; 1 pF, holds the bias against gate kicks
XCb  vbn  gnd  cap_cmim w=18u l=18u               ; 0.5 pF tail line decoupling

* limiter tail cascode gate
* A diode to ground takes a tail-line current from a cascoded pmos mirror on
* vcc, so the gate carries neither the supply ripple nor the lpb ripple. The
* mirror's cascode has its bulk on its source to hold VDB under 1.6 V.
XPd1 pa   pa   vcc  vcc sg13_lv_pmos w=36u l=0.5u ng=9 as=6.9p ad=6.1p ps=45u pd=42u  ; mirror diode, short for little gate load
XPd2 pb   pb   pa   pa  sg13_lv_pmos w=36u l=0.5u ng=9 as=6.9p ad=6.1p ps=45u pd=42u  ; cascode diode
XMr2 pb   vbn  gnd  gnd sg13_lv_nmos w=72u l=1u ng=18 as=15.3p ad=12.3p ps=81u pd=78u  ; 18 units, 0.45 mA, charges the cascode gates within the bias line's ramp
XPm  pm   pa   vcc  vcc sg13_lv_pmos w=36u l=0.5u ng=9 as=6.9p ad=6.1p ps=45u pd=42u  ; as XPd1
XPmc vcl  pb   pm   pm  sg13_lv_pmos w=36u l=0.5u ng=9 as=6.9p ad=6.1p ps=45u pd=42u  ; as XPd2
XMcl vcl  vcl  gnd  gnd sg13_lv_nmos w=9u l=1u ng=3 as=2.0p ad=1.6p ps=12u pd=11u  ; diode at eight times the units' density, tail node near 0.25 V
XCcl vcl  gnd  cap_cmim w=13u l=13u               ; 0.25 pF against the cascodes' gate-drain coupling and the ctlg and dcol buses beside vcl

* f0/16 filters, shared by both mixers
XFi  vcc gnd vbn vcl vkc ctlg i16p i16n i16cp i16cn lpb ssb_lowpass
XFq  vcc gnd vbn vcl vkc ctlg q16p q16n q16cp q16cn lpb ssb_lowpass

* polyphase notch for the third harmonic
* Each gate takes its own phase through R and the phase 90 degrees behind it
* through C. The fundamental passes, while the third harmonic of a quadrature
* square wave has the reversed I/Q sequence and cancels where
* 2*pi*(3*f0/16)*R*C = 1. The notch moves with rsil and MIM, which leaves
* about 15 dB at the extreme corners, and the gate load does not move it.
XPRip i16cp i16fp gnd rsil w=4u l=42.9u b=0      ; 75 ohm, wide for matching
XPRqp q16cp q16fp gnd rsil w=4u l=42.9u b=0      ; as XPRip
XPRin i16cn i16fn gnd rsil w=4u l=42.9u b=0      ; as XPRip
XPRqn q16cn q16fn gnd rsil w=4u l=42.9u b=0      ; as XPRip
XPCip q16cp i16fp cap_cmim w=30.8u l=30.8u       ; 1.42 pF, notch at 1497.6 MHz with 75 ohm
XPCqp i16cn q16fp cap_cmim w=30.8u l=30.8u       ; as XPCip
XPCin q16cn i16fn cap_cmim w=30.8u l=30.8u       ; as XPCip
XPCqn i16cp q16fn cap_cmim w=30.8u l=30.8u       ; as XPCip

* gate amplitude loop
* The peak of the four gate nodes, less a reference drop, is compared with a
* replica at the gates' own common mode, so that the coupling capacitors'
* slow common-mode shifts stay out of the loop. The reference is an rsil drop
* at a tail-line current, so the gate swing follows the degeneration
* resistors and the lower-pair current holds over corners. The error
* amplifier integrates on the gates of the limiters' loop share. XMk caps
* that share, so that the loop cannot drive the limiters into saturation.
* The cap is a current through an rsil replica (XRk1, XRk2 into XMkr), so the cap
* current times the limiter load stays near 0.85 V at every corner. A cap
* from the tail line let 1.6 mA reach the hot load (1.2 V) and saturate the
* limiters at slow_hot, where the target lies close to the cap.
* The replica carries the detector's hold capacitance, so that both slew
* alike while the gate common mode settles after power-up. Without it the
* detector reads low during the drift and the amplitude creeps for 20 ns.
* XRm gives XPb part of the lag that XRr gives XPa, for the same reason. Its
* full value would slow the replica further while the common mode falls
* early in the start-up.
* XPc stops ctl near 1.1 V at typical, past the knee where XMk takes over,
* so that the integrator cannot wind up far while the divider starts.
* The detectors and the replica take their collectors one diode under vcc
* to keep VCE under the kit's 1.6 V in the cold. Both diodes carry 25 uA, so
* the detectors and the replica keep equal VCE.
XQd1 dcol i16fp det  gnd npn13G2 Nx=1            ; peak detector, one a gate node
XQd2 dcol i16fn det  gnd npn13G2 Nx=1            ; as XQd1
XQd3 dcol q16fp det  gnd npn13G2 Nx=1            ; as XQd1
XQd4 dcol q16fn det  gnd npn13G2 Nx=1            ; as XQd1
XQdc vcc  vcc  dcol gnd npn13G2 Nx=1             ; collector diode
XCd  det  gnd  cap_cmim w=26u l=26u              ; 1 pF hold, 12 mV ripple at 2 GHz
XRr  det  dref gnd rsil w=0.5u l=307u b=0        ; 4.3 kohm reference drop at 25 uA
XMd  dref vbn  gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one unit, 25 uA

XRc1 i16fp gcm gnd rsil w=0.5u l=200u b=0        ; 2.8 kohm common-mode sense
XRc2 i16fn gcm gnd rsil w=0.5u l=200u b=0        ; as XRc1
XRc3 q16fp gcm gnd rsil w=0.5u l=200u b=0        ; as XRc1
XRc4 q16fn gcm gnd rsil w=0.5u l=200u b=0        ; as XRc1
XQr  rcol gcm  rep  gnd npn13G2 Nx=1             ; replica of one detector
XQrc vcc  vcc  rcol gnd npn13G2 Nx=1             ; as XQdc
XMrp rep  vbn  gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as XMd
XCr  rep  gnd  cap_cmim w=26u l=26u              ; 1 pF, slews with gcm as XCd does

XRm  rep  repf gnd rsil w=0.5u l=153.5u b=0      ; 2.15 kohm, half the lag of XRr into the XPa gate
XRot vcc  ot   gnd rsil w=0.5u l=78.5u b=0       ; 1.1 kohm, 0.7 to 0.9 mA of tail
XPa  ctl  dref ot  ot  sg13_lv_pmos w=60u l=0.5u ng=12 as=11.2p ad=10.2p ps=66u pd=60u  ; sources near 1.5 V, so lv devices suffice
XPb  om   repf ot  ot  sg13_lv_pmos w=60u l=0.5u ng=12 as=11.2p ad=10.2p ps=66u pd=60u  ; as XPa
XNm  om   om   gnd gnd sg13_lv_nmos w=24u l=1u ng=6 as=5.1p ad=4.1p ps=27u pd=26u     ; mirror
XNo  ctl  om   gnd gnd sg13_lv_nmos w=24u l=1u ng=6 as=5.1p ad=4.1p ps=27u pd=26u     ; as XNm
XRz  ctl  ci   gnd rsil w=0.5u l=107u b=0        ; 1.5 kohm, zero near 110 MHz against the detector lag, damps the start-up overshoot
XCi  ci   gnd  cap_cmim w=26u l=26u              ; 1 pF beside 1.2 pF of XMc gates
XPc  gnd  vbn  ctl ctl sg13_lv_pmos w=80u l=0.5u ng=16 as=14.6p ad=13.6p ps=86u pd=80u  ; clamp, takes the whole tail near 1.1 V at typical
XRbrk ctl  ctlg gnd rsil w=0.5u l=14u b=0        ; 200 ohm, loop-gain probe point, carries no DC current

* limiter swing cap
XRk1 vcc  vkm  gnd rsil w=0.5u l=176.5u b=0       ; 2.47 kohm, half of 4.94 kohm for about 0.37 mA at typical
XRk2 vkm  vkc  gnd rsil w=0.5u l=176.5u b=0       ; as XRk1, two halves to keep the bias block low
XMkr vkc  vkc  gnd gnd sg13_lv_nmos w=64u l=1u ng=8 as=21.8p ad=21.8p ps=131u pd=131u  ; 16 units in the fingers of XMk, diode of the XMk pair

* I mixer: I2*I16 -+ Q2*Q16
XCii tip tin i2p i2n i16fp i16fn vcc gnd vbn gnd ssb_cell   ; pair b held off for matched loading
XCiq tip tin q2p q2n q16fp q16fn sbb sb  vbn gnd ssb_cell

* Q mixer: Q2*I16 +- I2*Q16
XCqi tqp tqn q2p q2n i16fp i16fn vcc gnd vbn gnd ssb_cell   ; pair b held off for matched loading
XCqq tqp tqn i2p i2n q16fp q16fn sb  sbb vbn gnd ssb_cell

* tank capacitance and load
* The tank capacitors go to ground and the shunt is split to vcc, so the
* common mode resonates near the carrier with the same damping as the
* differential mode. A floating capacitor leaves a lightly damped common-mode
* resonance near 13 GHz that the output emitter followers drive into
* oscillation.
XCtip tip gnd  cap_cmim w=28.8u l=28.8u            ; band centre near 3990 MHz at code 3 as drawn (AC probe)
XCtin tin gnd  cap_cmim w=28.8u l=28.8u            ; as XCtip
XCtqp tqp gnd  cap_cmim w=28.8u l=28.8u            ; as XCtip
XCtqn tqn gnd  cap_cmim w=28.8u l=28.8u            ; as XCtip
XRtip tip vcc  gnd rsil w=0.5u l=103u b=0          ; half of the shunt for loaded Q near 6
XRtin tin vcc  gnd rsil w=0.5u l=103u b=0          ; as XRtip
XRtqp tqp vcc  gnd rsil w=0.5u l=103u b=0          ; as XRtip
XRtqn tqn vcc  gnd rsil w=0.5u l=103u b=0          ; as XRtip

* trim banks
XBip tip trim0 trim1 trim2 gnd ssb_trim
XBin tin trim0 trim1 trim2 gnd ssb_trim
XBqp tqp trim0 trim1 trim2 gnd ssb_trim
XBqn tqn trim0 trim1 trim2 gnd ssb_trim

.ends ssb_core
