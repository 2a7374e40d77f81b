* a netlist with a line the counter cannot read
.subckt garbled D G S B
X0 D G S B sg13_lv_nmos w=20u l=0.13u
Q1 D G S npn13G2
.ends garbled
