#!/usr/bin/env python3
"""The dense input set on transistors at this corner, each code against ideal with the model's code beside
it, and the same inputs at two tolerances."""

import argparse
import resource
import subprocess
import sys
from pathlib import Path

import adc_codes
import convert
import converter_deck
import spice_runs

INPUTS = Path(__file__).resolve().parent.parent / "tests" / "cases" / "dense_inputs.txt"
# the deck at the sign-off's own tolerances, for the tolerance comparison
SIGNOFF_OPTIONS = converter_deck.OPTIONS.replace("reltol=2e-3 abstol=1e-10", "reltol=1e-4 abstol=1e-12")
CYCLES = 10


def picked(inputs, numbers):
    """The inputs at 1-based positions, in the order given."""
    if not numbers:
        return list(inputs)
    if any(not 1 <= number <= len(inputs) for number in numbers) or len(set(numbers)) != len(numbers):
        raise adc_codes.MeasurementError(f"positions {numbers} do not pick distinct inputs of {len(inputs)}")
    return [inputs[number - 1] for number in numbers]


def fallbacks(deck):
    """How many fallback tries spice_runs made for the deck, from the decks it wrote beside it."""
    return len(list(deck.parent.glob(f"{deck.stem}_fallback*.sp")))


def clear_fallbacks(deck):
    for stale in deck.parent.glob(f"{deck.stem}_fallback*"):
        stale.unlink()


def decision_levels(values, count):
    """{(conversion, cycle): differential output at the decision}, for every conversion and cycle."""
    levels = {}
    for index in range(1, count + 1):
        for cycle in range(1, CYCLES + 1):
            name = f"d{index}_{cycle}"
            if name not in values:
                raise adc_codes.MeasurementError(f"the log has no decision level {name}")
            levels[index, cycle] = values[name]
    return levels


def decisions(levels, index):
    """Decisions 1 to 9 of a conversion from its levels: each residue is twice the last less d Vref."""
    return [round((2 * levels[index, cycle] - levels[index, cycle + 1]) / adc_codes.VREF) for cycle in range(1, CYCLES)]


def input_referred(loose, tight, index):
    """Largest change of a level between two runs, referred to the input (divided by 2 for every cycle
    before it), in V, and its cycle. Levels after the first decision that differs are left out, because
    there the residues part by a whole reference step and the code still agrees through redundancy."""
    same = [a == b for a, b in zip(decisions(loose, index), decisions(tight, index))] + [False]
    last = same.index(False) + 1
    changes = {cycle: abs(loose[index, cycle] - tight[index, cycle]) / 2 ** (cycle - 1) for cycle in range(1, last + 1)}
    cycle = max(changes, key=changes.__getitem__)
    return changes[cycle], cycle


def compare(loose, tight):
    """Figures of two runs of the same inputs: code changes, decisions that differ, and the largest level
    change referred to the input, in uV, with the conversion and cycle where it is."""
    codes_loose, levels_loose = loose
    codes_tight, levels_tight = tight
    if len(codes_loose) != len(codes_tight) or set(levels_loose) != set(levels_tight):
        raise adc_codes.MeasurementError("the two runs do not cover the same inputs")
    inputs = range(1, len(codes_loose) + 1)
    referred = {index: input_referred(levels_loose, levels_tight, index) for index in inputs}
    worst = max(referred, key=lambda index: referred[index][0])
    return {"code_changes": sum(a != b for a, b in zip(codes_loose, codes_tight)),
            "decision_changes": sum(a != b for index in inputs
                                    for a, b in zip(decisions(levels_loose, index), decisions(levels_tight, index))),
            "level_change_uv": 1e6 * referred[worst][0],
            "level_change_conversion": worst, "level_change_cycle": referred[worst][1]}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(setting, name, inputs, code, options, decisions):
    include = setting.root / "spice" / "shortcycle_adc.spice"
    deck = setting.deck(name, converter_deck.body(inputs, code, setting.logic_model(), include, options, decisions))
    clear_fallbacks(deck)
    return deck


