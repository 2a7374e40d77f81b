* a width that is no number
.subckt pair D G S B
X0 D G S B sg13_lv_nmos w=twou l=0.13u
.ends pair
