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


def converted(setting, name, inputs, code):
    """Codes of the inputs on the whole converter, and (supply current, conversions it covers) of every
    deck that ran to its end. A deck that stops with a timestep too small keeps the codes that it
    finished, and a new deck at the same options converts the other inputs from reset, so no code mixes
    two tolerances; a deck that finishes none is rerun at spice_runs' tighter options."""
    include = setting.root / "spice" / "shortcycle_adc.spice"
    model = setting.logic_model()
    codes, currents, rest, part = [], [], list(inputs), 0
    while rest:
        deck = setting.deck(f"{name}_{part}" if part else name, converter_deck.body(rest, code, model, include))
        stopped, text = spice_runs.attempt(deck)
        finished = converter_deck.finished_codes(text, len(rest), setting.vdd) if stopped else []
        if stopped and finished:
            print(f"{deck.name} stopped with a timestep too small after {len(finished)} of {len(rest)} conversions; "
                  f"the next deck converts the other {len(rest) - len(finished)} from reset at the same options", flush=True)
            codes += finished
            rest = rest[len(finished):]
            part += 1
            continue
        if stopped:
            text = spice_runs.fallback(deck)
        codes += adc_codes.codes_from_log(text, len(rest), setting.vdd)
        current = adc_codes.log_values(text).get("supply_current_ua", float("nan"))
        if current != current:
            raise adc_codes.MeasurementError(f"{deck.name} printed no supply current")
        # the deck averages from its first sample to its last, or over one conversion with a single input
        currents.append((current, max(len(rest) - 1, 1)))
        rest = []
    return codes, currents, part


def transistor_codes(setting, inputs, code):
    """Codes of the whole converter on transistors, and the supply current averaged over the conversions
    of the decks that ran to their end."""
    codes, currents, restarts = [], [], 0
    for index, start in enumerate(range(0, len(inputs), GROUP)):
        found, measured, parts = converted(setting, f"convert{index}", inputs[start:start + GROUP], code)
        codes += found
        currents += measured
        restarts += parts
    conversions = sum(count for _, count in currents)
    if not conversions:
        raise adc_codes.MeasurementError("no converter deck ran to its end, so there is no supply current")
    print(f"deck_restarts = {restarts}")
    print(f"supply_conversions = {conversions}")
    return codes, sum(value * count for value, count in currents) / conversions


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
    codes, current = transistor_codes(setting, inputs, code)
    for index, (vin, found) in enumerate(zip(inputs, codes), 1):
        print(f"code{index} = {found}")
        print(f"ideal{index} = {adc_codes.ideal_code(vin)}")
    worst, _ = adc_codes.worst_error(codes, inputs)
    print(f"error_lsb = {worst}")
    print(f"supply_current_ua = {current:.2f}")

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
