* pwm_powerdown: supply current of the PWM modulator with EN low and CLK running
* The bias cell switches its mirrors off in power-down, so the bench's bias source gives nothing.
xdut clk en vc ss ibias vdda 0 pwm pwm
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
cpwm pwm 0 10f
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
ibias vbias ibias 0
ven en 0 0
vss ss 0 {vdd}
vvc vc 0 {0.25*vdd}
.options trtol=1
.control
tran 10p 300n 0 100p uic
meas tran supply_a avg i(vdda) from=200n to=300n
let supply_ua = -supply_a*1e6
echo "supply_ua = $&supply_ua"
quit
.endc
.end
