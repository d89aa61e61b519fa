* ----------------------------------------------------------------------------
* harness.spice   Supplies, clock, bias, trim and loads of every bench
* ----------------------------------------------------------------------------

.include ../circuit/trim_table.spice
.include rx_quad.spice

.param t_ripple = {1/249.6e6}

* supplies: ramp, then 20 mVpp square ripple on vcc
Vvcc     vcc_ramp 0      pwl(0 0 2n {vdd})
Vripple  vcc      vcc_ramp pulse(-10m 10m 0 100p 100p {t_ripple/2-100p} {t_ripple})
Vlogic   vlogic   0      pwl(0 0 2n {vlogic})

* bias current, 100 uA with 1 Mohm
Iref     vcc_ramp ibias  100u
Rref     vcc_ramp ibias  1meg

* sine clock, 0.6 Vppd differential at the pins: two 50 ohm sources of 0.3 V
* amplitude in antiphase into the on-chip 50 ohm terminations
* A pulse source would put four breakpoints in every clock period, which cost
* a quarter of the time steps.
Vclk_p   clk_src_p 0 sin(0 0.3 7987.2e6 0 0 0)
Vclk_n   clk_src_n 0 sin(0 -0.3 7987.2e6 0 0 0)
Rclk_p   clk_src_p clk_p 50
Rclk_n   clk_src_n clk_n 50

* static trim pins
Vtrim0   trim0 0 pwl(0 0 2n {vlogic*trim_bit0})
Vtrim1   trim1 0 pwl(0 0 2n {vlogic*trim_bit1})
Vtrim2   trim2 0 pwl(0 0 2n {vlogic*trim_bit2})

* receive-mixer replica quads on their own supply
Vrx      vrx 0 pwl(0 0 2n 2.5)
Xrx_i    vrx 0 lo_i_p lo_i_n rx_quad
Xrx_q    vrx 0 lo_q_p lo_q_n rx_quad

* clk16 pin load: 100 fF and one kit flop's clock input, on their own supply
* so that the IP's vlogic power leaves out the user's flop
Cpin     clk16 0 100f
Vuser    vuser 0 pwl(0 0 2n {vlogic})
Xuser    user_q user_qn clk16 user_qn vuser vuser 0 sg13g2_dfrbp_1

* the IP
Xdut     vcc 0 vlogic clk_p clk_n ibias chan1 chan0 rst_n trim2 trim1 trim0
+        lo_i_p lo_i_n lo_q_p lo_q_n clk16 orphase
