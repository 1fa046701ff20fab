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
T {Regulated cascodes: each cascode gate is driven by its own booster, which holds the cascode source at vrefn or vrefp.} -400 -260 0 0 0.3 0.3 {}
T {Every booster senses on its output-side input, so it inverts. vrefn and vrefp come from replicas of the first-cut stacks.} -400 -230 0 0 0.3 0.3 {}
T {main path} -40 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail 80 uA, 8x the bias diode} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input 40 uA, W/L 160 for gm/Id, keeps the ss_hot UGF} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M2 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input 40 uA, W/L 160 for gm/Id, keeps the ss_hot UGF} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M3 l=1u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {top source 60 uA, vbp density so the CMFB holds vcm} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M4 l=1u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {top source 60 uA, vbp density so the CMFB holds vcm} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M5 l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {boosted cascode 20 uA, weak inversion for headroom, long L for low Vth} 2060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M6 l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2500 0 0 1 {name=l26 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 2540 -30 0 0 {name=l27 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 2540 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {boosted cascode 20 uA, weak inversion for headroom, long L for low Vth} 2480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=M7 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2920 0 0 1 {name=l30 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 2960 30 0 0 {name=l31 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 2960 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {boosted cascode 20 uA, W/L 160 for the lowest vdsat} 2900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 0 0 0 {name=M8 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3340 0 0 1 {name=l34 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 3380 30 0 0 {name=l35 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 3380 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {boosted cascode 20 uA, W/L 160 for the lowest vdsat} 3320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 0 0 0 {name=M9 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 0 {name=l37 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 3760 0 0 1 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3800 30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {sink 20 uA, 2x the bias diode, long L for ro} 3740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=M10 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l41 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 4180 0 0 1 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4220 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {sink 20 uA, 2x the bias diode, long L for ro} 4160 60 0 0 0.2 0.2 {}
T {booster references} -40 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MR1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 360 0 1 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 330 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 360 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {diode for the n-booster tails, about 0.5 uA} -40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 0 0 {name=MR2 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l49 sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 360 0 1 {name=l50 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 440 390 0 0 {name=l51 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 440 360 0 0 {name=l52 sig_type=std_logic lab=vss}
T {cascode replica at 0.7x density, vrefn shares 0.29 V between M7 and M9} 380 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 360 0 0 {name=MR3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l53 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 820 360 0 1 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 390 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 360 0 0 {name=l56 sig_type=std_logic lab=vss}
T {sink replica, 1/20 of M9} 800 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 360 0 0 {name=MR4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 0 {name=l57 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1240 360 0 1 {name=l58 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 330 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 360 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {feeds the vrefp replica from pb} 1220 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 360 0 0 {name=MR5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 390 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 360 0 1 {name=l62 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1700 330 0 0 {name=l63 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1700 360 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {p cascode replica at 2x density, vrefp shares 0.29 V between M3 and M5} 1640 420 0 0 0.2 0.2 {}
T {n-cascode boosters} -40 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l65 sig_type=std_logic lab=tap}
C {lab_pin.sym} -20 720 0 1 {name=l66 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 690 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {tail, 2x MR1} -40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 720 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l69 sig_type=std_logic lab=dap}
C {lab_pin.sym} 400 720 0 1 {name=l70 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 440 690 0 0 {name=l71 sig_type=std_logic lab=tap}
C {lab_pin.sym} 440 720 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {reference input, PMOS because srcp sits near 0.15 V} 380 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 720 0 0 {name=MA3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l73 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 820 720 0 1 {name=l74 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 860 690 0 0 {name=l75 sig_type=std_logic lab=tap}
C {lab_pin.sym} 860 720 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {sense input on the output side} 800 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 720 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 0 {name=l77 sig_type=std_logic lab=dap}
C {lab_pin.sym} 1240 720 0 1 {name=l78 sig_type=std_logic lab=dap}
C {lab_pin.sym} 1280 750 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 720 0 0 {name=l80 sig_type=std_logic lab=vss}
T {mirror, long L for booster gain} 1220 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=MA5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 0 {name=l81 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 1660 720 0 1 {name=l82 sig_type=std_logic lab=dap}
C {lab_pin.sym} 1700 750 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 720 0 0 {name=l84 sig_type=std_logic lab=vss}
T {mirror, long L for booster gain} 1640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 720 0 0 {name=MA6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l85 sig_type=std_logic lab=tan}
C {lab_pin.sym} 2080 720 0 1 {name=l86 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 690 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 720 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {tail, 2x MR1} 2060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 720 0 0 {name=MA7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 750 0 0 {name=l89 sig_type=std_logic lab=dan}
C {lab_pin.sym} 2500 720 0 1 {name=l90 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2540 690 0 0 {name=l91 sig_type=std_logic lab=tan}
C {lab_pin.sym} 2540 720 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {reference input, PMOS because srcn sits near 0.15 V} 2480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 720 0 0 {name=MA8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 750 0 0 {name=l93 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 2920 720 0 1 {name=l94 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 2960 690 0 0 {name=l95 sig_type=std_logic lab=tan}
C {lab_pin.sym} 2960 720 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {sense input on the output side} 2900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 720 0 0 {name=MA9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 690 0 0 {name=l97 sig_type=std_logic lab=dan}
C {lab_pin.sym} 3340 720 0 1 {name=l98 sig_type=std_logic lab=dan}
C {lab_pin.sym} 3380 750 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 720 0 0 {name=l100 sig_type=std_logic lab=vss}
T {mirror, long L for booster gain} 3320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 720 0 0 {name=MA10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 690 0 0 {name=l101 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 3760 720 0 1 {name=l102 sig_type=std_logic lab=dan}
C {lab_pin.sym} 3800 750 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 720 0 0 {name=l104 sig_type=std_logic lab=vss}
T {mirror, long L for booster gain} 3740 780 0 0 0.2 0.2 {}
T {p-cascode boosters} -40 970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l105 sig_type=std_logic lab=tbp}
C {lab_pin.sym} -20 1080 0 1 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1110 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1080 0 0 {name=l108 sig_type=std_logic lab=vss}
T {tail, 1/5 of the bias diode} -40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1080 0 0 {name=MB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1050 0 0 {name=l109 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 400 1080 0 1 {name=l110 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 440 1110 0 0 {name=l111 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 440 1080 0 0 {name=l112 sig_type=std_logic lab=vss}
T {short and narrow: Vgs exceeds the M5 Vsg, so MB3 stays saturated} 380 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1080 0 0 {name=MB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 0 {name=l113 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 820 1080 0 1 {name=l114 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 860 1110 0 0 {name=l115 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 860 1080 0 0 {name=l116 sig_type=std_logic lab=vss}
T {sense input on the output side, sized as MB2} 800 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1080 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1110 0 0 {name=l117 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 1240 1080 0 1 {name=l118 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 1280 1050 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1080 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {mirror, long L for booster gain} 1220 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1080 0 0 {name=MB5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1110 0 0 {name=l121 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1660 1080 0 1 {name=l122 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 1700 1050 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1080 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {mirror, long L for booster gain} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1080 0 0 {name=MB6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1050 0 0 {name=l125 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 2080 1080 0 1 {name=l126 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 1110 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1080 0 0 {name=l128 sig_type=std_logic lab=vss}
T {tail, 1/5 of the bias diode} 2060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1080 0 0 {name=MB7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1050 0 0 {name=l129 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 2500 1080 0 1 {name=l130 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2540 1110 0 0 {name=l131 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 2540 1080 0 0 {name=l132 sig_type=std_logic lab=vss}
T {short and narrow: Vgs exceeds the M6 Vsg, so MB8 stays saturated} 2480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1080 0 0 {name=MB8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1050 0 0 {name=l133 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 2920 1080 0 1 {name=l134 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 2960 1110 0 0 {name=l135 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 2960 1080 0 0 {name=l136 sig_type=std_logic lab=vss}
T {sense input on the output side, sized as MB7} 2900 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1080 0 0 {name=MB9 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1110 0 0 {name=l137 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 3340 1080 0 1 {name=l138 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 3380 1050 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 1080 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {mirror, long L for booster gain} 3320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1080 0 0 {name=MB10 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 1110 0 0 {name=l141 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 3760 1080 0 1 {name=l142 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 3800 1050 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 1080 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {mirror, long L for booster gain} 3740 1140 0 0 0.2 0.2 {}
