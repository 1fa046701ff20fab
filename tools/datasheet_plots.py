#!/usr/bin/env python3
"""Datasheet plots: dG against trim code from the trim bench's logs, and the stage's amplify-phase settling."""

import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

import adc_codes
import overlap
import spice_runs
import stage_deck
from adc_codes import MeasurementError

CODES = range(32)
TRIMMED_LIMIT_PCT = 0.06
SETTLE_LIMIT_MV = 0.25
CONFIG = "margins/plots.toml"
BENCH = "settleplot"

# the settle bench's full-scale amplify step, at its trim code
PAIR = "p"
TRIM = 16
STORED_FILE = "settleplot_stored.txt"
OUTPUT_FILE = "settleplot_output.txt"
LONG_FILE = "settleplot_long.txt"
# the written waveform must agree with ngspice's own measure of the stored residue
AGREEMENT = 1e-6

ENTRY = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
EXTRACTED = re.compile(r"(?m)^\* residue_core, extracted\b")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def stage_source(netlist):
    """How residue_core is simulated, from the header comments that signoff writes into the cell netlist."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError:
        return None
    return "extracted residue_core" if EXTRACTED.search(text) else "schematic residue_core"


# trim bench logs

def log_entries(path, names):
    """{name: value} of the listed names in a log of `name = value` lines. Each must be there exactly once
    and be a finite number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    wanted, found = set(names), {}
    for line in text.splitlines():
        match = ENTRY.match(line)
        if not match or match[1] not in wanted:
            continue
        name, word = match[1], match[2]
        if name in found:
            raise MeasurementError(f"{path} gives {name} twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {word!r} is no number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} = {word} is not finite")
        found[name] = value

    if missing := [name for name in names if name not in found]:
        raise MeasurementError(f"{path} has no {missing[0]}")
    return found


def worse(upper, lower):
    """dG of the worse break point, with its sign."""
    return max(upper, lower, key=abs)


def trim_log(path):
    """({code: dG in %}, chosen code) from one trim bench log, dG being the worse break point of each code."""
    names = [f"dg_{side}_{code}" for code in CODES for side in ("upper", "lower")] + ["trim_code"]
    values = log_entries(path, names)
    chosen = values["trim_code"]
    if chosen != int(chosen) or int(chosen) not in CODES:
        raise MeasurementError(f"{path}: trim_code = {chosen:g} is no trim code")
    table = {code: worse(values[f"dg_upper_{code}"], values[f"dg_lower_{code}"]) for code in CODES}
    return table, int(chosen)


def corner_logs(arguments):
    """{corner: path} from CORNER=PATH arguments, in their order."""
    logs = {}
    for argument in arguments:
        corner, equals, path = argument.partition("=")
        if not equals or not corner or not path:
            raise MeasurementError(f"{argument!r} is not CORNER=PATH")
        if corner in logs:
            raise MeasurementError(f"corner {corner} is given twice")
        logs[corner] = Path(path)
    return logs


def dg_run_label(logs):
    """Where the logs come from, and the stage netlist beside them when every run has the same one."""
    folders = [path.resolve().parent for path in logs.values()]
    label = f"trim bench logs under {os.path.relpath(os.path.commonpath(folders))}"
    sources = {stage_source(folder / "cells.spice") for folder in folders}
    if len(sources) == 1 and None not in sources:
        label += f", {sources.pop()}"
    return label


