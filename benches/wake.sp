* wake: recovery from a dead start with cmfb and the outputs at either rail (written by tools/stage_deck.py)
.option reltol=3e-4 abstol=1e-10 rshunt=1e12
.include ../spice/shortcycle_adc.spice
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrefp vrefp 0 {vdd/2+0.25}
vrefn vrefn 0 {vdd/2-0.25}
vbsrc bsrc 0 {vdd}
vphi1 phi1s 0 pulse(0 {vdd} 0 1n 1n 322.3n 6.667e-07)
vphi2 phi2s 0 pulse(0 {vdd} 328.3n 1n 1n 332.3n 6.667e-07)
rphi1 phi1s phi1 100
rphi2 phi2s phi2 100
vrst rsts 0 pwl(0 0 1e-06 0 1.001e-06 {vdd})
rrst rsts rst_n 100
vtrim0 trim0 0 {0}
vtrim1 trim1 0 {0}
vtrim2 trim2 0 {0}
vtrim3 trim3 0 {0}
vtrim4 trim4 0 {vdd}
* dead start at ground
vindlp indlps 0 {vdd/2+0.03075}
vindln indlns 0 {vdd/2-0.03075}
rindlp indlps indlp 1k
rindln indlns indln 1k
ibiasdl bsrc ibiasdl 10u
vholddl holddls 0 pwl(0 {0} 2.4284e-06 {0} 2.4294e-06 {vdd} 9.0954e-06 {vdd} 9.0964e-06 {0})
vampdl ampdls 0 pwl(0 {0} 2.7668e-06 {0} 2.7678e-06 {vdd} 8.7671e-06 {vdd} 8.7681e-06 {0})
vqhdl qhdls 0 pwl(0 {0} 4.1502e-06 {0} 4.1512e-06 {vdd} 4.8169e-06 {vdd} 4.8179e-06 {0} 8.1504e-06 {0} 8.1514e-06 {vdd})
vqldl qldls 0 pwl(0 {0} 2.8168e-06 {0} 2.8178e-06 {vdd} 7.4837e-06 {vdd} 7.4847e-06 {0} 8.1504e-06 {0} 8.1514e-06 {vdd})
xdl indlp indln vrefp vcm vrefn ibiasdl phi1 phi2 rst_n trim4 trim3 trim2 trim1 trim0
+ holddl ampdl qhdl qhbdl qldl qlbdl outpdl outndl vcmidl
+ p1edl p1ebdl p1dl p1bdl p2dl p2bdl strobedl vdd 0 adc_analog
xlhdl outpdl outndl vcm vcmidl vrefn vrefp vdd p1edl p1ebdl p1dl p1bdl
+ p2dl p2bdl strobedl lhqdl lhqbdl vdd 0 latch_sa
xlldl outpdl outndl vcm vcmidl vrefp vrefn vdd p1edl p1ebdl p1dl p1bdl
+ p2dl p2bdl strobedl llqdl llqbdl vdd 0 latch_sa
xbhdl holddl holddls vdd 0 sg13g2_buf_1
xbadl ampdl ampdls vdd 0 sg13g2_buf_1
xbqhdl qhdl qhdls vdd 0 sg13g2_buf_1
xiqhdl qhbdl qhdl vdd 0 sg13g2_inv_1
xbqldl qldl qldls vdd 0 sg13g2_buf_1
xiqldl qlbdl qldl vdd 0 sg13g2_inv_1
xlhldl lhldl lhqdl vdd 0 sg13g2_inv_1
xlhmdl lhmdl lhqbdl vdd 0 sg13g2_inv_1
xllldl llldl llqdl vdd 0 sg13g2_inv_1
xllmdl llmdl llqbdl vdd 0 sg13g2_inv_1
.ic v(xdl.xcore.cmfb)=0 v(outpdl)=0 v(outndl)=0
* dead start at vdd
vindhp indhps 0 {vdd/2+0.03075}
vindhn indhns 0 {vdd/2-0.03075}
rindhp indhps indhp 1k
rindhn indhns indhn 1k
ibiasdh bsrc ibiasdh 10u
vholddh holddhs 0 pwl(0 {0} 2.4284e-06 {0} 2.4294e-06 {vdd} 9.0954e-06 {vdd} 9.0964e-06 {0})
vampdh ampdhs 0 pwl(0 {0} 2.7668e-06 {0} 2.7678e-06 {vdd} 8.7671e-06 {vdd} 8.7681e-06 {0})
vqhdh qhdhs 0 pwl(0 {0} 4.1502e-06 {0} 4.1512e-06 {vdd} 4.8169e-06 {vdd} 4.8179e-06 {0} 8.1504e-06 {0} 8.1514e-06 {vdd})
vqldh qldhs 0 pwl(0 {0} 2.8168e-06 {0} 2.8178e-06 {vdd} 7.4837e-06 {vdd} 7.4847e-06 {0} 8.1504e-06 {0} 8.1514e-06 {vdd})
xdh indhp indhn vrefp vcm vrefn ibiasdh phi1 phi2 rst_n trim4 trim3 trim2 trim1 trim0
+ holddh ampdh qhdh qhbdh qldh qlbdh outpdh outndh vcmidh
+ p1edh p1ebdh p1dh p1bdh p2dh p2bdh strobedh vdd 0 adc_analog
xlhdh outpdh outndh vcm vcmidh vrefn vrefp vdd p1edh p1ebdh p1dh p1bdh
+ p2dh p2bdh strobedh lhqdh lhqbdh vdd 0 latch_sa
xlldh outpdh outndh vcm vcmidh vrefp vrefn vdd p1edh p1ebdh p1dh p1bdh
+ p2dh p2bdh strobedh llqdh llqbdh vdd 0 latch_sa
xbhdh holddh holddhs vdd 0 sg13g2_buf_1
xbadh ampdh ampdhs vdd 0 sg13g2_buf_1
xbqhdh qhdh qhdhs vdd 0 sg13g2_buf_1
xiqhdh qhbdh qhdh vdd 0 sg13g2_inv_1
xbqldh qldh qldhs vdd 0 sg13g2_buf_1
xiqldh qlbdh qldh vdd 0 sg13g2_inv_1
xlhldh lhldh lhqdh vdd 0 sg13g2_inv_1
xlhmdh lhmdh lhqbdh vdd 0 sg13g2_inv_1
xllldh llldh llqdh vdd 0 sg13g2_inv_1
xllmdh llmdh llqbdh vdd 0 sg13g2_inv_1
.ic v(xdh.xcore.cmfb)={vdd} v(outpdh)={vdd} v(outndh)={vdd}
.control
set num_threads=1
save v(outpdl) v(outndl) v(xdl.xcore.cmfb) v(xdl.vbp) v(vcmidl) v(outpdh) v(outndh) v(xdh.xcore.cmfb) v(xdh.vbp) v(vcmidh) v(vcm)
tran 5n 4e-06 uic
let cm_dl = (v(outpdl) + v(outndl))/2 - v(vcm)
let t = 3.1e-07
let late_dead_low_us = 0
while t < 1e-06
  meas tran sample find cm_dl at=$&t
  if abs(sample) > 0.02
    let late_dead_low_us = t + 3.3335e-07
  end
  let t = t + 3.3335e-07
