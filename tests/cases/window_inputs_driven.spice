* flat bridge whose dead-time outputs drive hs_in directly and ls_in through a lumped node
.subckt bridge VIN VSS LX PWM EN
XM1 LX hs_gate VIN VIN sg13_lv_pmos w=20u l=0.13u m=342
XM2 LX ls_gate VSS VSS sg13_lv_nmos w=20u l=0.13u m=104
XM3 hs_in PWM__XM3 VSS VSS sg13_lv_nmos w=1u l=0.13u m=2
XM4 VIN__XM4 PWM ls_in__XM4 VIN sg13_lv_pmos w=2u l=0.13u
+ m=2
XM5 hs_gate hs_in VSS VSS sg13_lv_nmos w=2u l=0.13u
XM6 ls_gate ls_in__XM6 VSS VSS sg13_lv_nmos w=2u l=0.13u
RXM3_g PWM PWM__XM3 12.5
RXM4_s ls_in ls_in__XM4 10.8
RXM4_d VIN VIN__XM4 3.2
RXM6_g ls_in ls_in__XM6 28.8
C1 ls_in VSS 8.1f
C2 hs_in VSS 6.8f
.ends
