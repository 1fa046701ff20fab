#!/usr/bin/env python3
"""Gain error of one cycle for every trim code.

The step after two cycles between the decision pairs (0, +1) and (+1, -1) at the upper break point, and the
mirrored pair at the lower one, is 2 Vref dG; a single cycle's reference step would miss the hold error.
Whole transients of the stage give that step at a few anchor codes. Between them we follow the trim network's
own capacitance, measured for all 32 codes in one AC session on capnet with its switches, because a
transient of every code costs about two CPU-hours a corner.
"""

import sys

import adc_codes
import spice_runs
import stage_deck

PATHS = {"ua": (+0.125, [0, +1]), "ub": (+0.125, [+1, -1]),
         "la": (-0.125, [0, -1]), "lb": (-0.125, [-1, +1])}
CODES = range(32)
ANCHORS = (0, 16, 31)
FREQUENCY = 1e6


def stage_body(code, root):
    lines = stage_deck.common(str(root / "spice" / "shortcycle_adc.spice"), code)
    for name, (vin, decisions) in PATHS.items():
        lines += stage_deck.path(name, vin, decisions)
    read = stage_deck.read_time(2)
    saves = " ".join(f"v(x{name}.bp) v(x{name}.hp) v(x{name}.bn) v(x{name}.hn)" for name in PATHS)
    lines += [".control", f"save {saves}", f"tran 5n {read + 20e-9:.7g} uic"]
    for name in PATHS:
        lines += [f"let stored_{name} = {stage_deck.residue_expression(name)[0]}", f"meas tran r_{name} find stored_{name} at={read:.7g}"]
    lines += [".endc"]
    return "\n".join(lines)


def network_body(vdd):
    """capnet alone: AC current into x from out (Cf with the trim) and from sb (Cs), code by code."""
    lines = ["vdd vdd 0 {vdd}", "vcm vcm 0 {vdd/2}",
             "vx x 0 dc {vdd/2-0.05}", "vout out 0 dc {vdd/2} ac 0", "vsb sb 0 dc {vdd/2} ac 0",
             "vo on 0 {vdd/2}", "vs sn 0 {vdd/2}", "vxn xn 0 {vdd/2-0.05}"]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(5)] + [f"vtb{bit} tb{bit} 0 {{vdd}}" for bit in range(5)]
    lines += ["xnet x xn sb sn out on hp hn bp bn vcm t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 capnet",
              "vhp hp 0 0", "vhn hn 0 0", "vbp bp 0 0", "vbn bn 0 0", ".control"]
    for code in CODES:
        for bit in range(5):
            on = (code >> bit) & 1
            lines += [f"alter vt{bit} dc = {vdd if on else 0}", f"alter vtb{bit} dc = {0 if on else vdd}"]
        for plate, source in (("f", "vout"), ("s", "vsb")):
            other = "vsb" if source == "vout" else "vout"
            lines += [f"alter {source} ac = 1", f"alter {other} ac = 0", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let c{plate}_{code} = abs(imag(i(vx)))/(2*pi*{FREQUENCY:g})", f"print c{plate}_{code}"]
    lines.append(".endc")
    return "\n".join(lines)


def fit(gain, anchors):
    """{code: dG in %} from the network's ideal gain of every code and the stage's dG (%) at the anchor codes.

    The stage's loss against the ideal gain is taken straight between the outer anchors; the anchors
    themselves come out as measured."""
    if len(anchors) < 2:
        raise adc_codes.MeasurementError("the fit needs two anchor codes")
    loss = {code: 2 * (1 + value / 100) / gain[code] - 1 for code, value in anchors.items()}
    low, high = min(anchors), max(anchors)
    slope = (loss[high] - loss[low]) / (high - low)
    return {code: 100 * (gain[code] * (1 + loss[low] + slope * (code - low)) / 2 - 1) for code in gain}


def table(setting):
    """{code: dG in %} at the upper and the lower break point, and the anchors' transient figures."""
    decks = [setting.deck("network", network_body(setting.vdd))]
    decks += [setting.deck(f"stage{code}", stage_body(code, setting.root)) for code in ANCHORS]
    texts = spice_runs.run(decks, len(decks))
    network = adc_codes.log_values(texts[0])
    gain = {}
    for code in CODES:
        if f"cf_{code}" not in network or f"cs_{code}" not in network:
            raise adc_codes.MeasurementError(f"no capacitance for code {code} in the network run")
        gain[code] = 1 + network[f"cs_{code}"] / network[f"cf_{code}"]
    measured = {}
    for code, text in zip(ANCHORS, texts[1:]):
        values = adc_codes.log_values(text)
        if missing := [name for name in PATHS if f"r_{name}" not in values]:
            raise adc_codes.MeasurementError(f"no residue r_{missing[0]} at code {code}")
        measured[code] = (adc_codes.gain_error_pct(values["r_ua"] - values["r_ub"]),
                          adc_codes.gain_error_pct(values["r_lb"] - values["r_la"]))
    tables = [fit(gain, {code: pair[side] for code, pair in measured.items()}) for side in (0, 1)]
    return tables[0], tables[1], measured


def main():
    setting = spice_runs.Setting()
    upper, lower, measured = table(setting)
    worse = {code: max(upper[code], lower[code], key=abs) for code in CODES}
    for code in CODES:
        print(f"dg_upper_{code} = {upper[code]:.5f}")
        print(f"dg_lower_{code} = {lower[code]:.5f}")
    for code, (up, down) in measured.items():
        print(f"dg_transient_upper_{code} = {up:.5f}")
        print(f"dg_transient_lower_{code} = {down:.5f}")
    middle = ANCHORS[1]
    print(f"anchor_fit_error_pct = {max(abs(upper[middle] - measured[middle][0]), abs(lower[middle] - measured[middle][1])):.5f}")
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
