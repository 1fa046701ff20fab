#!/usr/bin/env python3
"""Gain error of one cycle for every trim code, on the drawn stage.

The step after two cycles between the decision pairs (0, +1) and (+1, -1) at the upper break point, and the
mirrored pair at the lower one, is 2 Vref dG; a single cycle's reference step would miss the hold error.
A transient of the stage gives that step at the anchor code. The other codes follow the trim network's own
capacitance, taken from the extracted stage in one AC session, with the stage's loss held at the anchor's,
because a transient of every code costs about two CPU-hours a corner. The trim bench checks the table
against a transient at the code that the procedure chose.
"""

import re
import sys
from dataclasses import dataclass

import adc_codes
import model_params
import spice_runs
import stage_deck
import trim_procedure

PATHS = {"ua": (+0.125, [0, +1]), "ub": (+0.125, [+1, -1]),
         "la": (-0.125, [0, -1]), "lb": (-0.125, [-1, +1])}
# one cycle from half the output amplitude, read as the stored residue after the first cycle
AMPLITUDE_PATHS = {"g100": 0.05, "g370": 0.185}
CODES = range(32)
ANCHOR = 16
FREQUENCY = 1e6


# The upper break's pair alone, for the tables of the convert and model benches: the lower break is its
# mirror in the differential stage, and the trim bench's runs of both pairs at every corner stayed within
# 0.002 % of each other (CI runs of d879939 and 31703b9).
UPPER = ("ua", "ub")


def stage_body(code, root, amplitude=False, pairs=tuple(PATHS)):
    """The paths of the break-point pairs, and with amplitude the paths for the gain against output
    amplitude, which need la for the offset."""
    lines = stage_deck.common(str(root / "spice" / "shortcycle_adc.spice"), code)
    steps = [name for name in PATHS if name in pairs or amplitude and name == "la"]
    for name in steps:
        vin, decisions = PATHS[name]
        lines += stage_deck.path(name, vin, decisions)
    if amplitude:
        for name, vin in AMPLITUDE_PATHS.items():
            lines += stage_deck.path(name, vin, [0])
    names = steps + list(AMPLITUDE_PATHS if amplitude else [])
    read = stage_deck.read_time(2)
    saves = " ".join(f"v(x{name}.bp) v(x{name}.hp) v(x{name}.bn) v(x{name}.hn)" for name in names)
    lines += [stage_deck.STAGE_OPTIONS, ".control", "set num_threads=1", f"save {saves}", f"tran 5n {read + 20e-9:.7g} uic"]
    for name in names:
        lines.append(f"let stored_{name} = {stage_deck.residue_expression(name)[0]}")
    for name in steps:
        lines.append(f"meas tran r_{name} find stored_{name} at={read:.7g}")
    # the held input and the first residue of every path, for the model's sample, offset and reference terms
    for name in names:
        lines.append(f"meas tran r0_{name} find stored_{name} at={stage_deck.read_time(0):.7g}")
        lines.append(f"meas tran r1_{name} find stored_{name} at={stage_deck.read_time(1):.7g}")
    lines += [".endc"]
    return "\n".join(lines)


def network_circuit():
    """The extracted stage with its OTA biased and its switches in the amplify state, at code 0."""
    lines = ["vdd vdd 0 {vdd}", "vcm vcm 0 {vdd/2}", "ib vdd ibias 10u",
             "xbias ibias vbn vbnc vbp vbpc vcmi vdd 0 bias_mirror",
             "vx xp 0 dc {vdd/2-0.05} ac 1", "vxn xn 0 dc {vdd/2-0.05}",
             "vout outp 0 {vdd/2}", "vo outn 0 {vdd/2}",
             "vsb sbp 0 {vdd/2}", "vs sbn 0 {vdd/2}",
             "vop op 0 {vdd/2}", "von on 0 {vdd/2}",
             "vhp hp 0 dc {vdd/2} ac 0", "vhn hn 0 {vdd/2}", "vbp bp 0 {vdd/2}", "vbn bn 0 {vdd/2}",
             "vp1 p1 0 0", "vp1b p1b 0 {vdd}", "vp2 p2 0 {vdd}", "vp2b p2b 0 0", "vpre pre 0 0", "vpreb preb 0 {vdd}"]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(5)] + [f"vtb{bit} tb{bit} 0 {{vdd}}" for bit in range(5)]
    return lines + ["xcore vcmi vcmi op on outp outn xp xn sbp sbn hp hn bp bn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b pre preb",
                    "+ t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 residue_core"]


