* the same two fingers in a subcircuit whose ports list the source first
.subckt pair S G D B
X0 D G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.13u
X1 D G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.13u
.ends pair
