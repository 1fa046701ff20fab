Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that
showed them and come from the schematic unless they say otherwise.

Logic clocks stepped twice on one phase edge
--------------------------------------------

In the first whole-converter run at tt the sequencer left reset one period early and enabled the amplify
phase in what should have been P0, so the stage never held the input. The d_cosim input bridges had
separate low and high thresholds, and a phase edge crossing the band between them reached Icarus as 1 to
X to 0. Verilog counts both steps as edges, so the two-stage reset synchroniser advanced twice on one fall
of phi2. The bridges now switch at one threshold, vdd/2, so every analog edge is one logic edge. The logic
itself was right and its own testbench could not see this.

Non-overlap gap too short with overlapping pin phases
-----------------------------------------------------

The first phase generator used eight kit delay cells for the non-overlap delay. With pin phases that
overlap by 1 ns, its gap at ff_hot was only about 1.5 ns in a hand-run check, against the 3 ns the
converter needs, and the delay cells made up a quarter of the whole converter's transistors, which slowed
every transient. The delay is now four inverters loaded with MIM capacitors (600 fF), giving 4.8 ns at
ff_hot and 13.8 ns at ss_cold with overlapping phases.

Switches near vcm were nearly open at ss_cold
---------------------------------------------

A CMOS switch of 1 um / 2 um at L = 0.13 um measured 78.6 kOhm at vcm at ss_cold, against the 5 kOhm
allowed. At 1.08 V and -20 C neither device of a short-channel pair has enough overdrive at mid-supply.
The kit's NMOS threshold falls with channel length, so every signal switch now uses L = 0.4 um, where a
2.2 um / 4.4 um pair measures 4.8 kOhm, and the switches on Ch and the input are 8 um wide.

Plain folded cascode short of gain
----------------------------------

The first OTA was a plain folded cascode with 1 um input devices. The loop bench gave 57 to 60 dB of DC gain
at every corner and 47 dB at ±0.5 V at ss_hot, against 74 dB and 60 dB. The NMOS devices' intrinsic gain of
25 to 40 limits a plain cascode here. At trim code 16 the whole converter then missed convert_typical by one
LSB (codes 33 and 986 against 30 and 988, typ at tt), because the cycle gain fell about 0.4 % short. All
four cascodes are now regulated by small differential boosters whose references are copies of the
first-cut stacks, so no new bias port was needed. The gain is 80 to 84 dB up to ±0.37 V and 70 dB at
±0.5 V at ss_hot, and the same typ run reads 31 and 987.

Three smaller failures came on the way. The PMOS-cascode boosters' NMOS inputs sat in triode at 1 um /
0.2 um, since their Vgs was below the cascode's Vsg plus their own headroom, so they are 0.3 um / 0.13 um.
The larger cascodes pulled the ss_hot amplify bandwidth down to 11.1 MHz, which an input pair of
80 um / 0.5 um brought back to 14.9 MHz. Wider PMOS cascodes (240 um) cost phase margin in reset at
ss_cold (59.8 degrees), so they stay at 160 um.

Cascodes at the edge of saturation at ss_hot and full scale
-----------------------------------------------------------

At ss_hot with ±0.5 V differential output, the cascodes on the swinging side sit 23 mV (PMOS) and 3 mV
(NMOS) below saturation. Each 0.29 V stack needs about 0.30 V at 85 C, because the top sources and sinks
are biased at a saturation voltage of about 0.16 V by the bias mirror. The gain there is still 70 dB. The
fix is lower current density in the top sources and sinks, which moves the CMFB's operating point too,
so it is left for the drawn stage.

Latch threshold shift plates floating
-------------------------------------

In the first latch the shift capacitors' plates floated once phi1 fell, and injection from the reference
switches moved both thresholds to ±183 mV in the threshold bench at tt. A small set/reset latch now holds
each shift plate on its reference from phi1 rising to phi2 rising, and on vcm otherwise.

Latch operating point with all phases low
-----------------------------------------

With every phase low the latch gates float, and the threshold bench died with a timestep too small on the
gate reset node. The bench clock now starts in phi2, where the gates are reset.

Transistor parameters on a top-level xschem cell
------------------------------------------------

xschem drops parameters from the .subckt line of the cell it netlists as the top, so tgate first had no
wn, wp or l. The defaults now sit in the symbol's format string, and the netlist reads
``.subckt tgate a b en enb vdd vss wn=1u wp=2u l=0.13u``.

Whole-converter transients too slow
-----------------------------------

The first whole-converter run took 100 s of CPU for 0.4 us. Every matrix load costs about 3 ms with some
900 PSP transistors, and the phase edges force steps of about 40 ps for some 25 ns twice a period. Four
changes brought a conversion to about 3.5 CPU-minutes at tt: the delay cells of the phase generator became
MIM-loaded inverters, the whole-converter decks run at reltol 1e-3 with a 5 ns step limit (the codes need
0.1 LSB, while 1e-4 cost 1.6 times the CPU), the eight inputs run as four processes of two, and the uic
start replaced an operating point that never converged with the latches balanced.

A transient of the stage for all 32 trim codes would still cost about two CPU-hours a corner. The trim
bench therefore measures the capacitance of the trim network for all 32 codes in one AC session, with its
transistor switches, and anchors the stage's own loss with whole transients at codes 0 and 31. The trim
bench also runs code 16 and prints it against the fit (anchor_fit_error_pct).

The first landing's CI took 405 CPU-minutes. A profile of one conversion at ss_cold (one thread, reltol
1e-3) spent about 89 % of its time loading the matrix, at about 3.6 ms an iteration for some 570 PSP
transistors, and its time points clustered 10 to 15 ns and 25 to 30 ns after each phase edge, where the
phase generator, the switch drivers and the latches switch. Neither trtol nor itl4 changed it, and a 10 ns
step limit saved 3 %. The decks now stop once the last code is read, the settle bench runs as three
processes whose transients step only on their own clocks' edges, and the stage decks run at reltol 1e-3.

The CI run of commit 73ca4eb took 312 CPU-minutes. The loop bench spent 876 s of wall time at ss_cold in
operating points that fell back on a transient, and now takes about 30 s a corner with two copies of the
stage instead of four. Hand runs at ss_cold with the same load: the KLU solver took 17 % less CPU on a
stage deck and 5 % less on a deck of two conversions (every bit the same), a step limit of 10 ns instead
of 5 ns saved nothing and 20 ns stopped a deck with a timestep too small. MIM units merged by area and
perimeter saved 7 % on a stage deck and 5 % on a conversion, but the loop bench's operating point at
ss_cold then failed every stepping method, so the units stay as drawn. The wake row runs at ss_cold and
ff_hot only, and the threshold bench's bisection takes seven halvings instead of eight.

