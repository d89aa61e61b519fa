* ----------------------------------------------------------------------------
* bias.spice   Tail bias reference from the bench current
* ----------------------------------------------------------------------------
* Unit tail device: sg13_lv_nmos w=4u l=1u carries 25 uA from vbn.
* A tail of N units is w=N*4u l=1u ng=N.

.subckt bias vcc gnd ibias vbn
* diode reference
XMref  ibias ibias gnd gnd sg13_lv_nmos w=16u l=1u ng=4 as=5.44e-12 ad=4.56e-12 ps=25.4u pd=22.8u  ; four units at 100 uA, l=1u for output resistance
* gate line
XRiso  ibias vbn gnd rsil w=0.5u l=10u b=0                                                        ; 140 ohm, isolates the reference from kicks on the line
XCdec  vbn gnd cap_cmim w=20u l=20u                                                                 ; 0.6 pF local decoupling, settles in well under 20 ns
.ends bias
