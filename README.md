# shortcycle-adc

shortcycle-adc is a 10-bit, 125 kS/s cyclic (algorithmic) ADC hard macro for IHP SG13G2, running from
1.2 V, for a wearable biopotential and photoplethysmography chip. One fully differential flip-around stage
doubles its input and subtracts -Vref, 0 or +Vref in every cycle, and a hold capacitor carries each
residue back to the stage's input, so one OTA and one capacitor network serve all nine cycles. Two
StrongARM latches with capacitive threshold shift make 1.5-bit decisions at ±Vref/4, and a correction
adder absorbs their threshold errors. The only accurate quantity is the gain of 2 per cycle, which a 5-bit
trim array on the feedback capacitor sets at test.

```
 vinp/vinn --1k--TG-- Ch (2 pF) -------------------+
                                                    | phi1: Ch across the OTA (hold)
 vrefp, vcm, vrefn -- reference TGs -- Cs (1 pF) --+ phi2: Cs, Cf flip around (amplify)
                             Cf (1 pF) + trim -----+-- x -- ota_fc + cmfb_sc -- outp/outn --+-- latch H (+125 mV)
                                                                                             +-- latch L (-125 mV)
 phi1, phi2 -- phase_gen (kit cells) -- switch_drive -- switches
 latches -- sequencer + correction (SystemVerilog) -- dout[9:0], drdy
 ibias -- bias_mirror -- OTA, CMFB, vcmi          trim[4:0] -- trim array
```

## Results

Limits are the specification's. Rows that are not met, and every part that is not built yet, are listed
in `signoff/pending`. The figures are from the CI run of commit d879939 on a clean clone (`.ci/run` with
an empty HOME, 2026-12-24), in which residue_core is simulated from its extracted layout and every other
block from its schematic; it ended in SIGNOFF OPEN (every failure on the pending list) after 32 minutes on
8 cores and 197 CPU-minutes (11753 user and 72 system seconds), against the plan's 200. The loop,
threshold, wake and capmatch figures are the same as in the CI run of commit f143349, whose netlists those
benches share. There is no real-number model yet, so the rows that need it, the trim procedure or the
logic flow are open and pending.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settling (settle.error_mv) | ≤ 0.25 mV | 0.0124 | 0.0353 | 0.0262 (see note) | 0.0210 |
| phase_margin (loop.pm_amplify_deg) | ≥ 60° | 83.2 | 92.7 | 88.1 | 81.0 |
| hold_phase_margin (loop.pm_hold_deg) | ≥ 60° | 81.0 | 63.3 | 86.5 | 76.8 |
| cmfb_phase_margin (loop.pm_cmfb_deg) | ≥ 45° | 83.6 | 91.7 | 84.0 | 84.0 |
| startup (startup.cm_error_mv) | ≤ 20 mV | 4.3 | 9.2 | 4.8 | 1.0 |
| threshold_error, 30 samples (schematic latch) | ≤ 60 mV | | 34.0 (worst of 30) | | |
| convert_typical (typ.error_lsb, code 16) | ≤ 2 LSB | 1 | | | |
| convert (convert.error_lsb) | ≤ 2 LSB | 1 (code 17) | 0 (code 19) | 1 (code 18) | 1 (code 18) |
| supply_current (typ.supply_current_ua) | ≤ 320 uA | 167.8 | | | |
| logic_bench, reset_unknowns | 0, 0 | 0, 0 | | | |
| gain_error_trimmed, model_agreement, dnl, missing_codes, sndr, trim_recovery, trim_truncated, flow rows | | not built | | | |

Rows of our own:

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| reset_phase_margin (loop.pm_reset_deg) | ≥ 60° | 80.7 | 61.8 | 83.7 | 75.4 |
| cmfb_reset_phase_margin | ≥ 45° | 87.1 | 99.6 | 91.7 | 85.4 |
| wake_up (wake.release_us) | ≤ 1 us | | 0 | | 0 |
| threshold_nominal (schematic latch) | ≤ 60 mV | | 5.9 | | |
| latch_kickback (settle.kick_mv) | ≤ 0.1 mV | 0.0002 | 0.0004 | 0.0002 | 0.0005 |
| trim_largest_step (trim.largest_step_pct) | ≤ 0.085 % | 0.0672 | 0.0675 | 0.0672 | 0.0673 |
| capmatch_spare (capnet alone, 30 samples at tt) | ≥ 2 steps | 13.4 (worst of 30) | | | |
| stage_phase_margin (analog configuration, core bench) | ≥ 60° | 83.0 | 90.8 | 87.4 | 81.0 |

