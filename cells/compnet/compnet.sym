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
L 4 40 -70 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -70 {}
L 4 -60 -50 -40 -50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=FB dir=inout}
T {FB} -35 -56 0 0 0.2 0.2 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=INN dir=inout}
T {INN} -35 -36 0 0 0.2 0.2 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VC dir=inout}
T {VC} -35 -16 0 0 0.2 0.2 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=PU dir=inout}
T {PU} -35 4 0 0 0.2 0.2 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
T {VSS} -35 24 0 0 0.2 0.2 {}
T {@symname} -35 -100 0 0 0.2 0.2 {}
T {@name} -35 55 0 0 0.2 0.2 {}
