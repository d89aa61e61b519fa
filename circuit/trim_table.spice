* ----------------------------------------------------------------------------
* trim_table.spice   Tank trim code at each process corner
* ----------------------------------------------------------------------------
* Keyed by the kit's MIM capacitance per area (cap_carea: 1.35 fF/um2 at bcs,
* 1.5 at typical, 1.65 at wcs), which sets most of the tank's spread.
* Each code is the one with the smallest channel 1 to 3 difference at the
* pins at 27 C, from make trim-sweep (trim bench, whole circuit on the
* schematic, 2026-12-20). Balance in dB for codes 0 to 7:
*   typical (tt)            4.76 2.85 1.04 0.63 2.20 3.65 5.03 6.25
*   slow_cold at 27 C (ss)  0.34 1.46 3.16 4.66 5.99 7.14 8.09 8.75
*   fast_cold at 27 C (ff)  9.40 7.87 6.20 4.54 2.95 1.41 0.08 1.47

.param trim_code_typical = 3
.param trim_code_wcs     = 0
.param trim_code_bcs     = 6

* trim_force of 0 to 7 sets one code at every corner for a sweep, and -1
* takes the table.
.param trim_force = -1
.param trim_table_code = {cap_carea > 1.575e-15 ? trim_code_wcs : (cap_carea < 1.425e-15 ? trim_code_bcs : trim_code_typical)}
.param trim_code = {trim_force >= 0 ? trim_force : trim_table_code}
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4)}
