* merge_internal_rc.spice with the named node M hung 5 ohm off the lower group's tap M__b
.subckt stack OUT IN VSS
X0 OUT IN M__a VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X1 M__b IN VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
Rw0 M__a M__b 3
Rw1 M M__b 5
.ends stack
