v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
L 4 0 -20 0 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} -10 -17 0 0 0.2 0.2 {}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {VSS} -10 5 0 0 0.2 0.2 {}
L 4 -40 0 -60 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
T {A} -35 -6 0 0 0.2 0.2 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {Y} 35 -6 0 1 0.2 0.2 {}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