def read(text, count, vdd, decisions):
    codes = adc_codes.codes_from_log(text, count, vdd)
    return codes, decision_levels(adc_codes.log_values(text), count) if decisions else {}


CORNERS = ("ss_cold", "ss_hot")
TOLERANCE_CORNER = "tt"


def bench_log(folder, bench, corner):
    path = Path(folder) / corner / "spec" / bench / corner / "command.log"
    if not path.exists():
        raise adc_codes.MeasurementError(f"{path} is missing")
    return adc_codes.log_values(path.read_text(errors="replace"))


def need(values, *names):
    if missing := [name for name in names if name not in values]:
        raise adc_codes.MeasurementError(f"a log has no {missing[0]}")
    return [values[name] for name in names]


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def count(values):
    inputs = 0
    while f"input{inputs + 1}" in values:
        inputs += 1
    if not inputs:
        raise adc_codes.MeasurementError("a log lists no input")
    return inputs


def report(folder, commit):
    """doc/dense.rst from the logs of make dense."""
    lines = ["Dense input set", "===============", "",
             f".. Written by tools/dense.py --report from the logs of make dense on commit {commit}; do not edit.", "",
             "The whole converter, with the extracted stage and the logic in Icarus, converts the dense input set",
             "(tests/cases/dense_inputs.txt) at the slow corners at the code that the trim procedure chooses, and the",
             "real-number model converts the same inputs at the same code. A fallback is a rerun at a tighter",
             "tolerance after a timestep too small.", ""]
    for corner in CORNERS:
        values = bench_log(folder, "dense", corner)
        inputs = count(values)
        code, worst, model_worst, fallbacks, cpu = need(values, "trim_code", "error_lsb", "model_error_lsb",
                                                        "fallbacks", "deck_cpu_s")
        title = f"{corner}, trim code {int(code)}"
        lines += [title, "-" * len(title), "",
                  f"Worst error {int(worst)} LSB, worst model difference {int(model_worst)} LSB, {int(fallbacks)} fallbacks,",
                  f"{cpu / 60:.1f} CPU-minutes for the {inputs} conversions.", ""]
        rows = []
        for index in range(1, inputs + 1):
            vin, found, ideal, modelled = need(values, f"input{index}", f"code{index}", f"ideal{index}", f"model_code{index}")
            rows.append([f"{vin:+.4f}", int(ideal), int(found), f"{int(found - ideal):+d}", int(modelled), f"{int(modelled - found):+d}"])
        lines += rst_table(["input (V)", "ideal", "code", "error", "model", "model - code"], rows) + [""]

    values = bench_log(folder, "tolerance", TOLERANCE_CORNER)
    inputs = count(values)
    code, changes, cpu = need(values, "trim_code", "code_changes", "deck_cpu_s")
    title = f"Tolerance at {TOLERANCE_CORNER}"
    lines += [title, "-" * len(title), "",
              f"{inputs} inputs at code {int(code)}, in one deck at the deck's reltol 2e-3 and in one at the sign-off's 1e-4.",
              "A level is the differential output 1 ns before the latches' input plates open, at each of the ten",
              "decisions of a conversion. The table gives the change of the held input between the two tolerances,",
              "and the largest change of a level divided by 2 for every cycle before it, up to the first decision",
              f"that differs. {int(changes)} of {inputs} codes differ; both decks took {cpu / 60:.1f} CPU-minutes together.", ""]
    rows = []
    for index in range(1, inputs + 1):
        vin, loose, tight = need(values, f"input{index}", f"code{index}", f"signoff_code{index}")
        levels = {label: {(index, cycle): value for cycle, value in
                          enumerate(need(values, *(f"{prefix}d{index}_{cycle}" for cycle in range(1, CYCLES + 1))), 1)}
                  for label, prefix in (("deck", ""), ("signoff", "signoff_"))}
        held = abs(levels["deck"][index, 1] - levels["signoff"][index, 1])
        change, cycle = input_referred(levels["deck"], levels["signoff"], index)
        differing = sum(a != b for a, b in zip(decisions(levels["deck"], index), decisions(levels["signoff"], index)))
        rows.append([f"{vin:+.4f}", int(loose), int(tight), f"{1e6 * held:.0f}", f"{1e6 * change:.0f}", cycle, differing])
    lines += rst_table(["input (V)", "code at 2e-3", "code at 1e-4", "held input (uV)", "input-referred (uV)",
                        "at decision", "decisions that differ"], rows)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, help="trim code; without it, the code that the trim procedure chooses")
    parser.add_argument("--pick", help="1-based positions in the input list, comma-separated; all without it")
    parser.add_argument("--tolerance", action="store_true",
                        help="run the inputs at the deck's tolerance and at the sign-off's, and compare")
    parser.add_argument("--decisions", action="store_true", help="print the output level at every decision")
    parser.add_argument("--inputs", type=Path, default=INPUTS)
    parser.add_argument("--report", type=Path, help="write doc/dense.rst's text from the logs of make dense under this folder")
    args = parser.parse_args()
    if args.report:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
        sys.stdout.write(report(args.report, commit or "unknown"))
        return
    setting = spice_runs.Setting()
    numbers = [int(word) for word in args.pick.split(",")] if args.pick else []
    inputs = picked(adc_codes.dc_inputs(args.inputs), numbers)
    decisions = args.decisions or args.tolerance

    code, params = args.code, None
    if code is None:
        code, params = convert.procedure_code(setting)
    print(f"trim_code = {code}")

    runs = {"deck": converter_deck.OPTIONS}
    if args.tolerance:
        runs["signoff"] = SIGNOFF_OPTIONS
    decks = {label: run_deck(setting, f"dense_{label}", inputs, code, options, decisions)
             for label, options in runs.items()}
    before = children_cpu()
    texts = spice_runs.run(list(decks.values()), workers=len(decks))
    cpu = children_cpu() - before
    results = {label: read(text, len(inputs), setting.vdd, decisions) for label, text in zip(decks, texts)}
    tries = {label: fallbacks(deck) for label, deck in decks.items()}
    # a fallback would rerun the sign-off's deck at a looser tolerance than its own
    if tries.get("signoff"):
        raise adc_codes.MeasurementError("the deck at the sign-off's tolerance stopped with a timestep too small")

    codes, levels = results["deck"]
    modelled = convert.model_codes(setting, params, code, inputs) if params is not None else None
    for index, (vin, found) in enumerate(zip(inputs, codes), 1):
        print(f"input{index} = {vin}")
        print(f"code{index} = {found}")
        print(f"ideal{index} = {adc_codes.ideal_code(vin)}")
        if modelled:
            print(f"model_code{index} = {modelled[index - 1]}")
        if args.tolerance:
            print(f"signoff_code{index} = {results['signoff'][0][index - 1]}")
    for (index, cycle), level in sorted(levels.items()):
        print(f"d{index}_{cycle} = {level:.6f}")
        if args.tolerance:
            print(f"signoff_d{index}_{cycle} = {results['signoff'][1][index, cycle]:.6f}")

    worst, at = adc_codes.worst_error(codes, inputs)
    print(f"error_lsb = {worst}")
    print(f"error_input = {inputs[at]}")
    if modelled:
        differences = [abs(a - b) for a, b in zip(modelled, codes)]
        print(f"model_error_lsb = {max(differences)}")
        print(f"model_error_input = {inputs[differences.index(max(differences))]}")
    for label, count in tries.items():
        print(f"fallbacks_{label} = {count}")
    print(f"fallbacks = {sum(tries.values())}")
    print(f"deck_cpu_s = {cpu:.0f}")
    if args.tolerance:
        for name, value in compare(results["deck"], results["signoff"]).items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"dense: {error}")
