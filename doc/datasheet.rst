shortcycle-adc datasheet
========================

shortcycle-adc is a 10-bit cyclic (algorithmic) ADC hard macro for IHP SG13G2 that converts at
125 kS/s from a 1.2 V supply. One fully differential flip-around stage doubles its input and subtracts
-Vref, 0 or +Vref in each of nine cycles, and two StrongARM latches with capacitive threshold shift make
the 1.5-bit decisions at ±Vref/4. A correction adder absorbs the latches' threshold errors, so the only
accurate quantity is the gain of 2 per cycle. A 5-bit trim array on the feedback capacitor sets it, and
the tester finds its code from output codes alone with the procedure described below.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vinp, vinn
     - analog in
     - differential input, ±0.25 V about vcm on each side (full scale ±0.5 V differential), driven
       through up to 1 kOhm
   * - vrefp, vcm, vrefn
     - analog in
     - vcm = vdd/2, vrefp = vcm + 0.25 V, vrefn = vcm - 0.25 V (Vref = 0.5 V differential)
   * - ibias
     - analog in
     - 10 uA into the bias mirror
   * - phi1, phi2
     - in
     - two-phase clock, 1.5 MHz; the phases may touch or overlap by up to 1 ns
   * - rst_n
     - in
     - asynchronous reset, active low, at least 1 us after the supply is up
   * - trim[4:0]
     - in
     - gain trim, static; 16 is mid-range, each step about 0.063 % of gain
   * - dout[9:0]
     - out
     - code, offset binary (0 at -Vref, 1023 at +Vref)
   * - drdy
     - out
     - high for one clock period when dout holds a new code

An input v (differential volts) ideally converts to floor((v/Vref + 1) 512), limited to 0 and 1023, so
1 LSB is 0.977 mV.

Electrical characteristics
--------------------------

Figures are from the CI run of commit 22f52e1 (`.ci/run` on a clean clone, SIGNOFF PASS) unless a row
says otherwise. The residue stage (OTA, CMFB and capacitor network) is simulated from its extracted
layout, and the switches, latches, bias mirror and kit cells from their schematics. Rows marked model come
from the real-number model filled with the same corner's block simulations. The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C).

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 18

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - Resolution
     -
     - 10 bit
     -
     -
     -
     -
   * - Conversion rate
     -
     - 125 kS/s
     -
     -
     -
     - 12 periods of the 1.5 MHz clock
   * - Error of eight DC inputs after trim (LSB)
     - ±2
     - 1
     - 0
     - 1
     - 1
     - convert bench, transistors
   * - Trim code chosen by the tester's procedure at that corner
     -
     - 17
     - 19
     - 17
     - 18
     - trim bench, model of the extracted stage
   * - Interstage gain error after trim at that corner's own code, \|dG\| (%)
     - 0.06
     - 0.0038
     - 0.0037
     - 0.0287
     - 0.0274
     - trim bench, extracted stage at the chosen code
   * - Reference gain error at the chosen code (%)
     -
     - -0.025
     - -0.155
     - 0.002
     - -0.068
     - trim bench, extracted
   * - Largest trim step (%)
     - 0.07
     - 0.0657
     - 0.0658
     - 0.0658
     - 0.0657
     - network bench, extracted
   * - DNL after trim (LSB)
     - ±0.5
     - 0.114
     - 0.141
     - 0.139
     - 0.147
     - model bench
   * - INL after trim (LSB)
     -
     - 0.118
     - 0.146
     - 0.253
     - 0.335
     - model bench
   * - Missing codes after trim
     - 0
     - 0
     - 0
     - 0
     - 0
     - model bench
   * - SNDR, 1 kHz at -1 dBFS, after trim (dB)
     - 58 (goal)
     - 59.6
     - 58.9
     - 59.1
     - 58.7
     - model bench, noise estimated
   * - SNDR without trim, code 16 (dB)
     -
     - 59.4
     - 58.0
     - 58.9
     - 58.4
     - model bench
   * - SFDR after trim (dB)
     -
     - 86.3
     - 86.0
     - 78.6
     - 75.5
     - model bench
   * - Model against transistors, eight inputs (LSB)
     - 1
     - 1
     - 0
     - 0
     - 1
     - convert bench
   * - Residue settling error, amplify and hold (mV)
     - 0.25
     - 0.014
     - 0.028
     - 0.025
     - 0.024
     - settle bench, extracted
   * - Amplify / hold loop phase margin (degrees)
     - 60
     - 83.2 / 81.0
     - 92.7 / 63.4
     - 88.1 / 86.6
     - 81.0 / 76.8
     - loop bench, extracted
   * - CMFB phase margin (degrees)
     - 45
     - 83.6
     - 91.7
     - 84.0
     - 84.0
     - loop bench, extracted
   * - Output common mode 20 us after a supply ramp (mV from vcm)
     - 20
     - 4.3
     - 9.2
     - 4.8
     - 1.0
     - startup bench
   * - Comparator threshold error, 30 mismatch samples (mV)
     - 60
     -
     - 34.0
     -
     -
     - threshold bench, schematic
   * - Supply current, reference excluded (uA)
     - 320
     - 167.8
     - 157.7
     - 166.4
     - 178.8
     - typ and convert benches
   * - Input-referred noise of the sample, estimate (uV rms)
     -
     - 124
     - 165
     - 150
     - 167
     - model bench, .noise and kT/C
   * - Logic supply current, routed, 1.5 MHz (uA)
     -
     - 4.00
     -
     -
     -
     - flow bench, OpenSTA with the activity of 32 conversions

