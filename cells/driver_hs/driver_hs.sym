v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IN dir=in}
T {IN} -35 -26 0 0 0.2 0.2 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=ARM dir=in}
T {ARM} 10 14 0 0 0.2 0.2 {}
L 4 40 -20 60 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=OUT dir=out}
T {OUT} 15 -26 0 0 0.2 0.2 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
T {VDD} -35 -6 0 0 0.2 0.2 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {VSS} -35 14 0 0 0.2 0.2 {}
T {@symname} -35 -70 0 0 0.2 0.2 {}
T {@name} -35 45 0 0 0.2 0.2 {}
