* a finger with no multiplier left
.subckt pair D G S B
X0 D G S B sg13_lv_nmos w=2u l=0.13u m=0
.ends pair
