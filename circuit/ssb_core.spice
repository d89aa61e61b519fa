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
XQ1  outp lop e1 gnd npn13G2 Nx=2                ; 1 mA mean per side, Nx=2 keeps the 2 mA peak near top fT
XQ2  outn lon e1 gnd npn13G2 Nx=2                ; as XQ1
XQ3  outp lon e2 gnd npn13G2 Nx=2                ; as XQ1
XQ4  outn lop e2 gnd npn13G2 Nx=2                ; as XQ1

* lower pair a
XMa1 e1 inp sa1 gnd sg13_lv_nmos w=160u l=0.75u ng=16 as=28p ad=27p ps=70u pd=66u  ; 120 um2 for 0.36 mV offset sigma
XMa2 e2 inn sa2 gnd sg13_lv_nmos w=160u l=0.75u ng=16 as=28p ad=27p ps=70u pd=66u  ; as XMa1
XRa1 sa1 ca gnd rsil w=4u l=10u b=0                                                       ; degeneration, wide for matching
XRa2 sa2 ca gnd rsil w=4u l=10u b=0                                                       ; as XRa1

* lower pair b, gates crossed
XMb1 e1 inn sb1 gnd sg13_lv_nmos w=160u l=0.75u ng=16 as=28p ad=27p ps=70u pd=66u  ; as XMa1
XMb2 e2 inp sb2 gnd sg13_lv_nmos w=160u l=0.75u ng=16 as=28p ad=27p ps=70u pd=66u  ; as XMa1
XRb1 sb1 cb gnd rsil w=4u l=10u b=0                                                       ; as XRa1
XRb2 sb2 cb gnd rsil w=4u l=10u b=0                                                       ; as XRa1

* tail steering
XSa  ca sela tail gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=4.4p ad=3.4p ps=26u pd=20u  ; about 30 ohm on, 2.5 V gate drive
XSb  cb selb tail gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=4.4p ad=3.4p ps=26u pd=20u  ; as XSa
XMt  tail vbn gnd gnd sg13_lv_nmos w=296u l=1u ng=74 as=52p ad=50p ps=370u pd=360u  ; 74 units, 2 mA at 0.6 V

Cw1  e1 gnd 10f                                   ; estimated wire load
Cw2  e2 gnd 10f                                   ; estimated wire load
.ends ssb_cell

* ============================================================================
* f0/16 limiter, low-pass, followers and AC coupling
* ============================================================================
* The limiter gives the divider followers a base load only and restores a
* square of fixed I*R swing. The three poles sit ahead of the followers, so
* cap_cmim and rsil set them and the gate capacitance does not. Impedance
* rises along the ladder to keep the sections apart.

.subckt ssb_lowpass vcc gnd vbn inp inn outp outn bias

* limiter, pole 1 in its load
XQlp  xn   inp  lim  gnd npn13G2 Nx=1             ; switches fully on the 0.4 to 0.5 Vppd follower swing
XQln  xp   inn  lim  gnd npn13G2 Nx=1             ; as XQlp
XMl   lim  vbn  gnd  gnd sg13_lv_nmos w=192u l=1u ng=48 as=65.3p ad=65.3p ps=417u pd=417u  ; 48 units, 1.2 mA
XRlp  vcc  xp   gnd rsil w=1u l=85.7u b=0         ; 600 ohm, about 0.6 V swing per side
XRln  vcc  xn   gnd rsil w=1u l=85.7u b=0         ; as XRlp
XC1   xp   xn   cap_cmim w=13.2u l=13.2u          ; 0.26 pF differential, 500 MHz with the loads

* pole 2
XR2p  xp   n2p  gnd rsil w=0.5u l=128.6u b=0      ; 1.8 kohm, three times the load
XR2n  xn   n2n  gnd rsil w=0.5u l=128.6u b=0      ; as XR2p
XC2   n2p  n2n  cap_cmim w=7.3u l=7.3u            ; 80 fF differential

