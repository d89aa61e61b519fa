* ----------------------------------------------------------------------------
* trim_table.spice   Tank trim code at each process corner
* ----------------------------------------------------------------------------
* Keyed by the kit's MIM capacitance per area (cap_carea: 1.35 fF/um2 at bcs,
* 1.5 at typical, 1.65 at wcs), which sets most of the tank's spread.
* Each code is the one with the smallest channel 1 to 3 difference at the
* pins at 27 C, from make trim-sweep (trim bench, whole circuit with the
* extracted core, 2026-12-20). Balance in dB for codes 0 to 7:
*   typical (tt)            6.24 4.42 2.66 1.05 0.56 1.97 3.34 4.55
*   slow_cold at 27 C (ss)  1.48 0.28 1.96 3.45 4.90 6.09 7.15 7.97
*   fast_cold at 27 C (ff) 10.28 8.92 7.36 5.81 4.21 2.76 1.32 0.01

.param trim_code_typical = 4
.param trim_code_wcs     = 1
.param trim_code_bcs     = 7

* trim_force of 0 to 7 sets one code at every corner for a sweep, and -1
* takes the table.
.param trim_force = -1
.param trim_table_code = {cap_carea > 1.575e-15 ? trim_code_wcs : (cap_carea < 1.425e-15 ? trim_code_bcs : trim_code_typical)}
.param trim_code = {trim_force >= 0 ? trim_force : trim_table_code}
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4)}