Note: the stage decks run at reltol 5e-4. At ss_hot the settle bench's long twins stopped with a
timestep too small, and all three settle decks there were rerun together at reltol 3e-4, so the figure
holds one tolerance (design notes, timestep too small). No other deck stopped.

The trim bench's best codes are 17, 19, 18 and 18 (tt, ss_cold, ss_hot, ff_hot), with a reference gain
error at that code of -0.058, -0.190, -0.157 and -0.110 %, from the schematic capnet's AC ratio and the
extracted anchors. Its code-16 check lies within 0.007 % of the fit at every corner. The supply current of
the convert bench is 167.8, 157.7, 166.4 and 178.8 uA.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine image (`signoff help`). It
judges what the project builds against the locked limits in `signoff/shortcycle.limits.toml`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list, which is the state of this first cut.

## Getting started

On a fresh machine of the project's kind (the EDA tools and the kit come with its image):

```
make setup      # Debian and PyPI packages
make test       # netlists, layout, logic image, unit tests, rules check and signoff run
```

`make typ` converts the eight DC inputs at tt on transistors at trim code 16 and prints each code beside
its ideal. `make sim BENCH=settle CORNER=ss_cold` runs one bench at one corner. `make layout` draws the
residue stage and `make rules` measures the drawn GDS against LU.b and the wide-metal spacing rules. CI runs
`.ci/run`, which calls `make setup` and `make test`.

| folder | contents |
|---|---|
| xschem | leaf cells: tgate, bias_mirror, ota_fc, cmfb_sc, capnet, latch_sa |
| spice | levels above the leaves: residue_core, phase_gen, switch_drive, shortcycle_adc |
| layout | Magic Tcl script of residue_core and its picture script |
| rtl | sequencer, correction adder, top and the d_cosim wrapper |
| benches | plain ngspice decks (loop, startup, wake, threshold, capmatch, core, latch_switch) |
| tools | command benches (settle, typ, convert, trim), deck writers, the merge of the extracted netlist and the rules check |
| tests | unit tests, logic testbench, input cases and planted faults |
| signoff | the two configurations, the locked limits and the pending list |
| doc | design notes, design review and the layout picture |

## Reset and wake-up

Hold rst_n low for at least 1 us after the supply is up. While rst_n is low the CMFB is precharged (cmfb on
vbp, both outputs on vcm, both refresh banks running), so the stage leaves reset close to its steady state.
The wake-up time is the time until the output common mode stays within 20 mV of vcm at the end of every
phase. After a 10 us supply ramp with rst_n released 1 us later it is 0 us from the end of the ramp and 0
us from reset release at every corner (startup bench), and so it is at ss_cold and ff_hot from a dead start
with cmfb and both outputs at either rail (wake bench), both on the extracted stage in the CI run of
commit f143349. On the schematic stage
the release from a dead start took 0.64 us at ff_hot. The sequencer takes its first sample at least 1.33 us after the release, and
every bench holds rst_n low for 1 us.

## Layout

![residue_core layout](doc/residue_core_layout.png)

residue_core (the OTA, the SC CMFB and the capacitor network with its trim array) is drawn by
`layout/residue_core.tcl` with the kit's device generators and no router, 317.7 um x 288.4 um. The OTA's
input pair and mirrors are interdigitated rows with shorted dummy fingers at their ends. Cs, Cf, Ch and the
trim units come from one MIM unit in a common-centroid array with a ring of dummies, and the series
capacitor sits in the array row next to its trim row. The analog configuration
(`signoff/residue_core.toml`) checks it with the kit's DRC deck, LVS against the schematic and the core
bench on the extracted netlist at four corners.

The converter's configuration simulates the stage from Magic's netlist with its parallel transistor units
merged (`tools/merge_extracted.py`, finger counts kept, every MIM unit and wiring capacitor kept), because
the raw netlist's 245 unit transistors, against 122 in the schematic, slow every stage bench. bias_mirror,
tgate, latch_sa and the kit cells are not drawn and stay schematic.

## Verification

