v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MSWN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=PU}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MSWP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=pup}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1A
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -30 0 0 {name=l17 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 30 0 0 {name=l18 sig_type=std_logic lab=r1m}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1B
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 sig_type=std_logic lab=r1m}
C {lab_pin.sym} 1000 30 0 0 {name=l20 sig_type=std_logic lab=INP}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RPA
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=pup}
C {lab_pin.sym} 1200 30 0 0 {name=l22 sig_type=std_logic lab=rp1}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RPB
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -30 0 0 {name=l23 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1400 30 0 0 {name=l24 sig_type=std_logic lab=rp2}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RPC
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=rp3}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RPD
w=0.5e-6
l=19.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 170 0 0 {name=l27 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 200 230 0 0 {name=l28 sig_type=std_logic lab=INP}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CF
model=cap_cmim
w=40.77e-6
l=40.77e-6
m=2
spiceprefix=X
}
C {lab_pin.sym} 400 170 0 0 {name=l29 sig_type=std_logic lab=INP}
C {lab_pin.sym} 400 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=VREF}
C {ipin.sym} -200 40 0 0 {name=p2 lab=EN}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {opin.sym} -200 160 0 0 {name=p5 lab=INP}
C {opin.sym} -200 200 0 0 {name=p6 lab=PU}
