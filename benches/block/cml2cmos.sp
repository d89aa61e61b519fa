cml2cmos and level_up block bench
* ----------------------------------------------------------------------------
* cml2cmos.sp   Converter and level shifter block testbench
* ----------------------------------------------------------------------------
.include ../../circuit/bias.spice
.include ../../circuit/cml2cmos.spice

* supplies and bias
Vvcc   vcc 0 pwl(0 0 2n {vdd})
Vlog   vlogic 0 pwl(0 0 2n {vlogic})
Iref   vcc ibias 100u
Rref   vcc ibias 1meg
Xbias  vcc 0 ibias vbn bias

* f0/16 drive, CML levels behind an emitter follower
Vip    inp 0 pulse(1.525 1.275 0 100p 100p 0.9016n 2.0032n)
Vin    inn 0 pulse(1.275 1.525 0 100p 100p 0.9016n 2.0032n)
Xconv  vcc 0 vlogic vbn inp inn clk16 cml2cmos

* level shifter with a tail-switch load
Vsel   sel 0 pwl(0 0 10n 0 10.05n {vlogic} 14n {vlogic} 14.05n 0)
Xlvl   vcc 0 vlogic sel out outb level_up
Cout   out 0 200f
Coutb  outb 0 200f

.option method=gear reltol=1e-4
.tran 2p 20n uic
.control
run
meas tran tclk   when v(clk16)={vlogic/2} rise=1 td=8.2n
meas tran tin    when v(inp)=v(inn) rise=1 td=7.2n
meas tran thigh  when v(clk16)={vlogic/2} fall=1 td=tclk
meas tran tup    when v(out)=1.2 rise=1 td=9n
meas tran tdown  when v(out)=1.2 fall=1 td=13n
meas tran tupb   when v(outb)=1.2 rise=1 td=13n
meas tran tdownb when v(outb)=1.2 fall=1 td=9n
meas tran icc    avg i(vvcc) from=8n to=10n
let conv_delay_ps = (tclk - tin)*1e12
let duty = (thigh - tclk)/2.0032e-9
let up_ps = (tup - 10.025e-9)*1e12
let down_ps = (tdown - 14.025e-9)*1e12
let icc_ma = -icc*1000
echo "conv_delay_ps = $&conv_delay_ps"
echo "clk_duty = $&duty"
echo "shift_up_ps = $&up_ps"
echo "shift_down_ps = $&down_ps"
echo "icc_ma = $&icc_ma"
.endc
.end
