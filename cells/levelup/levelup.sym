v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 40 -70 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -70 {}
L 4 -60 -50 -40 -50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=VREF dir=in}
T {VREF} -35 -56 0 0 0.2 0.2 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=EN dir=in}
T {EN} -35 -36 0 0 0.2 0.2 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VDDA dir=inout}
T {VDDA} -35 -16 0 0 0.2 0.2 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VSS dir=inout}
T {VSS} -35 4 0 0 0.2 0.2 {}
L 4 40 -50 60 -50 {}
B 5 57.5 -52.5 62.5 -47.5 {name=INP dir=out}
T {INP} 5 -56 0 0 0.2 0.2 {}
L 4 40 -30 60 -30 {}
B 5 57.5 -32.5 62.5 -27.5 {name=PU dir=out}
T {PU} 5 -36 0 0 0.2 0.2 {}
T {@symname} -35 -100 0 0 0.2 0.2 {}
T {@name} -35 35 0 0 0.2 0.2 {}
