Orphase spectrum bench: power-up, reset, one coherent window per channel
* ----------------------------------------------------------------------------
* spectrum.sp   Function, power, image, spurs, ripple, amplitude, I/Q phase
* ----------------------------------------------------------------------------

.include ../circuit/orphase.spice
.include harness.spice
.include schedule.spice

.option method=trap reltol=1e-3 klu warn=1 maxwarns=1000000
.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(vcc) v(vlogic) i(vvcc) i(vlogic)
tran 4p 46.2n 0 4p uic
rusage time

let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let p_vcc = -v(vcc) * i(vvcc)
let p_vlogic = -v(vlogic) * i(vlogic)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata spectrum.txt lo_i lo_q p_vcc p_vlogic

echo "window ch2 20.0e-9" > marks.txt
echo "window ch1 31.0e-9" >> marks.txt
echo "window ch3 42.0e-9" >> marks.txt
.endc
.end
