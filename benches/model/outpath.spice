* ----------------------------------------------------------------------------
* outpath.spice   Output multiplexer and buffer, small and large signal
* ----------------------------------------------------------------------------
* The tank inputs sit at vcc through 150 ohm and the f0/2 inputs at
* vcc - 0.15 V through 100 ohm, as in the whole circuit. Each pin pair drives
* a replica receive quad. The AC runs give the gain at the channel
* frequencies, and the DC sweeps the compression of each selected path.

Vvcc   vcc    0    {vdd}
Vrx    vrx    0    2.5
Iref   vcc    ibias 100u
Rref   vcc    ibias 1meg
Xbias  vcc    0 ibias vbn bias

* tank input, differential voltage vtank
Vtank  vtank  0    dc 0 ac 1
Etkp   tksp   vcc  vtank 0 0.5
Etkn   tksn   vcc  vtank 0 -0.5
Rtkp   tksp   tkp  150
Rtkn   tksn   tkn  150

* f0/2 input, differential voltage vlo about vcc - 0.15 V
Vlo    vlo    0    dc 0 ac 0
Vlocm  vcc    locm 0.15
Elop   losp   locm vlo 0 0.5
Elon   losn   locm vlo 0 -0.5
Rlop   losp   lop  100
Rlon   losn   lon  100

* level shifter outputs through 500 ohm, tank selected
Vdir   dirs   0    0
Vdirb  dirbs  0    {vdd}
Rdir   dirs   dir  500
Rdirb  dirbs  dirb 500

Xmux   vcc 0 vbn lop lon tkp tkn dir dirb muxp muxn lomux
Xbuf   vcc 0 vbn muxp muxn pinp pinn outbuf
Xquad  vrx 0 pinp pinn rx_quad

.csparam supply = {vdd}

.control
op
ac lin 3 3494.4e6 4492.8e6
let gain = v(pinp) - v(pinn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata outpath_tank_ac.txt gain
dc vtank -0.8 0.8 0.01
let out = v(pinp) - v(pinn)
wrdata outpath_tank_dc.txt out

* channel 2: f0/2 selected
alter vdir dc = $&supply
alter vdirb dc = 0
alter vtank ac = 0
alter vlo ac = 1
ac lin 3 3494.4e6 4492.8e6
let gain = v(pinp) - v(pinn)
wrdata outpath_direct_ac.txt gain
dc vlo -0.8 0.8 0.01
let out = v(pinp) - v(pinn)
wrdata outpath_direct_dc.txt out
rusage time
.endc
