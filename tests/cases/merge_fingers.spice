* fingers in the form Magic writes them, for the merge
.subckt pair D G S B
X0 D G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=0.13u pre_layout=0
X2 D G2 S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.13u pre_layout=0
X3 D G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.26u pre_layout=0
X4 D G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=4u l=0.13u pre_layout=0
Cw0 D S 1e-15
Cw1 G B 2e-15
Rfloat0 untied_substrate 0 1e15
.ends pair
