* Stand-in bridge with dead times known by construction: 120 ps rising, 170 ps falling.
* Ideal sources drive the kit switches' gates from PWM and two copies of it delayed by matched
* lossless lines. hs_gate falls when the later of PWM and pwm_rise rises, and rises when PWM falls.
* ls_gate falls when PWM rises, and rises when the later of PWM and pwm_fall falls. Both gates swing
* between EN and ground with PWM's own edges, so each dead time at the half-rail points is the delay
* of its line. EN low holds both switches off.
.subckt bridge vin vss lx pwm en
tdelay_rise pwm vss pwm_rise vss z0=50 td=120p
rterm_rise pwm_rise vss 50
tdelay_fall pwm vss pwm_fall vss z0=50 td=170p
rterm_fall pwm_fall vss 50
bhs hs_gate vss v=v(en)>0.5?v(en)-min(v(pwm),v(pwm_rise)):v(vin)
bls ls_gate vss v=v(en)>0.5?v(en)-max(v(pwm),v(pwm_fall)):0
xhigh lx hs_gate vin vin sg13_lv_pmos w=20u l=0.13u ng=1 m=342
xlow lx ls_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=1 m=104
.ends
