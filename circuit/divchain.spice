* ----------------------------------------------------------------------------
* divchain.spice   Clock receiver, divide-by-2 chain and LO buffers
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* CML latch
* ----------------------------------------------------------------------------
* The clock pair sits one VBE below the data and latch pairs, so ck and ckb
* must come from emitter followers. Each clock device is two instances
* because the kit draws HBT area mismatch per instance, and the clock pair
* offset turns straight into duty-cycle and quadrature error.
.subckt latch vcc gnd vbn dp dn ck ckb op on params: units=40 rlen=34.8u rwid=1u
XRp    vcc op  gnd rsil w={rwid} l={rlen} b=0                  ; load, I*R = 250 mV at typical
XRn    vcc on  gnd rsil w={rwid} l={rlen} b=0                  ; load, I*R = 250 mV at typical
XQdp   on  dp  track gnd npn13G2 Nx=1                          ; smallest device, runs near peak fT
XQdn   op  dn  track gnd npn13G2 Nx=1                          ; smallest device, runs near peak fT
XQlp   on  op  hold  gnd npn13G2 Nx=1                          ; smallest device, runs near peak fT
XQln   op  on  hold  gnd npn13G2 Nx=1                          ; smallest device, runs near peak fT
XQtr1  track ck  tail gnd npn13G2 Nx=1                         ; half of the tail each
XQtr2  track ck  tail gnd npn13G2 Nx=1                         ; half of the tail each
XQho1  hold  ckb tail gnd npn13G2 Nx=1                         ; half of the tail each
XQho2  hold  ckb tail gnd npn13G2 Nx=1                         ; half of the tail each
XMtail tail vbn gnd gnd sg13_lv_nmos w={units*4u} l=1u ng={units}
+      as={units*1.36p} ad={units*1.36p} ps={units*8.68u} pd={units*8.68u}   ; unit tails, 25 uA each
Cwop   op gnd 4f                                               ; estimated wire load
Cwon   on gnd 4f                                               ; estimated wire load
.ends latch

* ----------------------------------------------------------------------------
* Master-slave divide-by-2
* ----------------------------------------------------------------------------
* The slave copies the master, so the slave output lags the master output
* by 90 degrees of the divided frequency.
.subckt div2 vcc gnd vbn ckp ckn mp mn sp sn params: units=40 rlen=34.8u rwid=1u
Xmaster vcc gnd vbn sn sp ckp ckn mp mn latch units={units} rlen={rlen} rwid={rwid}   ; takes the inverted slave output
Xslave  vcc gnd vbn mp mn ckn ckp sp sn latch units={units} rlen={rlen} rwid={rwid}   ; tracks on the opposite clock phase
.ends div2

* ----------------------------------------------------------------------------
* Emitter follower
* ----------------------------------------------------------------------------
* Two instances halve the level-shift mismatch seen by the next stage.
.subckt follower vcc gnd in out params: rlen=180u
XQ1  vcc in out gnd npn13G2 Nx=1                               ; half of the current each
XQ2  vcc in out gnd npn13G2 Nx=1                               ; half of the current each
XRpd out gnd gnd rsil w=0.5u l={rlen} b=0                      ; rsil pull-down, the node reaches 1.6 V at fast_cold
.ends follower

