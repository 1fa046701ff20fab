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
