* pwm_transfer: duty of the PWM modulator against VC over the ramp's span
* The bias current comes from a bench source until the bias cell exists.
xdut clk en vc ss ibias vdda 0 pwm pwm
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
cpwm pwm 0 10f
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
ibias vbias ibias 10u
ven en 0 {vdd}
vss ss 0 {vdd}
* VC settles at half the span, then steps to a quarter, half and three quarters of the span, below
* the valley and above the peak.
vvc vc 0 pwl(0 {0.25*vdd} 1.2u {0.25*vdd} 1.2001u {0.125*vdd} 1.3u {0.125*vdd} 1.3001u {0.25*vdd}
+ 1.4u {0.25*vdd} 1.4001u {0.375*vdd} 1.5u {0.375*vdd} 1.5001u -0.05 1.6u -0.05 1.6001u {0.75*vdd} 1.7u {0.75*vdd})
.ic v(xdut.g)=0.55 v(xdut.x)={vdd/3}
.options trtol=1
.control
tran 10p 1.7u 0 100p uic
meas tran pwm_quarter_v avg v(pwm) from=1.25u to=1.3u
meas tran pwm_half_v avg v(pwm) from=1.35u to=1.4u
meas tran pwm_three_quarters_v avg v(pwm) from=1.45u to=1.5u
meas tran pwm_below_v avg v(pwm) from=1.55u to=1.6u
meas tran runt_below_v max v(pwm) from=1.52u to=1.6u
meas tran pwm_above_v avg v(pwm) from=1.65u to=1.7u
meas tran valley_v min v(xdut.ramp) from=1.35u to=1.4u
meas tran peak_v max v(xdut.ramp) from=1.35u to=1.4u
meas tran rail_v avg v(vdda) from=1.35u to=1.4u
let duty_quarter = pwm_quarter_v/rail_v
let duty_half = pwm_half_v/rail_v
let duty_three_quarters = pwm_three_quarters_v/rail_v
let duty_below = pwm_below_v/rail_v
let duty_above = pwm_above_v/rail_v
let gain = rail_v*(duty_three_quarters - duty_half)/(0.125*rail_v)
let span_v = peak_v - valley_v
echo "duty_quarter = $&duty_quarter"
echo "duty_half = $&duty_half"
echo "duty_three_quarters = $&duty_three_quarters"
echo "duty_below = $&duty_below"
echo "duty_above = $&duty_above"
echo "gain = $&gain"
echo "span_v = $&span_v"
quit
.endc
.end