Benches are plain ngspice decks where they can be, and command benches (Python in `tools/`) where a
figure needs several simulations. Each prints its figures as `name = value`, and `signoff` judges them.
Every bench holds rst_n low for 1 us and measures after it.

| bench | kind | rows | content |
|---|---|---|---|
| settle | command | settling, latch_kickback | three decks: the short paths (vin = 0 with d = +1 and -1, vin = 0.47 V with d = +1, and the kickback pairs at 125 ± 5 mV with the latches strobed and not), the long twins of the Vref steps with a 1 us longer amplify phase, and the twin of the hold step with both phases of P1 0.5 us longer; residue stored across Ch |
| loop | deck | phase_margin, hold_phase_margin, cmfb_phase_margin, own reset rows | extracted stage with the converter's switches and latches, broken between the OTA outputs and the network, one configuration at a time |
| startup | deck | startup | 10 us supply ramp from zero charge, clocked, rst_n released at 11 us, output common mode 20 us after the ramp, and the wake-up times |
| wake | deck | wake_up | two stages starting with cmfb and both outputs at ground or at vdd, at ss_cold and ff_hot |
| threshold | deck | threshold_error, threshold_nominal | both latches with the converter's phase generator and bias_mirror, bisection on a held input, 30 fixed-seed samples and the nominal devices at ss_cold |
| capmatch | deck | capmatch_spare | capnet alone, gain 1 + Cs/Cf of all 32 codes by AC, 30 fixed-seed mismatch samples at tt |
| trim | command | trim_largest_step, gain_error_trimmed (pending) | dG of all 32 codes at both break points from the two-cycle residue step, see below |
| typ | command | convert_typical, supply_current | whole converter with the logic in Icarus, eight DC inputs at code 16 in one deck |
| convert | command | convert, model_agreement (pending) | trim table from the anchor codes 0 and 31, then the eight inputs at its best code |
| logic | command | logic_bench, reset_unknowns | self-checking Icarus testbench with a behavioural stage |
| core | deck | stage_phase_margin (analog configuration) | extracted stage alone with the converter's switches, loaded by both latches |

The trim bench does not simulate all 32 codes as transients. It measures the capacitance of the trim
network for every code in one AC session on capnet with its switches, runs the stage's two-cycle
transient at codes 0 and 31, and takes the stage's own loss straight between them. Code 16 is run as a
check of that fit (`anchor_fit_error_pct`), and the bench prints the reference gain error of the best code
(`ref_gain_error_pct`), which sets the converter's full scale. The convert bench runs the anchors 0 and
31 alone. Until the tester's trim procedure exists, the convert bench takes the code with the smallest |dG|
from this table and says so in its log.

`latch_switch.sp` is run by hand from a folder two levels below the project: it gives the latches'
input-plate switches 4.4 kOhm at vcm at ss_cold against the 5 kOhm allowed for signal switches.

### Crossings

`make crossings` runs each block's shortest bench at the crossings that the specification's ranges allow
and the locked corners leave out: ff devices at 1.08 V and 85 C with bcs passives (ff_low), ss devices at
-20 C with bcs passives (ss_bcs) and ff devices at 1.32 V and 85 C with wcs passives (ff_wcs), all on the
schematic stage. Details and every figure are in `doc/crossings.rst`. The loop figures are from
`signoff sim margins/crossings.toml loop` on commit 102cb84, the others from `make crossings` on commit
e826bc4.

| bench, figure | limit | ff_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| settle, error_mv | ≤ 0.25 mV | 0.0015 | 0.0061 | 0.0078 |
| settle, kick_mv | ≤ 0.1 mV | 0.0000 | 0.0000 | 0.0002 |
| loop, pm_amplify_deg | ≥ 60 | 83.9 | 92.8 | 82.9 |
| loop, pm_hold_deg | ≥ 60 | 84.1 | 62.2 | 82.7 |
| loop, pm_reset_deg | ≥ 60 | 84.4 | 62.1 | 82.9 |
| loop, pm_cmfb_deg, pm_cmfb_reset_deg | ≥ 45 | 83.8, 86.7 | 89.0, 97.9 | 82.4, 85.6 |
| startup, cm_error_mv | ≤ 20 mV | 0.26 | 8.72 | 2.55 |
| wake, dead start low and high | ≤ 1 us | 0, 0 | 0, 0 | 0, 0 |
| threshold (nominal), error_mv | ≤ 60 mV | 4.1 | 7.6 | 2.9 |
| latch_switch, plate switch at vcm | ≤ 5 kOhm | 2.07 | 4.40 | 1.40 |

