Orphase ripple attribution bench: ripple on one block's supply, channel 1 after a hop
* ----------------------------------------------------------------------------
* ripple.sp   Supply ripple on one block at a time
* ----------------------------------------------------------------------------
* The top level is wired here again with one supply net a block. Block
* ripple_block (1 bias, 2 divchain, 3 ssb_core and coils, 4 lomux, 5 outbuf,
* 6 cml2cmos and level_up, 7 every block, 0 none) takes the 20 mVpp square ripple,
* and every other block runs from the clean ramp. The deck has no default,
* so that the sweep sets it:
* signoff sim ... --at ripple_block=0,1,2,3,4,5,6,7 --at divider_state=N.
*
* The select schedule, time step and tolerance are the spectrum bench's, and
* the run stops after its channel 1 window, so that ripple_block=7 gives the
* spectrum bench's channel 1 figure. A window at 20 ns fell inside the gate
* amplitude loop's settling (Orphase design review, section 5).

.include ../circuit/bias.spice
.include ../circuit/divchain.spice
.include ../circuit/ssb_core.spice
.include ../circuit/coil.spice
.include ../circuit/lomux.spice
.include ../circuit/outbuf.spice
.include ../circuit/cml2cmos.spice
.include ../build/rtl/chan_retimer.spice
.include ../circuit/trim_table.spice
.include rx_quad.spice
.include schedule.spice

.param t_ripple = {1/249.6e6}

* ============================================================================
* supplies
* ============================================================================
Vvcc     vcc_ramp 0 pwl(0 0 2n {vdd})
Vlogic   vlogic   0 pwl(0 0 2n {vlogic})
Vrip1    vcc_bias vcc_ramp pulse({-10m*(ripple_block==1||ripple_block==7)} {10m*(ripple_block==1||ripple_block==7)} 0 100p 100p {t_ripple/2-100p} {t_ripple})
Vrip2    vcc_div  vcc_ramp pulse({-10m*(ripple_block==2||ripple_block==7)} {10m*(ripple_block==2||ripple_block==7)} 0 100p 100p {t_ripple/2-100p} {t_ripple})
Vrip3    vcc_core vcc_ramp pulse({-10m*(ripple_block==3||ripple_block==7)} {10m*(ripple_block==3||ripple_block==7)} 0 100p 100p {t_ripple/2-100p} {t_ripple})
Vrip4    vcc_mux  vcc_ramp pulse({-10m*(ripple_block==4||ripple_block==7)} {10m*(ripple_block==4||ripple_block==7)} 0 100p 100p {t_ripple/2-100p} {t_ripple})
Vrip5    vcc_buf  vcc_ramp pulse({-10m*(ripple_block==5||ripple_block==7)} {10m*(ripple_block==5||ripple_block==7)} 0 100p 100p {t_ripple/2-100p} {t_ripple})
Vrip6    vcc_conv vcc_ramp pulse({-10m*(ripple_block==6||ripple_block==7)} {10m*(ripple_block==6||ripple_block==7)} 0 100p 100p {t_ripple/2-100p} {t_ripple})

Iref     vcc_ramp ibias 100u
Rref     vcc_ramp ibias 1meg

* ============================================================================
* clock, pins and loads
* ============================================================================
Vclk_p   clk_src_p 0 sin(0 0.3 7987.2e6 0 0 0)
Vclk_n   clk_src_n 0 sin(0 -0.3 7987.2e6 0 0 0)
Rclk_p   clk_src_p clk_p 50
Rclk_n   clk_src_n clk_n 50

Vtrim0   trim0 0 pwl(0 0 2n {vlogic*trim_bit0})
Vtrim1   trim1 0 pwl(0 0 2n {vlogic*trim_bit1})
Vtrim2   trim2 0 pwl(0 0 2n {vlogic*trim_bit2})

Vrx      vrx 0 pwl(0 0 2n 2.5)
Xrx_i    vrx 0 lo_i_p lo_i_n rx_quad
Xrx_q    vrx 0 lo_q_p lo_q_n rx_quad

* clk16 pin load: 100 fF and one kit flop's clock input, on their own supply
Cpin     clk16 0 100f
Vuser    vuser 0 pwl(0 0 2n {vlogic})
Xuser    user_q user_qn clk16 user_qn vuser vuser 0 sg13g2_dfrbp_1

