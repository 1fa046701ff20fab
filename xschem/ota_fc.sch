v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbpc}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail 80 uA, 8x the bias diode} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input 40 uA, 1 uA/um for gm/Id near 18} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input 40 uA, 1 uA/um for gm/Id near 18} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M3 l=1u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {top source 60 uA, 0.5 uA/um for vdsat near 0.13 V hot} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M4 l=1u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {top source 60 uA, 0.5 uA/um for vdsat near 0.13 V hot} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M5 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {cascode 20 uA, wide for headroom, short L for the fold pole} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M6 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 300 0 1 {name=l26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {cascode 20 uA, wide for headroom, short L for the fold pole} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=M7 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 300 0 1 {name=l30 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 440 330 0 0 {name=l31 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 440 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {cascode 20 uA, 0.5 uA/um for headroom} 380 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=M8 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 300 0 1 {name=l34 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 860 330 0 0 {name=l35 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 860 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {cascode 20 uA, 0.5 uA/um for headroom} 800 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=M9 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l37 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 1240 300 0 1 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {sink 20 uA, 2x the bias diode, long L for ro} 1220 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=M10 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l41 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 1660 300 0 1 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {sink 20 uA, 2x the bias diode, long L for ro} 1640 360 0 0 0.2 0.2 {}
