* shortcycle-adc switch controls from the phases, the sequencer enables and the latch decisions

.subckt switch_drive p1e p1 p2e p2 hold amp qh qhb ql qlb
+ c_in c_inb c_hvcm c_hvcmb c_hg c_hgb c_bout c_boutb c_xvcm c_xvcmb c_xg c_xgb c_sout c_soutb
+ c_refp c_refpb c_refn c_refnb c_refm c_refmb vdd vss

* enable complements
xih holdb hold vdd vss sg13g2_inv_1
xia ampb amp vdd vss sg13g2_inv_1

* input tracking and OTA reset: phi1 of P11, P0 and phi2 of P10, P11, P0
xgin c_inb holdb p1 ampb p2 vdd vss sg13g2_a22oi_1
xdin c_in c_inb vdd vss sg13g2_inv_2

* hold plate to vcmi: every phi2, and phi1 while tracking
xghv c_hvcmb holdb p1e p2e vdd vss sg13g2_a21oi_1
xdhv c_hvcm c_hvcmb vdd vss sg13g2_inv_2

* hold plate to the OTA input: phi1 of P1 to P10
xghg c_hgb hold p1 vdd vss sg13g2_nand2_1
xdhg c_hg c_hgb vdd vss sg13g2_inv_2

* hold capacitor on the OTA output: phi1 of P1 to P10, phi2 of P1 to P9
xgbo c_boutb hold p1 amp p2 vdd vss sg13g2_a22oi_1
xdbo c_bout c_boutb vdd vss sg13g2_inv_2

* Cs, Cf top plates to vcmi: every phi1, and phi2 while cleared
xgxv c_xvcmb ampb p2e p1e vdd vss sg13g2_a21oi_1
xdxv c_xvcm c_xvcmb vdd vss sg13g2_inv_2

* Cs, Cf top plates to the OTA input: amplify
xgxg c_xgb amp p2 vdd vss sg13g2_nand2_1
xdxg c_xg c_xgb vdd vss sg13g2_inv_2

* Cs bottom plate on the output: every phi1, and phi2 while cleared
xgso c_soutb ampb p2 p1 vdd vss sg13g2_a21oi_1
xdso c_sout c_soutb vdd vss sg13g2_inv_2

* reference select in amplify; H set with L clear takes d = 0
xgam ampp amp p2 vdd vss sg13g2_and2_1
xgrp c_refpb ampp qh ql vdd vss sg13g2_nand3_1
xdrp c_refp c_refpb vdd vss sg13g2_inv_2
xgrn c_refnb ampp qhb qlb vdd vss sg13g2_nand3_1
xdrn c_refn c_refnb vdd vss sg13g2_inv_2
xgmx midb qh qlb qhb ql vdd vss sg13g2_a22oi_1
xgmi mid midb vdd vss sg13g2_inv_1
xgrm c_refmb ampp mid vdd vss sg13g2_nand2_1
xdrm c_refm c_refmb vdd vss sg13g2_inv_2
.ends switch_drive
