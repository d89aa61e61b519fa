* ----------------------------------------------------------------------------
* cells.spice   One LO bus at a time, tank and filter responses
* ----------------------------------------------------------------------------
* With the Q2 bus at its mean level only the cells on I2 (XCii on I16, XCqq
* on Q16) reach the tanks, and the other way round, so those windows show
* two cells alone. Both buses run in the first and the last window, which
* give the mixers' carriers at their full tank swing. Windows of 4.006 ns:
*   both ch1  22.0 ns    i2 ch1  28.5 ns    q2 ch1  35.0 ns
*   q2 ch3    43.0 ns    i2 ch3  49.5 ns    both ch3  56.0 ns
* The AC runs that follow (measure/model_bench.py) take the tank impedance at
* each trim code and the f0/16 path (core_fixture.spice).

Venvi  env_i2 0    dc 0 pwl(0 0 2n 1 32.55n 1 32.65n 0 47.05n 0 47.15n 1)
Venvq  env_q2 0    dc 0 pwl(0 0 2n 1 26.05n 1 26.15n 0 32.55n 0 32.65n 1 47.05n 1 47.15n 0 53.55n 0 53.65n 1)
Vsel   sel    0    dc 0 pwl(0 0 39.05n 0 39.1n 1)

.control
save v(tip) v(tin) v(tqp) v(tqn) v(xcore.i16fp) v(xcore.i16fn) v(xcore.q16fp) v(xcore.q16fn)
tran 1p 60.1n 0 3p uic
rusage time

let tank_i = v(tip) - v(tin)
let tank_q = v(tqp) - v(tqn)
let gate_i = v(xcore.i16fp) - v(xcore.i16fn)
let gate_q = v(xcore.q16fp) - v(xcore.q16fn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata cells.txt tank_i tank_q gate_i gate_q

echo "window both_ch1 22.0e-9" > cells_marks.txt
echo "window i2_ch1 28.5e-9" >> cells_marks.txt
echo "window q2_ch1 35.0e-9" >> cells_marks.txt
echo "window q2_ch3 43.0e-9" >> cells_marks.txt
echo "window i2_ch3 49.5e-9" >> cells_marks.txt
echo "window both_ch3 56.0e-9" >> cells_marks.txt

.endc