def operating_point_body():
    """The network's circuit at code 0 with every node voltage of its operating point printed."""
    return "\n".join(network_circuit() + [".option rshunt=1e12 noopiter", ".control", "set num_threads=1", "op",
                                           "print all", ".endc"])


NODE_VOLTAGE = re.compile(r"(?m)^([a-z0-9_.]+) = (-?[0-9.]+e[+-][0-9]+)$")


def nodesets(text):
    """.nodeset lines from the node voltages of an operating point run; device-internal nodes and branch
    currents, whose names carry a #, are left out."""
    lines = [f".nodeset v({name})={value}" for name, value in NODE_VOLTAGE.findall(text)]
    if not any(line.startswith(".nodeset v(vbp)=") for line in lines):
        raise adc_codes.MeasurementError("the network's operating point printed no bias voltages")
    return lines


def network_body(vdd, guesses=()):
    """AC voltage on x, and the currents that it drives into the output (Cf with the trim) and into sb (Cs),
    code by code; guesses are .nodeset lines for every operating point."""
    # One AC run serves both plates: the currents that x drives into the output and into sb gave every
    # code's gain within 5e-7 of runs that drove each plate and read x. Without guesses every operating point
    # failed the direct Newton and went on to gmin stepping, about 1800 iterations each at ss_cold, so
    # noopiter starts there; with the node voltages of code 0 as nodesets each takes about 13.
    lines = network_circuit() + list(guesses)
    lines += [".option rshunt=1e12" + ("" if guesses else " noopiter"), ".control", "set num_threads=1"]
    for code in CODES:
        for bit in range(5):
            on = (code >> bit) & 1
            lines += [f"alter vt{bit} dc = {vdd if on else 0}", f"alter vtb{bit} dc = {0 if on else vdd}"]
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for plate, source in (("f", "vout"), ("s", "vsb")):
            lines += [f"let c{plate}_{code} = abs(imag(i({source})))/(2*pi*{FREQUENCY:g})", f"print c{plate}_{code}"]
    # Ch, for the noise estimate
    lines += ["alter vx ac = 0", "alter vhp ac = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let ch = abs(imag(i(vbp)))/(2*pi*{FREQUENCY:g})", "print ch", ".endc"]
    return "\n".join(lines)


def gain_error_pct(gain, loss):
    return 100 * (gain * (1 + loss) / 2 - 1)


def loss_of(gain, value):
    """Loss of the stage against the network's gain 1 + Cs/Cf, from its dG in %."""
    return 2 * (1 + value / 100) / gain - 1


def reference_error_pct(gain, loss):
    """Error of the reference gain (Cs/Cf)(1 + loss), which sets the converter's full scale, in %."""
    return 100 * ((gain - 1) * (1 + loss) - 1)


@dataclass
class Table:
    """The network's gain by code, the anchor transient's dG (upper, lower), the stage's loss at each break,
    and, when asked for, the cycle gain against output amplitude."""

    gain: dict
    anchor: int
    measured: tuple
    loss_upper: float
    loss_lower: float
    amplitude: dict = None
    network: dict = None
    reads: dict = None

    @property
    def upper(self):
        return {code: gain_error_pct(self.gain[code], self.loss_upper) for code in self.gain}

    @property
    def lower(self):
        return {code: gain_error_pct(self.gain[code], self.loss_lower) for code in self.gain}

    def worse(self):
        upper, lower = self.upper, self.lower
        return {code: max(upper[code], lower[code], key=abs) for code in self.gain}

    def reference(self, loss):
        return {code: reference_error_pct(self.gain[code], loss) for code in self.gain}


def network_gain(text):
    network = adc_codes.log_values(text)
    gain = {}
    for code in CODES:
        if f"cf_{code}" not in network or f"cs_{code}" not in network:
            raise adc_codes.MeasurementError(f"no capacitance for code {code} in the network run")
        if network[f"cf_{code}"] <= 0:
            raise adc_codes.MeasurementError(f"no feedback capacitance at code {code}")
        gain[code] = 1 + network[f"cs_{code}"] / network[f"cf_{code}"]
    return gain


