#!/usr/bin/env python3
"""Eight DC inputs on transistors at this corner, at a given trim code or at the code that the tester's
procedure chooses on the model, and the same inputs in the model at that code."""

import argparse
import sys

import adc_codes
import converter_deck
import model_params
import spice_runs
import trim_procedure
import trim_table

# inputs a process: each deck spends 1.66 us in reset and waiting before its first sample, so four decks
# of two simulate 5 % more than two of four and 7 % more than one of eight; the decks of a bench run one
# after another (spice_runs.WORKERS)
GROUP = 8


def model_codes(setting, params, code, inputs):
    """Codes of the model for the inputs at one trim code."""
    listing = setting.folder / "inputs.txt"
    listing.write_text("".join(f"{vin}\n" for vin in inputs))
    values = adc_codes.log_values(spice_runs.vvp(setting.root, spice_runs.MODEL_IMAGE, setting.folder, "model_inputs.log",
                                                 f"+params={params}", f"+trim={code}", f"+inputs={listing}"))
    if values.get("conversions") != len(inputs):
        raise adc_codes.MeasurementError("the model run of the DC inputs did not complete")
    return [int(values[f"code{index}"]) for index in range(1, len(inputs) + 1)]


def transistor_codes(setting, inputs, code):
    """Codes of the whole converter on transistors, and each process's supply current."""
    groups = [inputs[start:start + GROUP] for start in range(0, len(inputs), GROUP)]
    include = setting.root / "spice" / "shortcycle_adc.spice"
    model = setting.logic_model()
    decks = [setting.deck(f"convert{index}", converter_deck.body(group, code, model, include))
             for index, group in enumerate(groups)]
    codes, currents = [], []
    for group, text in zip(groups, spice_runs.run(decks)):
        codes += adc_codes.codes_from_log(text, len(group), setting.vdd)
        currents.append(adc_codes.log_values(text).get("supply_current_ua", float("nan")))
    return codes, currents


# The upper break's pair, and la for the model's sample gain and offsets: ua and la hold +-Vref/4.
ANCHOR_PATHS = (*trim_table.UPPER, "la")


def procedure_code(setting):
    """The trim procedure's code on the model of this corner's stage, and the parameter file it used."""
    # the transistor runs are noiseless, so the model runs without noise too
    values = model_params.from_table(trim_table.table(setting, pairs=ANCHOR_PATHS))
    for name in ("sample_gain", "sample_offset", "cycle_offset", f"ref_upper_{trim_table.ANCHOR}"):
        print(f"model_{name} = {values[name]:.6g}")
    params = model_params.write(setting.folder / "model.params", values,
                                f"shortcycle_model parameters at {setting.corner}: dG table of the drawn stage, other blocks nominal, no noise")
    return trim_procedure.choose(setting, params), params


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, help="trim code; without it, the code that the trim procedure chooses")
    code = parser.parse_args().code
    setting = spice_runs.Setting()
    params = None
    if code is None:
        code, params = procedure_code(setting)
    print(f"trim_code = {code}")

    inputs = adc_codes.dc_inputs()
    codes, currents = transistor_codes(setting, inputs, code)
    for index, (vin, found) in enumerate(zip(inputs, codes), 1):
        print(f"code{index} = {found}")
        print(f"ideal{index} = {adc_codes.ideal_code(vin)}")
    worst, _ = adc_codes.worst_error(codes, inputs)
    print(f"error_lsb = {worst}")
    # every process converts as many inputs, so the mean of their averages is the average over all conversions
    if not all(value == value for value in currents):
        raise adc_codes.MeasurementError("a run printed no supply current")
    print(f"supply_current_ua = {sum(currents) / len(currents):.2f}")

    if params is not None:
        modelled = model_codes(setting, params, code, inputs)
        for index, found in enumerate(modelled, 1):
            print(f"model_code{index} = {found}")
        print(f"model_error_lsb = {max(abs(a - b) for a, b in zip(modelled, codes))}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"convert: {error}")
