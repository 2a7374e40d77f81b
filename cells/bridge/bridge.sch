v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {deadtime/deadtime.sym} -200 -30 0 0 {name=xdeadtime}
C {lab_pin.sym} -260 -60 0 0 {name=l1 lab=PWM}
C {lab_pin.sym} -260 -40 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -260 -20 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} -260 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} -140 -60 0 1 {name=l5 lab=hs_in}
C {lab_pin.sym} -140 -40 0 1 {name=l6 lab=ls_in}
C {driver_hs/driver_hs.sym} 0 -100 0 0 {name=xdriver_hs}
C {lab_pin.sym} -60 -120 0 0 {name=l7 lab=hs_in}
C {lab_pin.sym} -60 -100 0 0 {name=l8 lab=VIN}
C {lab_pin.sym} -60 -80 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 60 -120 0 1 {name=l10 lab=hs_gate}
C {lab_pin.sym} 60 -80 0 1 {name=l23 lab=ls_pre}
C {driver_ls/driver_ls.sym} 0 100 0 0 {name=xdriver_ls}
C {lab_pin.sym} -60 80 0 0 {name=l11 lab=ls_in}
C {lab_pin.sym} -60 100 0 0 {name=l12 lab=VIN}
C {lab_pin.sym} -60 120 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 60 80 0 1 {name=l14 lab=ls_gate}
C {lab_pin.sym} 60 120 0 1 {name=l24 lab=ls_pre}
C {hs_switch/hs_switch.sym} 240 -100 0 0 {name=xhs_switch}
C {lab_pin.sym} 240 -160 0 0 {name=l15 lab=LX}
C {lab_pin.sym} 180 -100 0 0 {name=l16 lab=hs_gate}
C {lab_pin.sym} 240 -40 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 300 -100 0 1 {name=l18 lab=VIN}
C {ls_switch/ls_switch.sym} 240 100 0 0 {name=xls_switch}
C {lab_pin.sym} 240 40 0 0 {name=l19 lab=LX}
C {lab_pin.sym} 180 100 0 0 {name=l20 lab=ls_gate}
C {lab_pin.sym} 240 160 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 300 100 0 1 {name=l22 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=LX}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=PWM}
C {ipin.sym} -400 0 0 0 {name=p5 lab=EN}
