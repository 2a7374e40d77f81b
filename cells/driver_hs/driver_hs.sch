v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 -60 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 90 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP2
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN2
l=0.13u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -90 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l10 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 180 -60 0 0 {name=l11 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 220 -60 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 220 90 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 60 0 0 {name=l15 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 220 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP3
l=0.13u
w=40u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN3
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -90 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l18 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 380 -60 0 0 {name=l19 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 -60 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l21 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 420 90 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 60 0 0 {name=l23 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP4
l=0.13u
w=120u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN4
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -90 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=l26 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 580 -60 0 0 {name=l27 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 620 -60 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l29 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 620 90 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 60 0 0 {name=l31 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 620 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MP5
l=0.13u
w=400u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MN5
l=0.13u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -90 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -30 0 1 {name=l34 sig_type=std_logic lab=stage5}
C {lab_pin.sym} 780 -60 0 0 {name=l35 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 820 -60 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l37 sig_type=std_logic lab=stage5}
C {lab_pin.sym} 820 90 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 60 0 0 {name=l39 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 820 60 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MP6
l=0.13u
w=1320u
ng=66
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MN6
l=0.13u
w=660u
ng=66
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -90 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -30 0 1 {name=l42 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 -60 0 0 {name=l43 sig_type=std_logic lab=stage5}
C {lab_pin.sym} 1020 -60 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 90 0 1 {name=l46 sig_type=std_logic lab=foot}
C {lab_pin.sym} 980 60 0 0 {name=l47 sig_type=std_logic lab=stage5}
C {lab_pin.sym} 1020 60 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MF
l=0.13u
w=660u
ng=66
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 1 {name=l49 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1220 90 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 60 0 0 {name=l51 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1220 60 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=ARM}
C {opin.sym} -200 -20 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 20 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VSS}