The CI run of commit f143349 took 257 CPU-minutes, 39 of them in decks rerun after a timestep too small.
Its time points per period were counted on a whole-converter deck at ss_cold, 6 us long: about 650 a
period, of which 550 fall within 40 ns after the two phase edges, where the phase generator, the switch
drivers and the latches switch one after another; 27 % of the time points were rejected. trtol, maxord 3
and itl4 up to 100 changed neither the points nor the iterations. A current tolerance of 100 pA took 18 %
of the iterations away, and 13 % of the CPU of a deck of two whole conversions, with the same codes. A
chgtol of 1e-12 took two thirds of the time points away but stopped both decks tried, and 1e-13 stopped
too. The code outputs' kit buffers and the bench's gate load on each were a fifth of the CPU of a
conversion, though they change no analog node: those outputs now leave the logic straight from its
bridge, as the logic's own output cells will, and the buffers that feed the switch drivers stay. The
startup deck runs at reltol 5e-4 (about 280 s a corner against 409 s). With these the CI run of commit
d9e13c9 took 211 CPU-minutes, every deck of a command bench running at once beside the benches that
signoff runs on every core. Eight copies of one whole-converter deck at once took 82 s of CPU each and
sixteen took 94 s, against 72 s for one copy beside at most two other processes, so a command bench now
runs its decks one after another, and the eight inputs run in one deck, which simulates 7 % less than four
decks of two. The CI run of commit d879939 took 197 CPU-minutes and 32 minutes on 8 cores. The threshold bench stays at the sign-off's
reltol 1e-4: at 1e-3 eight of its 30 samples stopped with a timestep too small on the ibias node, and the
others moved by up to 136 mV (sample 25 read 144 mV against 8.2 mV).

Command benches without the kit cells
-------------------------------------

The sign-off tool's cell netlist for a command bench holds the listed cells only, so the first typ run
stopped on an unknown sg13g2_inv_1 in the phase generator. The command benches now include the kit's
standard-cell netlist themselves.

Logic testbench waits and hidden misses
---------------------------------------

The first logic testbench waited for drdy with no bound, so a drdy stuck high stopped it at its time limit
rather than counting a miss. Every wait now gives up after 14 periods and records a miss. In the reset
check the code test sat behind the timing test in an else branch, so a late drdy hid a wrong code. The two
checks are now independent.

Loop bench operating point at ss_cold
-------------------------------------

A 1e15 Ohm resistor in the reset configurations, with the inductor-defined nodes, kept the loop bench's
operating point from converging at ss_cold. It is 1e9 Ohm now, and the deck sets rshunt.

Stage measured inside its own start-up
--------------------------------------

The first cut missed settling (0.88 mV at ss_cold, 1.02 mV at ss_hot) and convert (5 LSB at both slow
corners), and its stage lost 0.7 % of cycle gain there. None of it was the OTA. Every bench started from
the uic state, where the SC CMFB drove cmfb to about 0.64 V at ss_cold and turned the OTA's top PMOS
nearly off. The outputs sat near ground, the input pair's tail at 3 mV, and the output common mode was
still 110 mV low 3 us later, so outp clipped in the amplify phase and the residue came out 5 % short and
crept. The trim anchors and the first conversion of each convert deck ran inside the same start-up, so
the trim codes 5 and 4 chosen at the slow corners corrected an artefact.

The CMFB is now precharged while rst_n is low. cmfb is tied to vbp, both outputs to vcm through
1.2 kOhm switches, and both refresh banks keep refreshing, so Cc holds vcm - vbp at release. The settle
deck's step pair, hand-run at ss_cold on the schematic, then stored -0.50011 V with an error of 0.016 mV
(it was -0.4733 V and 0.88 mV).

Bias mirror locked off after a dead start
-----------------------------------------

The wake bench starts the stage with cmfb and both outputs at a rail. With them at vdd, the precharge
switch pulled vbp near vdd, which turned off the PMOS that feeds vbnc. vbnc then
sat at 0 V, MN2 carried no current and vbp stayed up, a second stable state of the mirror. A start-up leg
was added: a weak long PMOS pulls a node su up, and an NMOS on su lets MN1 pull vbp down past MN2 until
vbnc comes up and MSU3 grounds su again. In normal operation su sits at 4 to 7 mV and the operating point
is unchanged.

Common mode off after reset release at ff_hot
---------------------------------------------

The precharge puts vcm - vbp across Cc, but the running loop settles cmfb 6.5 mV below vbp at ff_hot,
because the replica in bias_mirror does not match the OTA's current balance exactly. At release that
difference is multiplied by the ratio of the top PMOS gates (about 1.9 pF) to Cc, and with Cc = 200 fF
the output common mode stepped to -37 mV and took 1.64 us to come back within 20 mV (wake bench,
schematic). Cc is now 500 fF and the refresh capacitors 125 fF, which gives -23 mV and 0.64 us. The
larger Cc loads the outputs, and at ss_hot the amplify-phase unity-gain frequency fell from 14.8 MHz to
12.9 MHz with the phase margin at 95.1 degrees (loop bench, ss_hot, schematic).

Latch threshold pulled in by the strobe
---------------------------------------

The nominal thresholds sat 10 to 16 mV inside ±125 mV in the first cut. Once the shift plates are
released from their references they float, and the strobe's kickback through Csh moved them during the
decision. Each shift plate now carries a 200 fF MIM to vss. In a hand run of the threshold deck at
ss_cold (nominal devices, bias from bias_mirror) the thresholds are ±118.6 mV with the capacitors and
±105.7 mV without. The remaining 6.4 mV was not traced further.

The input-plate switches are 2.5 um / 2.5 um at L = 0.4 um (4.4 kOhm at vcm at ss_cold in the
latch_switch deck, hand-run). They open on the early phase p1e, ahead of the stage's own bottom plates,
and half-size dummies on each plate, closed by the late phase, take back their charge.

Threshold bench stopped on the latch bias node
----------------------------------------------

In the first 30-sample threshold run at ss_cold, samples 5 and 18 stopped with a timestep too small at the
latch bias node vbl, which the bench fed from 0.5 V through 10 kOhm with nothing else on it. In the
converter that node is vcmi, decoupled by the bias mirror's 2 pF MIM. The bench now carries the same
capacitor, and all 30 samples run (worst 34.7 mV against 60 mV).

Planted latch fault counted as a crash
--------------------------------------

The planted fault doubles Csh in the latch, which moved latch H to 200 to 220 mV in the 30-sample threshold
run at ss_cold, but one faulty sample stopped with a timestep too small at the latch bias node and counted
as a crash. The fault is now aimed at the own one-sample row threshold_nominal, and the threshold deck runs
at gmin 1e-11, where the nominal run and every sample converge. A 1 TOhm shunt on every node, tried first,
only moved the failure to other samples and to the nominal run, always on the ibias node just after phi1
rises. In a hand run of the faulty nominal deck at ss_cold the thresholds are ±243.9 mV (error 118.9 mV
against 60 mV), and 6.4 mV without the fault.

Timestep too small at reltol 1e-3
---------------------------------

Running the stage decks at reltol 1e-3 halved their CPU time, but decks stopped with a timestep too small
near phase edges: the settle step pairs with trapezoidal integration, the wake deck and a trim anchor at
ff_hot on the schematic, and the long settle twins on the extracted stage with a 20 ns step limit. A
whole-converter deck on the extracted stage at ss_cold stopped the same way with trapezoidal integration.
The stage and converter decks now use gear integration with no step limit and a 1 TOhm shunt on every
node, with which each of those decks ran. Raising itl4 or gmin did not help there. The startup deck's ramp
from zero charge did not converge at 1e-3 with either method, so it stays at 1e-4.

