* ----------------------------------------------------------------------------
* outbuf.spice   Output buffer driving the receive mixer quad
* ----------------------------------------------------------------------------

.subckt outbuf vcc gnd vbn inp inn outp outn

* input followers
XQfp    vcc inp inf_p gnd npn13G2 Nx=1                     ; 1 mA, light load on the mux
XQfn    vcc inn inf_n gnd npn13G2 Nx=1                     ; 1 mA, light load on the mux
XRfp    inf_p gnd gnd rsil w=1u l=215u b=0                 ; 1 mA pull-down
XRfn    inf_n gnd gnd rsil w=1u l=215u b=0                 ; 1 mA pull-down

* degenerated pair
XQp     cn inf_p ep gnd npn13G2 Nx=2                       ; 2 mA per side
XQn     cp inf_n en gnd npn13G2 Nx=2                       ; 2 mA per side
XRde    ep en gnd rsil w=1u l=22.5u b=0                    ; 160 ohm split-tail degeneration
XMtp    ep vbn gnd gnd sg13_lv_nmos w=320u l=1u ng=80 as=58.4e-12 ad=54.4e-12 ps=67.2u pd=54.4u  ; 80 units, 2 mA
XMtn    en vbn gnd gnd sg13_lv_nmos w=320u l=1u ng=80 as=58.4e-12 ad=54.4e-12 ps=67.2u pd=54.4u  ; 80 units, 2 mA

* Cascodes split the 2 V from the pins to the pair emitters, which would
* otherwise put 1.8 V across the pair at fast_cold.
XQcn    outn vcb cn gnd npn13G2 Nx=2                       ; same size as the pair
XQcp    outp vcb cp gnd npn13G2 Nx=2                       ; same size as the pair

* loads
XRlp    vcc outp gnd rsil w=2u l=48u b=0                   ; 170 ohm, pins near vcc - 0.34 V
XRln    vcc outn gnd rsil w=2u l=48u b=0                   ; 170 ohm, pins near vcc - 0.34 V
Cwp     outp gnd 50f                                       ; estimated wire load to the receive mixer
Cwn     outn gnd 50f                                       ; estimated wire load to the receive mixer

* cascode base
XRcb    vcc vcb gnd rsil w=0.5u l=290u b=0                 ; 4 kohm, base 0.4 V under vcc
XQcb1   vcb vcb cb1 gnd npn13G2 Nx=1                       ; keeps the sink VDS low
XQcb2   cb1 cb1 cb2 gnd npn13G2 Nx=1                       ; keeps the sink VDS low
XMcb    cb2 vbn gnd gnd sg13_lv_nmos w=16u l=1u ng=4 as=3.5e-12 ad=2.7e-12 ps=14.2u pd=2.7u  ; 4 units, 100 uA
XCcb    vcb vcc cap_cmim w=18u l=18u                       ; 0.5 pF, holds vcb on vcc

* vbn decoupling
XCvbn   vbn gnd cap_cmim w=18u l=18u                       ; 0.5 pF local decoupling
.ends outbuf
