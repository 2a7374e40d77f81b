v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {lab=D}
N -60 0 -20 0 {lab=G}
N 20 30 20 60 {lab=S}
N 20 0 60 0 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=2080u
ng=104
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 20 -60 0 0 {name=p1 lab=D}
C {ipin.sym} -60 0 0 0 {name=p2 lab=G}
C {iopin.sym} 20 60 0 0 {name=p3 lab=S}
C {iopin.sym} 60 0 0 0 {name=p4 lab=B}