That was not enough on the extracted stage: in the CI run of commit 73ca4eb the short settle paths
stopped at tt (2.01 us, node rst_n) and ss_hot, and the code-16 trim deck at ss_cold at 16 ns, during the
first edges after the uic start. Hand reruns of those decks from that run: gmin 1e-11, itl4 100 and
maxord 2 stopped at the same instant; reltol 1e-4 finished, at 1.9 and 10 times the CPU; abstol 100 pA
(the default is 1 pA) finished at reltol 1e-3, with the stored residues within 16 uV of the 1e-4 run on the
settle paths and within 44 uV on the trim paths. The stage decks now run with abstol 100 pA. The startup
deck stopped at reltol 1e-3 with abstol 100 pA too, and ran at reltol 3e-4 with it (320 s of CPU at
ss_cold against 409 s at 1e-4, the figure 30 uV apart), until the hold and reset switches were widened:
then it stopped at 21.7 us at ss_cold (CI run of commit 102cb84), and it is back at the sign-off's 1e-4.

In the same CI run seven stage decks still stopped with a timestep too small, each about 10 to 30 ns
after a rise of phi1, where the latch resets open, the shift plates step and the hold switches close:
the short settle paths at tt, the trim anchors at ss_hot (in both trim and convert) and the code-16 check
at ss_cold. The command benches now rerun such a deck once at reltol 1e-4 with Sparse 1.3 and say so in
their log. Its twin decks stay at 1e-3, so a settle figure then mixes tolerances: 0.157 mV at tt in that
run against 0.041 mV in a hand run with every deck at 1e-3.

Hand reruns of the 32 stage decks of the CI run of commit f143349 (settle, trim and the convert bench's
anchors at four corners; the same netlists) show what the stop is. Each stop falls 12 or 24 ns after a rise
of phi1, where the phase generator's last delay inverter, fed by the slow ramp of its MIM-loaded stage,
turns g1 and with it p1e, the strobe and both latches' resets within a nanosecond. Stops at one deck
reproduce exactly; they move with the tolerances but not monotonically: one settle deck at ss_hot ran at
1e-3, stopped at 5e-4 and ran at 4e-4 and 3e-4. itl4 from 10 to 100, gmin 1e-10, vntol 100 uV, backward
Euler and a breakpoint forced 20 ns after each phi1 rise left the stops in place (the breakpoint let one
trim deck through and not a settle deck). At reltol 5e-4 one of the 32 decks stopped against seven at
1e-3, for 18 to 22 % more CPU a deck, and a settle set with every deck at 5e-4 gave 0.012 mV at tt where
the mixed run gave 0.157. The stage decks now run at 5e-4. A command bench whose decks make one figure
between them (settle, and the trim table in trim and convert) reruns all of them when one stops, at reltol
3e-4 and then at the sign-off's 1e-4, so a figure never mixes tolerances; decks that each give their own
codes rerun alone. The startup deck ran at 5e-4 at all four corners with its figures within 60 uV of 1e-4.

Loop bench operating point with the bias start-up leg
-----------------------------------------------------

With the start-up leg in bias_mirror the loop bench's operating point at tt and ss_cold failed gmin and
source stepping and fell back on a transient that ran for minutes. The start-up node has two solutions
there. A nodeset of su to ground in every copy gives the operating point by gmin stepping again.

Merged extraction carried a thousandth of the current
-----------------------------------------------------

The first merged netlist of the stage wrote each group of parallel units as one device with the summed
width and the default single finger. The kit's model takes the finger width as w/ng, and a 120 um finger of
the top PMOS sources carried 32 nA at ss_cold where twelve 10 um units carry 58 uA, so the wake bench saw
both outputs at ground. The merge now keeps the finger count, and the merged device carries the same
current as its units. Merging the MIM units into instances with m as well took the kit's 55 mOhm plate
resistor below a milliohm, and the loop bench's operating point no longer converged at tt, ss_hot and
ff_hot, so the MIM units stay as drawn.

Layout
------

With the series capacitor of the trim network far from its trim row, the series node carried 179 fF,
which would have shrunk the trim range to about ±0.5 %. The series capacitor now sits in the array row
next to its trim row and the node carries 28.1 fF, most of it to vss, with 4.1 fF to the units of bit 4.

A 1.14 um square trim unit is 1.2996 um2, under the 1.30 um2 minimum of MIM.f, so the unit is drawn
1.15 um long (0.9 % more capacitance, inside the 1 % that LVS allows). After the CMFB capacitors grew to
18.26 um and 9.13 um, the TM1 tab of their top plates came out 1.635 um wide, under TM1.a, because its
centre fell off the 5 nm grid and each edge snapped on its own. The script now snaps the centre first.

xp couples 22.3 fF to sb and 21.9 fF to out, which nearly balance. outn carries about 70 fF more wiring
capacitance than outp.

The loop bench's operating point with all its configurations in one circuit never converged on the
extracted stage. The latch gates float in phi1 and are now pinned to vcmi at DC by 1 GH inductors, the OTA
inputs follow the outputs in reset through an E source and 1 GH, and the bench runs one configuration at a
time.

Uneven trim steps on the drawn stage
------------------------------------

The trim table's network deck (AC, tt) on the extracted stage gave dG steps from 0.0386 % at the bit-4
step (code 15 to 16) to 0.0747 % at code 0 to 1, each bit at a level of its own, where the schematic
stage falls smoothly from 0.0679 % to 0.0628 %. Each bit's switched node coupled 0.59, 0.79, 1.22, 2.18
and 4.11 fF to the series node, which is about 0.24 fF a unit plus about 0.3 fF a bit. The part per bit
made the small bits heavy.

It came from the bit tracks, which ran in Metal4 1.77 to 4.97 um from the row centre beside the TopMetal1
strip of the top plates, each with fringe coupling to the strip along its whole length. In Magic
extractions with the tracks moved out, that part shrank with distance and was gone once the nearest track
lay beyond the extractor's 8 um fringe halo. The tracks now start 9.77 um out. Two small terms were left
and are fixed too. The series node's drop beside the centre unit added 0.03 fF to bit 0, so it now sits
between a bit-3 and a bit-4 unit, over the bit-4 plate only. The bit-4 units at the row ends saw less of
the strip, which now goes on 1 um past them.

The coupling is now 0.256, 0.507, 1.014, 2.050 and 4.059 fF, and the same deck gives steps from 0.0658 %
at code 0 down to 0.0609 %, falling with the code because dG goes with 1/Cf². The bit-4 step (0.0626 %)
lies about 1 % under its neighbours. The cell's size is unchanged, and the series node carries 28.1 fF
against 28.7 fF before.


Hold and reset margins short at the slow corner
-----------------------------------------------

The loop bench was rebuilt around the extracted stage with the converter's switches and both latches,
where the first cut drove the leaf cells with ideal connections. At ss_cold it gives 53.6 degrees in the
hold configuration and 50.1 degrees in reset, against 60 (hand run of the loop bench at ss_cold, extracted
stage), where the first cut's bench gave 66.5 and 63.3 on the schematic. The crossing of slow devices with
bcs capacitors gives 53.2 and 49.0 on the schematic with the new bench, so the drawing is not the cause.
The amplify margin at ss_cold is 96.1 degrees.

Cause: the loop gain of the hold configuration at ss_cold (hand run of the loop bench, extracted stage,
magnitude and phase from 100 kHz to 1 GHz) stays above the tt curve from 3 MHz on and crosses unity at
44.8 MHz against 27.0 MHz at tt, where its phase falls 75 degrees in the next octave against 40 at tt. A
pole near 70 MHz sits in the feedback path: Ch's bottom-plate switch (8 um) and its switch to the OTA
input (4 um) lie in series between the output and the input pair's gate capacitance, and at ss_cold
their resistance is highest. In reset the only switch in the loop is the 2.5 um reset switch, in unity
feedback. Three recorded attempts, hand runs of the loop bench's configuration alone at ss_cold on the
extracted stage:

