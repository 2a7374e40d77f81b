* pwm_dmax: the largest duty of the PWM latch, and the latch held off once CLK stops
* The bias current comes from a bench source until the bias cell exists.
xdut clk en vc ss ibias vdda 0 pwm pwm
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
cpwm pwm 0 10f
ibias vbias ibias 10u
ven en 0 {vdd}
vss ss 0 {vdd}
vvc vc 0 {0.75*vdd}
* CLK stops low at 1.3 us.
vclkrun clkrun 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
bclk clk 0 v = v(clkrun) * (time < 1.3u ? 1 : 0)
.ic v(xdut.g)=0.55 v(xdut.x)={vdd/3}
.options trtol=1
.control
tran 10p 1.5u 0 100p uic
meas tran pwm_top_v avg v(pwm) from=1.2u to=1.3u
meas tran rail_v avg v(vdda) from=1.2u to=1.3u
meas tran stopped_pwm_max_v max v(pwm) from=1.4u to=1.5u
let dmax = pwm_top_v/rail_v
echo "dmax = $&dmax"
quit
.endc
.end