* ----------------------------------------------------------------------------
* f0/2 LO buffer
* ----------------------------------------------------------------------------
* The pair's emitters sit two VBE under vcc. Without the cascode the off
* side takes all of it as VCE (1.86 V at slow_cold, over the kit's 1.6 V),
* so the cascode is added and each device takes about one VBE.
.subckt lobuf vcc gnd vbn vcb inp inn outp outn
XRp    vcc outp gnd rsil w=1u l=21.2u b=0                      ; 156 ohm, low bandwidth loss into seventeen bases
XRn    vcc outn gnd rsil w=1u l=21.2u b=0                      ; 156 ohm, low bandwidth loss into seventeen bases
XQcp1  outn vcb cn gnd npn13G2 Nx=1                            ; cascode, 0.6 mA each at full switching
XQcp2  outn vcb cn gnd npn13G2 Nx=1                            ; cascode, 0.6 mA each at full switching
XQcn1  outp vcb cp gnd npn13G2 Nx=1                            ; cascode, 0.6 mA each at full switching
XQcn2  outp vcb cp gnd npn13G2 Nx=1                            ; cascode, 0.6 mA each at full switching
XQp1   cn inp emit gnd npn13G2 Nx=1                            ; 0.6 mA each at full switching
XQp2   cn inp emit gnd npn13G2 Nx=1                            ; 0.6 mA each at full switching
XQn1   cp inn emit gnd npn13G2 Nx=1                            ; 0.6 mA each at full switching
XQn2   cp inn emit gnd npn13G2 Nx=1                            ; 0.6 mA each at full switching
XMtail emit vbn gnd gnd sg13_lv_nmos w=196u l=1u ng=49
+      as=66.6p ad=66.6p ps=425u pd=425u                       ; 49 units, 1.23 mA, one more for the overshoot lost to the cascode
.ends lobuf

* ----------------------------------------------------------------------------
* Divider chain
* ----------------------------------------------------------------------------
.subckt divchain vcc gnd vbn clkp clkn i2p i2n q2p q2n i16p i16n q16p q16n

* bias decoupling
XCvbn  vbn gnd cap_cmim w=18u l=18u                            ; 0.5 pF

* clock receiver
* The termination returns to vterm, near one latch half-swing below vcc, so
* the first clock followers sit close to the level of every later one. The
* drop is the followers' own collector current in XRvt, and it holds 115 to
* 137 mV over the corners while the half-swing spans 85 to 185 mV.
* XRvt is kept low because it alone charges the coupling capacitors at
* power-up. With 1.25 kohm the receiver lagged the supply ramp by 1.9 V, and
* the followers and the stage 1 clock pairs saw up to 2.5 V of VCE.
XCinp  rxp clkp cap_cmim w=36u l=36u                           ; 1.9 pF, 10 ohm at f0
XCinn  rxn clkn cap_cmim w=36u l=36u                           ; 1.9 pF, 10 ohm at f0
XRtp   rxp vterm gnd rsil w=2u l=13.1u b=0                     ; 50 ohm termination
XRtn   rxn vterm gnd rsil w=2u l=13.1u b=0                     ; 50 ohm termination
XRvt   vcc vterm gnd rsil w=2u l=24.5u b=0                     ; 89 ohm, carries both followers' 1.4 mA
XCvt   vterm vcc cap_cmim w=36u l=36u                          ; 1.9 pF, vterm follows vcc ripple
Xrxfp  vterm gnd rxp ck1p follower rlen=155u                   ; 2.1 kohm, 0.7 mA
Xrxfn  vterm gnd rxn ck1n follower rlen=155u                   ; 2.1 kohm, 0.7 mA
Cwck1p ck1p gnd 10f                                            ; estimated wire load
Cwck1n ck1n gnd 10f                                            ; estimated wire load

* stage 1, f0/2 quadrature
Xdiv1  vcc gnd vbn ck1p ck1n m1p m1n s1p s1n div2 units=40 rlen=34.8u rwid=1u   ; 1.0 mA per latch, 250 ohm
Cwm1p  m1p gnd 6f                                              ; estimated wire load
Cwm1n  m1n gnd 6f                                              ; estimated wire load
Cws1p  s1p gnd 6f                                              ; estimated wire load
Cws1n  s1n gnd 6f                                              ; estimated wire load

* stage 1 followers, I and Q alike
Xfm1p  vcc gnd m1p em1p follower rlen=181u                     ; 2.5 kohm, 0.6 mA
Xfm1n  vcc gnd m1n em1n follower rlen=181u                     ; 2.5 kohm, 0.6 mA
Xfs1p  vcc gnd s1p es1p follower rlen=181u                     ; 2.5 kohm, 0.6 mA
Xfs1n  vcc gnd s1n es1n follower rlen=181u                     ; 2.5 kohm, 0.6 mA
Cwem1p em1p gnd 10f                                            ; estimated wire load
Cwem1n em1n gnd 10f                                            ; estimated wire load
Cwes1p es1p gnd 10f                                            ; estimated wire load
Cwes1n es1n gnd 10f                                            ; estimated wire load

* LO buffer cascode base
* The pair's base-collector junction is forward-biased by about the drop
* plus 80 mV, the cascode's by the output swing less the drop. A 65 mV drop
* keeps both under 0.3 V at slow_hot.
XRcb   vcc vcb gnd rsil w=0.5u l=46.4u b=0                     ; 650 ohm, 65 mV at 100 uA
XQcb1  vcb vcb cb1 gnd npn13G2 Nx=1                            ; keeps the sink VDS low
XQcb2  cb1 cb1 cb2 gnd npn13G2 Nx=1                            ; keeps the sink VDS low
XMcb   cb2 vbn gnd gnd sg13_lv_nmos w=16u l=1u ng=4
+      as=5.44p ad=5.44p ps=34.7u pd=34.7u                     ; four units, 100 uA
XCcb   vcb vcc cap_cmim w=18u l=18u                            ; 0.5 pF, vcb follows vcc
Cwvcb  vcb gnd 10f                                             ; estimated wire load, route to both buffers

* LO buffers
XloI   vcc gnd vbn vcb em1p em1n i2p i2n lobuf                   ; each net drives sixteen quad bases and a mux follower
XloQ   vcc gnd vbn vcb es1p es1n q2p q2n lobuf                   ; each net drives sixteen quad bases and a mux follower
Cwi2p  i2p gnd 20f                                             ; estimated wire load, route to mixers
Cwi2n  i2n gnd 20f                                             ; estimated wire load, route to mixers
Cwq2p  q2p gnd 20f                                             ; estimated wire load, route to mixers
Cwq2n  q2n gnd 20f                                             ; estimated wire load, route to mixers

* stage 2 on I, and its dummy on Q
* The dummy is a copy of stage 2 with the same followers on its master
* outputs, so its kickback into the Q followers matches stage 2 on I. Without
* the dummy followers slow_hot shows 0.4 degrees of quadrature error.
Xdiv2  vcc gnd vbn em1p em1n m2p m2n s2p s2n div2 units=16 rlen=44.2u rwid=0.5u      ; 0.4 mA per latch, 625 ohm
Xdummy vcc gnd vbn es1p es1n m2dp m2dn s2dp s2dn div2 units=16 rlen=44.2u rwid=0.5u  ; copy of stage 2
Xfm2p  vcc gnd m2p em2p follower rlen=436u                     ; 6 kohm, 0.25 mA
Xfm2n  vcc gnd m2n em2n follower rlen=436u                     ; 6 kohm, 0.25 mA
Xfdm2p vcc gnd m2dp em2dp follower rlen=436u                   ; copy of Xfm2p
Xfdm2n vcc gnd m2dn em2dn follower rlen=436u                   ; copy of Xfm2n

* stage 3
Xdiv3  vcc gnd vbn em2p em2n m3p m3n s3p s3n div2 units=10 rlen=71.6u rwid=0.5u      ; 0.25 mA per latch, 1 kohm
Xfm3p  vcc gnd m3p em3p follower rlen=545u                     ; 7.5 kohm, 0.2 mA
Xfm3n  vcc gnd m3n em3n follower rlen=545u                     ; 7.5 kohm, 0.2 mA

* stage 4, f0/16 quadrature
Xdiv4  vcc gnd vbn em3p em3n m4p m4n s4p s4n div2 units=8 rlen=77.4u rwid=0.5u       ; 0.2 mA per latch, 1.08 kohm

* f0/16 drivers
Xfi16p vcc gnd m4p i16p follower rlen=272u                     ; 3.75 kohm, 0.4 mA, sinks the filter edges
Xfi16n vcc gnd m4n i16n follower rlen=272u                     ; 3.75 kohm, 0.4 mA, sinks the filter edges
Xfq16p vcc gnd s4p q16p follower rlen=272u                     ; 3.75 kohm, 0.4 mA, sinks the filter edges
Xfq16n vcc gnd s4n q16n follower rlen=272u                     ; 3.75 kohm, 0.4 mA, sinks the filter edges
Cwi16p i16p gnd 20f                                            ; estimated wire load, route to mixers
Cwi16n i16n gnd 20f                                            ; estimated wire load, route to mixers
Cwq16p q16p gnd 20f                                            ; estimated wire load, route to mixers
Cwq16n q16n gnd 20f                                            ; estimated wire load, route to mixers

.ends divchain
