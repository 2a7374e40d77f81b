* merge_rc.spice with one finger left out
.subckt pair D G S B
X0 D__n1 G S__t1 B sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.13u pre_layout=0
Rw0 D D__n1 1
Rw2 S S__t1 0.5
.ends pair
