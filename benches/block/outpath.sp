outpath block bench
* ----------------------------------------------------------------------------
* outpath.sp   Output multiplexer and buffer block testbench
* ----------------------------------------------------------------------------
.include ../../circuit/bias.spice
.include ../../circuit/lomux.spice
.include ../../circuit/outbuf.spice
.include ../rx_quad.spice

.param tka    = 0.1
.param loa    = 0.125
.param loaoff = 0.323
.param ftk    = 4492.8e6
.param flo    = 3993.6e6
.param dvcc   = 0.05
.param tdir   = 81n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* vcc steps up by dvcc twice, once per selected input, for the delay
* sensitivity.
Vramp   vcc    0      dc {vdd} PWL(0 0 2n {vdd} 61n {vdd} 61.1n {vdd+dvcc} 68n {vdd+dvcc}
+                         68.1n {vdd} 91n {vdd} 91.1n {vdd+dvcc})
Vimux   vcc    vccmux 0
Vibuf   vcc    vccbuf 0
Vrx     vrx    0      dc 2.5 PWL(0 0 2n 2.5)

Iref    vcc ibias 100u
Rref    vcc ibias 1meg
Xbias   vcc 0 ibias vbn bias

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* f0/2 from the LO buffer through 100 ohm. While the tank is selected the
* off input carries loaoff per side (1293 mVppd, the slow_hot swing of
* channel 2) with its top at vcc, then loa at vcc - 0.15 V before the
* switch-over.
Vloa    loamp  0      PWL(0 {loaoff} 79.5n {loaoff} 79.7n {loa})
Vlocm   locm   0      PWL(0 {-loaoff} 79.5n {-loaoff} 79.7n -0.15)
Blop    losp   vcc    V = v(locm) + v(loamp)*sin(2*pi*flo*time)
Blon    losn   vcc    V = v(locm) - v(loamp)*sin(2*pi*flo*time)
Rlop    losp   lop    100
Rlon    losn   lon    100

* Tank at vcc through 150 ohm. Its amplitude steps to 1.5 and 0.25 times
* typical for the compression, and stays small through the switch-over so
* that the f0/2 tone stands out. The AC sources carry the small-signal
* path response and are zero in the transient.
Vtka    tkamp  0      PWL(0 {tka} 68n {tka} 68.2n {1.5*tka} 74n {1.5*tka} 74.2n {0.25*tka}
+                         85n {0.25*tka} 85.2n {tka})
Btkp    tksp   vcc    V = v(tkamp)*sin(2*pi*ftk*time)
Btkn    tksn   vcc    V = -v(tkamp)*sin(2*pi*ftk*time)
Vtkacp  tksp   tkacp  dc 0 ac 0.5
Vtkacn  tksn   tkacn  dc 0 ac 0.5 180
Rtkp    tkacp  tkp    150
Rtkn    tkacn  tkn    150

* level shifter outputs, 500 ohm and 100 ps edges
Vdir    dirs   0      PWL(0 0 {tdir} 0 {tdir+100p} {vdd})
Vdirb   dirbs  0      dc {vdd} PWL(0 0 2n {vdd} {tdir} {vdd} {tdir+100p} 0)
Rdir    dirs   dir    500
Rdirb   dirbs  dirb   500

* ----------------------------------------------------------------------------
* Output path and load
* ----------------------------------------------------------------------------
Xmux    vccmux 0 vbn lop lon tkp tkn dir dirb muxp muxn lomux
Xbuf    vccbuf 0 vbn muxp muxn pinp pinn outbuf
Xquad   vrx 0 pinp pinn rx_quad

.option method=gear reltol=1e-4 warn=1 maxwarns=1000
.save v(pinp) v(pinn) v(muxp) v(muxn) v(tkp) v(tkn) i(Vimux) i(Vibuf) v(dir) v(vbn)
* The reference charges the tail gates of both blocks in about 50 ns, so
* the first window opens at 56 ns.
.tran 5p 97.1n 0 5p uic

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Windows of 4.00641 ns hold whole periods of every tone. Tones are taken
* by correlation against the sources' own time base, so phases compare
* across windows.
.control
run
let tw   = 4.00641e-9
let ftk  = 4492.8e6
let flo  = 3993.6e6
let tka  = 0.1
let out  = v(pinp) - v(pinn)
let octk = out*cos(2*pi*ftk*time)
let ostk = out*sin(2*pi*ftk*time)
let oclo = out*cos(2*pi*flo*time)
let oslo = out*sin(2*pi*flo*time)

* windows: small tank, 1.5x tank, tank, tank at vcc+dvcc, f0/2, f0/2 at vcc+dvcc
let wstart = vector(6)
let wstart[0] = 75n
let wstart[1] = 69n
let wstart[2] = 56n
let wstart[3] = 63n
let wstart[4] = 86n
let wstart[5] = 93n
let atk  = vector(6)
let ptk  = vector(6)
let alo  = vector(6)
let plo  = vector(6)
let ppw  = vector(6)
let k = 0
while k < 6
  let t1 = wstart[k]
  let t2 = wstart[k] + tw
  let rc = 0
  let rs = 0
  let pw = 0
  meas tran rc integ octk from=$&t1 to=$&t2
  meas tran rs integ ostk from=$&t1 to=$&t2
  let atk[k] = 2*sqrt(rc^2 + rs^2)/tw
  let ptk[k] = ph(rc + j(rs))
  meas tran rc integ oclo from=$&t1 to=$&t2
  meas tran rs integ oslo from=$&t1 to=$&t2
  let alo[k] = 2*sqrt(rc^2 + rs^2)/tw
  let plo[k] = ph(rc + j(rs))
  meas tran pw pp out from=$&t1 to=$&t2
  let ppw[k] = pw
  let k = k + 1
