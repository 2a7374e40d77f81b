v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNBOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MENP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MT
l=1u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=e}
C {lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=ca}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=e}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 30 0 1 {name=l27 sig_type=std_logic lab=e}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QA3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1420 30 0 1 {name=l31 sig_type=std_logic lab=e}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QA4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=ca}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=e}
C {lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QA5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 170 0 1 {name=l37 sig_type=std_logic lab=ca}
C {lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 230 0 1 {name=l39 sig_type=std_logic lab=e}
C {lab_pin.sym} 220 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QA6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 170 0 1 {name=l41 sig_type=std_logic lab=ca}
C {lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 230 0 1 {name=l43 sig_type=std_logic lab=e}
C {lab_pin.sym} 420 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QA7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 170 0 1 {name=l45 sig_type=std_logic lab=ca}
C {lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 230 0 1 {name=l47 sig_type=std_logic lab=e}
C {lab_pin.sym} 620 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QA8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 170 0 1 {name=l49 sig_type=std_logic lab=ca}
C {lab_pin.sym} 780 200 0 0 {name=l50 sig_type=std_logic lab=INN}
C {lab_pin.sym} 820 230 0 1 {name=l51 sig_type=std_logic lab=e}
C {lab_pin.sym} 820 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 170 0 1 {name=l53 sig_type=std_logic lab=o1}
C {lab_pin.sym} 980 200 0 0 {name=l54 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1020 230 0 1 {name=l55 sig_type=std_logic lab=e}
C {lab_pin.sym} 1020 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 170 0 1 {name=l57 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1180 200 0 0 {name=l58 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1220 230 0 1 {name=l59 sig_type=std_logic lab=e}
C {lab_pin.sym} 1220 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 170 0 1 {name=l61 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1380 200 0 0 {name=l62 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1420 230 0 1 {name=l63 sig_type=std_logic lab=e}
C {lab_pin.sym} 1420 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 370 0 1 {name=l65 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 430 0 1 {name=l67 sig_type=std_logic lab=e}
C {lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QB5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 370 0 1 {name=l69 sig_type=std_logic lab=o1}
C {lab_pin.sym} 180 400 0 0 {name=l70 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 430 0 1 {name=l71 sig_type=std_logic lab=e}
C {lab_pin.sym} 220 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QB6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 370 0 1 {name=l73 sig_type=std_logic lab=o1}
C {lab_pin.sym} 380 400 0 0 {name=l74 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 430 0 1 {name=l75 sig_type=std_logic lab=e}
C {lab_pin.sym} 420 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QB7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 370 0 1 {name=l77 sig_type=std_logic lab=o1}
C {lab_pin.sym} 580 400 0 0 {name=l78 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 430 0 1 {name=l79 sig_type=std_logic lab=e}
C {lab_pin.sym} 620 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QB8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 370 0 1 {name=l81 sig_type=std_logic lab=o1}
C {lab_pin.sym} 780 400 0 0 {name=l82 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 430 0 1 {name=l83 sig_type=std_logic lab=e}
C {lab_pin.sym} 820 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MLA
l=0.5u
w=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 430 0 1 {name=l86 sig_type=std_logic lab=ca}
C {lab_pin.sym} 980 400 0 0 {name=l87 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1020 400 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MLB
l=0.5u
w=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 430 0 1 {name=l90 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1180 400 0 0 {name=l91 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1220 400 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 370 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 430 0 1 {name=l94 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1380 400 0 0 {name=l95 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1420 400 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M2
l=0.5u
w=4u
ng=1
m=40
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 630 0 1 {name=l98 sig_type=std_logic lab=VC}
C {lab_pin.sym} -20 600 0 0 {name=l99 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 600 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MS
l=1u
w=4u
ng=1
m=18
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 1 {name=l101 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 630 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l103 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 600 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MVCOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 1 {name=l105 sig_type=std_logic lab=VC}
C {lab_pin.sym} 420 630 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l107 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RZ
w=1e-6
l=5.9e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 570 0 0 {name=l109 sig_type=std_logic lab=o1}
C {lab_pin.sym} 600 630 0 0 {name=l110 sig_type=std_logic lab=z}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CC
model=cap_cmim
w=23.0e-6
l=23.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 570 0 0 {name=l111 sig_type=std_logic lab=z}
C {lab_pin.sym} 800 630 0 0 {name=l112 sig_type=std_logic lab=VC}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 120 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {opin.sym} -200 240 0 0 {name=p7 lab=VC}
