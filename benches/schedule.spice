* ----------------------------------------------------------------------------
* schedule.spice   Reset, then channels 2, 1 and 3
* ----------------------------------------------------------------------------
* Windows of 4.006 ns start at 20.0 ns (channel 2), 31.0 ns (channel 1)
* and 42.0 ns (channel 3), each 6.4 ns after its select edge.

Vrst     rst_n 0 pwl(0 0 12n 0 12.1n {vlogic})
Vchan1   chan1 0 pwl(0 0 2n {vlogic} 24.5n {vlogic} 24.6n 0 35.5n 0 35.6n {vlogic})
Vchan0   chan0 0 pwl(0 0 24.5n 0 24.6n {vlogic})
