* ----------------------------------------------------------------------------
* lomux.spice   Output multiplexer, f0/2 or mixer tank
* ----------------------------------------------------------------------------
* dir high selects f0/2 (lop/lon), dir low selects the tank (tkp/tkn).
* Both paths are non-inverting from input to outp/outn.

.subckt lomux vcc gnd vbn lop lon tkp tkn dir dirb outp outn

* ----------------------------------------------------------------------------
* Input followers
* ----------------------------------------------------------------------------
XQflop  vcc lop lof_p gnd npn13G2 Nx=1                     ; one small base on each LO net
XQflon  vcc lon lof_n gnd npn13G2 Nx=1                     ; one small base on each LO net
XQftkp  vcc tkp tkf_p gnd npn13G2 Nx=1                     ; one small base on each tank node
XQftkn  vcc tkn tkf_n gnd npn13G2 Nx=1                     ; one small base on each tank node
XRflop  lof_p gnd gnd rsil w=0.5u l=400u b=0               ; 0.3 mA pull-down
XRflon  lof_n gnd gnd rsil w=0.5u l=400u b=0               ; 0.3 mA pull-down
XRftkp  tkf_p gnd gnd rsil w=0.5u l=400u b=0               ; 0.3 mA pull-down
XRftkn  tkf_n gnd gnd rsil w=0.5u l=400u b=0               ; 0.3 mA pull-down

* ----------------------------------------------------------------------------
* f0/2 pair
* ----------------------------------------------------------------------------
XQlop   lo_cn lof_p lo_ep gnd npn13G2 Nx=2                 ; 1.5 mA, Nx=2 for a lower VBE at slow_cold
XQlon   lo_cp lof_n lo_en gnd npn13G2 Nx=2                 ; 1.5 mA, Nx=2 for a lower VBE at slow_cold
XRlode  lo_ep lo_en gnd rsil w=1u l=57u b=0                ; 400 ohm split-tail, channel 2 over 400 mVppd at fast_cold
XQlocn  outn vcb lo_cn gnd npn13G2 Nx=2                    ; cascode, isolates the pair when off
XQlocp  outp vcb lo_cp gnd npn13G2 Nx=2                    ; cascode, isolates the pair when off
XMlosp  lo_ep dir tail_p gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=7.6e-12 ad=6.8e-12 ps=47.6u pd=42.7u  ; under 0.1 V at 1.5 mA
XMlosn  lo_en dir tail_n gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=7.6e-12 ad=6.8e-12 ps=47.6u pd=42.7u  ; under 0.1 V at 1.5 mA

* ----------------------------------------------------------------------------
* Tank pair
* ----------------------------------------------------------------------------
* The degeneration meets at one node, so the large tail and switch
* capacitance sits on a virtual ground. Split-tail degeneration here would
* tilt the gain by 0.7 dB between channels 1 and 3.
XQtkp   tk_cn tkf_p tk_ep gnd npn13G2 Nx=2                 ; same as the f0/2 pair
XQtkn   tk_cp tkf_n tk_en gnd npn13G2 Nx=2                 ; same as the f0/2 pair
XRtkdp  tk_ep tk_c gnd rsil w=1u l=16.4u b=0               ; 115 ohm, under 1 dB compression at 1.5x tank swing
XRtkdn  tk_en tk_c gnd rsil w=1u l=16.4u b=0               ; 115 ohm, under 1 dB compression at 1.5x tank swing
XQtkcn  outn vcb tk_cn gnd npn13G2 Nx=2                    ; cascode, isolates the pair when off
XQtkcp  outp vcb tk_cp gnd npn13G2 Nx=2                    ; cascode, isolates the pair when off
XMtksp  tk_c dirb tail_p gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=7.6e-12 ad=6.8e-12 ps=47.6u pd=42.7u  ; under 0.1 V at 1.5 mA
XMtksn  tk_c dirb tail_n gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=7.6e-12 ad=6.8e-12 ps=47.6u pd=42.7u  ; under 0.1 V at 1.5 mA

* ----------------------------------------------------------------------------
* Shared tails and load
* ----------------------------------------------------------------------------
* The two tails are steered, never switched off, so vcc current stays
* constant through a hop.
XMtlp   tail_p vbn gnd gnd sg13_lv_nmos w=240u l=1u ng=60 as=43.8e-12 ad=40.8e-12 ps=50.4u pd=40.8u  ; 60 units, 1.5 mA
XMtln   tail_n vbn gnd gnd sg13_lv_nmos w=240u l=1u ng=60 as=43.8e-12 ad=40.8e-12 ps=50.4u pd=40.8u  ; 60 units, 1.5 mA
XRldp   vcc outp gnd rsil w=2u l=45.5u b=0                 ; 160 ohm
XRldn   vcc outn gnd rsil w=2u l=45.5u b=0                 ; 160 ohm
Cwop    outp gnd 20f                                       ; estimated wire load to the buffer
Cwon    outn gnd 20f                                       ; estimated wire load to the buffer

* ----------------------------------------------------------------------------
* Cascode base
* ----------------------------------------------------------------------------
XRcb    vcc vcb gnd rsil w=0.5u l=107u b=0                 ; 1.5 kohm, base 0.15 V under vcc
XQcb1   vcb vcb cb1 gnd npn13G2 Nx=1                       ; keeps the sink VDS low
XQcb2   cb1 cb1 cb2 gnd npn13G2 Nx=1                       ; keeps the sink VDS low
XMcb    cb2 vbn gnd gnd sg13_lv_nmos w=16u l=1u ng=4 as=3.5e-12 ad=2.7e-12 ps=14.2u pd=2.7u  ; 4 units, 100 uA
XCcb    vcb vcc cap_cmim w=18u l=18u                       ; 0.5 pF, holds vcb on vcc

* vbn decoupling
XCvbn   vbn gnd cap_cmim w=18u l=18u                       ; 0.5 pF local decoupling
.ends lomux
