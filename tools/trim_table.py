#!/usr/bin/env python3
"""Gain error of one cycle for every trim code, from the residue step at both first-cycle break points."""

import sys

import adc_codes
import spice_runs
import stage_deck

# the step after two cycles between the decision pairs (0, +1) and (+1, -1) is 2 Vref dG, and the
# mirrored pair at the lower break point; a single cycle's reference step would miss the hold error
PATHS = {"ua": (+0.125, [0, +1]), "ub": (+0.125, [+1, -1]),
         "la": (-0.125, [0, -1]), "lb": (-0.125, [-1, +1])}
CODES = range(32)
PROCESSES = 4


def deck_body(codes, vdd):
    lines = stage_deck.common(setting_include(), codes[0])
    for name, (vin, decisions) in PATHS.items():
        lines += stage_deck.path(name, vin, decisions)
    read = stage_deck.read_time(2)
    saves = " ".join(f"v(x{name}.bp) v(x{name}.hp) v(x{name}.bn) v(x{name}.hn)" for name in PATHS)
    lines += [".control", f"save {saves}"]
    for code in codes:
        for bit in range(5):
            lines.append(f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        lines += [f"tran 1n {read + 20e-9:.5g}"]
        for name in PATHS:
            ch, _ = stage_deck.residue_expression(name)
            lines.append(f"meas tran r_{name}_{code} find {ch} at={read:.5g}")
        lines.append("reset")
    lines.append(".endc")
    return "\n".join(lines)


def setting_include():
    return str(spice_runs.Setting().root / "spice" / "shortcycle_adc.spice")


def table(setting):
    groups = [list(CODES)[start::PROCESSES] for start in range(PROCESSES)]
    decks = [setting.deck(f"trim{index}", deck_body(codes, setting.vdd)) for index, codes in enumerate(groups)]
    values = {}
    for text in spice_runs.run(decks, PROCESSES):
        values |= adc_codes.log_values(text)
    upper, lower = {}, {}
    for code in CODES:
        names = [f"r_{name}_{code}" for name in PATHS]
        if missing := [name for name in names if name not in values]:
            raise adc_codes.MeasurementError(f"no residue {missing[0]} in the logs")
        upper[code] = adc_codes.gain_error_pct(values[f"r_ua_{code}"] - values[f"r_ub_{code}"])
        lower[code] = adc_codes.gain_error_pct(values[f"r_lb_{code}"] - values[f"r_la_{code}"])
    return upper, lower


def main():
    setting = spice_runs.Setting()
    upper, lower = table(setting)
    worse = {code: max(upper[code], lower[code], key=abs) for code in CODES}
    for code in CODES:
        print(f"dg_upper_{code} = {upper[code]:.5f}")
        print(f"dg_lower_{code} = {lower[code]:.5f}")
    best = adc_codes.best_code(worse)
    print(f"best_code = {best}")
    print(f"best_gain_error_pct = {abs(worse[best]):.5f}")
    print(f"code16_gain_error_pct = {abs(worse[16]):.5f}")
    print(f"largest_step_pct = {max(adc_codes.largest_step(upper), adc_codes.largest_step(lower)):.5f}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"trim: {error}")
