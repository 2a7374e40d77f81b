* erramp_ac: open-loop gain, GBW and second pole of the error amp into the compnet
* The bias current comes from a stand-in of the bias cell, VT ln 8 across an rppd bar, copied into IBIAS.
* VC reaches INN through 1 Mohm and INN sits on 1 F, which closes the loop at DC only.
* A level shift in that path holds VC near 0.45 V, where the converter holds it, not at the common mode.
xdut inp inn en ibias vdda 0 vc erramp
vshift shifted vc {(0.9 + 0.5*vdd)/1.5 - 0.45}
rservo shifted inn 1e6
cservo inn 0 1
.nodeset v(vc)=0.45 v(inn)={(0.9 + 0.5*vdd)/1.5} v(xdut.o1)={vdd - 0.5}
vdda vdda 0 {vdd}
vinp inp 0 dc {(0.9 + 0.5*vdd)/1.5} ac 1
ven en 0 {vdd}
bptat ptat 0 v = 8.617333e-5*(temper+273.15)*ln(8)
xrptat ptat ptat_r 0 rppd w=0.5e-6 l=10.31e-6 m=1 b=0
vptat ptat_r 0 0
fbias vdda ibias vptat 1
* LOAD
* The network's INN is held at the lifted level, so VC sees C2 and R2 with C1 to an AC ground.
xload fb held vc pu 0 compnet
vfb fb 0 0.9
vheld held 0 {(0.9 + 0.5*vdd)/1.5}
vpu pu 0 {vdd}
.control
ac dec 50 10 1g
let magnitude_db = db(v(vc)/v(inp))
let phase_deg = 180/pi*cph(v(vc)/v(inp))
meas ac gain_db find magnitude_db at=10
meas ac gbw_hz when magnitude_db=0 fall=1
meas ac pole2_hz when phase_deg=-135 fall=1
meas ac phase_at_gbw_deg find phase_deg at=$&gbw_hz
let gbw_mhz = gbw_hz/1e6
let pole2_mhz = pole2_hz/1e6
echo "gbw_mhz = $&gbw_mhz"
echo "pole2_mhz = $&pole2_mhz"
quit
.endc
.end
