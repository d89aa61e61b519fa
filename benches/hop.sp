Orphase hop bench: four hops, each select edge just after a clk16 edge
* ----------------------------------------------------------------------------
* hop.sp   Hop settling between channels 1, 2 and 3
* ----------------------------------------------------------------------------
* The select pins are launched by a bench flop on clk16 with 100 ps of
* delay, so that every request waits almost a whole clk16 period inside the
* IP. Requests: 2 to 1 (the mux onto a settled tank), 1 to 3 (the tank
* alone), 3 to 2 (the mux onto f0/2) and 2 to 3 (the mux and the tank
* together), one each 11 ns from 21 ns. 3 to 1 and 1 to 2 repeat the tank and
* mux moves of 1 to 3 and 3 to 2 in the other direction and are not run.

.include ../circuit/orphase.spice
.include harness.spice

Vrst     rst_n 0 pwl(0 0 12n 0 12.1n {vlogic})
Vreq1    req1  0 pwl(0 {vlogic} 21n {vlogic} 21.1n 0 32n 0 32.1n {vlogic})
Vreq0    req0  0 pwl(0 0 21n 0 21.1n {vlogic} 43n {vlogic} 43.1n 0 54n 0 54.1n {vlogic})

* bench launch flops on clk16
Asample  [clk16 req1 req0] [clk_d req1_d req0_d] sample_in
Alaunch1 req1_d clk_d NULL NULL chan1_d NULL launch
Alaunch0 req0_d clk_d NULL NULL chan0_d NULL launch
Adrive   [chan1_d chan0_d] [chan1 chan0] drive_out
.model sample_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model launch    d_dff(clk_delay=100p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model drive_out dac_bridge(out_low=0 out_high={vlogic} t_rise=50p t_fall=50p)

* KLU stopped this run with 'timestep too small' 30 to 40 fs into the
* supply ramp at typical, slow_cold and slow_hot, so the sparse solver is
* used.
.option method=trap reltol=1e-3
.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(chan1) v(chan0)
tran 4p 65n 0 4p uic
rusage time

let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let chan1 = v(chan1)
let chan0 = v(chan0)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata hop.txt lo_i lo_q chan1 chan0

echo "start edges 18.0e-9" > marks.txt
echo "stop end 65.0e-9" >> marks.txt
.endc
.end
