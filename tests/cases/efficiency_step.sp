* efficiency_step: the steady deck's EFFICIENCY section on a circuit whose stored energy changes by a known amount
* The rail delivers a current that ramps from the load current to ramp_to through vil and the inductor ladder
* xl into out. The load takes load_current, so the difference charges cout through resr and the output rises
* (or falls, with ramp_to below the load) across the window. No kit device is used. The test puts the
* inductor model beside this deck, inserts the section at the marker line and checks efficiency_pct
* against its hand calculation.
.include inductor_20n.spice
.param iload = 60m
.param ramp_to = 100m
.param ramp_stop = 150n
.csparam load_current = {iload}

vsupply rail 0 1.2
isupply rail lx pwl(0 {iload} {ramp_stop} {ramp_to})
vil lx lx_l 0
xl lx_l out inductor_20n
resr out out_c 10m
cout out_c 0 100n
iload out 0 {iload}
* At t = 0 the rail current equals the load, so no current flows into cout, and the operating point holds
* both ends of resr at the start level.
.ic v(out)=0.9 v(out_c)=0.9

.control
tran 10p 150n 0 20p
let window_start = 50e-9
let window_stop = 150e-9
* EFFICIENCY SECTION OF benches/steady.sp
echo "efficiency_pct = $&efficiency_pct"
echo "stored_energy_nj = $&stored_energy_nj"
quit
.endc
.end
