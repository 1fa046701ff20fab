* capmatch: capnet gain 1 + Cs/Cf over the trim codes, and how far zero dG lies inside the trim range

* supplies
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* Both sides at once. The virtual grounds are held by sources whose current
* is the charge moved into x, and the output and bottom-plate sources take
* turns at 1 V AC. The sides only meet at vcm, which is an AC ground.
vxp xp 0 dc {vdd/2-0.05}
vxn xn 0 dc {vdd/2-0.05}
voutp outp 0 dc {vdd/2} ac 0
voutn outn 0 dc {vdd/2} ac 0
vsbp sbp 0 dc {vdd/2} ac 0
vsbn sbn 0 dc {vdd/2} ac 0
* Ch plates, which the gain does not see
vhp hp 0 0
vhn hn 0 0
vbp bp 0 0
vbn bn 0 0

* trim code, set bit by bit in the loop below
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vtb0 tb0 0 {vdd}
vtb1 tb1 0 {vdd}
vtb2 tb2 0 {vdd}
vtb3 tb3 0 {vdd}
vtb4 tb4 0 {vdd}

xnet xp xn sbp sbn outp outn hp hn bp bn vcm t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capnet

* The series nodes sp and sn reach vcm only through the off bleed devices, whose leakage is far below
* gmin, so the operating point failed gmin and source stepping and came from ngspice's transient
* fallback. A 1 TOhm shunt on every node gives them a DC path; spare_steps at tt is the same to seven
* digits.
.option rshunt=1e12

.control
set num_threads=1
setplot const
let supply = @vdd[dc]
let frequency = 1e6
let dg = vector(32)

* every code
let code = 0
while code < 32
  let weight = 1
  let bit = 0
  let level = vector(5)
  while bit < 5
    let level[bit] = floor(code/weight) - 2*floor(code/(2*weight))
    let weight = 2*weight
    let bit = bit + 1
  end
  let on = level*supply
  let off = (1 - level)*supply
  let v0 = on[0]
  let v1 = on[1]
  let v2 = on[2]
  let v3 = on[3]
  let v4 = on[4]
  let b0 = off[0]
  let b1 = off[1]
  let b2 = off[2]
  let b3 = off[3]
  let b4 = off[4]
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  alter vtb0 dc = $&b0
  alter vtb1 dc = $&b1
  alter vtb2 dc = $&b2
  alter vtb3 dc = $&b3
  alter vtb4 dc = $&b4

  alter voutp ac = 1
  alter voutn ac = 1
  alter vsbp ac = 0
  alter vsbn ac = 0
  ac lin 1 $&frequency $&frequency
  set last = $curplot
  setplot const
  let cf_p = abs(imag({$last}.i(vxp)))/(2*pi*frequency)
  let cf_n = abs(imag({$last}.i(vxn)))/(2*pi*frequency)
  destroy $last

  alter voutp ac = 0
  alter voutn ac = 0
  alter vsbp ac = 1
  alter vsbn ac = 1
  ac lin 1 $&frequency $&frequency
  set last = $curplot
  setplot const
  let cs_p = abs(imag({$last}.i(vxp)))/(2*pi*frequency)
  let cs_n = abs(imag({$last}.i(vxn)))/(2*pi*frequency)
  destroy $last

  * The differential gain is the mean of the two sides' gains to first order,
  * because the output common-mode loop moves both x nodes together.
  let gain = 1 + (cs_p/cf_p + cs_n/cf_n)/2
  let dg[code] = 100*(gain/2 - 1)
  let code = code + 1
end

* largest step between neighbouring codes
let step_pct = 0
let code = 0
while code < 31
  let step = abs(dg[code+1] - dg[code])
  if step > step_pct
    let step_pct = step
  end
  let code = code + 1
end

* Spare is counted in the largest step rather than the local one, so it
* errs on the short side.
let middle_step_pct = abs(dg[16] - dg[15])
let dg_low_pct = dg[0]
let dg_high_pct = dg[31]
let spare_low_steps = dg_low_pct/step_pct
let spare_high_steps = -dg_high_pct/step_pct
let spare_steps = spare_low_steps
if spare_high_steps < spare_steps
  let spare_steps = spare_high_steps
end
print dg_low_pct
print dg_high_pct
print middle_step_pct
print step_pct
print spare_low_steps
print spare_high_steps
print spare_steps
.endc

.end
