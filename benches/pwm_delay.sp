* pwm_delay: the comparator trip to PWM falling, and the CLK edge to PWM rising
* The bias current comes from a bench source until the bias cell exists.
xdut clk en vc ss ibias vdda 0 pwm pwm
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
cpwm pwm 0 10f
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
ibias vbias ibias 10u
ven en 0 {vdd}
vss ss 0 {vdd}
vvc vc 0 {0.25*vdd}
.ic v(xdut.g)=0.55 v(xdut.x)={vdd/3}
.options trtol=1
.control
tran 10p 1.25u 0 100p uic
meas tran rail_v avg v(vdda) from=1.2u to=1.21u
let vc_level = rail_v/4
let half_rail = rail_v/2
meas tran ramp_cross when v(xdut.ramp)=vc_level rise=1 td=1.2065u
meas tran pwm_fall when v(pwm)=half_rail fall=1 td=1.2065u
meas tran clock_edge when v(clk)=half_rail rise=1 td=1.2u
meas tran pwm_rise when v(pwm)=half_rail rise=1 td=1.2u
meas tran reset_start when v(xdut.p)=half_rail rise=1 td=1.2u
meas tran reset_end when v(xdut.p)=half_rail fall=1 td=1.2u
let comparator_delay_ns = (pwm_fall - ramp_cross)*1e9
let clock_delay_ns = (pwm_rise - clock_edge)*1e9
let reset_pulse_ns = (reset_end - reset_start)*1e9
echo "comparator_delay_ns = $&comparator_delay_ns"
echo "clock_delay_ns = $&clock_delay_ns"
echo "reset_pulse_ns = $&reset_pulse_ns"
quit
.endc
.end
