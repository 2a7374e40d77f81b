* an instance line cut short after its model
.subckt pair D G S B
X0 D G S B sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l
.ends pair
