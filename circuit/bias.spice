* ----------------------------------------------------------------------------
* bias.spice   Tail bias reference from the bench current
* ----------------------------------------------------------------------------
* Unit tail device: sg13_lv_nmos w=4u l=1u carries 25 uA from vbn.
* A tail of N units is w=N*4u l=1u ng=N.
*
* The tails load the gate line with some 100 pF, which the 100 uA reference
* alone would charge in hundreds of nanoseconds. An emitter follower drives
* the line through about 40 ohm instead. The resistor keeps the line's
* capacitance out of the reference loop, whose second pole then sits at the
* follower's small local node.

.subckt bias vcc gnd ibias vbn
* reference loop
XMref  ibias vgate gnd gnd sg13_lv_nmos w=14u l=1u ng=4 as=4.76e-12 ad=3.99e-12 ps=23.4u pd=21.0u ; 3.5 units: its 1.25 V drain gains 14% over a 0.6 V tail
XRgate vref vgate gnd rsil w=0.5u l=14u b=0                                                     ; 200 ohm, loop-gain probe point
XCcomp ibias gnd cap_cmim w=10u l=10u                                                           ; 0.15 pF, dominant pole of the loop
XQef   vcol ibias vref gnd npn13G2 Nx=1                                                         ; supplies the line's gate charge
XQcol  vcc vcc vcol gnd npn13G2 Nx=1                                                            ; follower VCE 1.0 to 1.4 V
XRef   vref gnd gnd rsil w=0.5u l=200u b=0                                                      ; 2.8 kohm, about 150 uA through the follower

* The follower's base is a high-impedance node, so XQcol takes one VBE off
* its VCE to stay clear of open-base breakdown. Ccomp is kept small so that
* the base comes up with the supply ramp: with 0.3 pF the follower still saw
* 1.8 V for a nanosecond at power-up.
*
* XRgate carries no current. The bias bench injects across it to break the
* loop without moving the operating point.

* gate line
XRline vref vbn gnd rsil w=5u l=28u b=0                                                         ; 39 ohm, 4 ns with the tails' gates
XCdec  vbn gnd cap_cmim w=20u l=20u                                                             ; 0.6 pF local decoupling
.ends bias
