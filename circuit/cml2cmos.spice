* ----------------------------------------------------------------------------
* cml2cmos.spice   f0/16 CML to 1.2 V clock, and level shifter
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* CML to CMOS converter
* ----------------------------------------------------------------------------
* clk16 is the pin and clkrt the retimer's clock, each from its own buffer.
* The Q16 pair carries an identical copy with its outputs left unloaded, so
* that I16 and Q16 see the same input load.

.subckt cml2cmos vcc gnd vlogic vbn inp inn clk16 clkrt
* input pair, mirror load
XMinp  d1  inp src  gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36e-12 ad=0.8e-12 ps=8.6u pd=4.8u    ; 0.3 V of 0.5 V drive steers the whole tail
XMinn  d2  inn src  gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36e-12 ad=0.8e-12 ps=8.6u pd=4.8u    ; matches XMinp
XMmir  d1  d1  vcc  vcc sg13_hv_pmos w=6u l=0.45u ng=2 as=2.04e-12 ad=1.2e-12 ps=12.6u pd=6.8u   ; diode side of the mirror
XMout  d2  d1  vcc  vcc sg13_hv_pmos w=6u l=0.45u ng=2 as=2.04e-12 ad=1.2e-12 ps=12.6u pd=6.8u   ; output side, full swing at d2
XMtail src vbn gnd  gnd sg13_lv_nmos w=48u l=1u ng=12 as=9.6e-12 ad=8.16e-12 ps=64u pd=56u     ; 12 units, 300 uA

* square-up on vcc, both phases
XMp1   sq  d2  vcc  vcc sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u ; drives a thick-gate pull-down and XMp3
XMn1   sq  d2  gnd  gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
XMp3   sqb sq  vcc  vcc sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u ; as XMp1
XMn3   sqb sq  gnd  gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
XMp4   sqd sqb vcc  vcc sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u ; as XMp1
XMn4   sqd sqb gnd  gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u

* down to vlogic
* Thick-gate pull-downs under a thin cross-coupled pmos pair on vlogic. An
* hv pmos pulling up from vlogic has only vlogic of gate drive: with the
* rated pin load it reached 0.21 V at slow_cold, and on one buffer input its
* width let the 2.5 V gate edges kick lv 0.5 V past both rails. Here both
* edges are driven at full gate drive, and the latch holds each node.
XMda   lv  sqd gnd    gnd    sg13_hv_nmos w=4u l=0.45u ng=2 as=1.02e-12 ad=0.68e-12 ps=7.36u pd=4.68u   ; 2.5 V of gate drive overpowers XMpa
XMdb   lvb sqb gnd    gnd    sg13_hv_nmos w=4u l=0.45u ng=2 as=1.02e-12 ad=0.68e-12 ps=7.36u pd=4.68u   ; as XMda
XMpa   lv  lvb vlogic vlogic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u   ; weak, so the pull-downs win
XMpb   lvb lv  vlogic vlogic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u   ; as XMpa
Xlvb   lvb_nc lvb vlogic gnd sg13g2_buf_2                                                            ; dummy input, loads lvb as lv is loaded
XClv   lv  gnd cap_cmim w=2.6u l=2.6u                                                               ; 10 fF, holds the gate edges' kick near 0.1 V
XClvb  lvb gnd cap_cmim w=3.65u l=3.65u                                                             ; 20 fF, lvb is left undriven for an inverter delay

* kit buffers on vlogic
Xsplit ck    lv vlogic gnd sg13g2_buf_2                                                             ; the one input on lv
Xpin   clk16 ck vlogic gnd sg13g2_buf_8                                                             ; 100 fF and a kit flop at the pin
Xret   clkrt ck vlogic gnd sg13g2_buf_2                                                             ; two retimer flops

* decoupling and wiring
XCdec  vbn gnd cap_cmim w=14u l=14u                                                                 ; 0.3 pF local bias decoupling
Cwire  clkrt gnd 10f                                                                                ; estimated wire load to the flops
.ends cml2cmos

* ----------------------------------------------------------------------------
* Level shifter, 1.2 V to 2.5 V
* ----------------------------------------------------------------------------

.subckt level_up vcc gnd vlogic in out outb
* input inverter on vlogic
XMpi   inb in  vlogic vlogic sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.82e-12 ad=0.82e-12 ps=5.48u pd=5.48u ; complement for the right side
XMni   inb in  gnd    gnd    sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41e-12 ad=0.41e-12 ps=3.08u pd=3.08u

* pull-downs under cascodes
XMdl   xl  in  gnd    gnd    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72e-12 ad=2.04e-12 ps=16.4u pd=14.6u   ; overpowers the cross-coupled pmos
XMdr   xr  inb gnd    gnd    sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72e-12 ad=2.04e-12 ps=16.4u pd=14.6u
XMcl   nl  vlogic xl  gnd    sg13_hv_nmos w=10u l=0.45u ng=4 as=2.72e-12 ad=2.04e-12 ps=16.4u pd=14.6u ; keeps the thin drains under vlogic, wide for its 0.5 V overdrive
XMcr   nr  vlogic xr  gnd    sg13_hv_nmos w=10u l=0.45u ng=4 as=2.72e-12 ad=2.04e-12 ps=16.4u pd=14.6u

* cross-coupled load
XMpl   nl  nr  vcc    vcc    sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u ; weak, so the pull-downs win
XMpr   nr  nl  vcc    vcc    sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

* output buffers on vcc
* The nmos is the wider device, so that each output flips early on the slow
* rising edge of its pmos-pulled input.
XMpo   out  nl vcc    vcc    sg13_hv_pmos w=6u l=0.45u ng=2 as=2.04e-12 ad=1.2e-12 ps=12.6u pd=6.8u   ; tail-switch gates, about 0.2 pF
XMno   out  nl gnd    gnd    sg13_hv_nmos w=8u l=0.45u ng=4 as=2.72e-12 ad=2.04e-12 ps=16.4u pd=14.6u ; low trip point
XMpb   outb nr vcc    vcc    sg13_hv_pmos w=6u l=0.45u ng=2 as=2.04e-12 ad=1.2e-12 ps=12.6u pd=6.8u
XMnb   outb nr gnd    gnd    sg13_hv_nmos w=8u l=0.45u ng=4 as=2.72e-12 ad=2.04e-12 ps=16.4u pd=14.6u
.ends level_up
