* ----------------------------------------------------------------------------
* compare.spice   Both mixers running, channel 1 then channel 3
* ----------------------------------------------------------------------------
* The transistor side of the model comparison: the core bench's schedule,
* with channel 1 sampled from 26.0 ns and channel 3 from 36.0 ns, 5.8 ns
* after the hop.

Venvi  env_i2 0    dc 0 pwl(0 0 2n 1)
Venvq  env_q2 0    dc 0 pwl(0 0 2n 1)
Vsel   sel    0    dc 0 pwl(0 0 30.2n 0 30.25n 1)

.control
save v(tip) v(tin) v(tqp) v(tqn)
tran 1p 40.2n 0 3p uic
rusage time

let tank_i = v(tip) - v(tin)
let tank_q = v(tqp) - v(tqn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata compare.txt tank_i tank_q

echo "window ch1 26.0e-9" > compare_marks.txt
echo "window ch3 36.0e-9" >> compare_marks.txt
.endc
