v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @wn=1u @wp=2u @l=0.13u @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=1u wp=2u l=0.13u"
}
V {}
S {}
E {}

C {iopin.sym} -200 0 0 0 {name=p1 lab=a}
C {iopin.sym} -200 40 0 0 {name=p2 lab=b}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {ipin.sym} -200 120 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN
l=\{l\}
w=\{wn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {NMOS half, wn per use} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP
l=\{l\}
w=\{wp\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS half, wp per use} 380 50 0 0 0.2 0.2 {}
