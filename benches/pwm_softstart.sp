* pwm_softstart: with the soft-start level below VC, the duty follows the soft-start level
* The bias current comes from a bench source until the bias cell exists.
xdut clk en vc ss ibias vdda 0 pwm pwm
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
cpwm pwm 0 10f
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
ibias vbias ibias 10u
ven en 0 {vdd}
* SS sits at half the span under a high VC, then VC takes that level with SS high.
vss ss 0 pwl(0 {0.25*vdd} 1.25u {0.25*vdd} 1.2501u {vdd} 1.35u {vdd})
vvc vc 0 pwl(0 {0.75*vdd} 1.25u {0.75*vdd} 1.2501u {0.25*vdd} 1.35u {0.25*vdd})
.ic v(xdut.g)=0.55 v(xdut.x)={vdd/3}
.options trtol=1
.control
tran 10p 1.35u 0 100p uic
meas tran pwm_softstart_v avg v(pwm) from=1.2u to=1.25u
meas tran pwm_control_v avg v(pwm) from=1.3u to=1.35u
meas tran rail_v avg v(vdda) from=1.2u to=1.25u
let duty_softstart = pwm_softstart_v/rail_v
let duty_control = pwm_control_v/rail_v
let softstart_error = duty_softstart - duty_control
echo "duty_softstart = $&duty_softstart"
echo "duty_control = $&duty_control"
echo "softstart_error = $&softstart_error"
quit
.endc
.end
