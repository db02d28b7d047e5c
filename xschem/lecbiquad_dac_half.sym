v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -60 -30 -80 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
T {VDD} -55 -36 0 0 0.2 0.2 {}
L 4 -60 -10 -80 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=BIAS dir=in}
T {BIAS} -55 -16 0 0 0.2 0.2 {}
L 4 -60 10 -80 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ON dir=in}
T {ON} -55 4 0 0 0.2 0.2 {}
L 4 -60 30 -80 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ONB dir=in}
T {ONB} -55 24 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUT dir=out}
T {OUT} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=DUMP dir=inout}
T {DUMP} 55 4 0 1 0.2 0.2 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {@symname} -60 75 0 0 0.2 0.2 {}
