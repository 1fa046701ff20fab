#!/usr/bin/env python3
"""The tester's trim on one mismatched die: the die's dG table, the procedure's code and the stage at that
code, with the signature of every deck that served the die."""

import argparse
import os
import sys

import adc_codes
import converter_deck
import die_deck
import model_bench
import model_params
import spice_runs
import trim_procedure
import trim_table


def signature(values, deck):
    if "signature_uv" not in values:
        raise adc_codes.MeasurementError(f"the {deck} deck printed no signature")
    return values["signature_uv"]


def die_table(setting):
    """The die's dG table from one session, and the signature of that session."""
    include = setting.root / "spice" / "shortcycle_adc.spice"
    text, = spice_runs.run([setting.deck("die", die_deck.die_body(include, setting.vdd))])
    values = adc_codes.log_values(text)
    gain = die_deck.network_gain(values)
    measured = trim_table.break_steps(values, trim_table.ANCHOR)
    table = trim_table.Table(gain, trim_table.ANCHOR, measured, trim_table.loss_of(gain[trim_table.ANCHOR], measured[0]),
                             trim_table.loss_of(gain[trim_table.ANCHOR], measured[1]), reads=values)
    return table, signature(values, "die")


def check(setting, code):
    """dG (upper, lower) of the die's stage at one code, and the signature of that deck."""
    include = setting.root / "spice" / "shortcycle_adc.spice"
    text, = spice_runs.run([setting.deck(f"check{code}", die_deck.check_body(include, code))])
    values = adc_codes.log_values(text)
    return trim_table.break_steps(values, code), signature(values, "check")


def thresholds(setting, code):
    """Latch thresholds (H, L) in volts, and the signature of the threshold deck."""
    include = setting.root / "spice" / "shortcycle_adc.spice"
    text, = spice_runs.run([setting.deck("threshold", die_deck.threshold_body(include, code))])
    values = adc_codes.log_values(text)
    for name in ("thr_h_mv", "thr_l_mv"):
        if name not in values:
            raise adc_codes.MeasurementError(f"the threshold deck printed no {name}")
    return (values["thr_h_mv"] / 1000, values["thr_l_mv"] / 1000), signature(values, "threshold")


def conversions(setting, code, inputs):
    """Codes of the whole converter: the listed inputs in one deck and 0 V in another, with each deck's
    signature."""
    include = setting.root / "spice" / "shortcycle_adc.spice"
    model = setting.logic_model()
    groups = [list(inputs), [0.0]]
    decks = [setting.deck(f"convert{index}", die_deck.converter_body(converter_deck.body(group, code, model, include)))
             for index, group in enumerate(groups)]
    codes, signatures = [], []
    for group, text in zip(groups, spice_runs.run(decks)):
        codes.append(adc_codes.codes_from_log(text, len(group), setting.vdd))
        signatures.append(signature(adc_codes.log_values(text), "converter"))
    return codes[0], codes[1][0], signatures


def end_figures(inputs, codes, middle):
    """offset_lsb from the code at 0 V, and the full-scale gain error in % from the lowest and highest
    inputs' codes."""
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise adc_codes.MeasurementError(f"{len(codes)} codes for {len(inputs)} inputs")
    low = min(range(len(inputs)), key=inputs.__getitem__)
    high = max(range(len(inputs)), key=inputs.__getitem__)
    ideal_span = adc_codes.ideal_code(inputs[high]) - adc_codes.ideal_code(inputs[low])
    if ideal_span <= 0:
        raise adc_codes.MeasurementError("the end inputs give no code span")
    return {"offset_lsb": middle - adc_codes.ideal_code(0.0),
            "full_scale_gain_error_pct": 100 * ((codes[high] - codes[low]) / ideal_span - 1)}


def spread(signatures):
    """Largest difference between the signatures of one die, in uV."""
    if len(signatures) < 2:
        raise adc_codes.MeasurementError("a die needs at least two signatures to compare")
    return max(signatures) - min(signatures)


def worse(pair):
    return max(abs(pair[0]), abs(pair[1]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--thresholds", action="store_true", help="the die's latch thresholds, and DNL of its model")
    parser.add_argument("--convert", action="store_true", help="the eight DC inputs and 0 V on the whole converter")
    parser.add_argument("--no-check", action="store_true", help="leave out the stage's transient at the chosen code")
    options = parser.parse_args()
    setting = spice_runs.Setting()

    table, die_signature = die_table(setting)
    signatures = {"die": die_signature}
    trim_table.print_table(table)
    print(f"dg_anchor_upper_{table.anchor} = {table.measured[0]:.5f}")
    print(f"dg_anchor_lower_{table.anchor} = {table.measured[1]:.5f}")
    print(f"gain_error_16_pct = {worse(table.measured):.5f}")

    measured = {}
    if options.thresholds:
        (high, low), signatures["threshold"] = thresholds(setting, table.anchor)
        measured = {"threshold_h": high, "threshold_l": low}
        print(f"threshold_h_mv = {1000 * high:.2f}")
        print(f"threshold_l_mv = {1000 * low:.2f}")
    params = model_params.write(setting.folder / "model.params", model_params.from_table(table, **measured),
                                f"shortcycle_model parameters of die {os.environ.get('SIGNOFF_SEED', 'without a seed')} at {setting.corner}: the die's dG table"
                                f"{' and latch thresholds' if measured else ''}, other blocks nominal, no noise")
    code = trim_procedure.choose(setting, params)
    print(f"trim_code = {code}")

    if not options.no_check:
        (upper, lower), signatures["check"] = check(setting, code)
        print(f"dg_transient_upper = {upper:.5f}")
        print(f"dg_transient_lower = {lower:.5f}")
        print(f"gain_error_pct = {max(abs(upper), abs(lower)):.5f}")
        print(f"table_error_pct = {max(abs(table.upper[code] - upper), abs(table.lower[code] - lower)):.5f}")

    if options.thresholds:
        figures = model_bench.icarus(setting, params, code, "model")
        print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
        print(f"missing_codes = {figures['missing_codes']}")

    if options.convert:
        inputs = adc_codes.dc_inputs()
        codes, middle, converter_signatures = conversions(setting, code, inputs)
        for index, (vin, found) in enumerate(zip(inputs, codes), 1):
            print(f"code{index} = {found}")
            print(f"ideal{index} = {adc_codes.ideal_code(vin)}")
        print(f"code_zero = {middle}")
        for name, value in end_figures(inputs, codes, middle).items():
            print(f"{name} = {value:.4f}")
        for index, value in enumerate(converter_signatures):
            signatures[f"convert{index}"] = value

    for deck, value in signatures.items():
        print(f"signature_{deck}_uv = {value:.3f}")
    print(f"signature_spread_uv = {spread(list(signatures.values())):.3f}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"dies: {error}")
