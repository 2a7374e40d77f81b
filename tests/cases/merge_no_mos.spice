* a subcircuit with wiring and no MOS instance
.subckt pair D G S B
Cw0 D S 1e-15
.ends pair
