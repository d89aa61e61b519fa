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
* f0/16 low-pass and AC coupling
* ============================================================================

.subckt ssb_lowpass inp inn outp outn bias gnd

* pole 1
XR1p inp  n1p gnd rsil w=4u l=4.5u b=0            ; 10 ohm, adds to the 30 ohm driver
XR1n inn  n1n gnd rsil w=4u l=4.5u b=0            ; as XR1p
XC1  n1p  n1n cap_cmim w=48u l=48u                ; 3.4 pF differential

* pole 2
XR2p n1p  n2p gnd rsil w=2u l=9.5u b=0            ; 37 ohm
XR2n n1n  n2n gnd rsil w=2u l=9.5u b=0            ; as XR2p
XC2  n2p  n2n cap_cmim w=29u l=29u                ; 1.3 pF differential

* AC coupling
XCap n2p  n3p cap_cmim w=52u l=52u                ; 4 pF
XCan n2n  n3n cap_cmim w=52u l=52u                ; as XCap
XRbp n3p  bias gnd rsil w=0.5u l=70u b=0          ; 1 kohm gate bias feed
XRbn n3n  bias gnd rsil w=0.5u l=70u b=0          ; as XRbp

* pole 3, into the gates
XR3p n3p  outp gnd rsil w=1u l=22u b=0            ; 161 ohm into about 2.2 pF of gates
XR3n n3n  outn gnd rsil w=1u l=22u b=0            ; as XR3p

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
XRg  vcc  gb   gnd rsil w=0.5u l=214u b=0         ; 150 mV at 50 uA, as the LO common mode
XQg  gb   gb   lpb gnd npn13G2 Nx=1               ; diode
XMg  lpb  vbn  gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=1.7p ad=1.4p ps=9u pd=9u  ; two units, 50 uA
XCg  lpb  gnd  cap_cmim w=26u l=26u               ; 1 pF, holds the bias against gate kicks
XCb  vbn  gnd  cap_cmim w=18u l=18u               ; 0.5 pF tail line decoupling

* f0/16 filters, shared by both mixers
XFi  i16p i16n i16fp i16fn lpb gnd ssb_lowpass
XFq  q16p q16n q16fp q16fn lpb gnd ssb_lowpass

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
