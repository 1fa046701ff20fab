v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 240 60 240 {}
L 4 -60 -20 -60 240 {}
L 4 60 -20 60 240 {}
B 5 77.5 -2.5 82.5 2.5 {name=xp dir=inout}
L 4 80 0 60 0 {}
T {xp} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=xn dir=inout}
L 4 80 20 60 20 {}
T {xn} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=sbp dir=inout}
L 4 80 40 60 40 {}
T {sbp} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=sbn dir=inout}
L 4 80 60 60 60 {}
T {sbn} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=outp dir=inout}
L 4 80 80 60 80 {}
T {outp} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=outn dir=inout}
L 4 80 100 60 100 {}
T {outn} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=hp dir=inout}
L 4 80 120 60 120 {}
T {hp} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=hn dir=inout}
L 4 80 140 60 140 {}
T {hn} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=bp dir=inout}
L 4 80 160 60 160 {}
T {bp} 55 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=bn dir=inout}
L 4 80 180 60 180 {}
T {bn} 55 174 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcm dir=in}
L 4 -80 0 -60 0 {}
T {vcm} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t0 dir=in}
L 4 -80 20 -60 20 {}
T {t0} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t1 dir=in}
L 4 -80 40 -60 40 {}
T {t1} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=t2 dir=in}
L 4 -80 60 -60 60 {}
T {t2} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=t3 dir=in}
L 4 -80 80 -60 80 {}
T {t3} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=t4 dir=in}
L 4 -80 100 -60 100 {}
T {t4} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=tb0 dir=in}
L 4 -80 120 -60 120 {}
T {tb0} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=tb1 dir=in}
L 4 -80 140 -60 140 {}
T {tb1} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=tb2 dir=in}
L 4 -80 160 -60 160 {}
T {tb2} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=tb3 dir=in}
L 4 -80 180 -60 180 {}
T {tb3} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=tb4 dir=in}
L 4 -80 200 -60 200 {}
T {tb4} -55 194 0 0 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=vdd dir=inout}
L 4 80 200 60 200 {}
T {vdd} 55 194 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=vss dir=inout}
L 4 80 220 60 220 {}
T {vss} 55 214 0 1 0.15 0.15 {}
T {@symname} -50 245 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
