* the fingers of merge_same.spice with wiring, in the form of Magic's "rc" netlist
* Drain: D to D__n1 1 ohm, D__n1 to D__t2 1 ohm; the fingers tap D__n1 and D__t2.
* Source: both fingers tap S__t1, which is 0.5 ohm from S. Gate and bulk on the port node.
.subckt pair D G S B
X0 D__n1 G S__t1 B sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.13u pre_layout=0
X1 D__t2 G S__t1 B sg13_lv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.13u pre_layout=0
Rw0 D D__n1 1
Rw1 D__n1 D__t2 1
Rw2 S S__t1 0.5
Cw0 D__t2 S__t1 1e-15
.ends pair
