* pwm with round capacitors: Cs 2, Cramp 5 units of 10u x 10u, Cf 3 of 20u x 20u, vr a third of VDDA
.subckt pwm CLK EN VC SS IBIAS VDDA VSS PWM
XRD1 VDDA vm VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XRD2 vm vr VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XRD3 vr vb VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XMI X G VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=2
XMR RAMP G VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 m=2
XCF X VSS cap_cmim w=20e-6 l=20e-6 m=3
XMS1 X S1G CSN VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XCS CSN VSS cap_cmim w=10e-6 l=10e-6 m=2
XCRAMP RAMP VSS cap_cmim w=10e-6
+ l=10e-6 m=5
.ends
