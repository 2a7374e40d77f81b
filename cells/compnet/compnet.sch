v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1A
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=FB}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=r1m}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1B
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=r1m}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=INN}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3
w=1e-6
l=3.74e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=FB}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=r3c}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3
model=cap_cmim
w=31.78e-6
l=31.78e-6
m=2
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=r3c}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=INN}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2
w=0.5e-6
l=17.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=INN}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=r2c}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1
model=cap_cmim
w=34.1e-6
l=34.1e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 sig_type=std_logic lab=r2c}
C {lab_pin.sym} 1000 30 0 0 {name=l12 sig_type=std_logic lab=VC}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2
model=cap_cmim
w=25.73e-6
l=25.73e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=VC}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RPA
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 sig_type=std_logic lab=PU}
C {lab_pin.sym} 1400 30 0 0 {name=l16 sig_type=std_logic lab=rp1}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RPB
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=rp2}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RPC
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 170 0 0 {name=l19 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 200 230 0 0 {name=l20 sig_type=std_logic lab=rp3}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RPD
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 170 0 0 {name=l21 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 400 230 0 0 {name=l22 sig_type=std_logic lab=INN}
C {iopin.sym} -200 0 0 0 {name=p1 lab=FB}
C {iopin.sym} -200 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VC}
C {iopin.sym} -200 120 0 0 {name=p4 lab=PU}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
