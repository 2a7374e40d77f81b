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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNB1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPB0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPBOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MCT
l=0.5u
w=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 30 0 1 {name=l22 sig_type=std_logic lab=ct}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MCR
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1220 30 0 1 {name=l26 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=ct}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MCC
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1420 30 0 1 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=ct}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCS
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=ct}
C {lab_pin.sym} 20 230 0 1 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l35 sig_type=std_logic lab=SS}
C {lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=ct}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MCL1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l37 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 230 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MCK
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l41 sig_type=std_logic lab=o1}
C {lab_pin.sym} 420 230 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l43 sig_type=std_logic lab=o1}
C {lab_pin.sym} 420 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MC2N
l=0.13u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l45 sig_type=std_logic lab=nt}
C {lab_pin.sym} 620 230 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l47 sig_type=std_logic lab=o1}
C {lab_pin.sym} 620 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MC3
l=0.13u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l49 sig_type=std_logic lab=m3}
C {lab_pin.sym} 820 230 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l51 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 230 0 1 {name=l54 sig_type=std_logic lab=m3}
C {lab_pin.sym} 980 200 0 0 {name=l55 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1020 200 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 230 0 1 {name=l58 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1180 200 0 0 {name=l59 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1220 200 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MCOFF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 230 0 1 {name=l62 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1380 200 0 0 {name=l63 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1420 200 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MTP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 430 0 1 {name=l66 sig_type=std_logic lab=tripb}
C {lab_pin.sym} -20 400 0 0 {name=l67 sig_type=std_logic lab=nt}
C {lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MTN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=l69 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 220 430 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l71 sig_type=std_logic lab=nt}
C {lab_pin.sym} 220 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RD1
w=0.5e-6
l=77e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 370 0 0 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 430 0 0 {name=l74 sig_type=std_logic lab=vm}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RD2
w=0.5e-6
l=77e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 370 0 0 {name=l75 sig_type=std_logic lab=vm}
C {lab_pin.sym} 600 430 0 0 {name=l76 sig_type=std_logic lab=vr}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RD3
w=0.5e-6
l=77e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 370 0 0 {name=l77 sig_type=std_logic lab=vr}
C {lab_pin.sym} 800 430 0 0 {name=l78 sig_type=std_logic lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MDEN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 1 {name=l79 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1020 430 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l81 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 400 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MOT
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 430 0 1 {name=l84 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1180 400 0 0 {name=l85 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 400 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MOA
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 370 0 1 {name=l87 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1420 430 0 1 {name=l88 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1380 400 0 0 {name=l89 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 400 0 1 {name=l90 sig_type=std_logic lab=ot}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MOB
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l91 sig_type=std_logic lab=ot}
C {lab_pin.sym} 20 630 0 1 {name=l92 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 600 0 0 {name=l93 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 600 0 1 {name=l94 sig_type=std_logic lab=ot}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MOL1
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 1 {name=l95 sig_type=std_logic lab=oa}
C {lab_pin.sym} 220 630 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l97 sig_type=std_logic lab=oa}
C {lab_pin.sym} 220 600 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MOL2
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 1 {name=l99 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 630 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l101 sig_type=std_logic lab=oa}
C {lab_pin.sym} 420 600 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CH
model=cap_cmim
w=8.165e-6
l=8.165e-6
m=20
spiceprefix=X
}
C {lab_pin.sym} 600 570 0 0 {name=l103 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 630 0 0 {name=l104 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MGOFF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 1 {name=l105 sig_type=std_logic lab=G}
C {lab_pin.sym} 820 630 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l107 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MI
l=1u
w=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 630 0 1 {name=l110 sig_type=std_logic lab=X}
C {lab_pin.sym} 980 600 0 0 {name=l111 sig_type=std_logic lab=G}
C {lab_pin.sym} 1020 600 0 1 {name=l112 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MR
l=1u
w=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 1 {name=l113 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 630 0 1 {name=l114 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1180 600 0 0 {name=l115 sig_type=std_logic lab=G}
C {lab_pin.sym} 1220 600 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CF
model=cap_cmim
w=20e-6
l=20e-6
m=5
spiceprefix=X
}
C {lab_pin.sym} 1400 570 0 0 {name=l117 sig_type=std_logic lab=X}
C {lab_pin.sym} 1400 630 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MS1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l119 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 830 0 1 {name=l120 sig_type=std_logic lab=CSN}
C {lab_pin.sym} -20 800 0 0 {name=l121 sig_type=std_logic lab=S1G}
C {lab_pin.sym} 20 800 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MS2
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 1 {name=l123 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 220 830 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=l125 sig_type=std_logic lab=P}
C {lab_pin.sym} 220 800 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CS
model=cap_cmim
w=5.774e-6
l=5.774e-6
m=14
spiceprefix=X
}
C {lab_pin.sym} 400 770 0 0 {name=l127 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 400 830 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CRAMP
model=cap_cmim
w=5.774e-6
l=5.774e-6
m=10
spiceprefix=X
}
C {lab_pin.sym} 600 770 0 0 {name=l129 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 600 830 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MRST
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 770 0 1 {name=l131 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 820 830 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l133 sig_type=std_logic lab=P}
C {lab_pin.sym} 820 800 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MENP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 770 0 1 {name=l135 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 830 0 1 {name=l136 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 800 0 0 {name=l137 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 800 0 1 {name=l138 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 770 0 1 {name=l139 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 830 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l141 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 800 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MGP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 770 0 1 {name=l143 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 830 0 1 {name=l144 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1380 800 0 0 {name=l145 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 800 0 1 {name=l146 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MGP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l147 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1030 0 1 {name=l148 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -20 1000 0 0 {name=l149 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1000 0 1 {name=l150 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MGN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 970 0 1 {name=l151 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 1030 0 1 {name=l152 sig_type=std_logic lab=gn}
C {lab_pin.sym} 180 1000 0 0 {name=l153 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 1000 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MGN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 1 {name=l155 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 1030 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l157 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 1000 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MCGP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 1 {name=l159 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 1030 0 1 {name=l160 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 580 1000 0 0 {name=l161 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 620 1000 0 1 {name=l162 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MCGN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 970 0 1 {name=l163 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 820 1030 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l165 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 820 1000 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RDLY
w=0.5e-6
l=12e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 970 0 0 {name=l167 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 1000 1030 0 0 {name=l168 sig_type=std_logic lab=D}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CDLY
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 970 0 0 {name=l169 sig_type=std_logic lab=D}
C {lab_pin.sym} 1200 1030 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MOP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 970 0 1 {name=l171 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 1030 0 1 {name=l172 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1380 1000 0 0 {name=l173 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1420 1000 0 1 {name=l174 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MOP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 1 {name=l175 sig_type=std_logic lab=on1}
C {lab_pin.sym} 20 1230 0 1 {name=l176 sig_type=std_logic lab=PRAW}
C {lab_pin.sym} -20 1200 0 0 {name=l177 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 1200 0 1 {name=l178 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MON1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1170 0 1 {name=l179 sig_type=std_logic lab=PRAW}
C {lab_pin.sym} 220 1230 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l181 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 1200 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MON2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1170 0 1 {name=l183 sig_type=std_logic lab=PRAW}
C {lab_pin.sym} 420 1230 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l185 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 1200 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MB1P
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 1 {name=l187 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 1230 0 1 {name=l188 sig_type=std_logic lab=PN}
C {lab_pin.sym} 580 1200 0 0 {name=l189 sig_type=std_logic lab=PRAW}
C {lab_pin.sym} 620 1200 0 1 {name=l190 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MB1N
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1170 0 1 {name=l191 sig_type=std_logic lab=PN}
C {lab_pin.sym} 820 1230 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l193 sig_type=std_logic lab=PRAW}
C {lab_pin.sym} 820 1200 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MB2P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1170 0 1 {name=l195 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 1230 0 1 {name=l196 sig_type=std_logic lab=P}
C {lab_pin.sym} 980 1200 0 0 {name=l197 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1020 1200 0 1 {name=l198 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MB2N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1170 0 1 {name=l199 sig_type=std_logic lab=P}
C {lab_pin.sym} 1220 1230 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l201 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1220 1200 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MSP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1170 0 1 {name=l203 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 1230 0 1 {name=l204 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1380 1200 0 0 {name=l205 sig_type=std_logic lab=PRAW}
C {lab_pin.sym} 1420 1200 0 1 {name=l206 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MSP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 1 {name=l207 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 1430 0 1 {name=l208 sig_type=std_logic lab=S1G}
C {lab_pin.sym} -20 1400 0 0 {name=l209 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 1400 0 1 {name=l210 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MSN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1370 0 1 {name=l211 sig_type=std_logic lab=S1G}
C {lab_pin.sym} 220 1430 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1400 0 0 {name=l213 sig_type=std_logic lab=PRAW}
C {lab_pin.sym} 220 1400 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MSN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1370 0 1 {name=l215 sig_type=std_logic lab=S1G}
C {lab_pin.sym} 420 1430 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1400 0 0 {name=l217 sig_type=std_logic lab=P}
C {lab_pin.sym} 420 1400 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MEP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1370 0 1 {name=l219 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 1430 0 1 {name=l220 sig_type=std_logic lab=EL}
C {lab_pin.sym} 580 1400 0 0 {name=l221 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 620 1400 0 1 {name=l222 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MEN
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1370 0 1 {name=l223 sig_type=std_logic lab=EL}
C {lab_pin.sym} 820 1430 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1400 0 0 {name=l225 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 820 1400 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MSWP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1370 0 1 {name=l227 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 1430 0 1 {name=l228 sig_type=std_logic lab=SB}
C {lab_pin.sym} 980 1400 0 0 {name=l229 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 1020 1400 0 1 {name=l230 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MSWP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1370 0 1 {name=l231 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 1430 0 1 {name=l232 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1180 1400 0 0 {name=l233 sig_type=std_logic lab=EL}
C {lab_pin.sym} 1220 1400 0 1 {name=l234 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MSWN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1370 0 1 {name=l235 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1420 1430 0 1 {name=l236 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1380 1400 0 0 {name=l237 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 1420 1400 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MSWN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 1 {name=l239 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 20 1630 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1600 0 0 {name=l241 sig_type=std_logic lab=EL}
C {lab_pin.sym} 20 1600 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MHP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1570 0 1 {name=l243 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1630 0 1 {name=l244 sig_type=std_logic lab=CEILB}
C {lab_pin.sym} 180 1600 0 0 {name=l245 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 220 1600 0 1 {name=l246 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MHN
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1570 0 1 {name=l247 sig_type=std_logic lab=CEILB}
C {lab_pin.sym} 420 1630 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1600 0 0 {name=l249 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 420 1600 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MAP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1570 0 1 {name=l251 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 1630 0 1 {name=l252 sig_type=std_logic lab=A}
C {lab_pin.sym} 580 1600 0 0 {name=l253 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 620 1600 0 1 {name=l254 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MAP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1570 0 1 {name=l255 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 1630 0 1 {name=l256 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 1600 0 0 {name=l257 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 1600 0 1 {name=l258 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MAP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1570 0 1 {name=l259 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 1630 0 1 {name=l260 sig_type=std_logic lab=A}
C {lab_pin.sym} 980 1600 0 0 {name=l261 sig_type=std_logic lab=CEILB}
C {lab_pin.sym} 1020 1600 0 1 {name=l262 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MAN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1570 0 1 {name=l263 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 1630 0 1 {name=l264 sig_type=std_logic lab=an}
C {lab_pin.sym} 1180 1600 0 0 {name=l265 sig_type=std_logic lab=tripb}
C {lab_pin.sym} 1220 1600 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MAN3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1570 0 1 {name=l267 sig_type=std_logic lab=an}
C {lab_pin.sym} 1420 1630 0 1 {name=l268 sig_type=std_logic lab=an2}
C {lab_pin.sym} 1380 1600 0 0 {name=l269 sig_type=std_logic lab=CEILB}
C {lab_pin.sym} 1420 1600 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MAN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 1 {name=l271 sig_type=std_logic lab=an2}
C {lab_pin.sym} 20 1830 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l273 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 1800 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MBP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1770 0 1 {name=l275 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1830 0 1 {name=l276 sig_type=std_logic lab=B}
C {lab_pin.sym} 180 1800 0 0 {name=l277 sig_type=std_logic lab=SB}
C {lab_pin.sym} 220 1800 0 1 {name=l278 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MBP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1770 0 1 {name=l279 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1830 0 1 {name=l280 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 1800 0 0 {name=l281 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 1800 0 1 {name=l282 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MBN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1770 0 1 {name=l283 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 1830 0 1 {name=l284 sig_type=std_logic lab=bn}
C {lab_pin.sym} 580 1800 0 0 {name=l285 sig_type=std_logic lab=SB}
C {lab_pin.sym} 620 1800 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MBN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1770 0 1 {name=l287 sig_type=std_logic lab=bn}
C {lab_pin.sym} 820 1830 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1800 0 0 {name=l289 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 1800 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MWP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1770 0 1 {name=l291 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 1830 0 1 {name=l292 sig_type=std_logic lab=PWM}
C {lab_pin.sym} 980 1800 0 0 {name=l293 sig_type=std_logic lab=A}
C {lab_pin.sym} 1020 1800 0 1 {name=l294 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MWN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1770 0 1 {name=l295 sig_type=std_logic lab=PWM}
C {lab_pin.sym} 1220 1830 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1800 0 0 {name=l297 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 1800 0 1 {name=l298 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 40 0 0 {name=p2 lab=EN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=VC}
C {ipin.sym} -200 120 0 0 {name=p4 lab=SS}
C {ipin.sym} -200 160 0 0 {name=p5 lab=IBIAS}
C {opin.sym} -200 200 0 0 {name=p6 lab=PWM}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
