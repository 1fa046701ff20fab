#!/usr/bin/env python3
"""Gain error of one cycle for every trim code.

The step after two cycles between the decision pairs (0, +1) and (+1, -1) at the upper break point, and the
mirrored pair at the lower one, is 2 Vref dG; a single cycle's reference step would miss the hold error.
Whole transients of the stage give that step at codes 0 and 31. Between them we follow the trim network's
own capacitance, measured for all 32 codes in one AC session on capnet with its switches, because a
transient of every code costs about two CPU-hours a corner. The trim bench also runs code 16 as a check on
that fit, which the converter bench leaves out.
"""

import sys
from dataclasses import dataclass

import adc_codes
import spice_runs
import stage_deck

PATHS = {"ua": (+0.125, [0, +1]), "ub": (+0.125, [+1, -1]),
         "la": (-0.125, [0, -1]), "lb": (-0.125, [-1, +1])}
CODES = range(32)
ANCHORS = (0, 31)
CHECK = 16
FREQUENCY = 1e6


def stage_body(code, root):
    lines = stage_deck.common(str(root / "spice" / "shortcycle_adc.spice"), code)
    for name, (vin, decisions) in PATHS.items():
        lines += stage_deck.path(name, vin, decisions)
    read = stage_deck.read_time(2)
    saves = " ".join(f"v(x{name}.bp) v(x{name}.hp) v(x{name}.bn) v(x{name}.hn)" for name in PATHS)
    # Against reltol 1e-4 at ss_cold, 1e-3 moved the residues by up to 38 uV and dG by 0.0014 % at code 0
    # and 0.0025 % at code 31, for 0.62 of the CPU time.
    lines += [stage_deck.STAGE_OPTIONS, ".control", "set num_threads=1", f"save {saves}", f"tran 5n {read + 20e-9:.7g} uic"]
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
              "vhp hp 0 0", "vhn hn 0 0", "vbp bp 0 0", "vbn bn 0 0", ".control", "set num_threads=1"]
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


def losses(gain, anchors):
    """{code: loss} of the stage against the network's gain 1 + Cs/Cf, from dG (%) at exactly two anchor
    codes and taken straight between them."""
    if len(anchors) != 2:
        raise adc_codes.MeasurementError(f"the fit needs exactly two anchor codes, not {len(anchors)}")
    loss = {code: 2 * (1 + value / 100) / gain[code] - 1 for code, value in anchors.items()}
    low, high = sorted(anchors)
    slope = (loss[high] - loss[low]) / (high - low)
    return {code: loss[low] + slope * (code - low) for code in gain}


def gain_error_pct(gain, loss):
    return 100 * (gain * (1 + loss) / 2 - 1)


def fit(gain, anchors):
    """{code: dG in %} from the network's gain of every code and the stage's dG at two anchor codes, which
    come out as measured."""
    loss = losses(gain, anchors)
    return {code: gain_error_pct(gain[code], loss[code]) for code in gain}


def reference_error_pct(gain, loss):
    """Error of the reference gain (Cs/Cf)(1 + loss), which sets the converter's full scale, in %."""
    return 100 * ((gain - 1) * (1 + loss) - 1)


@dataclass
class Table:
    """The network's gain, the transients' dG (upper, lower) by code, and the fitted dG and loss of every code."""

    gain: dict
    measured: dict
    upper: dict
    lower: dict
    loss_upper: dict
    loss_lower: dict

    def worse(self):
        return {code: max(self.upper[code], self.lower[code], key=abs) for code in self.gain}


def table(setting, check=False):
    """dG of every code at the upper and the lower break point, fitted from the anchors' transients.
    With check, code 16 is run too and kept in measured only."""
    codes = ANCHORS + (CHECK,) if check else ANCHORS
    decks = [setting.deck("network", network_body(setting.vdd))]
    decks += [setting.deck(f"stage{code}", stage_body(code, setting.root)) for code in codes]
    texts = spice_runs.run(decks, together=True)
    network = adc_codes.log_values(texts[0])
    gain = {}
    for code in CODES:
        if f"cf_{code}" not in network or f"cs_{code}" not in network:
            raise adc_codes.MeasurementError(f"no capacitance for code {code} in the network run")
        gain[code] = 1 + network[f"cs_{code}"] / network[f"cf_{code}"]
    measured = {}
    for code, text in zip(codes, texts[1:]):
        values = adc_codes.log_values(text)
        if missing := [name for name in PATHS if f"r_{name}" not in values]:
            raise adc_codes.MeasurementError(f"no residue r_{missing[0]} at code {code}")
        measured[code] = (adc_codes.gain_error_pct(values["r_ua"] - values["r_ub"]),
                          adc_codes.gain_error_pct(values["r_lb"] - values["r_la"]))
    loss = [losses(gain, {code: measured[code][side] for code in ANCHORS}) for side in (0, 1)]
    upper, lower = ({code: gain_error_pct(gain[code], side[code]) for code in CODES} for side in loss)
    return Table(gain, measured, upper, lower, loss[0], loss[1])


def main():
    setting = spice_runs.Setting()
    result = table(setting, check=True)
    worse = result.worse()
    for code in CODES:
        print(f"dg_upper_{code} = {result.upper[code]:.5f}")
        print(f"dg_lower_{code} = {result.lower[code]:.5f}")
    for code, (up, down) in result.measured.items():
        print(f"dg_transient_upper_{code} = {up:.5f}")
        print(f"dg_transient_lower_{code} = {down:.5f}")
    up, down = result.measured[CHECK]
    print(f"anchor_fit_error_pct = {max(abs(result.upper[CHECK] - up), abs(result.lower[CHECK] - down)):.5f}")
    best = adc_codes.best_code(worse)
    print(f"best_code = {best}")
    print(f"best_gain_error_pct = {abs(worse[best]):.5f}")
    print(f"code16_gain_error_pct = {abs(worse[CHECK]):.5f}")
    print(f"largest_step_pct = {max(adc_codes.largest_step(result.upper), adc_codes.largest_step(result.lower)):.5f}")
    reference = [reference_error_pct(result.gain[best], loss[best]) for loss in (result.loss_upper, result.loss_lower)]
    print(f"ref_gain_error_pct = {max(reference, key=abs):.5f}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"trim: {error}")
