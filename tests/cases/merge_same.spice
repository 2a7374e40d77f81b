* two fingers on the same nets
.subckt pair D G S B
X0 D G S B sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.13u pre_layout=0
X1 D G S B sg13_lv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.13u pre_layout=0
.ends pair