def plot_dg(out, tables, run):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.axhspan(-TRIMMED_LIMIT_PCT, TRIMMED_LIMIT_PCT, color="tab:green", alpha=0.3, linewidth=0,
                 label=f"±{TRIMMED_LIMIT_PCT} % after trim")
    axes.axhline(0, color="black", linewidth=0.5)

    for corner, (table, chosen) in tables.items():
        line, = axes.plot(list(CODES), [table[code] for code in CODES], marker=".", markersize=4, linewidth=1,
                          label=f"{corner}, code {chosen} ({table[chosen]:+.3f} %)")
        axes.plot(chosen, table[chosen], "o", markersize=9, markerfacecolor="none", color=line.get_color())

    axes.set_xlim(-0.5, 31.5)
    axes.set_xticks(range(0, 32, 4))
    axes.set_xlabel("trim code")
    axes.set_ylabel("dG, worse break point (%)")
    axes.set_title(f"Interstage gain error at {', '.join(tables)}\n{run}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, title="corner, chosen code", title_fontsize=8)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def dg(args):
    logs = corner_logs(args.logs)
    if not logs:
        raise MeasurementError("no trim bench log given")

    # every log is read before anything is drawn
    tables = {corner: trim_log(path) for corner, path in logs.items()}
    plot_dg(args.out, tables, args.run or dg_run_label(logs))
    for corner, (table, chosen) in tables.items():
        print(f"{corner}: trim_code = {chosen}, dg = {table[chosen]:+.5f} %")


# settling of the amplify phase

def short_deck(include, name, vin, decision):
    """The settle bench's short path alone, whose stored residue and output are also written as text."""
    stored, output = stage_deck.residue_expression(name)
    read = stage_deck.read_time(1)
    lines = [stage_deck.STAGE_OPTIONS] + stage_deck.common(include, TRIM) + stage_deck.path(name, vin, [decision])
    lines += [".control", "set num_threads=1",
              f"save v(x{name}.bp) v(x{name}.hp) v(x{name}.bn) v(x{name}.hn) v(outp{name}) v(outn{name})",
              f"tran 5n {read + 20e-9:.7g} uic",
              f"let stored_{name} = {stored}",
              f"let output_{name} = {output}",
              f"meas tran r_{name} find stored_{name} at={read:.7g}",
              f"print r_{name}",
              f"wrdata {STORED_FILE} stored_{name}",
              f"wrdata {OUTPUT_FILE} output_{name}",
              ".endc"]
    return "\n".join(lines)


def long_deck(include, vin, decision):
    """The settle bench's long twin of the pair, which also writes its stored residue as text."""
    lines = stage_deck.long_twins(include, {PAIR: (vin, decision)}, "long", stage_deck.STRETCH, 0.0).splitlines()
    if ".endc" not in lines:
        raise MeasurementError("the long twin's deck has no .endc")
    at = len(lines) - 1 - lines[::-1].index(".endc")
    return "\n".join(lines[:at] + [f"wrdata {LONG_FILE} stored_l{PAIR}"] + lines[at:])


def read_wrdata(path):
    """(time, value) arrays from a two-column file that ngspice's wrdata wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 2 or not all(map(math.isfinite, row)):
            raise MeasurementError(f"{path} line {number} is not two numbers: {line.strip()!r}")
        rows.append(row)

    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    time, value = np.array(rows).T
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, value


def checked(wave, at, value, name):
    """The waveform, once its value at `at` agrees with ngspice's own measure of the same residue."""
    if abs(np.interp(at, *wave) - value) > AGREEMENT:
        raise MeasurementError(f"the written waveform disagrees with {name} at {at * 1e9:.1f} ns")
    return wave


def amplify_phase(text):
    """Start and end of the first cycle's amplify phase, at half supply on the pin clock phi2."""
    clocks = overlap.pin_clocks(text)
    rise, fall = overlap.crossings(*clocks["vphi2"])
    return stage_deck.cycle_start(0) + rise, stage_deck.cycle_start(0) + fall


def settle_error_mv(values):
    """The settle bench's error for this pair: stored residue of the short path against its long twin."""
    short, late = f"r_s{PAIR}", f"r_l{PAIR}"
    if missing := [name for name in (short, late) if name not in values]:
        raise MeasurementError(f"no stored residue {missing[0]} in the runs")
    return 1000 * abs(values[short] - values[late])


def final_values(time, late, end, stretch):
    """The long twin's stored residue that each time of the short path is compared with.

    Up to the end of the amplify phase it is the long twin's value at the end of its own phase, which
    lasts `stretch` longer. From then on both paths run the same clock edges `stretch` apart, so it is
    the long twin's value `stretch` later, and at the read time that is the residue the settle bench
    compares. The held value is not used during the amplify phase, because the sampling edge moves the
    stored residue of both paths alike, by about 0.5 mV at ss_cold."""
    aligned = np.where(time <= end, end, time) + stretch
    return np.interp(aligned, *late)


def phase_end_error_mv(stored, late, end):
    """Settling error at the fall of phi2, against the long twin at the fall of its own phi2."""
    return 1000 * abs(np.interp(end, *stored) - np.interp(end + stage_deck.STRETCH, *late))


def plot_settling(out, stored, output, late, phase, read, figures, title):
    plt = pyplot()
    start, end = phase
    at_end, error_mv = figures
    first, last = start - 20e-9, read + 15e-9

    def window(wave):
        time, value = wave
        inside = (time >= first) & (time <= last)
        return (time[inside] - start) * 1e9, value[inside]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=80,
                                         gridspec_kw={"height_ratios": [1, 1.3]})
    final = np.interp(end + stage_deck.STRETCH, *late)
    top.plot(*window(output), linewidth=0.8, color="tab:gray", label="output, v(outpsp) - v(outnsp)")
    top.plot(*window(stored), linewidth=1.2, color="tab:blue", label="residue stored on Ch")
    top.axhline(final, color="black", linewidth=0.6, linestyle=":",
                label=f"long twin at its phase end, {final * 1000:.2f} mV")
    top.set_ylabel("differential (V)")
    top.legend(fontsize=7, loc="center right")

    time, residue = stored
    after = (time >= start) & (time <= last)
    error = 1000 * np.abs(residue[after] - final_values(time[after], late, end, stage_deck.STRETCH))
    bottom.semilogy((time[after] - start) * 1e9, np.maximum(error, 1e-6), linewidth=1.0, color="tab:blue",
                    label="stored residue - long twin")
    bottom.axhline(SETTLE_LIMIT_MV, color="tab:red", linestyle="--", linewidth=1, label=f"limit {SETTLE_LIMIT_MV} mV")
    bottom.plot((end - start) * 1e9, at_end, "s", color="black", markersize=4,
                label=f"at the fall of phi2, {at_end:.4f} mV")
    bottom.plot((read - start) * 1e9, error_mv, "o", color="tab:blue", markersize=5,
                label=f"at the read time (error_mv), {error_mv:.4f} mV")
    bottom.set_ylim(1e-4, 2e3)
    bottom.set_ylabel("|residue - final value| (mV)")
    bottom.set_xlabel("time from the rise of phi2 (ns)")
    bottom.legend(fontsize=7, loc="upper right")

    for axes in (top, bottom):
        axes.axvline((end - start) * 1e9, color="black", linewidth=0.8, linestyle="--")
        axes.axvline((read - start) * 1e9, color="black", linewidth=0.6, linestyle=":")
        axes.grid(alpha=0.3)
    for label, at in (("phi2 falls", end), ("read", read)):
        top.text((at - start) * 1e9, top.get_ylim()[1], f" {label}", fontsize=7, va="top")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def settle(args):
    setting = spice_runs.Setting()
    include = setting.root / "spice" / "shortcycle_adc.spice"
    vin, decision = stage_deck.STEP_PAIRS[PAIR]
    short = short_deck(include, "s" + PAIR, vin, decision)
    decks = [setting.deck("settleplot_short", short), setting.deck("settleplot_long", long_deck(include, vin, decision))]

    values = {}
    for text in spice_runs.run(decks, together=True):
        values.update(adc_codes.log_values(text))
    error_mv = settle_error_mv(values)

    # a fallback rerun writes its text files in the same folder, over the first try's
    read = stage_deck.read_time(1)
    stored = checked(read_wrdata(setting.folder / STORED_FILE), read, values[f"r_s{PAIR}"], f"r_s{PAIR}")
    late = checked(read_wrdata(setting.folder / LONG_FILE), read + stage_deck.STRETCH, values[f"r_l{PAIR}"],
                   f"r_l{PAIR}")
    output = read_wrdata(setting.folder / OUTPUT_FILE)

    print(f"r_s{PAIR} = {values[f'r_s{PAIR}']:.7f}")
    print(f"r_l{PAIR} = {values[f'r_l{PAIR}']:.7f}")
    phase = amplify_phase(short)
    at_end = phase_end_error_mv(stored, late, phase[1])
    print(f"phase_end_error_mv = {at_end:.5f}")
    print(f"error_mv = {error_mv:.5f}")

    source = stage_source(setting.netlist) or "unknown stage netlist"
    title = (f"Amplify-phase settling after a full-scale step (vin 0, d = +1), {setting.corner}\n"
             f"signoff sim {CONFIG} {BENCH} --corner {setting.corner}, {source}")
    picture = setting.folder / f"settling_{setting.corner}.png"
    plot_settling(picture, stored, output, late, phase, read, (at_end, error_mv), title)

    # doc/ is written only on request, so that a signoff run leaves the tree as it was
    if os.environ.get("DATASHEET_PLOTS") == "1":
        target = setting.root / "doc" / picture.name
        shutil.copyfile(picture, target)
        print(f"{BENCH}: wrote {target.relative_to(setting.root)}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    trim = commands.add_parser("dg", help="dG against trim code from trim bench logs")
    trim.add_argument("--out", required=True, help="PNG to write")
    trim.add_argument("--run", help="title line that names the run (default: the logs' folder)")
    trim.add_argument("logs", nargs="+", metavar="CORNER=PATH", help="trim bench log of one corner")
    commands.add_parser("settle", help="settling of the amplify phase, run through signoff as a command bench")
    args = parser.parse_args(argv)

    try:
        {"dg": dg, "settle": settle}[args.command](args)
    except MeasurementError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