end
let dead_low_us = 1e6*(late_dead_low_us - 0)
print dead_low_us
let cm_dl = (v(outpdl) + v(outndl))/2 - v(vcm)
let t = 1.31e-06
let late_dead_low_release_us = 1e-06
while t < 4e-06
  meas tran sample find cm_dl at=$&t
  if abs(sample) > 0.02
    let late_dead_low_release_us = t + 3.3335e-07
  end
  let t = t + 3.3335e-07
end
let dead_low_release_us = 1e6*(late_dead_low_release_us - 1e-06)
print dead_low_release_us
let cm_dh = (v(outpdh) + v(outndh))/2 - v(vcm)
let t = 3.1e-07
let late_dead_high_us = 0
while t < 1e-06
  meas tran sample find cm_dh at=$&t
  if abs(sample) > 0.02
    let late_dead_high_us = t + 3.3335e-07
  end
  let t = t + 3.3335e-07
end
let dead_high_us = 1e6*(late_dead_high_us - 0)
print dead_high_us
let cm_dh = (v(outpdh) + v(outndh))/2 - v(vcm)
let t = 1.31e-06
let late_dead_high_release_us = 1e-06
while t < 4e-06
  meas tran sample find cm_dh at=$&t
  if abs(sample) > 0.02
    let late_dead_high_release_us = t + 3.3335e-07
  end
  let t = t + 3.3335e-07
end
let dead_high_release_us = 1e6*(late_dead_high_release_us - 1e-06)
print dead_high_release_us
let release_us = max(dead_low_release_us, dead_high_release_us)
print release_us
.endc
.end
