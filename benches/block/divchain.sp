divchain block bench
* ----------------------------------------------------------------------------
* divchain.sp   Divider chain block testbench
* ----------------------------------------------------------------------------
.include ../../circuit/bias.spice
.include ../../circuit/divchain.spice

.param dvcc = 0
.param tripple = {1/249.6e6}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vramp   supply 0     PWL(0 0 2n {vdd+dvcc})
Vripple vcc    supply PULSE(-10m 10m 0 100p 100p {tripple/2-100p} {tripple})
Vicc    vcc    vccdiv 0
Vload   vload  0     PWL(0 0 2n {vdd})

Iref    vcc ibias 100u
Rref    vcc ibias 1meg
Xbias   vcc 0 ibias vbn bias

* ----------------------------------------------------------------------------
* Clock, 0.6 Vppd at the pins
* ----------------------------------------------------------------------------
Vclkp   srcp 0 SIN(0 0.3 7987.2e6 0 0 0)
Vclkn   srcn 0 SIN(0 0.3 7987.2e6 0 0 180)
Rsrcp   srcp clkp 50
Rsrcn   srcn clkn 50

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
Xdut vccdiv 0 vbn clkp clkn i2p i2n q2p q2n i16p i16n q16p q16n divchain

* ----------------------------------------------------------------------------
* f0/2 loads: four quad bases and one follower base per net
* ----------------------------------------------------------------------------
.subckt quadpair vload lop lon
XQp vload lop emit 0 npn13G2 Nx=1
XQn vload lon emit 0 npn13G2 Nx=1
Itail emit 0 1m
.ends quadpair

.subckt lomuxin vload lop lon
XQp vload lop emitp 0 npn13G2 Nx=1
XQn vload lon emitn 0 npn13G2 Nx=1
Ip emitp 0 0.5m
In emitn 0 0.5m
.ends lomuxin

XquadI1 vload i2p i2n quadpair
XquadI2 vload i2p i2n quadpair
XquadI3 vload i2p i2n quadpair
XquadI4 vload i2p i2n quadpair
XmuxI   vload i2p i2n lomuxin
XquadQ1 vload q2p q2n quadpair
XquadQ2 vload q2p q2n quadpair
XquadQ3 vload q2p q2n quadpair
XquadQ4 vload q2p q2n quadpair
XmuxQ   vload q2p q2n lomuxin

* ----------------------------------------------------------------------------
* f0/16 loads: limiter inputs of the mixer filters and converter input or its dummy
* ----------------------------------------------------------------------------
.subckt limitin vload inp inn
XQp vload inp emit 0 npn13G2 Nx=1
XQn vload inn emit 0 npn13G2 Nx=1
Itail emit 0 1.2m
.ends limitin

.subckt convin vload inp inn
XQp vload inp emit 0 npn13G2 Nx=1
XQn vload inn emit 0 npn13G2 Nx=1
Itail emit 0 0.2m
.ends convin

XlimitI   vload i16p i16n limitin
XlimitQ   vload q16p q16n limitin
XconvI    vload i16p i16n convin
XconvQ    vload q16p q16n convin

.option method=gear reltol=1e-4 warn=1 maxwarns=1000000

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Windows start at 22 ns and span whole ripple periods, so the ripple
* averages out of the phase figures. Each crossing time is cleared before
* its measure because a failed meas keeps the old value. A second run at
* vdd + 50 mV gives the delay sensitivity of the f0/2 path.
.control
save v(i2p) v(i2n) v(q2p) v(q2n) v(i16p) v(i16n) v(q16p) v(q16n) v(clkp) v(clkn) i(vicc) v(vbn) v(vcc)
save v(xdut.em1p) v(xdut.em1n) v(xdut.es1p) v(xdut.es1n) v(xdut.xloi.emit) v(xdut.xloq.emit) v(xdut.vcb)
save v(xdut.xloi.cn) v(xdut.xloi.cp) v(xdut.xloq.cn) v(xdut.xloq.cp) v(xdut.rxp) v(xdut.rxn) v(xdut.vterm)
tran 1p 30.2n 0 2p uic

let tclk = 1/7987.2e6
let t2 = 2*tclk
let t16 = 16*tclk
let tstart = 22e-9
let tstop = tstart + 2/249.6e6
let i2 = v(i2p) - v(i2n)
let q2 = v(q2p) - v(q2n)
let i16 = v(i16p) - v(i16n)
let q16 = v(q16p) - v(q16n)
let clk = v(clkp) - v(clkn)
let i2se = v(i2p) - v(vcc)
let i16se = v(i16p) - v(vcc)

