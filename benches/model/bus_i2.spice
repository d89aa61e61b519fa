* ----------------------------------------------------------------------------
* bus_i2.spice   The I2 bus alone, on the comparison schedule
* ----------------------------------------------------------------------------
* The Q2 bus sits at its mean level, so only XCii (on I16, into the I tank)
* and XCqq (on Q16, into the Q tank) reach the tanks.
* The select and the windows are those of compare.spice, so each cell is
* taken at the same time after power-up and after the hop as in the run
* that the model is compared with. The gate nodes are saved for the f0/16
* path sweep that follows this run.

Venvi  env_i2 0    dc 0 pwl(0 0 2n 1)
Venvq  env_q2 0    dc 0
Vsel   sel    0    dc 0 pwl(0 0 30.2n 0 30.25n 1)

.control
save v(tip) v(tin) v(tqp) v(tqn) v(xcore.i16fp) v(xcore.i16fn)
tran 1p 40.2n 0 3p uic
rusage time

let tank_i = v(tip) - v(tin)
let tank_q = v(tqp) - v(tqn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata bus_i2.txt tank_i tank_q
.endc
