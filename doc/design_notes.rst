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

Latch input-plate switches inject into the gates
------------------------------------------------

At a size meeting 5 kOhm, the switches that move Cin's input plate open onto a floating plate just before
the strobe and inject about 2 fC, which stepped the gate difference by 54 mV. They are 0.3 um / 0.3 um at
L = 0.13 um, which leaves 1.7 mV at the gates and still settles the 80 fF plate within phi1, but breaks the
5 kOhm rule for signal switches. The case is on the pending list. The clean fixes are dummy switches or
opening Cin before the stage's own bottom plates.

Latch operating point with all phases low
-----------------------------------------

With every phase low the latch gates float, and the threshold bench died with a timestep too small on the
gate reset node. The bench clock now starts in phi2, where the gates are reset.

Unexplained threshold pull of 10 to 16 mV
-----------------------------------------

The nominal thresholds sit 10 to 16 mV inside ±125 mV at every corner (109 mV at tt in the threshold
bench), although the gates are at the ideal balance until phi1 falls. The error enters at the plate opening
and the strobe and is well inside the 60 mV allowance, but its mechanism has not been found.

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
transistor switches, and anchors the stage's own loss with whole transients at codes 0, 16 and 31. The
anchor at code 16 is printed against the fit (anchor_fit_error_pct).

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

Codes compressed at the slow corners after trim
-----------------------------------------------

The convert bench misses at ss_cold and ss_hot with 5 LSB (code 35 for an ideal 30 at -0.47 V, and 382 and
389 for 380 and 387 near -125 mV), while tt and ff_hot meet ±2 LSB. At code 16 the stage's cycle gain is
2.00 at tt but 0.68 % (ss_cold) and 0.75 % (ss_hot) low, although the trim network's Cs/Cf is 1.000 at
every corner in the AC run. The trim then moves to codes 5 and 4, which restores the cycle gain to within
0.01 % but raises the reference gain Cs/Cf by about 1 %. A converter whose cycle gain is 2 reads its input
divided by the reference gain, which is the 1 % compression seen. The source of the 0.7 % cycle loss at the
slow corners is not found yet. The switches to vcmi were checked and are 2.6 kOhm at vcmi (0.69 V) at
ss_cold, which is too little to explain it. The row stays on the pending list with its best figure.

Residue still moving at the end of the slow corners' amplify phase
------------------------------------------------------------------

The settle bench meets the limit at tt (0.096 mV) and ff_hot (0.020 mV), but at ss_cold and ss_hot the
residue stored on Ch differs by 0.88 mV and 1.02 mV from the same path with a 1 us longer amplify phase.
The residue is also 5 % short of Vref there (0.4733 V at ss_cold against 0.4976 V at tt), and it keeps
shrinking with the longer phase, so the remaining error is a slow drift rather than the OTA's main pole.
The loop bench's small-signal figures at ss_cold (27 MHz, 101 degrees) do not show it, and a step test of
the amplify configuration alone settled in 191 ns. The shared vcmi node, the boosters' own settling at
their lowest current and the CMFB are the candidates still to be checked on the stage's waveforms, so the
row stays on the pending list. The same slow loss is the likely source of the 0.7 % cycle-gain shortfall
at the slow corners.

Threshold bench stopped on the latch bias node
----------------------------------------------

In the first 30-sample threshold run at ss_cold, samples 5 and 18 stopped with a timestep too small at the
latch bias node vbl, which the bench fed from 0.5 V through 10 kOhm with nothing else on it. In the
converter that node is vcmi, decoupled by the bias mirror's 2 pF MIM. The bench now carries the same
capacitor, and all 30 samples run (worst 34.7 mV against 60 mV).

Planted latch fault counted as a crash
--------------------------------------

The planted fault doubles Csh in the latch, which moves latch H to 200 to 220 mV in the 30-sample
threshold run at ss_cold. In the CI run on a clean clone, sample 10 of that faulty run stopped with a
timestep too small at the latch bias node, so the sign-off tool counted it as a crash and not as a catch.
Looser absolute tolerances in the threshold deck (vntol 10 uV, abstol 1e-10) made six clean samples fail
the same way, so they were not kept. The fault stays on the pending list until the bench converges there.
