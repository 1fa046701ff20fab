v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
T {@symname} -60 145 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in}
L 4 -100 0 -80 0 {}
T {ibias} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbn dir=out}
L 4 80 0 100 0 {}
T {vbn} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vbnc dir=out}
L 4 80 20 100 20 {}
T {vbnc} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vbp dir=out}
L 4 80 40 100 40 {}
T {vbp} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vbpc dir=out}
L 4 80 60 100 60 {}
T {vbpc} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vcmi dir=out}
L 4 80 80 100 80 {}
T {vcmi} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vdd dir=inout}
L 4 80 100 100 100 {}
T {vdd} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vss dir=inout}
L 4 80 120 100 120 {}
T {vss} 75 114 0 1 0.2 0.2 {}