The converter's error of 1 LSB at tt, ss_hot and ff_hot sits at the two end inputs (-0.47 V reads 31
against 30, and 0.465 V reads 987 against 988). The reference gain is not trimmed, so the full-scale gain
follows the stage's loss at each corner. The supply current above is the transistors'; the sequencer and
the correction adder add 4.00 uA at typical (4.80 uW from the routed netlist), 171.8 uA in all.

Mismatched dies
~~~~~~~~~~~~~~~

Each die below is one fixed-seed mismatch sample of the whole macro at tt, trimmed by the procedure of
"Gain trim at test" on the model filled from that die's own dG table (make dies on commit 106221f; every die with its
figures is in the record "Mismatched dies"). Thirty dies give \|dG\| and the model's DNL; eight of them
were also converted on transistors at their own code, which gives the offset (code at 0 V less 512) and
the full-scale gain error (span of the codes at -0.470 and +0.465 V against the ideal span).

.. list-table::
   :header-rows: 1
   :widths: 40 10 14 14 14

   * - Figure
     - Dies
     - Mean
     - Std
     - Worst
   * - \|dG\| at code 16, before trim (%)
     - 30
     - 0.0625
     - 0.0229
     - 0.1165
   * - \|dG\| at the chosen code (%)
     - 30
     - 0.0161
     - 0.0087
     - 0.0327
   * - dG table's error at the chosen code (%)
     - 30
     - 0.0022
     - 0.0025
     - 0.0112
   * - DNL after trim, noiseless model of the die (LSB)
     - 30
     - 0.043
     - 0.023
     - 0.083
   * - latch H threshold (mV)
     - 30
     - 130.0
     - 10.7
     - 149.6
   * - latch L threshold (mV)
     - 30
     - -131.1
     - 12.6
     - -163.7
   * - offset, code at 0 V less 512 (LSB)
     - 8
     - +0.0
     - 15.1
     - -22.0
   * - full-scale gain error (%)
     - 8
     - -0.209
     - 0.000
     - -0.209

After trim every one of the 30 dies met 0.06 % (worst 0.0327 %), where 17 of them were over it at code
16. The procedure chose code 16 on 3 dies, 17 on 26 dies and 18 on one die. No die's model missed a code.
On the whole converter at their own code the 8 dies read an offset of -10, -11, +20, -22, +6, -9, +9, +17
LSB (14.1 LSB rms, about 14 mV at the input) and a full-scale gain error of -0.21 % on every die,
which is a span of 956 codes from -0.470 to +0.465 V against 958.

The converter's input-referred offset is about 4.2 times the OTA's offset in its closed-loop reset, so
the OTA is its source, and on two dies traced block by block most of it came from the input devices of
the PMOS cascodes' boosters (0.3 um / 0.13 um): 3.0 and 11.6 mV of 9.7 and 10.4 mV at the input (design
notes, "Offset of a die traced block by block"). The converter has no offset cancellation; a system that
needs a smaller offset removes it after the converter, for example from the code at 0 V.

Timing of a conversion
----------------------

