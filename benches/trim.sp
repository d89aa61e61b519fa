Orphase trim bench: channels 1 and 3 at the pins for one trim code
* ----------------------------------------------------------------------------
* trim.sp   Channel 1 and 3 balance at the pins
* ----------------------------------------------------------------------------
* Channel 1 from reset, channel 3 after a select edge at 24.6 ns. Windows
* of 4.006 ns start at 20.0 ns and 31.0 ns. Sweep the code with
* signoff sim ... --at trim_force=0,1,2,3,4,5,6,7.

.include ../circuit/orphase.spice
.include harness.spice

Vrst     rst_n 0 pwl(0 0 12n 0 12.1n {vlogic})
Vchan1   chan1 0 pwl(0 0 24.5n 0 24.6n {vlogic})
Vchan0   chan0 0 pwl(0 0 2n {vlogic})

* The sparse solver, as in the hop bench, whose runs KLU stopped 30 to
* 40 fs into the supply ramp of the same harness.
.option method=trap reltol=1e-3
.control
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
tran 4p 35.1n 0 4p uic
rusage time

let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata trim.txt lo_i lo_q

echo "window ch1 20.0e-9" > marks.txt
echo "window ch3 31.0e-9" >> marks.txt
.endc
.end