* levels and current
meas tran clk_pp pp clk from=$&tstart to=$&tstop
meas tran i2_pp pp i2 from=$&tstart to=$&tstop
meas tran q2_pp pp q2 from=$&tstart to=$&tstop
meas tran i16_pp pp i16 from=$&tstart to=$&tstop
meas tran q16_pp pp q16 from=$&tstart to=$&tstop
meas tran i2_hi max i2se from=$&tstart to=$&tstop
meas tran i2_lo min i2se from=$&tstart to=$&tstop
meas tran i16_hi max i16se from=$&tstart to=$&tstop
meas tran i16_lo min i16se from=$&tstart to=$&tstop
meas tran icc avg i(vicc) from=$&tstart to=$&tstop

* frequencies
let ta = 0
let tb = 0
let tc = 0
let td = 0
meas tran ta when i2=0 rise=1 from=$&tstart
meas tran tb when i2=0 rise=17 from=$&tstart
meas tran tc when i16=0 rise=1 from=$&tstart
meas tran td when i16=0 rise=3 from=$&tstart

* I2 edges against the clock, and Q2 lag
let acc = 0
let lag2 = 0
let k = 1
repeat 16
  let ti = 0
  let tq = 0
  meas tran ti when i2=0 rise=$&k from=$&tstart
  meas tran tq when q2=0 rise=1 from=$&ti
  let acc = acc + ti - (k - 1)*t2
  let lag2 = lag2 + tq - ti
  let k = k + 1
end
set delay0 = $&acc

* Q16 lag, over one ripple period
let lag16 = 0
let k = 1
repeat 2
  let ti16 = 0
  let tq16 = 0
  meas tran ti16 when i16=0 rise=$&k from=$&tstart
  meas tran tq16 when q16=0 rise=1 from=$&ti16
  let lag16 = lag16 + tq16 - ti16
  let k = k + 1
end

* I2 and Q2 rising edges, 20 to 80% of the swing
let rise_i2 = 0
let rise_q2 = 0
let i2_20 = -0.3*i2_pp
let i2_80 = 0.3*i2_pp
let q2_20 = -0.3*q2_pp
let q2_80 = 0.3*q2_pp
let k = 1
repeat 4
  let t20 = 0
  let t80 = 0
  meas tran t20 when i2=$&i2_20 rise=$&k from=$&tstart
  meas tran t80 when i2=$&i2_80 rise=1 from=$&t20
  let rise_i2 = rise_i2 + t80 - t20
  let t20 = 0
  let t80 = 0
  meas tran t20 when q2=$&q2_20 rise=$&k from=$&tstart
  meas tran t80 when q2=$&q2_80 rise=1 from=$&t20
  let rise_q2 = rise_q2 + t80 - t20
  let k = k + 1
end

let clk_mvppd = clk_pp*1000
let i2_mvppd = i2_pp*1000
let q2_mvppd = q2_pp*1000
let i16_mvppd = i16_pp*1000
let q16_mvppd = q16_pp*1000
let i2_cm_below_vcc_mv = -(i2_hi + i2_lo)/2*1000
let i2_se_mv = (i2_hi - i2_lo)*1000
let i16_cm_below_vcc_mv = -(i16_hi + i16_lo)/2*1000
let i16_se_mv = (i16_hi - i16_lo)*1000
let f2_mhz = 16/(tb - ta)/1e6
let f16_mhz = 2/(td - tc)/1e6
let quad2_err_deg = lag2/16/t2*360 - 90
let quad16_err_deg = lag16/2/t16*360 - 90
let icc_ma = icc*1000
let i2_rise_ps = rise_i2/4*1e12
let q2_rise_ps = rise_q2/4*1e12
meas tran vbn_start find v(vbn) at=$&tstart
meas tran vbn_end find v(vbn) at=$&tstop
echo "clk_mvppd = $&clk_mvppd"
echo "i2_mvppd = $&i2_mvppd"
echo "q2_mvppd = $&q2_mvppd"
echo "i16_mvppd = $&i16_mvppd"
echo "q16_mvppd = $&q16_mvppd"
echo "i2_cm_below_vcc_mv = $&i2_cm_below_vcc_mv"
echo "i2_se_mv = $&i2_se_mv"
echo "i16_cm_below_vcc_mv = $&i16_cm_below_vcc_mv"
echo "i16_se_mv = $&i16_se_mv"
echo "f2_mhz = $&f2_mhz"
echo "f16_mhz = $&f16_mhz"
echo "quad2_err_deg = $&quad2_err_deg"
echo "quad16_err_deg = $&quad16_err_deg"
echo "icc_ma = $&icc_ma"
echo "i2_rise_ps = $&i2_rise_ps"
echo "q2_rise_ps = $&q2_rise_ps"
echo "vbn_start_v = $&vbn_start"
echo "vbn_end_v = $&vbn_end"

