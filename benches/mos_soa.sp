Orphase MOS limits bench: power-up, then hops through channels 3, 1 and 2
* ----------------------------------------------------------------------------
* mos_soa.sp   MOS safe-operating-area warnings of the whole circuit
* ----------------------------------------------------------------------------
* The kit's PSP cards check their VGS, VGD, VGB, VDS, VDB and VSB limits
* only with SWSOA set after the kit's library. The warnings carry no time,
* so two bench devices are driven past their limit for 20 ps, one at the
* start of operation (14 ns) and one at the end, and their lines split the
* log. Missing marks mean that the check did not run.

.include ../circuit/orphase.spice
.include harness.spice

.param SWSOA = 1

* reset to channel 2, then channels 3, 1 and 2
Vrst     rst_n 0 pwl(0 0 12n 0 12.1n {vlogic})
Vchan1   chan1 0 pwl(0 0 14.5n 0 14.6n {vlogic} 18.5n {vlogic} 18.6n 0)
Vchan0   chan0 0 pwl(0 0 14.5n 0 14.6n {vlogic} 22.5n {vlogic} 22.6n 0)

* log marks
Vmark_start  mark_start 0 pwl(0 0 14n 0 14.01n 1.8 14.03n 1.8 14.04n 0)
Vmark_end    mark_end   0 pwl(0 0 25.8n 0 25.81n 1.8 25.83n 1.8 25.84n 0)
XMsoa_start  0 mark_start 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsoa_end    0 mark_end   0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.option method=trap reltol=1e-3
.control
save v(lo_i_p)
tran 4p 26n 0 4p uic
rusage time
.endc
.end
