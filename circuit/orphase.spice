* ----------------------------------------------------------------------------
* orphase.spice   Orphase top level
* ----------------------------------------------------------------------------

.include bias.spice
.include divchain.spice
.include ssb_core.spice
.include coil.spice
.include lomux.spice
.include outbuf.spice
.include cml2cmos.spice
.include ../build/rtl/chan_retimer.spice

.subckt orphase vcc gnd vlogic clk_p clk_n ibias chan1 chan0 rst_n trim2 trim1 trim0
+ lo_i_p lo_i_n lo_q_p lo_q_n clk16

* bias and divider
Xbias    vcc gnd ibias vbn bias
Xdiv     vcc gnd vbn clk_p clk_n i2p i2n q2p q2n i16p i16n q16p q16n divchain

* mixers and tanks
Xcore    vcc gnd vbn i2p i2n q2p q2n i16p i16n q16p q16n sb sbb trim0 trim1 trim2
+        tip tin tqp tqn ssb_core
Xcoil_i  tip tin vcc coil
Xcoil_q  tqp tqn vcc coil
Cwip     tip gnd 20f                                   ; estimated wire load, tank to coil and mux
Cwin     tin gnd 20f                                   ; estimated wire load, tank to coil and mux
Cwqp     tqp gnd 20f                                   ; estimated wire load, tank to coil and mux
Cwqn     tqn gnd 20f                                   ; estimated wire load, tank to coil and mux

* output paths
Xmux_i   vcc gnd vbn i2p i2n tip tin dir dirb mip min lomux
Xmux_q   vcc gnd vbn q2p q2n tqp tqn dir dirb mqp mqn lomux
Xbuf_i   vcc gnd vbn mip min lo_i_p lo_i_n outbuf
Xbuf_q   vcc gnd vbn mqp mqn lo_q_p lo_q_n outbuf

* channel select
Xconv    vcc gnd vlogic vbn i16p i16n clk16 clkrt cml2cmos
Xconv_q  vcc gnd vlogic vbn q16p q16n clk16_dummy clkrt_dummy cml2cmos
Xretime  clkrt rst_n chan1 chan0 sideband direct vlogic gnd chan_retimer
Xshift_s vcc gnd vlogic sideband sb sbb level_up
Xshift_d vcc gnd vlogic direct dir dirb level_up
.ends orphase