* LO buffer headroom, in the window and during power-up
* Each maximum starts at 99 V, so a failed measure shows in the figure.
let vce_pair_ip = v(xdut.xloi.cn) - v(xdut.xloi.emit)
let vce_pair_in = v(xdut.xloi.cp) - v(xdut.xloi.emit)
let vce_pair_qp = v(xdut.xloq.cn) - v(xdut.xloq.emit)
let vce_pair_qn = v(xdut.xloq.cp) - v(xdut.xloq.emit)
let vce_cas_ip = v(i2n) - v(xdut.xloi.cn)
let vce_cas_in = v(i2p) - v(xdut.xloi.cp)
let vce_cas_qp = v(q2n) - v(xdut.xloq.cn)
let vce_cas_qn = v(q2p) - v(xdut.xloq.cp)
let vbc_pair_ip = v(xdut.em1p) - v(xdut.xloi.cn)
let vbc_pair_in = v(xdut.em1n) - v(xdut.xloi.cp)
let vbc_pair_qp = v(xdut.es1p) - v(xdut.xloq.cn)
let vbc_pair_qn = v(xdut.es1n) - v(xdut.xloq.cp)
let vbc_cas_ip = v(xdut.vcb) - v(i2n)
let vbc_cas_in = v(xdut.vcb) - v(i2p)
let vbc_cas_qp = v(xdut.vcb) - v(q2n)
let vbc_cas_qn = v(xdut.vcb) - v(q2p)
let lobuf_vce_max_v = 0
let lobuf_vbc_max_v = -10
let lobuf_vce_powerup_v = 0
foreach device pair_ip pair_in pair_qp pair_qn cas_ip cas_in cas_qp cas_qn
  let vce_run = 99
  let vce_all = 99
  let vbc_run = 99
  meas tran vce_run max vce_$device from=$&tstart to=$&tstop
  meas tran vce_all max vce_$device from=0 to=$&tstart
  meas tran vbc_run max vbc_$device from=$&tstart to=$&tstop
  if vce_run > lobuf_vce_max_v
    let lobuf_vce_max_v = vce_run
  end
  if vce_all > lobuf_vce_powerup_v
    let lobuf_vce_powerup_v = vce_all
  end
  if vbc_run > lobuf_vbc_max_v
    let lobuf_vbc_max_v = vbc_run
  end
end
echo "lobuf_vce_max_v = $&lobuf_vce_max_v"
echo "lobuf_vbc_max_v = $&lobuf_vbc_max_v"
echo "lobuf_vce_powerup_v = $&lobuf_vce_powerup_v"

* receiver followers, collectors on vterm
let vbc_rxp = v(xdut.rxp) - v(xdut.vterm)
let vbc_rxn = v(xdut.rxn) - v(xdut.vterm)
let rxp_vbc_max = 99
let rxn_vbc_max = 99
meas tran rxp_vbc_max max vbc_rxp from=$&tstart to=$&tstop
meas tran rxn_vbc_max max vbc_rxn from=$&tstart to=$&tstop
let rx_vbc_max_v = rxp_vbc_max
if rxn_vbc_max > rx_vbc_max_v
  let rx_vbc_max_v = rxn_vbc_max
end
echo "rx_vbc_max_v = $&rx_vbc_max_v"
let vterm_below_vcc = v(vcc) - v(xdut.vterm)
let vterm_drop = 99
meas tran vterm_drop avg vterm_below_vcc from=$&tstart to=$&tstop
let vterm_drop_mv = vterm_drop*1000
echo "vterm_drop_mv = $&vterm_drop_mv"

* SOA warnings of the block so far, split at the window start
* The count reads this run's log (run.log under signoff). The bench's own
* loads sit on the full vload and are left out.
shell python3 -c "times=[float(line.split('Time:')[1].split()[0]) for line in open('run.log') if 'has exceeded' in line and 'xdut.' in line]; print(); print('soa_powerup_warnings', chr(61), sum(t < $&tstart for t in times)); print('soa_warnings', chr(61), sum(t >= $&tstart for t in times))"

* supply step
alterparam dvcc = 0.05
reset
tran 1p 30.2n 0 2p uic
let tclk = 1/7987.2e6
let t2 = 2*tclk
let tstart = 22e-9
let i2 = v(i2p) - v(i2n)
let acc = 0
let k = 1
repeat 16
  let ti = 0
  meas tran ti when i2=0 rise=$&k from=$&tstart
  let acc = acc + ti - (k - 1)*t2
  let k = k + 1
end

* A restart may settle on the other clock edge, which moves every I2 edge by
* exactly one clock period, so the shift is folded into one period.
let shift = (acc - $delay0)/16
let shift = shift - tclk*floor(shift/tclk + 0.5)
let delay_ps_per_v = shift/0.05*1e12

echo "delay_ps_per_v = $&delay_ps_per_v"

* CPU time of this ngspice process, both runs
shell python3 -c "import os; p=os.getppid(); g=int(open('/proc/%d/stat' % p).read().split()[3]); q=g if 'ngspice' in open('/proc/%d/comm' % g).read() else p; s=open('/proc/%d/stat' % q).read().split(); print(); print('cpu_s', chr(61), round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'), 1))"
.endc

.end
