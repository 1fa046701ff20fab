Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases through it by reading and arithmetic, and reported
only faults they could show with a failing case. A second reading of the plan and the specification later
added five more cases (R10 to R14), and a review of the first cut on transistors added seven (R15 to R21).
The drawn stage, the model and the trim procedure brought three more (R22 to R24). A review of the signed-off
macro, with eight inputs the project had not seen converted at four corners, and of the plan beyond the
specification added fifteen (R25 to R39). Every case below changed the plan or the design unless the fix
column says otherwise, and no limit of the specification was eased. R30 to R33, R37 and R38 belong to the
250 kS/s range and to the drawing of the remaining blocks, and their tests are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The latch gates were reset in phi2 while their coupling capacitors stayed on the OTA output. The hold
       phase puts the same value back in phi1, so from P2 on both latches compared zero with their shifts,
       and the eight DC inputs converted to 255, 255, 511, 511, 511, 511, 767 and 767.
     - critical
     - The input plate of Cin sits on vcm in phi2 while the gates reset, and moves to the OTA output in phi1.
     - typ bench (eight DC inputs at tt on transistors). threshold bench, whose source holds its value from
       phi2 through phi1 as the OTA does.
   * - R2
     - The threshold shift, the strobe and the top-plate sampling all hung on phi1's falling edge. A strobe
       200 ps before the shift settled tripped latch H near 62 mV, crossed offsets could set H with L clear
       and short vrefp to vrefn through two switches, and about 1 fC of kickback moved the output 0.5 mV.
     - major
     - The shift is applied when phi1 rises and removed in phi2. The top plates, then the bottom plates and
       Cin, open when phi1 falls, and the strobe fires about 1 ns later. H set with L clear decodes as
       d = 0 in the reference select and in the adder.
     - threshold bench with the converter's phase generator (ss_cold in CI, ff_hot once by hand). settle
       bench figure kick_mv (residue with the latches strobed against unstrobed, latches at 125 ± 5 mV).
       logic bench case with H set and L clear.
   * - R3
     - Trim units that floated when off made the series node's capacitance depend on the code, so steps ran
       from 0.183 % down to 0.022 % and code 16 sat 0.53 % off nominal.
     - major
     - Each unit switches between the Cf output plate and vcm and never floats. The series capacitor is
       sized with the node's parasitics, and the largest step must stay below 0.085 %.
     - trim bench, dG of all 32 codes and the largest step at every corner.
   * - R4
     - Bisecting the trim code on the sign of the estimate returns the code on one fixed side of zero, so
       with dG(12) = +0.070 % and dG(13) = -0.010 % it keeps code 12 and misses the 0.06 % limit.
     - major
     - After the bisection the procedure measures both codes beside the sign change and keeps the smaller
       \|dG\|, with enough conversions for 0.02 LSB on each discontinuity.
     - trimtest bench (the four crossing cases of R18, own row trim_crossing_residual at most 0.5 steps)
       and gain_error_trimmed on the stage at the chosen code, at every corner.
   * - R5
     - A 66 dB gain floor lets the per-cycle finite-gain error reach 0.17 %, so its change across the swing
       can exceed the 0.07 % that the budget assumed. At ss_hot the weak-inversion stacks lose most of their
       margin in the full-scale hold.
     - major
     - DC gain of at least 74 dB up to ±0.37 V and 60 dB at ±0.5 V differential output at every corner.
       dG is taken from the break-point residue step, headroom is checked at ss_cold and ss_hot, and the model
       carries the gain at three amplitudes. Sampling the input on Cs and Cf to keep full scale off the OTA
       was not adopted, because residues reach ±Vref for full-scale inputs anyway.
     - loop bench prints the DC gain at 0.1, 0.25, 0.37 and 0.5 V at every corner. The model bench takes
       the cycle gain at 0.1, 0.25 and 0.37 V of output from the stage's first-cycle residues.
   * - R6
     - The convert bench at ss_cold, as one serial run, was estimated at 28 CPU-minutes and the whole CI
       run at 45 minutes on 8 cores.
     - major
     - The 32-code table is built in one ngspice session per worker, and the eight inputs may run as up to
       four single-threaded processes inside the bench.
     - CPU time of each deck at ss_cold and the wall time of signoff run, in the README.
   * - R7
     - With Ch = 1 pF and Cs = Cf = 0.5 pF, kT/C alone is 162 uV rms at 85 C and the total about 290 uV, so
       SNR is 57.8 dB before distortion.
     - minor (stretch row)
     - Ch = 2 pF, Cs = Cf = 1 pF, OTA current about 120 uA, noise budget 200 uV with the OTA's noise factor.
     - model bench, stretch row sndr at every corner, with the noise from .noise of the stage and kT/C,
       printed as an estimate.
   * - R8
     - A pin clock whose phases touch or overlap by 1 ns cleared the decision latches while phi2 was still
       high, so every code read 511.
     - minor
     - The macro makes its own non-overlapping phases from kit cells, with a gap of at least 3 ns at ff_hot,
       and the latches and the adder run on them.
     - logic bench cases with touching and overlapping pin phases. The whole-converter run with overlapping
       pin phases on transistors is not built yet and is listed in signoff/pending.
   * - R9
     - A 40 ns reset ending 10 ns before phi2 fell restarted the counter at P0, so the first sample had 50 ns
       of tracking and was 10 LSB off, yet marked valid.
     - minor
     - Reset sets the counter to P11, rst_n is released through two flip-flops on phi2's fall, and drdy stays
       low until a whole conversion has followed the release.
     - logic bench cases with reset pulses ending at several points of a conversion.
   * - R10
     - The gain figure measured the reference step of one cycle, (e - a)/2, while the cycle's gain error is
       e/2 - a - h. At 74 dB the two differ by 0.046 %, so a code reading -0.042 % could really be at -0.088 %.
     - major
     - dG is taken from the residue after two cycles, between the decision pairs (0, +1) and (+1, -1), and
       the mirrored pair at the lower break point. That step equals 2 Vref dG.
     - trim bench (both break points, all 32 codes). The model carries separate cycle and reference gains
       for every code at both break points.
   * - R11
     - Enables for phi1 switches changed after phi2 fell, leaving only the non-overlap gap for a routed path.
       An 8 ns path at the slow corner would tie Ch's plate to vcmi for 2 ns into P1.
     - major
     - phi1 enables change when phi2 rises and phi2 enables when phi1 rises, leaving about 300 ns.
     - logic bench check that hold and shift_h never move while phi1 is high, nor amp while phi2 is high.
       The flow's constraints hold hold and shift_h to arrive 30 ns before phi1 rises and amp 30 ns before
       phi2 rises (flow bench, slow and fast corners with a 5 % derate).
   * - R12
     - A trim ramp of ±10 mV about 125 mV misses the first-cycle break of a chip whose latch thresholds sit
       at ±150 mV, and sees only later breaks 16 times smaller.
     - major
     - The procedure must locate each break by sweeping 125 ± 65 mV on both sides at codes 0 and 31, centre
       the fine ramp there and fail if none is found. trimtest repeats with thresholds moved by ±60 mV.
     - trimtest bench with the thresholds moved by +60 mV and -60 mV (trim_recovery).
   * - R13
     - Settling measured at the OTA output can pass while the residue stored on Ch is three times worse,
       because Ch reaches the output and vcmi through two switches.
     - major
     - The settle bench measures the differential voltage stored across Ch when its top-plate switch opens,
       with the converter's own switches and phase generator.
     - settle bench.
   * - R14
     - From phi2 of P10 to the end of P0, Ch is away on the input, so the OTA's load falls from about 2.8 pF
       to 0.8 pF and a common-mode loop that just met 45 degrees could ring.
     - major
     - Cs and Cf stay on the OTA outputs through the reset periods (about 2 pF a side), and the loop bench
       reports the reset state as well.
     - loop bench figures pm_reset_deg and pm_cmfb_reset_deg.
   * - R15
     - At ss_cold the SC CMFB came out of the uic start with cmfb at 0.64 V, where the OTA's top PMOS were
       nearly off. The outputs sat near ground, the input pair's tail at 3 mV, and the output common mode
       was still 110 mV low at 3.25 us. The settle deck's residue was 5 % short (-0.4733 V) and crept by
       0.88 mV, and the trim anchors and the first conversion of every convert deck ran inside the same
       start-up.
     - critical
     - While rst_n is low the CMFB is precharged: cmfb sits on vbp, both outputs on vcm and both refresh
       banks keep refreshing, so Cc holds vcm - vbp at release. bias_mirror gained a start-up leg after a
       dead start locked it with vbp near vdd. Every bench holds rst_n low for 1 us and measures after it.
     - startup bench (supply ramp, wake-up time from the ramp and from reset release, the startup row) and
       wake bench (cmfb and outputs at either rail) at every corner. settle, trim and convert remeasured
       at every corner.
   * - R16
     - The rows force 40 whole conversions, a 30-sample threshold run with its planted fault and a dG table
       in three benches at every corner, about 480 CPU-minutes against the 200 that a 2-core machine can
       finish inside CI's limit.
     - critical
     - A budget per bench in the plan. Conversions run at a loose tolerance on one thread each and stop once
       the last code is read, the dG table comes from anchor transients only (now a single one, R23), and
       the planted latch fault is aimed at the own one-sample row threshold_nominal.
     - CPU time of every bench at ss_cold and the wall time of the whole CI run, in the README.
   * - R17
     - The threshold bench reset the latch gates to an ideal 0.5 V behind 10 kOhm, while the converter
       feeds them from bias_mirror's vcmi (0.69 V at ss_cold). The row's figure, the 10 to 16 mV pull of
       the nominal thresholds and the node where the planted fault's run crashed all came from that bias.
     - major
     - The bench biases the latches from bias_mirror with its 10 uA input, as the converter does.
     - threshold bench (30 samples at ss_cold) and the own row threshold_nominal, which the planted latch
       fault fails.
   * - R18
     - A procedure without the neighbour comparison of R4 returns code 12 for dG(12) = +0.070 % and
       dG(13) = -0.010 % and still passes trim_recovery, and a count of rejected streams passes a procedure
       that rejects an empty stream but accepts one cut in a ramp.
     - major
     - trimtest adds the four crossing cases of R4 and prints the residual at the chosen code in steps.
       trim_truncated is 1 only when every truncated stream is rejected and the whole one is accepted.
     - trimtest bench (trim_recovery, trim_truncated and the own row trim_crossing_residual). A copy of
       the procedure without the neighbour comparison left 0.90 steps and one without the stream check
       gave truncated_rejected = 0 (runs outside CI, design notes).
   * - R19
     - The dG table scales the capnet AC ratio by a loss fitted between codes 0 and 31. It missed the
       transient at code 16 by 0.014 to 0.020 %, and after the drawing the AC run would still use the
       schematic capnet. Half a step plus that error plus the estimate's error reaches 0.066 %.
     - major
     - AC capacitances from the extracted stage, the table's error at the chosen code as a row of our own
       (at most 0.02 %), and trim_largest_step tightened to 0.07 %.
     - trim bench, own row trim_table_error (at most 0.02 %) against the stage's transient at the chosen
       code, and network bench, trim_largest_step at 0.07 %, both on the extracted stage at every corner.
   * - R20
     - No bench saw the hold phase settle. The settle deck held vin = 0, and its long path stretched only
       the amplify phase, so a hold error cancelled. At 0.465 V input the hold steps the output by 0.465 V
       in 323 ns, and a hold error enters the residue twice.
     - major
     - A pair of settle paths at 0.47 V input whose long twin stretches both phases of P1. error_mv is the
       worst of all pairs.
     - settle bench.
   * - R21
     - The trim restores the cycle gain (1 + Cs/Cf)(1 - e) only. The full-scale gain follows the reference
       gain (Cs/Cf)(1 - e), which the trim leaves about e high, so a loss of 0.7 % reads as about 5 LSB at
       the ends of the range.
     - minor
     - Keep the stage's loss small at every corner, and print the reference gain error of the chosen code
       beside its dG.
     - trim bench (ref_gain_error_pct) and convert at every corner.
   * - R22
     - On the extracted stage the trim steps ran from 0.0747 % (every bit-0 step) down to 0.0386 % (15 to
       16), against an even 0.0665 % on the schematic. Each bit's Metal4 track coupled about 0.3 fF to the
       series node's strip whatever its unit count, so the small bits were too heavy. The largest step
       broke the 0.07 % of R19.
     - major
     - The bit tracks run more than 8 um from the strip and the series node's drop overlaps only a bit-4
       plate. The steps now run from 0.0657 % to 0.0609 % (network bench at tt, CI run of 5c399f0).
     - network bench (trim_largest_step and the own row trim_monotonic) at every corner, and the planted
       fault trim_unit_size, which the largest step catches.
   * - R23
     - With the model bench, three benches build a dG table at every corner. With the anchors at codes 0
       and 31 that is six stage transients a corner and about 230 CPU-minutes for a whole run.
     - critical
     - One anchor transient at code 16, whose loss is held for every code. Across the codes the stage's loss
       moved by 0.01 to 0.03 % between codes 0 and 31 (CI run of d879939), so near the trim point the
       table stays within a few thousandths of a percent. The trim bench checks it against the stage's own
       transient at the chosen code.
     - trim bench, own row trim_table_error at every corner, and the CPU time of every bench in the README.
   * - R24
     - The code jump at a first-cycle break is 2.3 LSB for 1 % of dG (the two-cycle step of 2 Vref dG is
       256 dG codes, not 512 dG), so an estimate known to 0.02 LSB holds dG to 0.0087 %, not the 0.004 %
       of the R19 budget.
     - minor
     - None to the procedure, whose count stays at 0.02 LSB per jump. Half the largest step (0.033 %), the
       table's error and 0.0087 % still stay under 0.06 %.
     - trim bench (gain_error_trimmed and trim_table_error at every corner).
   * - R25
     - Eight DC inputs the project had not seen, through the convert bench: at ss_cold the whole-converter
       deck stopped with a timestep too small in its seventh conversion (54.7 us), and at ss_hot in its
       sixth (48.7 us), and the bench fell back to reltol 3e-4 at several times the CPU. The CI inputs never
       hit it.
     - major
     - The stops sat at the phase generator's and the strobe's edges: a Newton iterate left NaN in the
       solution and every shorter retry started from it. The converter deck puts 100 aF on every node
       (design notes, "Whole-converter deck stopped at fast phase edges"), and the dense set converts
       without a fallback at both slow corners. The shunt moved the stops rather than removing them: the
       convert bench's own inputs then stopped at ss_cold after five conversions, so a stopped converter
       deck keeps the codes that it finished and a second deck converts the rest at the same options.
     - ``make dense`` (commit 8fe2f97: 24 inputs at ss_cold and ss_hot, worst error 1 LSB, no fallback). convert bench at ss_cold (deck_restarts = 1 in the CI log).
   * - R26
     - The pending row drc_wide_spacing said that the kit's DRC deck run by signoff does not check the space
       beside wide metal, but its back run executes M1.e, M1.f, M2.e to M5.f and TM2.bR. Its LU.b half
       holds: the deck passes an N+ area that touches a tie's 20 um reach anywhere.
     - minor
     - The pending row names LU.b alone, and our own wide-spacing measurement and its tests are gone.
     - the pending row drc_lu_b. ``make rules`` (LU.b on the drawn stage, in CI).
   * - R27
     - The first mismatch run trimmed four dies to codes 24, 31, 31 and 31 where the nominal stage takes 17.
       The dG table's break-point paths were separate stage instances placed after kit cells, the
       converter deck placed its macro first, and the threshold bench is another netlist, so the table,
       the code and the conversions came from different dies.
     - major
     - One die a sample. Every deck of a die places adc_analog and both latches first, the table's paths
       run one after another on one instance, and every deck prints the die's signature, the OTA's offset
       in its closed-loop reset after the release.
     - dies bench, three dies at tt in CI (own rows die_gain_error_trimmed and die_signature).
       ``make dies`` on commit 106221f (30 dies for dG and DNL, 8 on the whole converter; \|dG\| after trim
       at most 0.0327 % on all 30 dies), recorded in the README, the datasheet and the dies record.
   * - R28
     - Four dies read -10, -11, +20 and -22 LSB at 0 V, about 16 mV rms at the input, against about 4 mV
       expected from the OTA's input pair.
     - minor (no limit)
     - Attributed block by block with each block's own draws (the kit's mm_ok shifts every later draw, so
       blocks were quieted instead). The input devices of the PMOS cascodes' boosters (0.3 um / 0.13 um)
       give most of it. No device changed: their size is set by saturation, and scaling them is left for
       the booster change of the 250 kS/s range. The datasheet states offset and full-scale gain with their
       spread.
     - ``make offset-blocks`` (design notes, "Offset of a die traced block by block"). ``make dies``
       (offset of 8 dies at their own code: -10, -11, +20, -22, +6, -9, +9, +17 LSB, 14.1 LSB rms).
   * - R29
     - The supply figure had no logic in it, because the sequencer runs in Icarus and draws nothing in the
       deck.
     - minor
     - The flow bench prints the routed logic's power at typical and the 1.5 MHz clock, from OpenSTA with
       the activity of 32 conversions on the routed netlist, and the README states it beside the
       transistor figure with the sum. The 3 MHz figure comes with the 250 kS/s range.
     - flow bench (logic_power_uw, logic_current_ua). The 3 MHz part is not built yet.
   * - R30
     - At 250 kS/s, about twice the current in the same OTA would move the hold and reset crossover from
       about 45 MHz to 80 to 90 MHz, against a pole at 70 to 100 MHz, and leave about 45 degrees of hold
       margin at ss_cold.
     - critical for rate 1
     - The crossover is held at or below today's, or a load is switched onto the outputs in hold and
       reset under rate.
     - rate-1 loop rows at four corners. Not built yet.
   * - R31
     - Doubling every branch gives 336 uA at rate 1, and slewing is not the limit there: the main pole
       leaves about 0.19 mV at 157 ns at ss_hot, and the gain-boost doublet's slow tail would leave
       about 0.5 mV.
     - major
     - Today's stage is run at the 3 MHz clock first and its tail read; the boosters scale first, the main
       path only as far as needed, and the bias branches stay.
     - rate-1 settle at ss_hot and ss_cold, rate-1 typ at tt. Not built yet.
   * - R32
     - Twice the current in the same devices raises the current sources' saturation voltage, which the
       boosters pass to cascodes that at ss_hot already sit out of saturation at full swing, so the gain
       floors fail at rate 1.
     - major
     - Every current that rises flows in a second, switched half of its device; the loop bench prints gain
       against output at both rates.
     - loop bench at both rates, rate-1 trim at ss_hot. Not built yet.
   * - R33
     - A separate switch cell would add wire capacitance on the OTA's input node, where ss_cold has 3.4
       (hold) and 1.9 (reset) degrees to spare.
     - major
     - The switches on the input and top-plate nodes are drawn inside residue_core beside the input pair.
     - loop bench on the assembled extraction. Not built yet.
   * - R34
     - The plan's new CI lines could not close: the settle decks' CPU follows the clock edges, rate-1
       conversions cost 12 to 13 CPU-minutes at one corner, and three dies with conversions about 22
       each, for 240 to 270 CPU-minutes in all.
     - major
     - Savings first (network deck with operating-point nodesets, startup deck's step control), dies in CI
       without conversions, rate 1 in CI only as far as the plan's table allows.
     - CPU of every bench in the README against the plan's table, from the CI run of commit 22f52e1
       (246 CPU-minutes in all, over the 200; see the README).
   * - R35
     - The capmatch bench's operating point converged only by ngspice's transient fallback, because the
       trim network's series nodes reach vcm only through off bleed devices.
     - minor
     - A 1 TOhm shunt on every node gives them a DC path. spare_steps is the same to seven digits.
     - capmatch bench, with no stepping note in its logs.
   * - R36
     - model_agreement sat at its limit, 1 LSB at every corner, with the difference at the ends of the
       range.
     - minor
     - The model gains the gain error and offset of the input held on Ch, the stage's offset in each
       amplify phase, and a reference gain measured from the anchor's first residues, all filled from the
       anchor deck the benches already run.
     - convert bench (model_agreement at every corner: 1, 0, 0 and 1 LSB at tt, ss_cold, ss_hot and ff_hot in the CI run of commit 22f52e1). ``make dense`` (model codes beside the
       transistors': 1 LSB on 3 of 24 inputs at ss_cold and on 1 at ss_hot).
   * - R37
     - The width of the switch from Ch to the OTA input changes the stage's gain by about 0.5 % between 8
       and 12 um, for a cause not traced.
     - minor
     - To be traced with the extracted capacitances on that node and a run with its junction areas at
       zero, and the switch sized or placed so that the gain no longer follows it.
     - design note and trim codes at four corners. Not built yet.
   * - R38
     - The hold and reset margins are 63.4 and 61.9 degrees at ss_cold against 60, set by the switches on
       the input node, and a drawn switch cell or rate 1 would take them under.
     - minor
     - At least 65 degrees at every corner and at slow devices with bcs capacitors, by a change that costs
       no settling.
     - loop rows and ``make crossings``. Not built yet.
   * - R39
     - The whole-converter deck's reltol 2e-3 was compared with 1e-3 on one deck of two conversions, never
       with the sign-off's 1e-4, and a step of about 1.2 mV counts as converged at 2e-3.
     - minor
     - Eight of the dense inputs were converted at tt at both tolerances, with the output at every decision
       recorded.
     - ``make dense`` at tt with both tolerances, recorded (0 of 8 codes differ between 2e-3 and 1e-4, levels within 102 uV at the input).
   * - R40
     - The datasheet never said that trimmed \|dG\| needs a code found at that corner: a slow die's 27 C,
       1.2 V code misses 0.06 % at -20 C, 1.08 V.
     - minor
     - Datasheet and README say so.
     - None: documents only.