The pin clock has a 666.7 ns period: phi1 is high for 323.3 ns, then after a 5 ns gap phi2 is high for
333.3 ns. The macro makes its own non-overlapping phases from it with kit cells, so pin phases that touch
or overlap by up to 1 ns still convert. A conversion takes 12 periods (8 us), so the rate is 125 kS/s.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Period
     - phi1
     - phi2
   * - P11, P0
     - Ch tracks the input, the OTA is reset
     - Ch tracks the input; the sample is taken when phi2 of P0 falls
   * - P1 to P9
     - Ch puts the held value on the output; both latches decide when phi1 falls
     - the stage amplifies, r = 2 r - d Vref, and Ch keeps the residue
   * - P10
     - latch H decides the last bit with its shift off
     - Ch starts tracking the next input

The code is held in dout from the rise of drdy, about 10.5 periods (7 us) after its sample, and drdy
stays high for one period. Read dout while drdy is high or on its falling edge.

Reset and wake-up
-----------------

Hold rst_n low for at least 1 us after the supply is up. While it is low the CMFB is precharged, so the
stage leaves reset close to its steady state. The release passes two flip-flops on the internal phi2's
falling edge and the sequencer then waits in P11, so the first sample comes at least 1.33 us after the
release, and the first drdy marks a whole conversion. The wake-up time, from the release until the output
common mode stays within 20 mV of vcm at the end of every phase, is 0 us at every corner after a supply
ramp (startup bench) and at ss_cold and ff_hot after a dead start with the CMFB node and both outputs at
either rail (wake bench).

Gain trim at test
-----------------

Each die needs its own trim code, because the stage's capacitor ratio and loss set dG.

The \|dG\| after trim in the electrical table holds for a code found at that same corner. The stage's dG
at a fixed code moves with temperature and supply, so a code found at 27 C and 1.2 V and kept at -20 C
and 1.08 V on a slow die misses 0.06 %.

The tester applies differential DC inputs, reads codes and follows this procedure (rtl/trim_procedure.sv,
a SystemVerilog task that reads output codes only):

1. At trim codes 0 and 31 it sweeps the input from 60 to 190 mV and from -190 to -60 mV in steps of a
   quarter LSB and finds each first-cycle break as the place where the code jump differs most between the
   two codes. It stops with an error when it finds no break.
2. At a trim code it estimates dG from the jump of the code across each break, fitting a straight line on
   each side of a fine ramp centred on the break. The conversions per estimate are chosen from the
   converter's noise so that each jump is known to 0.02 LSB. A jump of -2.29 LSB is 1 % of dG.
3. It bisects the trim code on the sign of the worse break's dG (dG falls as the code rises).
4. It measures both codes beside the sign change with the full count and keeps the one with the smaller
   \|dG\|.

Every conversion that the procedure asks for must arrive. If no drdy comes within 30 clock periods it stops
with an error and sets no code. On the model of the drawn stage the procedure used 14357 to 14869
conversions without noise and 21013 to 25109 with the estimated noise, which is 0.12 to 0.2 s at 125 kS/s.
Its tests inject dG of +0.5 % and -0.5 % with the thresholds moved by up to 60 mV, and it chose the best
code in every case (trimtest bench).

Plots
-----

.. figure:: dnl_inl.png

   DNL and INL after trim at ss_cold, the corner of the largest DNL, from the model (the model bench
   at ss_cold on commit 3227e89, plotted by tools/model_figures.py as `make model` does).

.. figure:: spectrum.png

   Spectrum of a 1 kHz sine at -1 dBFS with and without trim at ss_cold, from the model (same run).

.. figure:: dies_gain_error.png

   \|dG\| at the worse break point of each mismatch die at tt, at code 16 and at the code that the
   procedure chose, from the dies record (make dies on commit 106221f, plotted by tools/die_record.py).

.. figure:: dg_trim.png

   dG against trim code at each corner, the worse of the two break points, from the trim bench's table
   of the extracted stage (CI run of commit 5c399f0). The circles mark the code that the procedure chose.

.. figure:: settling_ss_cold.png

   Amplify-phase settling of the stored residue after a full-scale step at ss_cold, extracted stage
   (`make settle-plot CORNER=ss_cold` on commit 9201713).

.. figure:: residue_core_layout.png

   The residue stage as drawn, 317.7 um x 288.4 um.
