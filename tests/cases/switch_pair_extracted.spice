* two switches in the form Magic writes them, for the device counter
.subckt pair_hs D G S B
X0 D G S B sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.13u pre_layout=0
X1 S G D B sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.13u pre_layout=0
X2 D G S B sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.13u pre_layout=0
Cw0 B D 2.85455e-14
Cw1 D G 9.41283e-14
Rfloat0 untied_substrate 0 1e15
.ends pair_hs