`make overlap` runs the whole converter at tt with pin phases that touch and that overlap by 1 ns; its
codes are in `doc/crossings.rst`.

### CPU time

Stage decks (settle, trim anchors) run at reltol 5e-4 and abstol 100 pA with the KLU solver and a 1 TOhm
shunt on every node, the whole-converter decks at reltol 1e-3 and abstol 100 pA with KLU, the wake deck at
reltol 3e-4 and the startup deck at 5e-4, both with abstol 100 pA, each on one thread. A command bench runs
its decks one after another, because signoff already runs as many benches as there are cores. When a
deck stops with a timestep too small it is rerun at reltol 3e-4, then at the sign-off's 1e-4; decks that
make one figure between them (the settle decks, the trim anchors) are rerun together. CPU time of each
bench in the CI run of commit d879939, taken as the wall time of its runs, which adds up to the run's
197 CPU-minutes with the eight cores full throughout, against the plan's budget:

| bench | CPU at ss_cold | all corners | budget per corner | budget in all |
|---|---|---|---|---|
| convert (anchors 0 and 31, eight conversions in one deck) | 1204 s | 75.3 min | 960 s | 64 min |
| typ (eight conversions) | 831 s at tt | 13.9 min | 720 s | 12 min |
| trim (network, anchors 0 and 31, check at 16) | 548 s | 33.9 min | 360 s | 24 min |
| settle (three decks) | 374 s; 729 s at ss_hot with the rerun | 29.8 min | 240 s | 16 min |
| startup and loop | 326 s and 47 s | 24.0 min | 120 s | 8 min |
| threshold (30 samples and the nominal run) | 852 s | 14.2 min | 900 s | 15 min |
| wake | 126 s | 4.0 min (ss_cold, ff_hot) | | |
| capmatch (30 samples at tt) | | 2.3 min | | |

A conversion costs about 1.7 CPU-minutes at ss_cold (834 s for the deck of eight) against the 1.5 planned,
and a dG table (the network and two anchor decks) about 6.2 against 4. The benches over their budget fit
inside the 200 only because the model, trimtest and flow benches (about 30 CPU-minutes of the plan) are not built
yet and the planted faults take half a minute: the whole run is 197 CPU-minutes, 3 under the budget, and
32 minutes on 8 cores against the 30 that CI aims at. The settle rerun at ss_hot costs about 6 of those
minutes. The model's own dG table and the procedure in the convert and trim benches will need the
conversions and the anchor decks to come down further.

## Known deviations

- The trim code of the convert bench comes from the stage's dG table, not from the tester's trim
  procedure, which is not built yet.
- dG between codes 0 and 31 follows the trim network's capacitance from an AC run of the schematic capnet
  rather than a transient of each code or the extracted stage (see Verification).
- bias_mirror, tgate, latch_sa and the kit cells are simulated from their schematics, and only
  residue_core from its extracted layout. signoff labels the converter's rows "on the schematic" for
  that reason (a `tool:` row in `signoff/pending`).
- The width of the switch from Ch to the OTA input changes the stage's gain by about 0.5 % between 8 and
  12 um, for a cause not traced yet (design notes). It is 8 um, where the converter's codes are within 1
  LSB at tt in a hand run.
- The whole CI run is 197 CPU-minutes, 3 under the plan's 200, and 32 minutes on 8 cores against the 30
  that CI aims at (see CPU time).
- A command bench's deck that stops with a timestep too small is rerun at reltol 3e-4 and then at the
  sign-off's 1e-4, with its set when the set makes one figure, and the bench's log says so.
- The code outputs and drdy come straight from the logic's bridge in the transistor runs; the kit buffers
  stay only between the logic and the switch drivers (design notes).
- The bridges between ngspice and the logic in Icarus switch at vdd/2 with no band between thresholds, so
  that a phase edge is one logic edge (see the design notes).
- pytest comes from PyPI, and the EDA tools (ngspice 45, xschem, Icarus 13, Yosys, Magic, KLayout,
  signoff) and the kit come with the machine image.
