v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNINA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=xin}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNINB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l12 sig_type=std_logic lab=pwm_b}
C {lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=xin}
C {lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=PWM}
C {lab_pin.sym} 220 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPINA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l18 sig_type=std_logic lab=pwm_b}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPINB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l23 sig_type=std_logic lab=pwm_b}
C {lab_pin.sym} 580 0 0 0 {name=l24 sig_type=std_logic lab=PWM}
C {lab_pin.sym} 620 0 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNEN1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l27 sig_type=std_logic lab=pwm_e}
C {lab_pin.sym} 820 30 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l29 sig_type=std_logic lab=pwm_b}
C {lab_pin.sym} 820 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPEN1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l33 sig_type=std_logic lab=pwm_e}
C {lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=pwm_b}
C {lab_pin.sym} 1020 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNFA
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 sig_type=std_logic lab=fast_b}
C {lab_pin.sym} 1220 30 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l39 sig_type=std_logic lab=pwm_e}
C {lab_pin.sym} 1220 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPFA
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l43 sig_type=std_logic lab=fast_b}
C {lab_pin.sym} 1380 0 0 0 {name=l44 sig_type=std_logic lab=pwm_e}
C {lab_pin.sym} 1420 0 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNFB
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l47 sig_type=std_logic lab=fast}
C {lab_pin.sym} 20 190 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l49 sig_type=std_logic lab=fast_b}
C {lab_pin.sym} 20 160 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MPFB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 190 0 1 {name=l53 sig_type=std_logic lab=fast}
C {lab_pin.sym} 180 160 0 0 {name=l54 sig_type=std_logic lab=fast_b}
C {lab_pin.sym} 220 160 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MND2A
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 130 0 1 {name=l77 sig_type=std_logic lab=delay2_r}
C {lab_pin.sym} 1220 190 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 160 0 0 {name=l79 sig_type=std_logic lab=pwm_e}
C {lab_pin.sym} 1220 160 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MPD2A
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 130 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 190 0 1 {name=l83 sig_type=std_logic lab=delay2_r}
C {lab_pin.sym} 1380 160 0 0 {name=l84 sig_type=std_logic lab=pwm_e}
C {lab_pin.sym} 1420 160 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MND2B
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=l87 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 20 350 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 320 0 0 {name=l89 sig_type=std_logic lab=delay2_c}
C {lab_pin.sym} 20 320 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPD2B
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 350 0 1 {name=l93 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 180 320 0 0 {name=l94 sig_type=std_logic lab=delay2_c}
C {lab_pin.sym} 220 320 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MNHS
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 290 0 1 {name=l97 sig_type=std_logic lab=HS}
C {lab_pin.sym} 420 350 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 320 0 0 {name=l99 sig_type=std_logic lab=fast}
C {lab_pin.sym} 420 320 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MPHS
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 290 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 350 0 1 {name=l108 sig_type=std_logic lab=HS}
C {lab_pin.sym} 780 320 0 0 {name=l109 sig_type=std_logic lab=fast}
C {lab_pin.sym} 820 320 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MNLOA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 290 0 1 {name=l117 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 1220 350 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 320 0 0 {name=l119 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1220 320 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MNLOB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 290 0 1 {name=l122 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 1420 350 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 320 0 0 {name=l124 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1420 320 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPLOA
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 450 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 510 0 1 {name=l128 sig_type=std_logic lab=xlo}
C {lab_pin.sym} -20 480 0 0 {name=l129 sig_type=std_logic lab=fast}
C {lab_pin.sym} 20 480 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MPLOB
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 450 0 1 {name=l132 sig_type=std_logic lab=xlo}
C {lab_pin.sym} 220 510 0 1 {name=l133 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 180 480 0 0 {name=l134 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 220 480 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MNLSA
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 450 0 1 {name=l137 sig_type=std_logic lab=xls}
C {lab_pin.sym} 420 510 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 480 0 0 {name=l139 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 480 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MNLSB
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 450 0 1 {name=l142 sig_type=std_logic lab=LS}
C {lab_pin.sym} 620 510 0 1 {name=l143 sig_type=std_logic lab=xls}
C {lab_pin.sym} 580 480 0 0 {name=l144 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 620 480 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MPLSA
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 450 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 510 0 1 {name=l148 sig_type=std_logic lab=LS}
C {lab_pin.sym} 780 480 0 0 {name=l149 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 480 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MPLSB
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 450 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 510 0 1 {name=l153 sig_type=std_logic lab=LS}
C {lab_pin.sym} 980 480 0 0 {name=l154 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 1020 480 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MC2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 450 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 510 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 480 0 0 {name=l164 sig_type=std_logic lab=delay2_c}
C {lab_pin.sym} 1420 480 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R2
w=0.5e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 770 0 0 {name=l170 sig_type=std_logic lab=delay2_r}
C {lab_pin.sym} 200 830 0 0 {name=l171 sig_type=std_logic lab=delay2_c}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PWM}
C {ipin.sym} -200 40 0 0 {name=p2 lab=EN}
C {opin.sym} -200 80 0 0 {name=p3 lab=HS}
C {opin.sym} -200 120 0 0 {name=p4 lab=LS}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
