* two NMOS groups in series through the internal net M, in the form of Magic's "c" netlist
.subckt stack OUT IN VSS
X0 OUT IN M VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X1 M IN VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
Cw0 M VSS 1e-15
.ends stack
