* loop: residue-stage loop gain in the amplify, hold and reset configurations, on the drawn stage

.include stage_cfg.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* configuration of each run, set by alterparam below
.param amp=1 hold=0 rst=0

* Tian's injection: copy 1 takes a series voltage, copy 2 a shunt current. Both are
* differential, and the control section turns the n sides in phase for the common mode.
xs1 xs1p xs1n ys1p ys1n vdd 0 vcm stage_cfg amp={amp} hold={hold} rst={rst}
vs1p ys1p xs1p dc 0 ac 1
vs1n ys1n xs1n dc 0 ac 1 180
xs2 xs2p xs2n ys2p ys2n vdd 0 vcm stage_cfg amp={amp} hold={hold} rst={rst}
vs2p ys2p xs2p dc 0 ac 0
vs2n ys2n xs2n dc 0 ac 0
is2p 0 ys2p dc 0 ac 1
is2n 0 ys2n dc 0 ac 1 180

* 1 Tohm from every node to ground lets the operating point of the many
* inductor-defined nodes converge at ss_cold; above 10 kHz it is invisible. On the
* extracted stage the amplify and hold operating points at ss_cold also need more
* than the default 100 Newton iterations.
.option rshunt=1e12 itl1=1000

* The stage's open-loop gain against output level is not measured here: with two more copies
* for it in this circuit the hold operating point at ss_cold failed every stepping method and
* the transient fallback, while the two loop copies alone converge at every corner.

* One configuration at a time: the operating point of all of them in one circuit does not
* converge, while each alone takes a few seconds.
.control
set num_threads=1

* amplify
ac dec 40 10k 2G

let vx1 = (v(xs1p) - v(xs1n))/2
let vy1 = (v(ys1p) - v(ys1n))/2
let i1 = -(i(vs1p) - i(vs1n))/2
let vy2 = (v(ys2p) - v(ys2n))/2
let i2 = -(i(vs2p) - i(vs2n))/2
let det = vy1*i2 - vy2*i1
let zs = -vy2/det
let zl = vy1/i1
let tad = (vy2*i1 - vx1*i2)/det/(1 + zs/zl)
let mad = mag(tad)
let pad = 180/pi*cph(tad)
let uad = -1
let qad = -1000
meas ac uad when mad=1 fall=1
if uad > 0
  meas ac qad find pad at=uad
end
if uad > 0 & qad > -999
  let fig = 180 + qad
  echo "pm_amplify_deg = $&fig"
  let fig = uad/1e6
  echo "ugf_amplify_mhz = $&fig"
end

alter @vs1n[acphase] = 0
alter @is2n[acphase] = 0
ac dec 40 10k 2G
let vx1 = (v(xs1p) + v(xs1n))/2
let vy1 = (v(ys1p) + v(ys1n))/2
let i1 = -(i(vs1p) + i(vs1n))/2
let vy2 = (v(ys2p) + v(ys2n))/2
let i2 = -(i(vs2p) + i(vs2n))/2
let det = vy1*i2 - vy2*i1
let zs = -vy2/det
let zl = vy1/i1
let tac = (vy2*i1 - vx1*i2)/det/(1 + zs/zl)
let mac = mag(tac)
let pac = 180/pi*cph(tac)
let uac = -1
let qac = -1000
meas ac uac when mac=1 fall=1
if uac > 0
  meas ac qac find pac at=uac
end
if uac > 0 & qac > -999
  let fig = 180 + qac
  echo "pm_cmfb_deg = $&fig"
end

* hold
alterparam amp=0
alterparam hold=1
reset
ac dec 40 10k 2G

let vx1 = (v(xs1p) - v(xs1n))/2
let vy1 = (v(ys1p) - v(ys1n))/2
let i1 = -(i(vs1p) - i(vs1n))/2
let vy2 = (v(ys2p) - v(ys2n))/2
let i2 = -(i(vs2p) - i(vs2n))/2
let det = vy1*i2 - vy2*i1
let zs = -vy2/det
let zl = vy1/i1
let thd = (vy2*i1 - vx1*i2)/det/(1 + zs/zl)
let mhd = mag(thd)
let phd = 180/pi*cph(thd)
let uhd = -1
let qhd = -1000
meas ac uhd when mhd=1 fall=1
if uhd > 0
  meas ac qhd find phd at=uhd
end
if uhd > 0 & qhd > -999
  let fig = 180 + qhd
  echo "pm_hold_deg = $&fig"
  let fig = uhd/1e6
  echo "ugf_hold_mhz = $&fig"
end

alter @vs1n[acphase] = 0
alter @is2n[acphase] = 0
ac dec 40 10k 2G
let vx1 = (v(xs1p) + v(xs1n))/2
let vy1 = (v(ys1p) + v(ys1n))/2
let i1 = -(i(vs1p) + i(vs1n))/2
let vy2 = (v(ys2p) + v(ys2n))/2
let i2 = -(i(vs2p) + i(vs2n))/2
let det = vy1*i2 - vy2*i1
let zs = -vy2/det
let zl = vy1/i1
let thc = (vy2*i1 - vx1*i2)/det/(1 + zs/zl)
let mhc = mag(thc)
let phc = 180/pi*cph(thc)
let uhc = -1
let qhc = -1000
meas ac uhc when mhc=1 fall=1
if uhc > 0
  meas ac qhc find phc at=uhc
end
if uhc > 0 & qhc > -999
  let fig = 180 + qhc
  echo "pm_cmfb_hold_deg = $&fig"
end

* reset
alterparam hold=0
alterparam rst=1
reset
ac dec 40 10k 2G

let vx1 = (v(xs1p) - v(xs1n))/2
let vy1 = (v(ys1p) - v(ys1n))/2
let i1 = -(i(vs1p) - i(vs1n))/2
let vy2 = (v(ys2p) - v(ys2n))/2
let i2 = -(i(vs2p) - i(vs2n))/2
let det = vy1*i2 - vy2*i1
let zs = -vy2/det
let zl = vy1/i1
let trd = (vy2*i1 - vx1*i2)/det/(1 + zs/zl)
let mrd = mag(trd)
let prd = 180/pi*cph(trd)
let urd = -1
let qrd = -1000
meas ac urd when mrd=1 fall=1
if urd > 0
  meas ac qrd find prd at=urd
end
if urd > 0 & qrd > -999
  let fig = 180 + qrd
  echo "pm_reset_deg = $&fig"
end

alter @vs1n[acphase] = 0
alter @is2n[acphase] = 0
ac dec 40 10k 2G
let vx1 = (v(xs1p) + v(xs1n))/2
let vy1 = (v(ys1p) + v(ys1n))/2
let i1 = -(i(vs1p) + i(vs1n))/2
let vy2 = (v(ys2p) + v(ys2n))/2
let i2 = -(i(vs2p) + i(vs2n))/2
let det = vy1*i2 - vy2*i1
let zs = -vy2/det
let zl = vy1/i1
let trc = (vy2*i1 - vx1*i2)/det/(1 + zs/zl)
let mrc = mag(trc)
let prc = 180/pi*cph(trc)
let urc = -1
let qrc = -1000
meas ac urc when mrc=1 fall=1
if urc > 0
  meas ac qrc find prc at=urc
end
if urc > 0 & qrc > -999
  let fig = 180 + qrc
  echo "pm_cmfb_reset_deg = $&fig"
end

.endc
.end
