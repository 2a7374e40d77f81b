* a subcircuit with wiring and no device, which gives no device count
.subckt empty D G S B
Cw0 D S 1e-15
.ends empty
