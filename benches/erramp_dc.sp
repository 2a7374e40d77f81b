* erramp_dc: input offset and node headroom of the error amp in unity feedback
* The bias current comes from a stand-in of the bias cell, VT ln 8 across an rppd bar, copied into IBIAS.
xdut inp vc en ibias vdda 0 vc erramp
vdda vdda 0 {vdd}
vinp inp 0 {(0.9 + 0.5*vdd)/1.5}
ven en 0 {vdd}
bptat ptat 0 v = 8.617333e-5*(temper+273.15)*ln(8)
xrptat ptat ptat_r 0 rppd w=0.5e-6 l=10.31e-6 m=1 b=0
vptat ptat_r 0 0
fbias vdda ibias vptat 1
.control
op
let offset_mv = (v(vc) - v(inp))*1e3
let collector_a_v = v(xdut.ca)
let collector_b_v = v(xdut.o1)
let load_vsg_v = v(vdda) - v(xdut.ca)
let tail_drain_v = v(xdut.e)
let supply_ua = -i(vdda)*1e6
echo "offset_mv = $&offset_mv"
echo "collector_a_v = $&collector_a_v"
echo "collector_b_v = $&collector_b_v"
echo "load_vsg_v = $&load_vsg_v"
echo "tail_drain_v = $&tail_drain_v"
echo "supply_ua = $&supply_ua"
quit
.endc
.end