end

let out_mvppd_tank = 1000*ppw[2]
let out_mvppd_lo   = 1000*ppw[4]
let gain_tank      = atk[2]/(2*tka)
* isolation: gain of the selected input over gain of the off input
let loaoff = 0.323
let loa = 0.125
let isolation_db_lo_off = 20*log10((atk[2]/tka)/(alo[2]/loaoff))
let isolation_db_tank_off = 20*log10((alo[4]/loa)/(atk[4]/tka))
let isolation_db   = min(isolation_db_lo_off, isolation_db_tank_off)
let compression_db = 20*log10((atk[0]/0.25)/(atk[1]/1.5))

* Path delays, source to pins. A delay of d turns the correlation phase
* into pi/2 + 2*pi*f*d, so the result is taken within half a period.
let dtkw = (ptk[2] - pi/2)/(2*pi)
let dlow = (plo[4] - pi/2)/(2*pi)
let delay_tank_ps = 1e12*(dtkw - floor(dtkw + 0.5))/ftk
let delay_lo_ps   = 1e12*(dlow - floor(dlow + 0.5))/flo

* delay sensitivity from the phase shift with dvcc
let dvcc = 0.05
let dtk = ptk[3] - ptk[2]
let dlo = plo[5] - plo[4]
let dly_tank_ps_per_v = -1e12*dtk/(2*pi*ftk)/dvcc
let dly_lo_ps_per_v   = -1e12*dlo/(2*pi*flo)/dvcc

* supply current with the tank selected
let t1 = wstart[2]
let t2 = wstart[2] + tw
meas tran imux avg i(Vimux) from=$&t1 to=$&t2
meas tran ibuf avg i(Vibuf) from=$&t1 to=$&t2
meas tran pincm avg v(pinp) from=$&t1 to=$&t2
meas tran muxcm avg v(muxp) from=$&t1 to=$&t2
meas tran vbnw avg v(vbn) from=$&t1 to=$&t2
let icc_ma = 1000*(imux + ibuf)
let icc_mux_ma = 1000*imux
let icc_buf_ma = 1000*ibuf

* switch-over: one-period windows, stepped by 10 ps from before the edge,
* until the pins stay within 1 dB of the settled f0/2 amplitude
meas tran tdir50 when v(dir)=1.25 cross=1
let tlo = 1/flo
let tlast = tdir50
let k = 0
while k < 150
  let t1 = tdir50 - 300e-12 + k*10e-12
  let t2 = t1 + tlo
  let pk = 0
  meas tran pk pp out from=$&t1 to=$&t2
  if abs(20*log10(pk/ppw[4])) > 1
    let tlast = t2
  end
  let k = k + 1
end
let switch_ns = 1e9*(tlast - tdir50)

echo "out_mvppd_tank = $&out_mvppd_tank"
echo "out_mvppd_lo = $&out_mvppd_lo"
echo "gain_tank = $&gain_tank"
echo "isolation_db = $&isolation_db"
echo "isolation_db_lo_off = $&isolation_db_lo_off"
echo "isolation_db_tank_off = $&isolation_db_tank_off"
echo "compression_db = $&compression_db"
echo "icc_ma = $&icc_ma"
echo "icc_mux_ma = $&icc_mux_ma"
echo "icc_buf_ma = $&icc_buf_ma"
echo "switch_ns = $&switch_ns"
echo "delay_tank_ps = $&delay_tank_ps"
echo "delay_lo_ps = $&delay_lo_ps"
echo "dly_tank_ps_per_v = $&dly_tank_ps_per_v"
echo "dly_lo_ps_per_v = $&dly_lo_ps_per_v"
echo "pin_cm_v = $&pincm"
echo "mux_cm_v = $&muxcm"
echo "vbn_v = $&vbnw"

* ----------------------------------------------------------------------------
* Path response, tank input to pins
* ----------------------------------------------------------------------------
* Channels 1 and 3, and the LO third-harmonic products that sit on them
* (3*f0/2 - f0/16 and 3*f0/2 + f0/16). Rejection is the gain at the carrier
* over the gain at its product.
ac dec 200 1e9 3e10
let hpin = db((v(pinp) - v(pinn))/(v(tkp) - v(tkn)))
meas ac gain_ch1_db find hpin at=3494.4e6
meas ac gain_ch3_db find hpin at=4492.8e6
meas ac gain_11482_db find hpin at=11481.6e6
meas ac gain_12480_db find hpin at=12480e6
let tilt = gain_ch1_db - gain_ch3_db
let reject1 = gain_ch1_db - gain_12480_db
let reject3 = gain_ch3_db - gain_11482_db
echo "path_tilt_db = $&tilt"
echo "h3_product_rejection_ch1_db = $&reject1"
echo "h3_product_rejection_ch3_db = $&reject3"

* safe-operating-area warnings, and the run's CPU time
shell echo soa_warnings EQ `grep -c 'has exceeded' run.log` | sed 's/EQ/=/'
shell python3 -c "import os; p=os.getppid(); g=int(open('/proc/%d/stat' % p).read().split()[3]); q=g if 'ngspice' in open('/proc/%d/comm' % g).read() else p; s=open('/proc/%d/stat' % q).read().split(); print(); print('cpu_s', chr(61), round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'), 1))"
.endc
.end
