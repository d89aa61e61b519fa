* ----------------------------------------------------------------------------
* trim_table.spice   Tank trim code at each process corner
* ----------------------------------------------------------------------------
* Keyed by the kit's MIM capacitance per area (cap_carea: 1.35 fF/um2 at bcs,
* 1.5 at typical, 1.65 at wcs), which sets most of the tank's spread.
* The typical code comes from the transistor sweep of codes 0 to 7 (make
* trim-sweep, core bench on the schematic at typical): code 3 left 0.17 dB
* between channels 1 and 3, codes 2 and 4 left 1.86 and 1.40 dB. The slow
* and fast corners hold the typical code until the trim search exists.

.param trim_code_typical = 3
.param trim_code_wcs     = 3
.param trim_code_bcs     = 3

* trim_force of 0 to 7 sets one code at every corner for a sweep, and -1
* takes the table.
.param trim_force = -1
.param trim_table_code = {cap_carea > 1.575e-15 ? trim_code_wcs : (cap_carea < 1.425e-15 ? trim_code_bcs : trim_code_typical)}
.param trim_code = {trim_force >= 0 ? trim_force : trim_table_code}
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4)}