* pole 3
XR3p  n2p  n3p  gnd rsil w=0.5u l=321u b=0        ; 4.5 kohm, 2.5 times XR2p
XR3n  n2n  n3n  gnd rsil w=0.5u l=321u b=0        ; as XR3p
XC3   n3p  n3n  cap_cmim w=3.7u l=3.7u            ; 20 fF differential, about 7 fF of follower input per side adds

* followers into the gates
XQfp  vcc  n3p  efp  gnd npn13G2 Nx=1             ; 1.1 mA sinks 2.2 pF of gates at full swing
XQfn  vcc  n3n  efn  gnd npn13G2 Nx=1             ; as XQfp
XRfp  efp  gnd  gnd rsil w=0.5u l=81u b=0         ; 1.13 kohm, 1.1 mA; rsil because the node reaches 1.4 V
XRfn  efn  gnd  gnd rsil w=0.5u l=81u b=0         ; as XRfp

* AC coupling
XCap  efp  outp cap_cmim w=75u l=75u              ; 8.4 pF, passes 0.8 of the swing onto 2.2 pF of gates
XCan  efn  outn cap_cmim w=75u l=75u              ; as XCap
XRbp  outp bias gnd rsil w=0.5u l=49u b=0         ; 700 ohm, settles the coupling in 8 ns
XRbn  outn bias gnd rsil w=0.5u l=49u b=0         ; as XRbp

Cwp  outp gnd 30f                                 ; estimated wire load
Cwn  outn gnd 30f                                 ; estimated wire load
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

* lower-pair gate bias, one VBE under the quad bases
* The gates take their bias through the coupling capacitors' feed resistors.
* A follower with its collector on vcc drives lpb, so the capacitors charge at
* power-up without pulling gb down through XRg.
XRg  vcc  gb   gnd rsil w=0.5u l=214u b=0         ; 150 mV at 50 uA, as the LO common mode
XQg  gb   gb   ref gnd npn13G2 Nx=1               ; diode
XMr  ref  vbn  gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=1.7p ad=1.4p ps=9u pd=9u  ; two units, 50 uA
XQh  vcc  gb   lpb gnd npn13G2 Nx=1               ; follower at the current of XQg, one VBE under gb
XMg  lpb  vbn  gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=1.7p ad=1.4p ps=9u pd=9u  ; two units, 50 uA
XCg  lpb  gnd  cap_cmim w=26u l=26u               ; 1 pF, holds the bias against gate kicks
XCb  vbn  gnd  cap_cmim w=18u l=18u               ; 0.5 pF tail line decoupling

* f0/16 filters, shared by both mixers
XFi  vcc gnd vbn i16p i16n i16fp i16fn lpb ssb_lowpass
XFq  vcc gnd vbn q16p q16n q16fp q16fn lpb ssb_lowpass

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
XCtip tip gnd  cap_cmim w=30.3u l=30.3u            ; fixed tank capacitor, centred with the bank at code 3
XCtin tin gnd  cap_cmim w=30.3u l=30.3u            ; as XCtip
XCtqp tqp gnd  cap_cmim w=30.3u l=30.3u            ; as XCtip
XCtqn tqn gnd  cap_cmim w=30.3u l=30.3u            ; as XCtip
XRtip tip vcc  gnd rsil w=0.5u l=103u b=0          ; half of the shunt for loaded Q near 6
XRtin tin vcc  gnd rsil w=0.5u l=103u b=0          ; as XRtip
XRtqp tqp vcc  gnd rsil w=0.5u l=103u b=0          ; as XRtip
XRtqn tqn vcc  gnd rsil w=0.5u l=103u b=0          ; as XRtip

* trim banks
XBip tip trim0 trim1 trim2 gnd ssb_trim
XBin tin trim0 trim1 trim2 gnd ssb_trim
XBqp tqp trim0 trim1 trim2 gnd ssb_trim
XBqn tqn trim0 trim1 trim2 gnd ssb_trim

Cwip tip  gnd 20f                                 ; estimated wire load
Cwin tin  gnd 20f                                 ; estimated wire load
Cwqp tqp  gnd 20f                                 ; estimated wire load
Cwqn tqn  gnd 20f                                 ; estimated wire load
.ends ssb_core
