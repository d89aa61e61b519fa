Orphase MOS limits bench: power-up, then hops through channels 3, 1 and 2
* ----------------------------------------------------------------------------
* mos_soa.sp   MOS safe-operating-area warnings of the whole circuit
* ----------------------------------------------------------------------------
* The kit's PSP cards check their VGS, VGD, VGB, VDS, VDB and VSB limits
* only with SWSOA set after the kit's library. The warnings carry no time,
* so two bench devices are driven past their limit for 20 ps, one at the
* start of operation (16 ns) and one at the end, and their lines split the
* log. Missing marks mean that the check did not run.

.include ../circuit/orphase.spice
.include harness.spice

.param SWSOA = 1

* reset to channel 2, then channels 3, 1 and 2
Vrst     rst_n 0 pwl(0 0 12n 0 12.1n {vlogic})
Vchan1   chan1 0 pwl(0 0 16.5n 0 16.6n {vlogic} 24.5n {vlogic} 24.6n 0)
Vchan0   chan0 0 pwl(0 0 16.5n 0 16.6n {vlogic} 28.5n {vlogic} 28.6n 0)

* log marks
Vmark_start  mark_start 0 pwl(0 0 16n 0 16.01n 1.8 16.03n 1.8 16.04n 0)
Vmark_end    mark_end   0 pwl(0 0 31.8n 0 31.81n 1.8 31.83n 1.8 31.84n 0)
XMsoa_start  0 mark_start 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsoa_end    0 mark_end   0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.option method=gear reltol=1e-3
.control
save v(lo_i_p)
tran 8p 32n 0 8p uic
rusage time
.endc
.end
