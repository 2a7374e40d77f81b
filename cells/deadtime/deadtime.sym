v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=PWM dir=in}
T {PWM} -35 -36 0 0 0.2 0.2 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=EN dir=in}
T {EN} -35 -16 0 0 0.2 0.2 {}
L 4 40 -30 60 -30 {}
B 5 57.5 -32.5 62.5 -27.5 {name=HS dir=out}
T {HS} 15 -36 0 0 0.2 0.2 {}
L 4 40 -10 60 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=LS dir=out}
T {LS} 15 -16 0 0 0.2 0.2 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VDD dir=inout}
T {VDD} -35 4 0 0 0.2 0.2 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
T {VSS} -35 24 0 0 0.2 0.2 {}
T {@symname} -35 -80 0 0 0.2 0.2 {}
T {@name} -35 55 0 0 0.2 0.2 {}
