* stage_cfg: the residue stage in one static switch configuration, for AC and noise runs

* One copy of the converter's analog core around the extracted stage: the bias mirror, the
* switches as sized in the converter, both latches as load, trim code 16 and the input through
* 1 kOhm held at vcm. The loop is broken between the OTA outputs (op, on) and the network side
* (yp, yn). amp, hold and rst select the switch states of amplify (decision 0, in phi2), hold
* and reset (both in phi1).
.subckt stage_cfg op on yp yn vdd vss vcm amp=1 hold=0 rst=0
ib vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vcmi vdd vss bias_mirror
* the start-up node from ground, or the operating point falls back on a slow transient
.nodeset v(xbias.su)=0
* Bias nodes near their level at every corner: without them the operating point at ss_cold ran to
* NaN on ibias after a change of switch widths, although it converged before and after other changes.
.nodeset v(ibias)=0.63 v(vbn)=0.29 v(vbnc)=0.43 v(vbp)={vdd-0.51} v(vbpc)={vdd-0.6} v(vcmi)=0.62
xcore gp gn op on yp yn xp xn sbp sbn hp hn bp bn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vss vdd
+ t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss residue_core
vrp vrefp vss {vdd/2+0.25}
vrn vrefn vss {vdd/2-0.25}
rinp vinp vcm 1k
rinn vinn vcm 1k

* switches
xsinp vinp bp c_in c_inb vdd vss tgate wn=8u wp=8u l=0.4u
xsinn vinn bn c_in c_inb vdd vss tgate wn=8u wp=8u l=0.4u
xshvp hp vcmi c_hvcm c_hvcmb vdd vss tgate wn=8u wp=8u l=0.4u
xshvn hn vcmi c_hvcm c_hvcmb vdd vss tgate wn=8u wp=8u l=0.4u
xshgp hp gp c_hg c_hgb vdd vss tgate wn=8u wp=8u l=0.4u
xshgn hn gn c_hg c_hgb vdd vss tgate wn=8u wp=8u l=0.4u
xsbop bp yp c_bout c_boutb vdd vss tgate wn=16u wp=16u l=0.4u
xsbon bn yn c_bout c_boutb vdd vss tgate wn=16u wp=16u l=0.4u
xsrsp gp yp c_in c_inb vdd vss tgate wn=12u wp=12u l=0.4u
xsrsn gn yn c_in c_inb vdd vss tgate wn=12u wp=12u l=0.4u
xsxvp xp vcmi c_xvcm c_xvcmb vdd vss tgate wn=4u wp=4u l=0.4u
xsxvn xn vcmi c_xvcm c_xvcmb vdd vss tgate wn=4u wp=4u l=0.4u
xsxgp xp gp c_xg c_xgb vdd vss tgate wn=4u wp=4u l=0.4u
xsxgn xn gn c_xg c_xgb vdd vss tgate wn=4u wp=4u l=0.4u
xssop sbp yp c_sout c_soutb vdd vss tgate wn=4u wp=4u l=0.4u
xsson sbn yn c_sout c_soutb vdd vss tgate wn=4u wp=4u l=0.4u
xsrpp sbp vrefp c_refp c_refpb vdd vss tgate wn=4u wp=8u l=0.4u
xsrpn sbn vrefn c_refp c_refpb vdd vss tgate wn=4u wp=8u l=0.4u
xsrnp sbp vrefn c_refn c_refnb vdd vss tgate wn=4u wp=8u l=0.4u
xsrnn sbn vrefp c_refn c_refnb vdd vss tgate wn=4u wp=8u l=0.4u
xsrmp sbp vcm c_refm c_refmb vdd vss tgate wn=4u wp=4u l=0.4u
xsrmn sbn vcm c_refm c_refmb vdd vss tgate wn=4u wp=4u l=0.4u

* switch drives
vcin c_in vss {rst*vdd}
vcinb c_inb vss {(1-rst)*vdd}
vchv c_hvcm vss {(amp+rst)*vdd}
vchvb c_hvcmb vss {(1-amp-rst)*vdd}
vchg c_hg vss {hold*vdd}
vchgb c_hgb vss {(1-hold)*vdd}
vcbo c_bout vss {(amp+hold)*vdd}
vcbob c_boutb vss {(1-amp-hold)*vdd}
vcxv c_xvcm vss {(hold+rst)*vdd}
vcxvb c_xvcmb vss {(1-hold-rst)*vdd}
vcxg c_xg vss {amp*vdd}
vcxgb c_xgb vss {(1-amp)*vdd}
vcso c_sout vss {(hold+rst)*vdd}
vcsob c_soutb vss {(1-hold-rst)*vdd}
vcrp c_refp vss 0
vcrpb c_refpb vss {vdd}
vcrn c_refn vss 0
vcrnb c_refnb vss {vdd}
vcrm c_refm vss {amp*vdd}
vcrmb c_refmb vss {(1-amp)*vdd}

* phases: in amplify CMFB set B is across the outputs and set A refreshes, else the other way
vp1e p1e vss {(1-amp)*vdd}
vp1eb p1eb vss {amp*vdd}
vp1 p1 vss {(1-amp)*vdd}
vp1b p1b vss {amp*vdd}
vp2 p2 vss {amp*vdd}
vp2b p2b vss {(1-amp)*vdd}
vstrobe strobe vss 0

* trim code 16
vt0 t0 vss 0
vt1 t1 vss 0
vt2 t2 vss 0
vt3 t3 vss 0
vt4 t4 vss {vdd}
vtb0 tb0 vss {vdd}
vtb1 tb1 vss {vdd}
vtb2 tb2 vss {vdd}
vtb3 tb3 vss {vdd}
vtb4 tb4 vss 0

* latches
xlath yp yn vcm vcmi vrefn vrefp vss p1e p1eb p1 p1b p2 p2b strobe qh qhb vdd vss latch_sa
xlatl yp yn vcm vcmi vrefp vrefn vdd p1e p1eb p1 p1b p2 p2b strobe ql qlb vdd vss latch_sa

* The latch gates float in phi1. They keep the latch bias from the last phi2, and 1 GH
* inductors give them that level at DC, because the operating point of several copies fails
* to converge with these nodes held by leakage alone.
lgph xlath.gp vcmi 1G
lgnh xlath.gn vcmi 1G
lgpl xlatl.gp vcmi 1G
lgnl xlatl.gn vcmi 1G

* DC state of the switched-capacitor nodes. The SC CMFB settles to
* cmfb - outcm = vbp - vcm, and the OTA inputs were last reset to vcmi, or sit on
* the outputs in reset; both are set here through 1 GH inductors, which are open
* above a few hertz. In reset the inputs must be pinned to the outputs this way
* too, because through the reset switch alone the operating point fails to converge.
ecm cmref vss vol='v(vbp) + (v(yp) + v(yn))/2 - v(vcm)'
lcm xcore.cmfb cmref 1G
egp setp vss vol='v(vcmi) + rst*(v(yp) - v(vcmi))'
egn setn vss vol='v(vcmi) + rst*(v(yn) - v(vcmi))'
lgp gp xrefp 1G
lgn gn xrefn 1G
rgp xrefp setp 1
rgn xrefn setn 1
.ends
