* an inverter, which is no switch of one polarity
.subckt inv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends inv
