#!/usr/bin/env python3
"""Eight DC inputs on transistors at this corner: at a given trim code, or at the code with the smallest |dG| on the stage."""

import argparse
import sys

import adc_codes
import converter_deck
import spice_runs
import trim_table

# inputs a process: each deck spends 1.66 us in reset and waiting before its first sample, so four decks
# of two simulate 5 % more than two of four and 7 % more than one of eight; the decks of a bench run one
# after another (spice_runs.WORKERS)
GROUP = 8


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, help="trim code; without it, the best code of the stage's dG table")
    code = parser.parse_args().code
    setting = spice_runs.Setting()
    if code is None:
        code = adc_codes.best_code(trim_table.table(setting).worse())
        # until the tester procedure exists, the code comes from the stage's dG table
        print(f"trim code {code} taken from the stage's dG table, not from the trim procedure")
    print(f"trim_code = {code}")

    inputs = adc_codes.dc_inputs()
    groups = [inputs[start:start + GROUP] for start in range(0, len(inputs), GROUP)]
    include = setting.root / "spice" / "shortcycle_adc.spice"
    model = setting.logic_model()
    decks = [setting.deck(f"convert{index}", converter_deck.body(group, code, model, include))
             for index, group in enumerate(groups)]
    codes, currents = [], []
    for group, text in zip(groups, spice_runs.run(decks)):
        codes += adc_codes.codes_from_log(text, len(group), setting.vdd)
        currents.append(adc_codes.log_values(text).get("supply_current_ua", float("nan")))
    for index, (vin, found) in enumerate(zip(inputs, codes), 1):
        print(f"code{index} = {found}")
        print(f"ideal{index} = {adc_codes.ideal_code(vin)}")
    worst, _ = adc_codes.worst_error(codes, inputs)
    print(f"error_lsb = {worst}")
    # every process converts as many inputs, so the mean of their averages is the average over all conversions
    if not all(value == value for value in currents):
        raise adc_codes.MeasurementError("a run printed no supply current")
    print(f"supply_current_ua = {sum(currents) / len(currents):.2f}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"convert: {error}")