1. The switch to the OTA input at 12 um: hold 63 degrees. At 16 um: 64.
2. That switch at 12 um and the bottom-plate switch at 16 um: hold 66.5 degrees.
3. The reset switch at 8, 12 and 16 um: reset 59.7, 61.7 and 62.3 degrees.

The CI run of commit c75f138 with the switch to the input at 12 um met both margins, but the converter's
end codes moved 3 LSB inwards at tt and ss_hot (33 and 985 against 30 and 988, convert and typ), 2 at
ff_hot, while ss_cold stayed at 1 LSB; the trim bench's best code at tt moved from 21 to 13. Hand runs of
one convert deck at tt (inputs -0.47 and -0.1285 V, code 16) with one switch at a time back at its old
width gave codes 33 and 381 with the reset switch at 2.5 um or the bottom-plate switch at 8 um, 30 and
380 with the switch to the input at 4 um, and 31 and 380 at 8 um. The width of that switch changes the
stage's gain by about 0.5 %, for a cause not traced yet.

Fix: the switches are now 8 um (to the input), 16 um (bottom plate) and 12 um (reset). The loop bench
at the four corners (signoff sim, extracted stage, with the bias nodesets below) gives hold 81.0, 63.3,
86.5 and 76.8 degrees and reset 80.7, 61.8, 83.7 and 75.4 at tt, ss_cold, ss_hot and ff_hot; the amplify
margins stay at 81 to 93.

With the switch to the input at 8 um the loop bench's operating point at ss_cold ran to NaN on the bias
mirror's input node and failed every stepping method and the transient fallback. Nodesets on the six
bias nodes, near their levels at every corner, let all four corners converge with no fallback.

The operating points of the hold configuration at ss_cold failed every stepping method even with 1000
Newton iterations, and in CI also the transient fallback, which voided every figure of the run. The
bench held two more copies of the stage for the open-loop gain at four output levels. Without them the
two loop copies converge at every corner with no fallback, in about 30 s of CPU instead of 876 s of wall
time at ss_cold. The gain against output level is left to the model bench, which needs it.

Figures read through ngspice's notes
------------------------------------

The first network run under signoff stopped with "no capacitance for code 13". ngspice had written
"Note: Starting dynamic gmin stepping" to stderr in the middle of the printed line
"cs_13 = 1.0207...", because both streams went to one file and stdout is buffered. Command benches now
keep the two streams in separate files and append stderr after stdout.

CPU of the dG tables with a model bench
---------------------------------------

With the model bench, trim, convert and model each build a dG table at every corner. From the anchors
at codes 0 and 31 that is six stage transients a corner, and an estimate from the CI run of d879939 put
the whole run near 230 CPU-minutes. The stage's loss moved by only 0.01 to 0.03 % between codes 0 and 31
in that run (tt 0.063 to 0.087 %, ss_cold 0.192 to 0.203 %), so the table now takes one anchor transient
at code 16 and holds its loss for every code. At tt (signoff sim of the four benches on commit 9f6edbb)
the table was 0.0007 % from the stage's own transient at the chosen code 17.

Whole-converter decks moved from reltol 1e-3 to 2e-3. On a deck of two conversions (inputs -0.037 and
0.0615 V, code 16) the Newton iterations fell by 18 % at tt and 14 % at ss_cold, with every bit the same
and the supply current within 10 nA. A deck that stops with a timestep too small still reruns at 3e-4 and
then 1e-4.

Code jump at a first-cycle break
--------------------------------

The trim procedure's calibration against the model (make trim-calibration) reads a code jump of
-2.29 LSB for 1 % of dG, between -2.06 and -2.59 with the thresholds moved by up to 60 mV. The two-cycle
step of 2 Vref dG, referred to the input through two cycles of gain 2, is Vref dG/2, which is 256 dG
codes. The figure of about 512 dG LSB refers the same step through one cycle only. An estimate known to
0.02 LSB therefore holds dG to about 0.0087 %, and the gain budget keeps its margin because the largest
step is 0.066 % and the table's error is a thousandth of a percent.

The model's noise and settling
------------------------------

