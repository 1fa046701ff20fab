v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=xp}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=xn}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=sbp}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=sbn}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=outp}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=outn}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=hp}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=hn}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=bp}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=bn}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=vcm}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=t0}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=t1}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=t2}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=t3}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=t4}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=tb0}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=tb1}
C {ipin.sym} -600 -40 0 0 {name=p19 lab=tb2}
C {ipin.sym} -600 -20 0 0 {name=p20 lab=tb3}
C {ipin.sym} -600 0 0 0 {name=p21 lab=tb4}
C {iopin.sym} -600 20 0 0 {name=p22 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p23 lab=vss}
T {capnet: Cs, Cf with its 5-bit trim array, Ch; one side each} -600 -480 0 0 0.35 0.35 {}
T {all main capacitors are repeats of one 3.67 um square unit (20.8 fF), so ratios are unit counts} -600 -450 0 0 0.22 0.22 {}
T {side p} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Csp[47:0] model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l24 sel=true lab=xp}
C {lab_pin.sym} 0 30 0 0 {name=l25 sel=true lab=sbp}
T {Cs = 48 units = 1.00 pF, sets kT/C and the feedback factor} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cfp[46:0] model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l26 sel=true lab=xp}
C {lab_pin.sym} 400 30 0 0 {name=l27 sel=true lab=outp}
T {Cf = 47 units, 1 pF less half the trim span} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Chp[95:0] model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l28 sel=true lab=hp}
C {lab_pin.sym} 800 30 0 0 {name=l29 sel=true lab=bp}
T {Ch = 96 units = 2 pF, from the input kT/C budget} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cserp[4:0] model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l30 sel=true lab=xp}
C {lab_pin.sym} 1200 30 0 0 {name=l31 sel=true lab=sp}
T {series cap 104 fF: with 66 fF of trim units and about 5 fF on s, 1.27 fF of Cf a step} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mbleedp l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l32 sel=true lab=sp}
C {lab_pin.sym} 1580 0 0 1 {name=l33 sel=true lab=vss}
C {lab_pin.sym} 1620 30 0 0 {name=l34 sel=true lab=vcm}
C {lab_pin.sym} 1620 0 0 0 {name=l35 sel=true lab=vss}
T {held off; its leakage only gives the series node a DC level} 1690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Ctp0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l36 sel=true lab=sp}
C {lab_pin.sym} 0 230 0 0 {name=l37 sel=true lab=up0}
T {bit 0: 1 trim unit(s)} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=Mtonp0 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l38 sel=true lab=outp}
C {lab_pin.sym} -20 350 0 1 {name=l39 sel=true lab=t0}
C {lab_pin.sym} 20 380 0 0 {name=l40 sel=true lab=up0}
C {lab_pin.sym} 20 350 0 0 {name=l41 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 350 0 0 {name=Mtopp0 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 320 0 0 {name=l42 sel=true lab=outp}
C {lab_pin.sym} 140 350 0 1 {name=l43 sel=true lab=tb0}
C {lab_pin.sym} 180 380 0 0 {name=l44 sel=true lab=up0}
C {lab_pin.sym} 180 350 0 0 {name=l45 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mtcnp0 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l46 sel=true lab=vcm}
C {lab_pin.sym} -20 500 0 1 {name=l47 sel=true lab=tb0}
C {lab_pin.sym} 20 530 0 0 {name=l48 sel=true lab=up0}
C {lab_pin.sym} 20 500 0 0 {name=l49 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 500 0 0 {name=Mtcpp0 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 470 0 0 {name=l50 sel=true lab=vcm}
C {lab_pin.sym} 140 500 0 1 {name=l51 sel=true lab=t0}
C {lab_pin.sym} 180 530 0 0 {name=l52 sel=true lab=up0}
C {lab_pin.sym} 180 500 0 0 {name=l53 sel=true lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=Ctp1[1:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l54 sel=true lab=sp}
C {lab_pin.sym} 420 230 0 0 {name=l55 sel=true lab=up1}
T {bit 1: 2 trim unit(s)} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 350 0 0 {name=Mtonp1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 320 0 0 {name=l56 sel=true lab=outp}
C {lab_pin.sym} 400 350 0 1 {name=l57 sel=true lab=t1}
C {lab_pin.sym} 440 380 0 0 {name=l58 sel=true lab=up1}
C {lab_pin.sym} 440 350 0 0 {name=l59 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 350 0 0 {name=Mtopp1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 320 0 0 {name=l60 sel=true lab=outp}
C {lab_pin.sym} 560 350 0 1 {name=l61 sel=true lab=tb1}
C {lab_pin.sym} 600 380 0 0 {name=l62 sel=true lab=up1}
C {lab_pin.sym} 600 350 0 0 {name=l63 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 500 0 0 {name=Mtcnp1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l64 sel=true lab=vcm}
C {lab_pin.sym} 400 500 0 1 {name=l65 sel=true lab=tb1}
C {lab_pin.sym} 440 530 0 0 {name=l66 sel=true lab=up1}
C {lab_pin.sym} 440 500 0 0 {name=l67 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 500 0 0 {name=Mtcpp1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l68 sel=true lab=vcm}
C {lab_pin.sym} 560 500 0 1 {name=l69 sel=true lab=t1}
C {lab_pin.sym} 600 530 0 0 {name=l70 sel=true lab=up1}
C {lab_pin.sym} 600 500 0 0 {name=l71 sel=true lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=Ctp2[3:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l72 sel=true lab=sp}
C {lab_pin.sym} 840 230 0 0 {name=l73 sel=true lab=up2}
T {bit 2: 4 trim unit(s)} 880 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 350 0 0 {name=Mtonp2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 320 0 0 {name=l74 sel=true lab=outp}
C {lab_pin.sym} 820 350 0 1 {name=l75 sel=true lab=t2}
C {lab_pin.sym} 860 380 0 0 {name=l76 sel=true lab=up2}
C {lab_pin.sym} 860 350 0 0 {name=l77 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=Mtopp2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l78 sel=true lab=outp}
C {lab_pin.sym} 980 350 0 1 {name=l79 sel=true lab=tb2}
C {lab_pin.sym} 1020 380 0 0 {name=l80 sel=true lab=up2}
C {lab_pin.sym} 1020 350 0 0 {name=l81 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 500 0 0 {name=Mtcnp2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l82 sel=true lab=vcm}
C {lab_pin.sym} 820 500 0 1 {name=l83 sel=true lab=tb2}
C {lab_pin.sym} 860 530 0 0 {name=l84 sel=true lab=up2}
C {lab_pin.sym} 860 500 0 0 {name=l85 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=Mtcpp2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l86 sel=true lab=vcm}
C {lab_pin.sym} 980 500 0 1 {name=l87 sel=true lab=t2}
C {lab_pin.sym} 1020 530 0 0 {name=l88 sel=true lab=up2}
C {lab_pin.sym} 1020 500 0 0 {name=l89 sel=true lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1260 200 0 0 {name=Ctp3[7:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l90 sel=true lab=sp}
C {lab_pin.sym} 1260 230 0 0 {name=l91 sel=true lab=up3}
T {bit 3: 8 trim unit(s)} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 350 0 0 {name=Mtonp3 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 320 0 0 {name=l92 sel=true lab=outp}
C {lab_pin.sym} 1240 350 0 1 {name=l93 sel=true lab=t3}
C {lab_pin.sym} 1280 380 0 0 {name=l94 sel=true lab=up3}
C {lab_pin.sym} 1280 350 0 0 {name=l95 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 350 0 0 {name=Mtopp3 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 320 0 0 {name=l96 sel=true lab=outp}
C {lab_pin.sym} 1400 350 0 1 {name=l97 sel=true lab=tb3}
C {lab_pin.sym} 1440 380 0 0 {name=l98 sel=true lab=up3}
C {lab_pin.sym} 1440 350 0 0 {name=l99 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 500 0 0 {name=Mtcnp3 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 0 {name=l100 sel=true lab=vcm}
C {lab_pin.sym} 1240 500 0 1 {name=l101 sel=true lab=tb3}
C {lab_pin.sym} 1280 530 0 0 {name=l102 sel=true lab=up3}
C {lab_pin.sym} 1280 500 0 0 {name=l103 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 500 0 0 {name=Mtcpp3 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 470 0 0 {name=l104 sel=true lab=vcm}
C {lab_pin.sym} 1400 500 0 1 {name=l105 sel=true lab=t3}
C {lab_pin.sym} 1440 530 0 0 {name=l106 sel=true lab=up3}
C {lab_pin.sym} 1440 500 0 0 {name=l107 sel=true lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1680 200 0 0 {name=Ctp4[15:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 170 0 0 {name=l108 sel=true lab=sp}
C {lab_pin.sym} 1680 230 0 0 {name=l109 sel=true lab=up4}
T {bit 4: 16 trim unit(s)} 1720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 350 0 0 {name=Mtonp4 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 320 0 0 {name=l110 sel=true lab=outp}
C {lab_pin.sym} 1660 350 0 1 {name=l111 sel=true lab=t4}
C {lab_pin.sym} 1700 380 0 0 {name=l112 sel=true lab=up4}
C {lab_pin.sym} 1700 350 0 0 {name=l113 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 350 0 0 {name=Mtopp4 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 320 0 0 {name=l114 sel=true lab=outp}
C {lab_pin.sym} 1820 350 0 1 {name=l115 sel=true lab=tb4}
C {lab_pin.sym} 1860 380 0 0 {name=l116 sel=true lab=up4}
C {lab_pin.sym} 1860 350 0 0 {name=l117 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 500 0 0 {name=Mtcnp4 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l118 sel=true lab=vcm}
C {lab_pin.sym} 1660 500 0 1 {name=l119 sel=true lab=tb4}
C {lab_pin.sym} 1700 530 0 0 {name=l120 sel=true lab=up4}
C {lab_pin.sym} 1700 500 0 0 {name=l121 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 500 0 0 {name=Mtcpp4 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 470 0 0 {name=l122 sel=true lab=vcm}
C {lab_pin.sym} 1820 500 0 1 {name=l123 sel=true lab=t4}
C {lab_pin.sym} 1860 530 0 0 {name=l124 sel=true lab=up4}
C {lab_pin.sym} 1860 500 0 0 {name=l125 sel=true lab=vdd}
T {trim switches are static and small, with L = 0.4 um so that they still conduct at vcm at ss_cold: a unit is on Cf's output plate or on vcm, never floating, which keeps the series node's load fixed} 0 560 0 0 0.2 0.2 {}
T {side n} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=Csn[47:0] model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l126 sel=true lab=xn}
C {lab_pin.sym} 0 730 0 0 {name=l127 sel=true lab=sbn}
T {Cs = 48 units = 1.00 pF, sets kT/C and the feedback factor} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=Cfn[46:0] model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l128 sel=true lab=xn}
C {lab_pin.sym} 400 730 0 0 {name=l129 sel=true lab=outn}
T {Cf = 47 units, 1 pF less half the trim span} 440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=Chn[95:0] model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l130 sel=true lab=hn}
C {lab_pin.sym} 800 730 0 0 {name=l131 sel=true lab=bn}
T {Ch = 96 units = 2 pF, from the input kT/C budget} 840 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=Csern[4:0] model=cap_cmim w=3.67u l=3.67u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l132 sel=true lab=xn}
C {lab_pin.sym} 1200 730 0 0 {name=l133 sel=true lab=sn}
T {series cap 104 fF: with 66 fF of trim units and about 5 fF on s, 1.27 fF of Cf a step} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=Mbleedn l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l134 sel=true lab=sn}
C {lab_pin.sym} 1580 700 0 1 {name=l135 sel=true lab=vss}
C {lab_pin.sym} 1620 730 0 0 {name=l136 sel=true lab=vcm}
C {lab_pin.sym} 1620 700 0 0 {name=l137 sel=true lab=vss}
T {held off; its leakage only gives the series node a DC level} 1690 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=Ctn0 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l138 sel=true lab=sn}
C {lab_pin.sym} 0 930 0 0 {name=l139 sel=true lab=un0}
T {bit 0: 1 trim unit(s)} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=Mtonn0 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l140 sel=true lab=outn}
C {lab_pin.sym} -20 1050 0 1 {name=l141 sel=true lab=t0}
C {lab_pin.sym} 20 1080 0 0 {name=l142 sel=true lab=un0}
C {lab_pin.sym} 20 1050 0 0 {name=l143 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1050 0 0 {name=Mtopn0 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1020 0 0 {name=l144 sel=true lab=outn}
C {lab_pin.sym} 140 1050 0 1 {name=l145 sel=true lab=tb0}
C {lab_pin.sym} 180 1080 0 0 {name=l146 sel=true lab=un0}
C {lab_pin.sym} 180 1050 0 0 {name=l147 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mtcnn0 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l148 sel=true lab=vcm}
C {lab_pin.sym} -20 1200 0 1 {name=l149 sel=true lab=tb0}
C {lab_pin.sym} 20 1230 0 0 {name=l150 sel=true lab=un0}
C {lab_pin.sym} 20 1200 0 0 {name=l151 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1200 0 0 {name=Mtcpn0 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1170 0 0 {name=l152 sel=true lab=vcm}
C {lab_pin.sym} 140 1200 0 1 {name=l153 sel=true lab=t0}
C {lab_pin.sym} 180 1230 0 0 {name=l154 sel=true lab=un0}
C {lab_pin.sym} 180 1200 0 0 {name=l155 sel=true lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 420 900 0 0 {name=Ctn1[1:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l156 sel=true lab=sn}
C {lab_pin.sym} 420 930 0 0 {name=l157 sel=true lab=un1}
T {bit 1: 2 trim unit(s)} 460 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1050 0 0 {name=Mtonn1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1020 0 0 {name=l158 sel=true lab=outn}
C {lab_pin.sym} 400 1050 0 1 {name=l159 sel=true lab=t1}
C {lab_pin.sym} 440 1080 0 0 {name=l160 sel=true lab=un1}
C {lab_pin.sym} 440 1050 0 0 {name=l161 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1050 0 0 {name=Mtopn1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1020 0 0 {name=l162 sel=true lab=outn}
C {lab_pin.sym} 560 1050 0 1 {name=l163 sel=true lab=tb1}
C {lab_pin.sym} 600 1080 0 0 {name=l164 sel=true lab=un1}
C {lab_pin.sym} 600 1050 0 0 {name=l165 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=Mtcnn1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l166 sel=true lab=vcm}
C {lab_pin.sym} 400 1200 0 1 {name=l167 sel=true lab=tb1}
C {lab_pin.sym} 440 1230 0 0 {name=l168 sel=true lab=un1}
C {lab_pin.sym} 440 1200 0 0 {name=l169 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1200 0 0 {name=Mtcpn1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l170 sel=true lab=vcm}
C {lab_pin.sym} 560 1200 0 1 {name=l171 sel=true lab=t1}
C {lab_pin.sym} 600 1230 0 0 {name=l172 sel=true lab=un1}
C {lab_pin.sym} 600 1200 0 0 {name=l173 sel=true lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 840 900 0 0 {name=Ctn2[3:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 840 870 0 0 {name=l174 sel=true lab=sn}
C {lab_pin.sym} 840 930 0 0 {name=l175 sel=true lab=un2}
T {bit 2: 4 trim unit(s)} 880 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1050 0 0 {name=Mtonn2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1020 0 0 {name=l176 sel=true lab=outn}
C {lab_pin.sym} 820 1050 0 1 {name=l177 sel=true lab=t2}
C {lab_pin.sym} 860 1080 0 0 {name=l178 sel=true lab=un2}
C {lab_pin.sym} 860 1050 0 0 {name=l179 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1050 0 0 {name=Mtopn2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 0 {name=l180 sel=true lab=outn}
C {lab_pin.sym} 980 1050 0 1 {name=l181 sel=true lab=tb2}
C {lab_pin.sym} 1020 1080 0 0 {name=l182 sel=true lab=un2}
C {lab_pin.sym} 1020 1050 0 0 {name=l183 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=Mtcnn2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l184 sel=true lab=vcm}
C {lab_pin.sym} 820 1200 0 1 {name=l185 sel=true lab=tb2}
C {lab_pin.sym} 860 1230 0 0 {name=l186 sel=true lab=un2}
C {lab_pin.sym} 860 1200 0 0 {name=l187 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=Mtcpn2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l188 sel=true lab=vcm}
C {lab_pin.sym} 980 1200 0 1 {name=l189 sel=true lab=t2}
C {lab_pin.sym} 1020 1230 0 0 {name=l190 sel=true lab=un2}
C {lab_pin.sym} 1020 1200 0 0 {name=l191 sel=true lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1260 900 0 0 {name=Ctn3[7:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 870 0 0 {name=l192 sel=true lab=sn}
C {lab_pin.sym} 1260 930 0 0 {name=l193 sel=true lab=un3}
T {bit 3: 8 trim unit(s)} 1300 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1050 0 0 {name=Mtonn3 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1020 0 0 {name=l194 sel=true lab=outn}
C {lab_pin.sym} 1240 1050 0 1 {name=l195 sel=true lab=t3}
C {lab_pin.sym} 1280 1080 0 0 {name=l196 sel=true lab=un3}
C {lab_pin.sym} 1280 1050 0 0 {name=l197 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1050 0 0 {name=Mtopn3 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 1020 0 0 {name=l198 sel=true lab=outn}
C {lab_pin.sym} 1400 1050 0 1 {name=l199 sel=true lab=tb3}
C {lab_pin.sym} 1440 1080 0 0 {name=l200 sel=true lab=un3}
C {lab_pin.sym} 1440 1050 0 0 {name=l201 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=Mtcnn3 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l202 sel=true lab=vcm}
C {lab_pin.sym} 1240 1200 0 1 {name=l203 sel=true lab=tb3}
C {lab_pin.sym} 1280 1230 0 0 {name=l204 sel=true lab=un3}
C {lab_pin.sym} 1280 1200 0 0 {name=l205 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1200 0 0 {name=Mtcpn3 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 0 {name=l206 sel=true lab=vcm}
C {lab_pin.sym} 1400 1200 0 1 {name=l207 sel=true lab=t3}
C {lab_pin.sym} 1440 1230 0 0 {name=l208 sel=true lab=un3}
C {lab_pin.sym} 1440 1200 0 0 {name=l209 sel=true lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1680 900 0 0 {name=Ctn4[15:0] model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 870 0 0 {name=l210 sel=true lab=sn}
C {lab_pin.sym} 1680 930 0 0 {name=l211 sel=true lab=un4}
T {bit 4: 16 trim unit(s)} 1720 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1050 0 0 {name=Mtonn4 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1020 0 0 {name=l212 sel=true lab=outn}
C {lab_pin.sym} 1660 1050 0 1 {name=l213 sel=true lab=t4}
C {lab_pin.sym} 1700 1080 0 0 {name=l214 sel=true lab=un4}
C {lab_pin.sym} 1700 1050 0 0 {name=l215 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1050 0 0 {name=Mtopn4 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 1020 0 0 {name=l216 sel=true lab=outn}
C {lab_pin.sym} 1820 1050 0 1 {name=l217 sel=true lab=tb4}
C {lab_pin.sym} 1860 1080 0 0 {name=l218 sel=true lab=un4}
C {lab_pin.sym} 1860 1050 0 0 {name=l219 sel=true lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=Mtcnn4 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l220 sel=true lab=vcm}
C {lab_pin.sym} 1660 1200 0 1 {name=l221 sel=true lab=tb4}
C {lab_pin.sym} 1700 1230 0 0 {name=l222 sel=true lab=un4}
C {lab_pin.sym} 1700 1200 0 0 {name=l223 sel=true lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1200 0 0 {name=Mtcpn4 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 1170 0 0 {name=l224 sel=true lab=vcm}
C {lab_pin.sym} 1820 1200 0 1 {name=l225 sel=true lab=t4}
C {lab_pin.sym} 1860 1230 0 0 {name=l226 sel=true lab=un4}
C {lab_pin.sym} 1860 1200 0 0 {name=l227 sel=true lab=vdd}
T {trim switches are static and small, with L = 0.4 um so that they still conduct at vcm at ss_cold: a unit is on Cf's output plate or on vcm, never floating, which keeps the series node's load fixed} 0 1260 0 0 0.2 0.2 {}
