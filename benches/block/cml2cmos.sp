cml2cmos and level_up block bench
* ----------------------------------------------------------------------------
* cml2cmos.sp   Converter and level shifter block testbench
* ----------------------------------------------------------------------------
.include ../../circuit/bias.spice
.include ../../circuit/cml2cmos.spice

.param period = 2.0032n

* supplies and bias
Vvcc   vcc 0 pwl(0 0 2n {vdd})
Vlog   vlogic 0 pwl(0 0 2n {vlogic})
Iref   vcc ibias 100u
Rref   vcc ibias 1meg
Xbias  vcc 0 ibias vbn bias

* f0/16 drive, CML levels behind an emitter follower
Vip    inp 0 pulse(1.525 1.275 0 100p 100p 0.9016n {period})
Vin    inn 0 pulse(1.275 1.525 0 100p 100p 0.9016n {period})
Xconv  vcc 0 vlogic vbn inp inn clk16 clkrt cml2cmos

* pin load: 100 fF and one kit flop's clock input, on its own supply
Cpin   clk16 0 100f
Vuser  vuser 0 pwl(0 0 2n {vlogic})
Xuser  user_q user_qn clk16 user_qn vuser vuser 0 sg13g2_dfrbp_1

* level shifter with a tail-switch load
Vsel   sel 0 pwl(0 0 10n 0 10.05n {vlogic} 14n {vlogic} 14.05n 0)
Xlvl   vcc 0 vlogic sel out outb level_up
Cout   out 0 200f
Coutb  outb 0 200f

.option method=gear reltol=1e-4
.tran 2p 20n uic
.control
run

* clk16 in the last three periods, levels halfway between its edges
meas tran tin    when v(inp)=v(inn) rise=1 td=14n
meas tran tclk   when v(clk16)={vlogic/2} rise=1 td=$&tin
meas tran tfall  when v(clk16)={vlogic/2} fall=1 td=$&tclk
meas tran tnext  when v(clk16)={vlogic/2} rise=1 td=$&tfall
meas tran tret   when v(clkrt)={vlogic/2} rise=1 td=$&tin
let thigh = (tclk + tfall)/2
let tlow = (tfall + tnext)/2
meas tran vhigh  find v(clk16) at=$&thigh
meas tran vlow   find v(clk16) at=$&tlow
meas tran vlog   find v(vlogic) at=14n
let clk16_delay_ps = (tclk - tin)*1e12
let clk16_duty_pct = 100*(tfall - tclk)/(tnext - tclk)
let clk16_period_ns = (tnext - tclk)*1e9
let clkrt_lead_ps = (tclk - tret)*1e12
let clk16_swing_pct = 100*(vhigh - vlow)/vlog

* level shifter edges
meas tran tup    when v(out)=1.2 rise=1 td=9n
meas tran tdown  when v(out)=1.2 fall=1 td=13n
meas tran icc    avg i(vvcc) from=8n to=10n
let up_ps = (tup - 10.025e-9)*1e12
let down_ps = (tdown - 14.025e-9)*1e12
let icc_ma = -icc*1000

echo "clk16_delay_ps = $&clk16_delay_ps"
echo "clk16_duty_pct = $&clk16_duty_pct"
echo "clk16_period_ns = $&clk16_period_ns"
echo "clk16_swing_pct = $&clk16_swing_pct"
echo "clkrt_lead_ps = $&clkrt_lead_ps"
echo "shift_up_ps = $&up_ps"
echo "shift_down_ps = $&down_ps"
echo "icc_ma = $&icc_ma"

* the run's CPU time
shell python3 -c "import os; p=os.getppid(); g=int(open('/proc/%d/stat' % p).read().split()[3]); q=g if 'ngspice' in open('/proc/%d/comm' % g).read() else p; s=open('/proc/%d/stat' % q).read().split(); print(); print('cpu_s', chr(61), round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'), 1))"
.endc
.end
