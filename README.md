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

Limits are the specification's. The datasheet (`doc/datasheet.rst`) gives the electrical table at the
four corners, the timing, the trim procedure for the tester and the plots. The figures below are from the
CI run of commit 22f52e1 on a clean clone (`.ci/run` with an empty HOME, 2026-12-25), in which residue_core
is simulated from its extracted layout and every other block from its schematic, and the rows marked model
come from the real-number model filled from the same corner's block runs. Both configurations ended in
SIGNOFF PASS after 34 minutes on 8 cores and 246 CPU-minutes (14662 user and 80 system seconds),
against the plan's 200. `signoff/pending`, which `make test` prints first, lists two items of the sign-off tool
and the specification's own measurement of the wide-metal spacing rule, which was removed because the kit's
deck that signoff runs checks that rule. The last code commit, f7d9884, was run the same way with
`make dies` running beside it on the same cores: SIGNOFF PASS in both configurations with every figure the
same as above, in 61 minutes and 264 CPU-minutes.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settling (settle.error_mv) | ≤ 0.25 mV | 0.0139 | 0.0276 | 0.0255 | 0.0238 |
| phase_margin (loop.pm_amplify_deg) | ≥ 60° | 83.2 | 92.7 | 88.1 | 81.0 |
| hold_phase_margin (loop.pm_hold_deg) | ≥ 60° | 81.0 | 63.4 | 86.6 | 76.8 |
| cmfb_phase_margin (loop.pm_cmfb_deg) | ≥ 45° | 83.6 | 91.7 | 84.0 | 84.0 |
| startup (startup.cm_error_mv) | ≤ 20 mV | 4.3 | 9.2 | 4.8 | 1.0 |
| gain_error_trimmed (trim.gain_error_pct, at the code that the procedure found at that corner) | ≤ 0.06 % | 0.0038 | 0.0037 | 0.0287 | 0.0274 |
| threshold_error, 30 samples (schematic latch) | ≤ 60 mV | | 34.0 (worst of 30) | | |
| convert_typical (typ.error_lsb, code 16) | ≤ 2 LSB | 1 | | | |
| convert (convert.error_lsb, at the procedure's code) | ≤ 2 LSB | 1 | 0 | 1 | 1 |
| model_agreement (convert.model_error_lsb) | ≤ 1 LSB | 1 | 0 | 0 | 1 |
| supply_current (typ.supply_current_ua) | ≤ 320 uA | 167.8 | | | |
| dnl (model.dnl_lsb, after trim) | ≤ 0.5 LSB | 0.114 | 0.141 | 0.139 | 0.147 |
| missing_codes (model) | 0 | 0 | 0 | 0 | 0 |
| sndr, stretch (model.sndr_db, noise estimated) | ≥ 58 dB | 59.6 | 58.9 | 59.1 | 58.7 |
| logic_bench, reset_unknowns | 0, 0 | 0, 0 | | | |
| trim_recovery, trim_truncated (trimtest) | ≤ 1 step, 1 | 0, 1 | | | |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0, ≥ 0, 0 | 1.264 ns, 0.095 ns, 0 | | | |

Rows of our own:

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| reset_phase_margin (loop.pm_reset_deg) | ≥ 60° | 80.8 | 61.9 | 83.8 | 75.4 |
| cmfb_reset_phase_margin | ≥ 45° | 87.2 | 99.7 | 91.7 | 85.5 |
| wake_up (wake.release_us) | ≤ 1 us | | 0 | | 0 |
| threshold_nominal (schematic latch) | ≤ 60 mV | | 5.9 | | |
| latch_kickback (settle.kick_mv) | ≤ 0.1 mV | 0.0003 | 0.0005 | 0.0004 | 0.0003 |
| trim_largest_step (network.largest_step_pct) | ≤ 0.07 % | 0.0657 | 0.0658 | 0.0658 | 0.0657 |
| trim_monotonic (network.smallest_step_pct) | ≥ 0 % | 0.0609 | 0.0609 | 0.0609 | 0.0609 |
| trim_table_error (trim.table_error_pct) | ≤ 0.02 % | 0.0002 | 0.0016 | 0.0007 | 0.0041 |
| trim_crossing_residual (trimtest) | ≤ 0.5 steps | 0.10 | | | |
| gates_logic_bench, gates_reset_unknowns (routed netlist) | 0, 0 | 0, 0 | | | |
| capmatch_spare (capnet alone, 30 samples at tt) | ≥ 2 steps | 13.4 (worst of 30) | | | |
| die_gain_error_trimmed (dies, three mismatch dies at tt) | ≤ 0.06 % | 0.0160, 0.0272, 0.0320 (dies 3, 2, 1) | | | |
| die_signature (dies, largest disagreement within a die) | ≤ 5 uV | 0.00, 0.03, 0.02 (dies 1, 2, 3) | | | |
| stage_phase_margin (analog configuration, core bench) | ≥ 60° | 83.0 | 90.8 | 87.4 | 81.0 |

The trim procedure chose codes 17, 19, 17, 18 (tt, ss_cold, ss_hot, ff_hot) on the model of the extracted
stage, with a reference gain error at that code of -0.025, -0.155, 0.002, -0.068 %. The model bench, whose model carries
the estimated noise, chose 17, 19, 17, 19. The supply current of the convert bench is 167.8, 157.7, 166.4, 178.8 uA; at
ss_cold its deck stopped with a timestep too small after five conversions, the bench converted the other
three in a second deck at the same options, and the figure there is the second deck's (design notes, "The
CI inputs stopped the converter deck at ss_cold with 100 aF").

The supply figure is the transistors' alone, because the sequencer and the correction adder run in
Icarus. The flow bench gives the routed logic's power at typical, 1.5 MHz and the switching activity of
32 conversions on the routed netlist as 4.80 uW (OpenSTA), which is 4.00 uA at 1.2 V. The macro
at tt then draws 171.8 uA without the reference, against the specification's 320.

### Mismatched dies

`make dies` ran 30 fixed-seed mismatch dies at tt through the tester's procedure, and 8 of them through
the whole converter at their own code (make dies on commit 106221f; every die, with its figures, is in
`doc/dies.rst`). A die is one mismatch sample: every deck that serves it places the macro's analog blocks
first in one order and prints the OTA's offset in its reset as a signature, and the signatures of a die
agreed within 0.26 uV. Mean, standard deviation and worst:

| figure | dies | mean | std | worst |
|---|---|---|---|---|
| \|dG\| at code 16, before trim (%) | 30 | 0.0625 | 0.0229 | 0.1165 |
| \|dG\| at the chosen code (%) | 30 | 0.0161 | 0.0087 | 0.0327 |
| dG table's error at the chosen code (%) | 30 | 0.0022 | 0.0025 | 0.0112 |
| DNL after trim, noiseless model of the die (LSB) | 30 | 0.043 | 0.023 | 0.083 |
| latch H threshold (mV) | 30 | 130.0 | 10.7 | 149.6 |
| latch L threshold (mV) | 30 | -131.1 | 12.6 | -163.7 |
| offset, code at 0 V less 512 (LSB) | 8 | +0.0 | 15.1 | -22.0 |
| full-scale gain error (%) | 8 | -0.209 | 0.000 | -0.209 |

After trim every one of the 30 dies met 0.06 % (worst 0.0327 %), where 17 of them were over it at code
16. The procedure chose code 16 on 3 dies, 17 on 26 dies and 18 on one die. No die's model missed a code.
On the whole converter at their own code the 8 dies read an offset of -10, -11, +20, -22, +6, -9, +9, +17
LSB (14.1 LSB rms, about 14 mV at the input) and a full-scale gain error of -0.21 % on every die, which
is a span of 956 codes from -0.470 to +0.465 V against 958.

![|dG| of every die before and after trim](doc/dies_gain_error.png)

The offset is the OTA's own, about 4.2 times the offset that it shows in reset, and most of it comes from
the input devices of the PMOS cascodes' boosters (0.3 um / 0.13 um), which give 3.0 and 11.6 mV of the
9.7 and 10.4 mV input-referred on two dies traced block by block (`make offset-blocks` on commit 2683e84,
design notes, "Offset of a die traced block by block"). The specification sets no offset limit and the
converter has no offset cancellation; scaling those boosters is left for the booster change of the
250 kS/s range.

### Dense inputs

`make dense` (the steps of the target run one by one on commit 8fe2f97, whose converter deck is that of
the CI run above, `doc/dense.rst`) converted 24 inputs spread over the range and within 1 mV of the
thresholds on the whole converter at the procedure's code: the worst error was 1 LSB at both corners
(codes 19 and 17), the model's code differed from the transistors' by 1 LSB on 3 of the 24 inputs at
ss_cold and on 1 at ss_hot, and no deck stopped or fell back (44.7 and 43.4 CPU-minutes). Eight of the
inputs converted at tt at code 17 gave the same code at the deck's reltol 2e-3 and at the sign-off's
1e-4; the output before a decision moved by at most 102 uV referred to the input (about 0.1 LSB) at the
ends of the range and by 14 uV or less near the thresholds (50.3 CPU-minutes for both decks).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine image (`signoff help`). It
judges what the project builds against the locked limits in `signoff/shortcycle.limits.toml`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list.

## Getting started

On a fresh machine of the project's kind (the EDA tools and the kit come with its image):

```
make setup      # Debian and PyPI packages
make test       # netlists, layout, logic image, unit tests, rules check and signoff run
```

| command | what it does |
|---|---|
| `make typ` | converts the eight DC inputs at tt on transistors at trim code 16 and prints each code beside its ideal |
| `make trim CORNER=ss_cold` | runs the tester's procedure on the model of the extracted stage at that corner, then prints the chosen code and the stage's residual dG there |
| `make model CORNER=ss_cold` | block parameters at that corner, then DNL and INL of the model after trim, its spectrum with and without trim, and the datasheet's two model plots in `doc/` |
| `make flow` | the sequencer and correction adder through the kit's stock OpenROAD flow (`make flow-bench` prints the slacks and route violations) |
| `make sim BENCH=settle CORNER=ss_cold` | one bench at one corner |
| `make layout`, `make rules` | draws the residue stage, and measures every N+ area of the GDS against LU.b |
| `make dies DIES_JOBS=6` | 30 mismatch dies at tt through the trim procedure (\|dG\| at the chosen code, latch thresholds, DNL of the die's model) and 8 of them through the whole converter (offset, full-scale gain), written to `doc/dies.rst` and `doc/dies_gain_error.png`; several hours of CPU |
| `make dense` | the 24 dense inputs on the whole converter at ss_cold and ss_hot at the procedure's code with the model's codes beside them, and 8 of them at tt at the deck's reltol and at 1e-4, written to `doc/dense.rst` |
| `make offset-blocks` | the input-referred offset of two mismatch dies split by block, each block with its own draws |
| `make settle-plot`, `make crossings`, `make overlap` | runs outside CI: the settling plot, the crossing corners and the overlapping pin phases |

CI runs `.ci/run`, which calls `make setup` and `make test`.

| folder | contents |
|---|---|
| xschem | leaf cells: tgate, bias_mirror, ota_fc, cmfb_sc, capnet, latch_sa |
| spice | levels above the leaves: residue_core, phase_gen, switch_drive, shortcycle_adc |
| layout | Magic Tcl script of residue_core and its picture script |
| rtl | sequencer, correction adder, top, the d_cosim wrapper, the real-number model and the tester's trim procedure |
| flow | the OpenROAD flow's configuration, constraints and its one script |
| benches | plain ngspice decks (loop and its stage configuration, startup, wake, threshold, capmatch, core, latch_switch) |
| tools | command benches (settle, typ, convert, trim, network, model, endpoints), deck writers, model parameters, figure readers, the datasheet plots, the merge of the extracted netlist and the rules check |
| tests | unit tests, logic, model and trim testbenches, input cases and planted faults |
| signoff | the two configurations, the locked limits and the pending list |
| margins | configurations of the runs outside CI |
| doc | datasheet, design notes, design review, crossings and the plots |

## Reset and wake-up

Hold rst_n low for at least 1 us after the supply is up. While rst_n is low the CMFB is precharged (cmfb on
vbp, both outputs on vcm, both refresh banks running), so the stage leaves reset close to its steady state.
The wake-up time is the time until the output common mode stays within 20 mV of vcm at the end of every
phase. It is 0 us from the end of a 10 us supply ramp and 0 us from reset release at every corner (startup
bench), and 0 us at ss_cold and ff_hot from a dead start with cmfb and both outputs at either rail (wake
bench), on the extracted stage in the CI run of commit 22f52e1. The sequencer takes its first sample at
least 1.33 us after the release, and every bench holds rst_n low for 1 us.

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
| network | command | trim_largest_step, trim_monotonic | AC run of the extracted stage, the trim network's gain for all 32 codes |
| trim | command | gain_error_trimmed, trim_table_error | dG table of the extracted stage, the trim procedure on the model filled from it, then the stage's two-cycle transient at the chosen code |
| typ | command | convert_typical, supply_current | whole converter with the logic in Icarus, eight DC inputs at code 16 in one deck |
| convert | command | convert, model_agreement | dG table with the held input and first residues of paths ua, ub and la, the procedure's code, the eight inputs on transistors and in the model; a deck that stops keeps its finished codes and a second deck converts the rest at the same options |
| dies | command | die_gain_error_trimmed, die_signature | three mismatch dies at tt: the die's dG table from the break-point paths in sequence on one macro instance and its trim network by AC in the same session, the procedure's code, the stage's transient at that code, and every deck's signature |
| model | command | dnl, missing_codes, sndr | dG table with the gain against amplitude, latch thresholds, noise from .noise and kT/C, the procedure, then a code-density ramp (128 hits a code) and a coherent 1 kHz sine in Icarus at code 16 and at the chosen code |
| trimtest | command, no corners | trim_recovery, trim_truncated, trim_crossing_residual | the procedure on the model with dG of ±0.5 % injected, thresholds moved by ±60 mV, the four crossing cases, and streams cut at four places |
| flow | command, no corners | flow_setup_slack, flow_hold_slack, flow_violations, the gate-level logic rows | stock OpenROAD flow at the slow and fast corners with a 5 % derate, the logic bench on the routed netlist, and the routed logic's power at typical from OpenSTA with the activity of 32 conversions |
| logic | command | logic_bench, reset_unknowns | self-checking Icarus testbench with a behavioural stage |
| core | deck | stage_phase_margin (analog configuration) | extracted stage alone with the converter's switches, loaded by both latches |

No bench simulates all 32 trim codes as transients. The dG table takes the capacitance of the trim
network for every code from one AC session on the extracted stage, and the stage's own loss from one
two-cycle transient at code 16, held for every code (design review R23). The trim bench runs both break
points' pairs; the convert and model benches run the upper pair alone and take the lower break as its
mirror, which the trim bench's pairs confirm to 0.002 % at every corner. The trim bench then runs the
transient at the chosen code, whose dG is the row's figure, and prints the table's error there and the
reference gain error, which sets the converter's full scale. The model of the trim and convert benches
carries the dG table, the gain error and offset of the input held on Ch, the stage's offset in each
amplify phase and a reference gain measured from the anchor's first residues, and is noiseless, as the
transistor runs are; the model bench's model carries its measured thresholds, gain against amplitude and
estimated noise as well.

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

Stage decks (trim and model anchors, the dies bench's decks) run at reltol 5e-4 and abstol 100 pA with the
KLU solver and a 1 TOhm shunt on every node; the settle decks, the startup deck and the dies bench's
threshold deck at reltol 3e-4 with the same, and the wake deck at 3e-4 without KLU. The whole-converter
decks run at reltol 2e-3 and abstol 100 pA with KLU and 100 aF on every node. Each deck runs on one
thread, and a command bench runs its decks one after another, because signoff already runs as many
benches as there are cores. When a deck stops with a timestep too small it is rerun at reltol 3e-4, then
at the sign-off's 1e-4; decks that make one figure between them (the settle decks, the network and the
anchor) are rerun together. A whole-converter deck that stops keeps the codes it finished instead, and a
second deck converts the rest at the same options.

CPU time of each bench in the CI run of commit 22f52e1, taken as the wall time of its runs with the eight
cores full (the sum of the lines is therefore close to, not equal to, the run's 246 CPU-minutes),
against the plan's budget:

| bench | CPU at ss_cold | all corners | budget in all |
|---|---|---|---|
| convert (table, procedure, eight conversions, model) | 1174 s | 70.0 min | 56 min |
| typ (eight conversions, at tt) |  | 15.0 min | 12 min |
| trim (table, procedure, transient at the chosen code) | 475 s | 29.7 min | 24 min |
| model (table with amplitude paths, thresholds, noise, Icarus) | 370 s | 23.5 min | 20 min |
| settle (three decks) | 484 s | 30.5 min | 17 min |
| startup | 363 s | 24.1 min | 9 min |
| threshold (30 samples and the nominal run) | 36 s (nominal) | 20.8 min | 15 min |
| dies (three mismatch dies at tt) |  | 19.2 min | 12 min |
| loop | 46 s | 3.0 min | 11 min with the four below |
| wake (ss_cold, ff_hot) | 158 s | 4.9 min |  |
| capmatch (30 samples at tt) |  | 1.1 min |  |
| core (analog configuration) | 12 s | 0.6 min |  |
| network | 5 s | 0.3 min |  |
| trimtest |  | 1.3 min | 3 min with the three below |
| flow (OpenROAD, the gate-level bench and the power) |  | 1.0 min |  |
| faults (four planted faults) |  | 0.6 min |  |
| logic |  | 0.0 min |  |

The run took 246 CPU-minutes against the plan's 200, so the budget is not met. Every bench is over its
line except the AC and dead-start group and the logic group. Much of the excess is this machine: the
threshold bench, whose decks did not change since the run of commit 5c399f0, took 20.8 CPU-minutes
here against 15.1 there, and startup, trim, model and typ grew by a similar fraction. The rest is new
work: the dies bench (19.2 against its line of 12, with die 2's anchor deck stopping at reltol 5e-4 and
rerun at 3e-4), the convert bench's third anchor path, the 100 aF on every converter node (6 % of a
converter deck) and the second deck at ss_cold, and the settle decks at 3e-4. The startup row fixes a
10 us ramp and a reading 20 us after it, so the plan's shorter ramp and window would change a locked row;
the startup deck stays at 45 periods (design notes, "Startup deck after the die order"). What was tried
on the settle, startup and converter decks and not kept is in the design notes ("Step control tried on
the startup and stage decks", "CPU of the whole run after the die order"). On 8 cores the run took 34
minutes of wall time; a 2-core machine of this speed would need about 123 minutes, over CI's 120.

## Known deviations

- bias_mirror, tgate, latch_sa and the kit cells are simulated from their schematics, and only
  residue_core from its extracted layout. signoff labels the converter's rows "on the schematic" for
  that reason (a `tool:` row in `signoff/pending`).
- The dG table holds the stage's loss at code 16 for every code, and the convert and model benches take
  the lower break as the mirror of the upper one (design review R23). The trim bench measures both
  break points at the chosen code.
- The whole-converter deck puts 100 aF on every node, because without it the phase generator's fast
  edges stopped decks with a timestep too small. That shunt moves the stage's dG by about +0.02 % (about
  0.05 LSB at a first-cycle break), and it moved the stops rather than removing them: the convert
  bench's own inputs stop at ss_cold after five conversions, and the bench converts the rest in a second
  deck (design notes).
- The converter's offset is the OTA's own, mostly from the boosters' input devices, 14 LSB rms (about
  14 mV at the input) over eight mismatched dies; the converter has no offset cancellation.
- The model's noise is an estimate from .noise and kT/C, because ngspice's devices are silent in a
  transient. Its latch noise is the kT/C left on the latch gates, without the input pair's own noise.
  Its settling term is zero on the drawn stage, because the anchor's dG already holds the settling error.
- The code jump at a first-cycle break is about 2.3 LSB for 1 % of dG (256 dG codes), half the 512 dG
  of the specification's introduction, which refers the two-cycle step through one cycle only (design
  notes).
- The width of the switch from Ch to the OTA input changes the stage's gain by about 0.5 % between 8 and
  12 um, for a cause not traced yet (design notes). It is 8 um.
- The code outputs and drdy come straight from the logic's bridge in the transistor runs; the kit buffers
  stay only between the logic and the switch drivers (design notes).
- The bridges between ngspice and the logic in Icarus switch at vdd/2 with no band between thresholds, so
  that a phase edge is one logic edge (see the design notes).
- pytest, NumPy and matplotlib come from PyPI, and the EDA tools (ngspice 45, xschem, Icarus 13, Yosys,
  OpenROAD with its flow scripts, Magic, KLayout, signoff) and the kit come with the machine image.