def break_steps(values, code, pairs=tuple(PATHS)):
    """dG (upper, lower) in % from the stored residues; with the upper pair alone, the lower break is
    taken as its mirror."""
    if missing := [name for name in pairs if f"r_{name}" not in values]:
        raise adc_codes.MeasurementError(f"no residue r_{missing[0]} at code {code}")
    upper = adc_codes.gain_error_pct(values["r_ua"] - values["r_ub"])
    if "lb" not in pairs:
        return upper, upper
    return upper, adc_codes.gain_error_pct(values["r_lb"] - values["r_la"])


def amplitude_gains(values):
    """Cycle gain change in % at 0.10 and 0.37 V of output against 0.25 V, from the first-cycle residues.
    The pair at +-0.125 V gives the gain at 0.25 V and the offset that the one-sided paths carry."""
    needed = [f"r1_{name}" for name in ("ua", "la", *AMPLITUDE_PATHS)]
    if missing := [name for name in needed if name not in values]:
        raise adc_codes.MeasurementError(f"no first-cycle residue {missing[0]}")
    offset = (values["r1_ua"] + values["r1_la"]) / 2
    reference = (values["r1_ua"] - values["r1_la"]) / (2 * PATHS["ua"][0])
    if reference <= 0:
        raise adc_codes.MeasurementError("the stage's first-cycle gain at 0.25 V is not positive")
    changes = {250: 0.0}
    for name, vin in AMPLITUDE_PATHS.items():
        changes[int(name[1:])] = 100 * ((values[f"r1_{name}"] - offset) / vin / reference - 1)
    return changes


def network_deck(setting):
    """The network's AC deck, with the node voltages of its operating point at code 0 as nodesets."""
    point, = spice_runs.run([setting.deck("network_op", operating_point_body())])
    return setting.deck("network", network_body(setting.vdd, nodesets(point)))


def table(setting, amplitude=False, pairs=tuple(PATHS)):
    """dG of every code at both break points, from the network and the anchor's transient."""
    decks = [network_deck(setting),
             setting.deck(f"stage{ANCHOR}", stage_body(ANCHOR, setting.root, amplitude, pairs))]
    texts = spice_runs.run(decks, together=True)
    gain = network_gain(texts[0])
    values = adc_codes.log_values(texts[1])
    measured = break_steps(values, ANCHOR, pairs)
    return Table(gain, ANCHOR, measured, loss_of(gain[ANCHOR], measured[0]), loss_of(gain[ANCHOR], measured[1]),
                 amplitude_gains(values) if amplitude else None, adc_codes.log_values(texts[0]), values)


def transient(setting, code):
    """dG (upper, lower) in % of the stage at one code, from its own transient."""
    text, = spice_runs.run([setting.deck(f"stage{code}_check", stage_body(code, setting.root))])
    return break_steps(adc_codes.log_values(text), code)


def print_table(result):
    upper, lower = result.upper, result.lower
    for code in CODES:
        print(f"dg_upper_{code} = {upper[code]:.5f}")
        print(f"dg_lower_{code} = {lower[code]:.5f}")
    print(f"largest_step_pct = {max(adc_codes.largest_step(upper), adc_codes.largest_step(lower)):.5f}")


def main():
    setting = spice_runs.Setting()
    result = table(setting)
    params = model_params.write(setting.folder / "model.params", model_params.from_table(result),
                                f"shortcycle_model parameters at {setting.corner}: dG table of the drawn stage, other blocks nominal")
    code = trim_procedure.choose(setting, params)
    upper, lower = transient(setting, code)

    print_table(result)
    print(f"dg_anchor_upper_{result.anchor} = {result.measured[0]:.5f}")
    print(f"dg_anchor_lower_{result.anchor} = {result.measured[1]:.5f}")
    print(f"trim_code = {code}")
    print(f"dg_transient_upper = {upper:.5f}")
    print(f"dg_transient_lower = {lower:.5f}")
    print(f"gain_error_pct = {max(abs(upper), abs(lower)):.5f}")
    print(f"table_error_pct = {max(abs(result.upper[code] - upper), abs(result.lower[code] - lower)):.5f}")
    best = adc_codes.best_code(result.worse())
    print(f"table_best_code = {best}")
    reference = [result.reference(loss)[code] for loss in (result.loss_upper, result.loss_lower)]
    print(f"ref_gain_error_pct = {max(reference, key=abs):.5f}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"trim: {error}")
