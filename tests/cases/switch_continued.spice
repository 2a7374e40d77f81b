* a device continued on a second line, which the counter refuses
.subckt continued D G S B
X0 D G S B sg13_lv_nmos
+ w=20u l=0.13u
.ends continued