* ============================================================================
* divider start state
* ============================================================================
* Each divide-by-2 stage can start in either phase, and numerical noise in
* the supply ramp picks one, so runs differ in the phase of f0/16 against
* f0/2 and the ripple. That moved the every-block figure by 1.0 dB and gave
* ripple_block=0 another state than ripple_block=7. Sinks on one master
* output of each stage hold the chain until 6 ns, after which it runs from
* the state that divider_state names (bit 0 stage 1 to bit 3 stage 4).
* divider_state has no default either, so that --at must set it.
.param kick_bit1 = {divider_state - 2*floor(divider_state/2)}
.param kick_bit2 = {floor(divider_state/2) - 2*floor(divider_state/4)}
.param kick_bit3 = {floor(divider_state/4) - 2*floor(divider_state/8)}
.param kick_bit4 = {floor(divider_state/8) - 2*floor(divider_state/16)}
Ikick1p  xdiv.m1p 0 pwl(0 {1.5m*kick_bit1}     6n {1.5m*kick_bit1}     6.1n 0)
Ikick1n  xdiv.m1n 0 pwl(0 {1.5m*(1-kick_bit1)} 6n {1.5m*(1-kick_bit1)} 6.1n 0)
Ikick2p  xdiv.m2p 0 pwl(0 {0.6m*kick_bit2}     6n {0.6m*kick_bit2}     6.1n 0)
Ikick2n  xdiv.m2n 0 pwl(0 {0.6m*(1-kick_bit2)} 6n {0.6m*(1-kick_bit2)} 6.1n 0)
Ikick3p  xdiv.m3p 0 pwl(0 {0.4m*kick_bit3}     6n {0.4m*kick_bit3}     6.1n 0)
Ikick3n  xdiv.m3n 0 pwl(0 {0.4m*(1-kick_bit3)} 6n {0.4m*(1-kick_bit3)} 6.1n 0)
Ikick4p  xdiv.m4p 0 pwl(0 {0.3m*kick_bit4}     6n {0.3m*kick_bit4}     6.1n 0)
Ikick4n  xdiv.m4n 0 pwl(0 {0.3m*(1-kick_bit4)} 6n {0.3m*(1-kick_bit4)} 6.1n 0)

* ============================================================================
* top level, one supply a block
* ============================================================================
Xbias    vcc_bias 0 ibias vbn bias
Xdiv     vcc_div  0 vbn clk_p clk_n i2p i2n q2p q2n i16p i16n q16p q16n divchain
Xcore    vcc_core 0 vbn i2p i2n q2p q2n i16p i16n q16p q16n sb sbb trim0 trim1 trim2
+        tip tin tqp tqn ssb_core
Xcoil_i  tip tin vcc_core coil
Xcoil_q  tqp tqn vcc_core coil
Cwtip   tip 0 20f                                   ; estimated wire load, tank to coil and mux
Cwtin   tin 0 20f                                   ; estimated wire load, tank to coil and mux
Cwtqp   tqp 0 20f                                   ; estimated wire load, tank to coil and mux
Cwtqn   tqn 0 20f                                   ; estimated wire load, tank to coil and mux
Xmux_i   vcc_mux 0 vbn i2p i2n tip tin dir dirb mip min lomux
Xmux_q   vcc_mux 0 vbn q2p q2n tqp tqn dir dirb mqp mqn lomux
Xbuf_i   vcc_buf 0 vbn mip min lo_i_p lo_i_n outbuf
Xbuf_q   vcc_buf 0 vbn mqp mqn lo_q_p lo_q_n outbuf
Xconv    vcc_conv 0 vlogic vbn i16p i16n clk16 clkrt cml2cmos
Xconv_q  vcc_conv 0 vlogic vbn q16p q16n clk16_dummy clkrt_dummy cml2cmos
Xretime  clkrt rst_n chan1 chan0 sideband direct vlogic 0 chan_retimer
Xshift_s vcc_conv 0 vlogic sideband sb sbb level_up
Xshift_d vcc_conv 0 vlogic direct dir dirb level_up

.option method=trap reltol=1e-3 klu
.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(i16p) v(i16n) v(q16p) v(q16n)
save v(xcore.xfi_lim) v(xcore.xfi_xp) v(xcore.xfi_xn) v(xcore.i16fp) v(xcore.i16fn)
save v(xcore.ctl) v(xcore.xcii_tail) v(vbn)
tran 4p 35.2n 0 4p uic
rusage time

* stages of the I16 path
* The core is simulated as extracted, whose inner nets are flat names
* (xfi_lim for xfi.lim).
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let divider_i_dm = v(i16p) - v(i16n)
let divider_i_cm = (v(i16p) + v(i16n))/2
let divider_q_dm = v(q16p) - v(q16n)
let divider_q_cm = (v(q16p) + v(q16n))/2
let limiter_emitter = v(xcore.xfi_lim)
let limiter_dm = v(xcore.xfi_xp) - v(xcore.xfi_xn)
let limiter_cm = (v(xcore.xfi_xp) + v(xcore.xfi_xn))/2
let gate_dm = v(xcore.i16fp) - v(xcore.i16fn)
let gate_cm = (v(xcore.i16fp) + v(xcore.i16fn))/2
let ctl = v(xcore.ctl)
let tail = v(xcore.xcii_tail)
let bias_line = v(vbn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ripple.txt lo_i lo_q divider_i_dm divider_i_cm divider_q_dm divider_q_cm limiter_emitter
+ limiter_dm limiter_cm gate_dm gate_cm ctl tail bias_line

echo "window ch1 31.0e-9" > marks.txt
.endc
.end
