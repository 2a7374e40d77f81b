* a MOS instance with three nodes
.subckt pair D G S B
X0 D G S sg13_lv_nmos w=2u l=0.13u
.ends pair
