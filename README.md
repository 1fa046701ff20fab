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

Every figure below is from the schematic (no block is drawn yet), from the run named beside it. Limits are
the specification's. Rows that are not met, and every part that is not built yet, are listed in
`signoff/pending`.

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine image (`signoff help`). It
judges what the project builds against the locked limits in `signoff/shortcycle.limits.toml`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list, which is the state of this first cut.

## Getting started

On a fresh machine of the project's kind (the EDA tools and the kit come with its image):

```
make setup      # Debian and PyPI packages
make test       # netlists, the logic image, unit tests and signoff run
```

`make typ` converts the eight DC inputs at tt on transistors at trim code 16 and prints each code beside
its ideal. `make sim BENCH=settle CORNER=ss_cold` runs one bench at one corner. CI runs `.ci/run`, which
calls the same two targets.

| folder | contents |
|---|---|
| xschem | leaf cells: tgate, bias_mirror, ota_fc, cmfb_sc, capnet, latch_sa |
| spice | levels above the leaves: residue_core, phase_gen, switch_drive, shortcycle_adc |
| rtl | sequencer, correction adder, top and the d_cosim wrapper |
| benches | plain ngspice decks (loop, startup, threshold, settle) |
| tools | command benches and their measurements (typ, convert, trim) |
| tests | unit tests, logic testbench, input cases and planted faults |
| signoff | the configuration, the locked limits and the pending list |
| doc | design notes and the design review |

## Verification

VERIFICATION

## Known deviations

DEVIATIONS
