* flat bridge whose switch gates are driven from PWM, without hs_in or ls_in
.subckt bridge VIN VSS LX PWM EN
XM1 LX hs_gate VIN VIN sg13_lv_pmos w=20u l=0.13u m=342
XM2 LX ls_gate VSS VSS sg13_lv_nmos w=20u l=0.13u m=104
XM3 hs_gate PWM VSS VSS sg13_lv_nmos w=2u l=0.13u
XM4 ls_gate PWM VIN VIN sg13_lv_pmos w=2u l=0.13u
C1 hs_gate VSS 1.5f
.ends