ngspice's devices are silent in a transient, so the model bench estimates the noise. .noise of the
stage with its loop closed (the loop bench's stage configuration) gives 145 uV rms differential at the
output in amplify and 107 uV in hold at tt (a hand run of the model bench's noise deck). kT/C of Ch, and of Cs and Cf referred to the output, are
added in power. The latch noise is the kT/C that its reset leaves on the gates, because .noise has no
meaning at a regenerating latch. The model's settling term stays at zero on the drawn stage: the anchor's
dG comes from whole transients, so the part of a step left at the end of the amplify phase is already in
the table.

A loop-gain crossover for a settling estimate was tried with a single series voltage at the OTA output
(Middlebrook's injection). The ratio across the source was still 13 at 100 MHz, because the OTA's output
impedance is not small against the network's, so it was dropped.

The second planted circuit fault
--------------------------------

The fault sizes the trim unit 1.41 um wide instead of 1.14 um in the schematic and in the layout alike,
so LVS matches. The network bench's largest step rises from 0.0657 % to 0.0735 % at tt, over the 0.07 %
row. The same patch moves the model: at tt (signoff sim of the model bench on a patched copy of commit
9f6edbb) the procedure chose code 15 instead of 17, and the model's DNL after trim rose from 0.125 to
0.133 LSB and its INL from 0.105 to 0.123 LSB. The fault is aimed at the network bench, an AC run of a few
seconds at each corner, rather than at the trim or model benches.

Trim procedure at the edges of its range
----------------------------------------

The break search takes the place where the code jump differs most between codes 0 and 31, and fails when
that difference is under 80 % of the expected -4.61 LSB. Runs of the procedure on the model outside CI
found each first-cycle break with both thresholds moved by up to 65 mV, and failed as intended with both
moved by 70 to 100 mV. With latch H alone moved by 80 mV it failed or passed depending on the seed
(-3.57 to -3.99 LSB), and with H alone moved by 100 mV it took a second-cycle break, whose jump also
follows dG, and still chose the right code. The threshold row keeps the latches within 60 mV.

A copy of the procedure without the neighbour comparison left 0.90 steps in the crossing cases and
still passed trim_recovery, and a copy that accepted a stalled stream gave truncated_rejected = 0. Both
copies lived in a run folder outside the project and were never committed.

With noise the model bench's procedure can take the other neighbour when the two residuals lie close.
At ff_hot (CI run of commit 31703b9) the noiseless procedure of the trim bench chose code 18, with
+0.027 % on the stage, and the model bench's procedure with the estimated noise chose 19, whose table
value is -0.038 %. The jump estimate is known to about 0.009 % of dG, and both codes meet the 0.06 % row.

Model tables at the two break points
------------------------------------

The model takes the cycle gain from dg_upper when the held value is positive and from dg_lower when it is
negative, and the reference gain from ref_upper for d = +1 and ref_lower for d = -1. A residue crosses
zero from cycle to cycle, so a break's code jump follows the mean of both tables: 0.5 % put into one table
alone reads as 0.22 to 0.25 % at both breaks. The stage's two break points differ by at most 0.002 %, so
this does not move a figure here, but a stage with a real difference between its breaks would need the
model to track which break a conversion is near.

Flow's tightest setup path
--------------------------

The worst setup path of the routed logic runs from the release flip-flop (phi2 falling) to the period
counter (phi1 rising), so it has only the 5 ns gap between the phases. It met with 1.26 ns to spare at
the slow corner with the 5 % derate (flow bench). The enables of R11 have about 300 ns each; this path is
the counter's own and was left as it is.

dG table under mismatch
-----------------------

The first `make mismatch` run trimmed each sample with the convert bench's procedure and chose codes 24,
31, 31 and 31 at tt, where the nominal stage takes 17. The dG table's break-point paths (ua, ub and their
mirrors) are separate stage instances in one deck. With mismatch each instance has its own offset, and
the difference of two instances' residues, which is 2 Vref dG on a nominal stage, then carries the
difference of their offsets. A tester trims one stage, so this is a fault of the bench and not of the
procedure. The mismatch run then converted at the nominal code 17 and said so. A table that holds under
mismatch runs the four paths one after another on one instance, for about the same CPU time; the dies
bench and ``make dies`` now do that (section "Break-point paths in sequence and the common mode after
release"), and ``make mismatch``, whose dies were not the dies of their tables, was removed.

make typ printed nothing
------------------------

`make typ`, and the first `make trim` and `make model`, piped `signoff sim` into a grep for lines such as
`code1 = 31`. signoff sim prints a bench's figures on one shortened line ("typ tt: trim_code=16, ... and
4 more"), so the grep found nothing and the target failed. The targets now print signoff's row lines and
read the figures from the bench's own log under `--out`; they were run on a fresh clone of commit
5c399f0 (make typ, make trim CORNER=ss_cold, make model CORNER=tt).

The first whole run over the budget
-----------------------------------

With the single anchor, the CI run of commit 31703b9 ended in SIGNOFF PASS but took 202 CPU-minutes
(12034 user and 85 system seconds). The convert and model benches now run the upper break's
pair alone for their tables and take the lower break as its mirror, because the trim bench's two pairs
stayed within 0.002 % of each other at every corner in that run; the trim bench still runs both. The CI
run of commit 5c399f0 took 190 CPU-minutes.

Offset of a die traced block by block
-------------------------------------

Four dies read -10, -11, +20 and -22 LSB at 0 V, about four times what the OTA's input pair alone
explains. ``make offset-blocks`` (margins/offset.toml, commit 2683e84, extracted stage at tt) takes two
fixed-seed dies and, for each block, runs a deck in which only that block keeps its own draws. Each deck
tracks 0 V and runs one cycle with decision 0, so the residue stored after it is the converter's
input-referred offset to first order (every later cycle doubles the input and the offset together). The
deck also prints the OTA's offset in its closed-loop reset after the release, which is the die's
signature. Figures are less the nominal devices' own residue (-0.295 mV).

The kit's ``mm_ok=0`` could not be used for this. A device with mm_ok=0 draws no number at all, so every
device after it in the netlist takes another device's draws, and the block under test gets the first
draws of the sequence instead of its own. With mm_ok=0 on every device outside the input pair, the pair
alone gave -3.51 and -0.90 mV where its own draws give -5.29 and -1.17 mV. We quiet a block instead: a
MOS keeps its draws with the kit's mismatch sigmas scoped down to 1e-30 around it, and a MIM capacitor is
the kit's cap_cmim with mm_ok=0 beside two 1 POhm resistors that take its two draws (the kit's cap_cmim
draws twice, which a deck of three devices in a row showed). The parts then add up to the whole die.

.. list-table:: Input-referred offset by block (mV)
   :header-rows: 1

   * - block
     - devices
     - die 1
     - die 2
   * - OTA input pair (80 um / 0.5 um)
     - 2
     - -5.29
     - -1.17
   * - OTA tail, top sources, cascodes and sinks
     - 9
     - -1.52
     - +2.43
   * - input devices of the PMOS cascodes' boosters (0.3 um / 0.13 um)
     - 4
     - -2.99
     - -11.56
   * - tails and loads of the same boosters
     - 6
     - +0.10
     - +0.01
   * - boosters of the NMOS cascodes
     - 10
     - -0.16
     - -0.20
   * - booster references
     - 5
     - 0.00
     - 0.00
   * - CMFB, capacitors, bias mirror, latches, kit cells
     - 592 and the kit cells
     - -0.03
     - +0.01
   * - switches (transmission gates, trim switches)
     - 44
     - +0.20
     - +0.50
   * - sum of the parts
     -
     - -9.69
     - -9.98
   * - whole die
     -
     - -9.67
     - -10.43
   * - OTA offset in reset (signature), whole die
     -
     - -2.29
     - -2.59

The parts come within 0.02 mV of the whole on die 1 and miss by 0.45 mV on die 2, whose booster inputs
move the folding nodes far enough for the blocks' shares to interact. The residue is 4.2 to 4.3 times the reset offset in
every row, as the four offsets that a cycle adds predict, so the OTA's own offset is the whole story, and
it is 2.3 to 2.6 mV on these dies, not the pair's 0.9 mV.

Most of it comes from the four booster inputs. At 0.3 um / 0.13 um the kit's 3.9 mV um gives each one
20 mV of threshold spread, so each booster holds its folding node about 28 mV (one sigma) away from its
twin, and the folding nodes are the drains of the input pair and of the top sources. The inputs are short
and narrow on purpose: their Vgs must exceed the PMOS cascode's Vsg by about 0.1 V to keep them saturated
(see "Plain folded cascode short of gain"), and a longer or wider device at the same current has a
smaller Vgs. Scaling each of these boosters four times in current and width at the same density keeps
the headroom and halves their part. We leave that for the booster change that the 250 kS/s range makes
anyway, so the offset stays as measured here and the datasheet states it with its spread.

CPU of the network deck
-----------------------

The trim network's AC deck, which the network, trim, model and convert benches all run, took 84 s of
wall time at ss_cold and 15 s at tt inside the trim bench (signoff sim on commit 1a887c0). Each of its 65
operating points (two for every code and one for Ch) failed the direct Newton after its itl1 iterations and
went on to gmin stepping, which made 19500 iterations at tt and about 1800 an operating point at ss_cold,
while the AC solutions themselves took under a second. Two changes took most of that away.

The deck now drives x with the AC voltage and reads the currents that it drives into the output and into
sb, so one AC run serves both plates of a code. In hand runs at tt every code's gain 1 + Cs/Cf stayed
within 5e-7 of the old deck, which is 0.00005 % of dG. Driving the output and sb together, at 0 and 90
degrees, and reading both plates from the current in x was tried first: the real part of the admittance
through the trim switches reached 1.7e-4 of its imaginary part at code 31 and moved the gain by up to
8.7e-5, about 0.009 % of dG, so it was not kept.

The dG table then runs the same circuit once for its operating point at code 0 and passes every node
voltage to the network deck as a nodeset, and each code's operating point converges in about 13 Newton
iterations. The nodesets only guide the Newton iteration. In a hand run at ss_cold every capacitance came
out the same to the printed seven digits, in 2.0 s of CPU against 37.5 s with noopiter alone, and the
operating point's own deck takes about 1.5 s more. The circuit lines of both decks are the same, so a
mismatch sample draws the same devices in both. The network bench still runs the deck alone, with
noopiter, which sends each operating point straight to gmin stepping.

The table compares signoff sim runs of the trim and model benches on commits 1a887c0 (before) and
b81abfb (after), and of the network bench on commits 1a887c0 and f0d2c91. The network deck's time is
read from the times of its files, and the bench's CPU is the user and system time of the whole run.

=========================  ============  ============  ============  ============
before / after             tt            ss_cold       ss_hot        ff_hot
=========================  ============  ============  ============  ============
trim, network deck (s)     15 / 3        84 / 4        16 / 4        14 / 3
trim, bench CPU (s)        356 / 339     462 / 372     389 / 416     328 / 343
model, network deck (s)    15 / 4        81 / 4        15 / 4        14 / 4
model, bench CPU (s)       360 / 319     417 / 338     339 / 365     293 / 331
network bench CPU (s)      16.9 / 8.3    80.3 / 45.4   18.3 / 8.9    16.6 / 8.2
=========================  ============  ============  ============  ============

The stage decks of both benches are unchanged, and the same decks took up to 14 % more or less time from
one run to the other, because other simulations shared the machine. Every figure of the trim bench came out
the same to its printed digits except ref_gain_error_pct at ff_hot (-0.06719 % against -0.06716 %), and the
dG tables of the model bench moved by at most 1.2e-6 %. The model bench's procedure at ff_hot then took
25621 conversions against 25109, and its sine figures moved by up to 0.025 dB (sfdr_untrimmed_db); its
DNL, INL, missing codes and trim code stayed the same at every corner.

Where the startup deck spends its CPU
-------------------------------------

A profile of the startup deck at tt (hand run of commit 1a887c0 with rusage) took 302 s of CPU for 20585
accepted and 6652 rejected time points and 111294 Newton iterations, 85 % of it in the matrix load. The
10 us ramp and the 20 us after it are 45 clock periods, and after the ramp each period costs about 520
time points. 64 % of all points lie within 40 ns after a rise of phi1 or phi2, where the phase generator,
the switch drivers and the latches switch one after the other, and 25 % were the 5 ns steps that tran's
5 ns step set as the step limit in the quiet rest of each phase. The reset periods just after the ramp
cost as much as the periods that convert (about 505 against 520 points), so the conversions in the window
are not where the time goes, and the ramp's first five periods cost 170 points each, almost all of them
5 ns steps.
The deck saves eight vectors, and the run took 301.6 s in all against 299.8 s of analysis, so what it
saves costs nothing worth changing.

The deck now runs with KLU and a 20 ns step limit, and keeps its ramp, its release at 11 us and its
reading 20 us after the ramp. signoff sim of the startup bench, CPU of the whole run (user and system),
on commits 1a887c0 (before) and c920684 (after):

========  ==============  =============  ===================  ===================
corner    CPU before (s)  CPU after (s)  cm_error_mv before   cm_error_mv after
========  ==============  =============  ===================  ===================
tt        296.7           245.9          4.3290               4.3483
ss_cold   313.7           250.1          9.1591               9.1873
ss_hot    311.6           251.7          4.7787               4.7893
ff_hot    307.4           229.1          0.9979               0.9922
========  ==============  =============  ===================  ===================

That is 16.3 CPU-minutes for four corners against 20.5, and the wake-up times stay 0 us at every corner.
Of the 41 s saved at tt (hand runs with rusage), KLU took 17 s off the factor and solve times and the
step limit 24 s off the load, with 3605 fewer accepted points.

Neither the step limit nor the solver reaches the plan's 9 CPU-minutes for four corners. The 45 periods are
fixed by the row's definition, and the phase edges alone make about two thirds of the time points, so even
a deck with no quiet points left would take about 13 CPU-minutes at today's tolerances.

Step control tried on the startup and stage decks
-------------------------------------------------

These were tried and not kept (hand runs of the decks that signoff sim wrote for commit 1a887c0):

- Startup deck, trtol 20 with KLU and the 20 ns limit: 10110 accepted points against 16980, but it stopped
  with a timestep too small at 29.35 us at tt, 12 ns after a rise of phi1. With a source that puts
  breakpoints 10 and 21 ns after every rise of phi1 it ran at tt in 203 s with 4.366 mV, and then stopped at
  ss_cold at 26.03 us, 25 ns after a rise of phi1.
- Startup deck, itl4 30: the same 104661 iterations and the same figure as at itl4 10, so every time point
  converged within ten iterations and the 28 % of rejected points are rejected by the truncation error.
- Settle decks with a 20 ns step limit at tt. The short deck stopped at 0.678 us, 11.6 ns after a rise of
  phi1. With the breakpoint source above it ran, but in 244 s against 238 s, and r_sh moved by 30 uV
  (0.4397163 V against 0.4397462 V), which would have taken error_h from 0.0096 mV to about 0.041 mV. The
  long twins took 13 % less CPU with their residues within 2 uV, and the hold twin 12 % more. The stored
  residue of the hold pair's short twin follows the step sequence by tens of microvolts, so the stage decks
  keep their 5 ns limit.

Where the settle and model benches spend their CPU
--------------------------------------------------

The settle bench at tt (signoff sim on commit 1a887c0) took 370 s: about 263 s in the short deck, 73 s in
the long twins and 30 s in the hold twin. The short deck holds seven stage instances (the three short
twins and both kickback pairs) for 2.27 us, and four of them are the kickback pairs, so those pairs cost
about 40 % of the bench. Each instance carries its own phase generator and switch drivers, and the time
points follow their edges, about 565 a period in a hand run of the short deck with rusage (1926 accepted and
641 rejected points, 10660 iterations at 21.5 ms each). The reset that every bench holds and the two periods
of tracking fill 1.33 us of the 2.27 us. No deck of the settle bench was changed, because every change of
the step sequence that we tried moved the hold pair's short twin by tens of microvolts (above).

In hand runs at tt the model bench's threshold deck took 31 s of CPU (seven bisection transients, of
which the operating point is under a tenth) and its noise deck 6 s, and one Icarus run of the model with the
project's nominal parameter file took 27.5 s, most of it in the code-density ramp of 133693 conversions.
The bench makes two such runs at every corner. The untrimmed run's ramp gives only
the printed untrimmed DNL, INL and missing codes, which no row and no document uses, while its sine gives the
datasheet's SNDR without trim. It was left as it is.

Startup deck after the die order
--------------------------------

When the stage decks came to place the macro's instances ahead of the bench's kit cells, the startup deck
(reltol 5e-4, KLU, 20 ns step limit) stopped at ss_cold with a timestep too small at 6.8 us, on rst_n
(signoff sim on commit e367722). Hand runs of the same deck at the other settings stopped elsewhere:
reltol 4e-4 at tt at 12.7 us on phi1, reltol 5e-4 without the step limit at tt at 27.7 us, reltol 5e-4
with 50 fF on the pin nodes at tt at 17.3 us, and 10 aF on every node at ss_cold at 14.0 us on phi1. Each
stop sits at a clock edge and moves with any change of the step sequence, as the stage decks' did. reltol
3e-4 with KLU and the 20 ns step limit ran at all four corners, with the common mode 4.35, 9.18, 4.78 and
0.97 mV at tt, ss_cold, ss_hot and ff_hot (within 0.03 mV of the runs before the new order), so the deck
runs there. It costs about as much CPU as the deck before the KLU and step-limit change did, so the
startup line stays near 20 CPU-minutes against the plan's 9.

Break-point paths in sequence and the common mode after release
----------------------------------------------------------------

The dies bench runs the four break-point paths (ua, ub, la, lb) one after another on one macro
instance, five periods each, so that the instance's offset enters both sides of every step. The first
such deck, with a single reset at the start, gave dG at code 16 of 0.0561 % (upper) and 0.0689 %
(lower) on nominal devices at tt, against 0.0666 % and 0.0676 % from the trim bench's four separate
instances. The output common mode in the reset periods was -12.1 mV at 1.3 us, -7.0 mV at 4.6 us and
-5.8 mV at 11.3 us: the SC CMFB leaves its precharge state slowly, and ua alone ran at the early common
mode, which moved its stored residue about 90 uV against the later paths. Every path now starts with its
own 1 us reset, so each sees the history of the first, and the sequence gave 0.0659 % and 0.0637 %. At
the sign-off's reltol of 1e-4 with the Sparse solver the sequence gave 0.0555 % and 0.0537 % and the
four instances 0.0544 % and 0.0547 %, within 0.0011 % of each other. (Hand runs of the check deck of
tools/die_deck.py and of the trim bench's stage16 deck, extracted stage, nominal tt, commit 4e0b8ec.)

The same pair of runs shows that the stage decks' tolerances move dG itself: the four instances read
0.0666 % and 0.0676 % at reltol 5e-4 with KLU and 0.0544 % and 0.0547 % at 1e-4 with Sparse, about
0.012 % apart. The table and its check share the tolerances, so trim_table_error does not see it.

The macro's operating point for the network's AC runs
-----------------------------------------------------

The dies bench measures the die's own trim network by AC in the session of its anchor transient, with
the network bench's nodes forced through resistors that are 1 TOhm in the transient and 1 mOhm in the
AC runs. Four faults came on the way, on nominal devices and on die 1 at tt (hand runs of the die deck,
commit f6de000 with the working changes that became 4e0b8ec):

- With both phases low every switch on the top plates is open, but the latch gates float as well, and
  the operating point failed with every stepping method. The pin phi2 is now forced high for the AC
  runs, so the latch gates are reset.
- In phi2 the top plates' switch to vcmi is closed, and vcmi, driven by the bias mirror, carried part of
  Cf's current: Cf read 0.9006 pF against 1.0200 pF from the network bench. vcmi is now forced too, and
  Cf reads 1.02002 pF, 7 ppm from the network bench; over all 32 codes the die deck's network dG is
  0.0003 % from the network bench's.
- On die 1 the operating point still failed, while on the nominal stage it took 1800 iterations (4 s).
  With the shunt on every node at 1 GOhm for the AC runs it converged in about 300 iterations (0.7 s),
  and the nominal Cf moved by 1 ppm, since the shunt leaks about a thousandth of the floating series
  node's susceptance at 1 MHz and the imaginary current is read.
- The transient's save list also held for the AC runs, so i(vfxp) was missing. The network part now
  deletes it and saves the current alone.

The network's AC then costs about 20 s a die for 33 operating points. A first version measured only the
single-bit codes and added them; code 31 matched the sum to 1e-8 %, but with the faster operating point
every code is now measured, as in the network bench.

The die's threshold deck stopped at the release
-----------------------------------------------

The die's threshold deck places the macro first and both latches after it, on held bench inputs fed by
the macro's phases and vcmi. At the stage decks' reltol of 5e-4 its first halving on die 1 stopped with
a timestep too small at the release of rst_n (1.0015 us), and the bisection counted two undecided
decisions. The macro's outputs carry no latch in this deck. At reltol 3e-4 both the nominal stage and
die 1 ran, and the nominal thresholds are ±128.52 mV, as in the threshold bench at tt (hand runs,
commit 4e0b8ec). In the CI run of the dies bench one die deck of three (sample 2) stopped the same way at
5.68 us and was rerun at reltol 3e-4 by the bench's fallback.

Whole-converter deck stopped at fast phase edges
------------------------------------------------

The design review's unseen inputs stopped the convert bench's deck at ss_cold and ss_hot with a timestep
too small, and the bench fell back to reltol 3e-4. The dense input set (``make dense``) reproduced it. At
ss_hot and code 17 its deck stopped at 24.0256 us, in the third conversion, 24.4 ns after a rise of phi1,
with "cause unrecorded", and two reruns stopped at the same time point (303 s of CPU each). At the last
accepted point the phase generator's d12 was falling through 0.62 V on its MIM-loaded ramp and g1 had just
left ground (13 mV), which is the place of the earlier stage-deck stops (timestep too small at reltol
1e-3, above). The same inputs at ss_cold ran all 24 conversions.

The stop is a Newton failure that never recovers. A ``show`` of the phase generator's devices after such
a stop (input set B at ss_hot, which stopped after 0.69 us) gave NaN for every current and voltage,
including those of the idle input inverter. A Newton iterate at the fast edge left NaN in the solution,
and the kit's OSDI devices evaluate each shorter retry at the last iterate rather than at the last
accepted point, so every retry failed and the step fell by eights to delmin. itl4 40 stopped at the same time point with the same time points
before it. Sparse 1.3 stopped at 7.36 us, also 24.4 ns after phi1. Switching off XSPICE's limiting of
the bridge inputs (convabsstep 10) took that deck past 24.0 us, but input set B then stopped at 4.02 us.
A bench of the phase generator, both latches and the switch drivers at ss_hot, with no stage and no
logic, stopped after 98 and 324 periods (the node named was phi1b, then strobe, 25 ns after phi1), while
the phase generator alone with 150 fF loads ran 600 periods.

Fix: the converter deck puts 100 aF on every node (``cshunt``), far below any node's own capacitance, so
that nodes with none of their own keep a term in the matrix of every retry. With 10 aF the bench of the
phase generator ran 600 periods, the dense set at ss_hot ran its 24 conversions, and the dense set at
ss_cold still stopped once, at 81.01 us, at the strobe edge of the tenth decision of its tenth conversion.
With 100 aF the same ss_cold deck ran all 24 conversions. A tighter charge tolerance also let the decks
through (chgtol 1e-15 and 1e-16), at 1.9 and 2.7 times the CPU per simulated microsecond at ss_hot.
These runs were hand runs of the dense bench's deck (commit ca244f2) on the extracted stage.

The output at a decision was first read at the fall of p1e. The top plates of Cs and Cf open on the same
edge and kick the output by about 4 mV within it (-0.4998 V before, -0.5042 V at the crossing, ss_hot),
so the dense bench reads the level 1 ns before the fall.

The model's full-scale term
---------------------------

model_agreement sat at its limit, 1 LSB at every corner, and on the review's unseen inputs the model read
4 where the transistors read 5 at the negative end. The model held the input exactly, took its
reference gain from the network's Cs/Cf with the anchor's loss, and had no offset. A hand-run stage deck
at ss_hot and code 17 (the anchor's paths and three more, each stored residue read in every hold phase,
extracted stage, reltol 5e-4) gave the terms directly:

==============================================  ============  ==========================
term                                            measured      the model before
==============================================  ============  ==========================
held input against the input (gain error)       +0.160 %      0
held input at 0 V (offset)                      -0.117 mV     0
residue added in each amplify phase (offset)    +0.063 mV     0
reference step against Vref (gain error)        +0.379 %      +0.002 % (Cs/Cf and loss)
==============================================  ============  ==========================

The gain error of the held input was the same at ±0.125 V and ±0.4 V (0.160 and 0.157 %). The reference
step is the difference of the first residues of two paths from the same held input with decisions 0 and
+1, in which the offsets and the cycle gain cancel. The converter's full scale follows the ratio of the
two gains, -0.22 % here, which moves the codes near ±0.47 V by about one LSB. That is the known miss at
the ends of the range, and the mismatch runs' span one code short.

The model now holds vin (1 + sample_gain) + sample_offset, adds cycle_offset in every amplify phase, and
takes its reference tables from the anchor's measured step, scaled to the other codes by the network's
Cs/Cf. The anchor deck reads every path's first hold and first residue, which costs no new transient,
and the convert bench's anchor runs path la beside ua and ub for the offset. Against the dense set's
transistor codes, the model before the change differed by 1 LSB on 15 of 24 inputs at ss_hot and 5 of 24
at ss_cold, and the new model on one input at each corner, an input within 0.1 LSB of a code edge (hand
comparison of the dense runs' tables and codes at commit 9607130's parameters).

The deck's tolerance is not the cause of the remaining differences. Eight of the dense inputs at tt (both
ends, beside the first-cycle thresholds and one second-cycle threshold) gave the same code at the deck's
reltol 2e-3 and at the sign-off's 1e-4, and the output before each decision moved by at most 102 uV
referred to the input, about 0.1 LSB, largest at the ends of the range (``make dense``'s tolerance bench
on commit 8fe2f97, recorded in "Dense input set"). In the same run's slow-corner sets, on the final
model, the model's code differed by 1 LSB on 3 of 24 inputs at ss_cold and on 1 at ss_hot.

The threshold and capmatch benches stay samples of their blocks
---------------------------------------------------------------

A die's decks place the macro's blocks first in one order so that one mismatch sample is one die. The
threshold bench (30 samples of both latches with the phase generator and bias_mirror) and the capmatch
bench (30 samples of capnet alone) were tried the same way, with a static adc_analog placed ahead of
their own cells so that their draws would come from the same die. A hand run of the threshold deck at
ss_cold took 231 s of CPU against 33 s, and its operating points converged only by the transient
fallback, because the stage's floating plates and its held CMFB have no DC path with the clocks
stopped. Their rows judge one block's spread over many samples, for which a sample of the block is the
right draw, and the die's own thresholds come from the dies bench's threshold deck. Both benches stay
samples of their blocks; the 30-sample figures are not figures of the dies of ``make dies``.

What the converter deck's 100 aF costs
--------------------------------------

The 100 aF on every node of the converter deck is not free. The check deck of the dies bench (die 2 at
tt, code 17, reltol 5e-4, the stage running ua, ub, la and lb in sequence) read dG of -0.0268 % and
-0.0272 % (upper and lower break) without it and -0.0059 % and -0.0077 % with ``cshunt=1e-16`` added,
a shift of about +0.020 % on both breaks; the signature moved by 0.01 uV (hand runs of the decks that
signoff sim wrote for commit 15661e2). A shift of +0.020 % in dG moves a code at a first-cycle break by
about 0.05 LSB, so the converter deck's codes carry that much beside its tolerance. It was not traced to
one node; the stage decks, from which the trim code and every gain row come, have no such shunt. The
same added shunt let die 2's anchor deck, which stops with a timestep too small at 5.68 us at reltol
5e-4, run to its end, but it is not used on the stage decks for the shift above.

The CI inputs stopped the converter deck at ss_cold with 100 aF
---------------------------------------------------------------

With 100 aF on every node, the dense set ran at both slow corners, but the convert bench's own eight
inputs then stopped at ss_cold at 48.03 us, in the sixth conversion ("cause unrecorded"), at the same
time point in a hand run and in the CI run of commit 8fe2f97. They had run without the shunt. The
shunt moves the stops; it does not remove them. The bench then reran the whole deck at reltol 3e-4: in
that CI run, with the machine loaded past its eight cores, the stopped deck took 13.8 minutes of wall
time and the rerun 25.4, and the whole run took 263 CPU-minutes against the plan's 200.

The convert bench now keeps the codes that a stopped deck finished and converts the other inputs in a
new deck from reset, at the same options; only a deck that finishes no conversion goes to the tighter
tolerances. A conversion is finished when its drdy came and its bits were read before the stop. The
check of that exposed a fault of the reading: after the stop ngspice still printed bits for the sixth to
eighth conversions, read at the fifth's time, because their drdy times were missing and the read time
kept its last value. Codes are now read only where the conversion's own drdy time is in the log. The
bench prints how many decks it restarted (deck_restarts) and over how many conversions its supply
current is averaged, because a stopped deck's current is not used. At ss_cold the first deck stopped
after five conversions and the second converted the other three; the eight codes are those of the
rerun at 3e-4 (30, 380, 387, 474, 574, 636, 643, 988), the supply current over the second deck's two
conversions is 157.72 uA as before, and the bench took 1229 s of CPU (signoff sim of the convert bench
at ss_cold, with the change, on the machine shared with other runs).

CPU of the whole run after the die order
----------------------------------------

The CI run of commit 8fe2f97 (SIGNOFF PASS in both configurations) took 263 CPU-minutes, with the
machine loaded past its eight cores by the dense and dies runs beside it. Three of its decks stopped
with a timestep too small and were rerun at reltol 3e-4: the converter deck at ss_cold (above), the
settle bench's short deck at tt at 1.675 us on phi1, which sent all three settle decks to a rerun of
9.2 minutes of wall time, and the dies bench's anchor deck of die 2 at 5.68 us. The settle decks now run
at reltol 3e-4 from the start (SETTLE_OPTIONS): at ss_cold the bench took 441 s of CPU with no rerun and
read 0.0276 mV against 0.0282 mV at 5e-4 (signoff sim of the settle bench on commit de9a8ab's parent with
the change, on the shared machine). The model bench no longer runs the code-density ramp without trim,
which was 95 % of that Icarus run's time and gave only the untrimmed DNL, which no row or document uses;
the untrimmed sine stays for the datasheet's SNDR without trim.

Tried on the converter deck and not kept, each on the typ bench's deck at tt cut to two conversions
(hand runs on the shared machine, the same bits in every run): the 100 aF on every node costs 6 % of its
CPU (234 s against 221 s), and a 20 ns step limit saved 5 % (223 s against 234 s), because the time
points follow the phase edges.

The CI run of commit 22f52e1 on a clean clone, with nothing else running, ended in SIGNOFF PASS in both
configurations and took 246 CPU-minutes (14662 user and 80 system seconds) and 34 minutes on 8 cores.
No stage deck stopped except die 2's anchor, and the converter deck at ss_cold was restarted once.
The budget of 200 is not met. The threshold bench, whose decks are those of the run of commit 5c399f0,
took 20.8 CPU-minutes against 15.1 there, so the same decks ran about a third slower on this machine
than on that run's; the README gives every bench against its line. No further saving was found that
leaves every row's deck and tolerance as it is.

The dies' DNL needed a wider ramp
---------------------------------

The first ``make dies`` run (commit 8fe2f97) stopped on most dies at the model's DNL with "the ramp does
not reach both end codes". The code-density ramp ran to 1.02 times full scale, about 10 LSB past each end,
and a die's model, which carries the die's offset, moved the range by up to 22 LSB, so code 0 or 1023 got
no hits. The ramp now runs to 1.10 times full scale (51 LSB past each end) at the same hits per code. On
the first five dies of that run the widened ramp gave DNL of 0.026 to 0.083 LSB with no missing code
(hand runs of the model image with those dies' parameter files), and the later run of commit 106221f
reached both end codes on all 30 dies.
