* ----------------------------------------------------------------------------
* bias.spice   Tail bias reference from the bench current
* ----------------------------------------------------------------------------
* Unit tail device: sg13_lv_nmos w=4u l=1u carries 25 uA from vbn.
* A tail of N units is w=N*4u l=1u ng=N.
*
* The tails load the gate line with some 100 pF, which the 100 uA reference
* alone would charge in hundreds of nanoseconds. An emitter follower drives
* the line through 50 ohm instead. The resistor keeps the line's capacitance
* out of the reference loop, whose second pole then sits at the follower's
* small local node.

.subckt bias vcc gnd ibias vbn
* reference loop
XMref  ibias vref gnd gnd sg13_lv_nmos w=14u l=1u ng=4 as=4.76e-12 ad=3.99e-12 ps=23.4u pd=21.0u ; 3.5 units: its 1.25 V drain gains 14% over a 0.6 V tail
XCcomp ibias gnd cap_cmim w=14u l=14u                                                          ; 0.3 pF, dominant pole of the loop
XQef   vcc ibias vref gnd npn13G2 Nx=1                                                         ; supplies the line's gate charge
XRef   vref gnd gnd rsil w=0.5u l=200u b=0                                                     ; 2.8 kohm, about 150 uA through the follower

* gate line
XRline vref vbn gnd rsil w=4u l=28u b=0                                                        ; 50 ohm, 5 ns with the tails' gates
XCdec  vbn gnd cap_cmim w=20u l=20u                                                             ; 0.6 pF local decoupling
.ends bias
