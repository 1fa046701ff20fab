* startup: supply ramp from zero charge, clocked, and the wake-up time (written by tools/stage_deck.py)
.option reltol=3e-4 abstol=1e-10 rshunt=1e12 klu
.include ../spice/shortcycle_adc.spice
vdd vdd 0 pwl(0 0 1e-05 {vdd})
ecm vcm 0 vdd 0 0.5
erefp vrefp 0 vdd 0 {0.5+0.25/vdd}
erefn vrefn 0 vdd 0 {0.5-0.25/vdd}
ebsrc bsrc 0 vdd 0 1
vunit1 unit1 0 pulse(0 1 0 1n 1n 3.223e-07 6.667e-07)
ephi1 phi1s 0 vol='v(vdd)*v(unit1)'
rphi1 phi1s phi1 100
vunit2 unit2 0 pulse(0 1 3.283e-07 1n 1n 3.323e-07 6.667e-07)
ephi2 phi2s 0 vol='v(vdd)*v(unit2)'
rphi2 phi2s phi2 100
vrst rsts 0 pwl(0 0 1.1e-05 0 1.1001e-05 {vdd})
rrst rsts rst_n 100
etrim0 trim0 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim2 trim2 0 vdd 0 0
etrim3 trim3 0 vdd 0 0
etrim4 trim4 0 vdd 0 1
* stage converting 0.0615 V once the release has passed the sequencer's two flip-flops
einstp instps 0 vdd 0 {0.5+0.03075/vdd}
einstn instns 0 vdd 0 {0.5-0.03075/vdd}
rinstp instps instp 1k
rinstn instns instn 1k
ibiasst bsrc ibiasst 10u
vholdst holdsts 0 pwl(0 {0} 1.2429e-05 {0} 1.243e-05 {vdd} 1.9096e-05 {vdd} 1.9097e-05 {0} 2.0429e-05 {0} 2.043e-05 {vdd} 2.7096e-05 {vdd} 2.7097e-05 {0} 2.843e-05 {0} 2.8431e-05 {vdd} 3.5097e-05 {vdd} 3.5098e-05 {0})
vampst ampsts 0 pwl(0 {0} 1.2767e-05 {0} 1.2768e-05 {vdd} 1.8768e-05 {vdd} 1.8769e-05 {0} 2.0768e-05 {0} 2.0769e-05 {vdd} 2.6768e-05 {vdd} 2.6769e-05 {0} 2.8768e-05 {0} 2.8769e-05 {vdd} 3.4768e-05 {vdd} 3.4769e-05 {0})
vqhst qhsts 0 pwl(0 {0} 1.4151e-05 {0} 1.4152e-05 {vdd} 1.4817e-05 {vdd} 1.4818e-05 {0} 1.8151e-05 {0} 1.8152e-05 {vdd} 2.0818e-05 {vdd} 2.0819e-05 {0} 2.2151e-05 {0} 2.2152e-05 {vdd} 2.2818e-05 {vdd} 2.2819e-05 {0} 2.6151e-05 {0} 2.6152e-05 {vdd} 2.8818e-05 {vdd} 2.8819e-05 {0} 3.0152e-05 {0} 3.0153e-05 {vdd} 3.0818e-05 {vdd} 3.0819e-05 {0} 3.4152e-05 {0} 3.4153e-05 {vdd})
vqlst qlsts 0 pwl(0 {0} 1.2817e-05 {0} 1.2818e-05 {vdd} 1.7484e-05 {vdd} 1.7485e-05 {0} 1.8151e-05 {0} 1.8152e-05 {vdd} 2.5485e-05 {vdd} 2.5486e-05 {0} 2.6151e-05 {0} 2.6152e-05 {vdd} 3.3485e-05 {vdd} 3.3486e-05 {0} 3.4152e-05 {0} 3.4153e-05 {vdd})
xst instp instn vrefp vcm vrefn ibiasst phi1 phi2 rst_n trim4 trim3 trim2 trim1 trim0
+ holdst ampst qhst qhbst qlst qlbst outpst outnst vcmist
+ p1est p1ebst p1st p1bst p2st p2bst strobest vdd 0 adc_analog
xlhst outpst outnst vcm vcmist vrefn vrefp vdd p1est p1ebst p1st p1bst
+ p2st p2bst strobest lhqst lhqbst vdd 0 latch_sa
xllst outpst outnst vcm vcmist vrefp vrefn vdd p1est p1ebst p1st p1bst
+ p2st p2bst strobest llqst llqbst vdd 0 latch_sa
xbhst holdst holdsts vdd 0 sg13g2_buf_1
xbast ampst ampsts vdd 0 sg13g2_buf_1
xbqhst qhst qhsts vdd 0 sg13g2_buf_1
xiqhst qhbst qhst vdd 0 sg13g2_inv_1
xbqlst qlst qlsts vdd 0 sg13g2_buf_1
xiqlst qlbst qlst vdd 0 sg13g2_inv_1
xlhlst lhlst lhqst vdd 0 sg13g2_inv_1
xlhmst lhmst lhqbst vdd 0 sg13g2_inv_1
xlllst lllst llqst vdd 0 sg13g2_inv_1
xllmst llmst llqbst vdd 0 sg13g2_inv_1
.control
set num_threads=1
save v(outpst) v(outnst) v(vcm) v(xst.xcore.cmfb) v(xst.vbp) v(xst.vbn) v(vcmist) v(vdd)
tran 5n 3e-05 0 2e-08 uic
let cm_st = (v(outpst) + v(outnst))/2 - v(vcm)
let t = 1.031e-05
let late_wake_ramp_us = 1e-05
while t < 1.1e-05
  meas tran sample find cm_st at=$&t
  if abs(sample) > 0.02
    let late_wake_ramp_us = t + 3.3335e-07
  end
  let t = t + 3.3335e-07
end
let wake_ramp_us = 1e6*(late_wake_ramp_us - 1e-05)
print wake_ramp_us
let cm_st = (v(outpst) + v(outnst))/2 - v(vcm)
let t = 1.131e-05
let late_wake_release_us = 1.1e-05
while t < 3e-05
  meas tran sample find cm_st at=$&t
  if abs(sample) > 0.02
    let late_wake_release_us = t + 3.3335e-07
  end
  let t = t + 3.3335e-07
end
let wake_release_us = 1e6*(late_wake_release_us - 1.1e-05)
print wake_release_us
meas tran cm_last avg cm_st from=2.93333e-05 to=3e-05
let cm_error_mv = 1000*abs(cm_last)
print cm_error_mv
.endc
.end
