#!/usr/bin/env python3
"""Offset of one die split by block: the die's own draws in one block at a time, every other block quiet.

A deck of the die tracks 0 V and runs one cycle with decision 0. Two figures come from it: the OTA's
offset in its closed-loop reset (the die's signature) and the residue stored after the cycle, which is
the converter's input-referred offset to first order, because every later cycle doubles the input and
the offset together.

The kit draws each device's mismatch in netlist order, and a device with mm_ok=0 draws nothing, so every
later device would take another device's draws. A quiet device here draws as many numbers as the kit's
device does and uses none of them: a MOS keeps its draws with the kit's mismatch sigmas scoped down to
1e-30 around it, and a MIM capacitor, whose sigma is a literal in the kit, is the kit's cap_cmim with
mm_ok=0 beside two 1 POhm resistors that take its two draws.
"""

import re
import sys
from pathlib import Path

import adc_codes
import spice_runs
import stage_deck

GROUPS = ("pair", "mirrors", "boost_pcas_inputs", "boost_pcas", "boost_ncas", "boost_refs", "cmfb", "capacitors",
          "switches", "bias", "latches", "kit_cells")
# Nets of the OTA's gain-boost amplifiers: those of the PMOS cascodes' amplifiers, of the NMOS cascodes'
# amplifiers and of their shared references.
BOOSTER_NETS = {"boost_pcas": {f"xota_{net}" for net in ("tbp", "tbn", "dbp", "dbn", "gpp", "gpn")},
                "boost_ncas": {f"xota_{net}" for net in ("tap", "tan", "dap", "dan", "gnp", "gnn")},
                "boost_refs": {f"xota_{net}" for net in ("pb", "vrefp", "vrefn")}}
DEVICE = re.compile(r"^(x\S*)\s+(.*?)\s+(sg13_lv_nmos|sg13_lv_pmos|cap_cmim)(\s.*)?$", re.I)
SIGNATURE_TIME = 1.30e-6
NAME = "d"

QUIET = """* quiet kit devices: the draws are taken and not used
.subckt sg13_lv_nmos_quiet d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 pd=0 ps=0 pre_layout=1
.param sg13g2_lv_nmos_delvto_mm=1e-30 sg13g2_lv_nmos_factuo_mm=1e-30 sg13g2_lv_nmos_dw_mm=1e-30 sg13g2_lv_nmos_dl_mm=1e-30
x d g s b sg13_lv_nmos w={w} l={l} ng={ng} m={m} as={as} ad={ad} pd={pd} ps={ps} pre_layout={pre_layout}
.ends
.subckt sg13_lv_pmos_quiet d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 pd=0 ps=0 pre_layout=1
.param sg13g2_lv_pmos_delvto_mm=1e-30 sg13g2_lv_pmos_factuo_mm=1e-30 sg13g2_lv_pmos_dw_mm=1e-30 sg13g2_lv_pmos_dl_mm=1e-30
x d g s b sg13_lv_pmos w={w} l={l} ng={ng} m={m} as={as} ad={ad} pd={pd} ps={ps} pre_layout={pre_layout}
.ends
.subckt cap_cmim_quiet plus minus w=7u l=7u m=1
rdraw1 plus minus r='agauss(1e15, 1, 1)'
rdraw2 plus minus r='agauss(1e15, 1, 1)'
x plus minus cap_cmim w={w} l={l} m={m} mm_ok=0
.ends
"""


def core_group(nets, model):
    """Block of a device of the drawn stage, from the nets it touches."""
    if model == "cap_cmim":
        return "cmfb" if any(net == "cmfb" or net.startswith("xcmfb_") for net in nets) else "capacitors"
    drain, gate, source, _ = nets
    if model == "sg13_lv_nmos" and gate in ("gp", "gn") and {drain, source} & {"xota_foldp", "xota_foldn"}:
        return "pair"
    tails = {"xota_tbp", "xota_tbn"}
    if model == "sg13_lv_nmos" and {drain, source} & tails and gate != "vbn":
        return "boost_pcas_inputs"
    for group, names in BOOSTER_NETS.items():
        if {drain, source} & names:
            return group
    if any(net.startswith("xota_") for net in nets):
        return "mirrors"
    if any(net.startswith("xcmfb_") for net in nets) or gate in ("pre", "preb"):
        return "cmfb"
    if any(net.startswith("xcap_") for net in nets):
        return "switches"
    raise adc_codes.MeasurementError(f"no block for a {model} on {' '.join(nets)} in the drawn stage")


SUBCKT_GROUPS = {"tgate": "switches", "bias_mirror": "bias", "latch_sa": "latches", "phase_gen": "kit_cells"}


def classify(text, default=None):
    """(line index, group) of every kit device in a netlist text."""
    found, subckt = [], None
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1].lower()
            continue
        if words and words[0].lower() == ".ends":
            subckt = None
            continue
        match = DEVICE.match(line.strip())
        if not match:
            continue
        model = match.group(3).lower()
        nets = match.group(2).split()
        if subckt == "residue_core":
            group = core_group(nets, model)
        elif subckt in SUBCKT_GROUPS:
            group = SUBCKT_GROUPS[subckt]
        elif default:
            group = default
        else:
            raise adc_codes.MeasurementError(f"no block for device {match.group(1)} in subcircuit {subckt}")
        found.append((index, group))
    return found


def quieted(text, devices, active, method="quiet"):
    """The netlist with every device outside the active groups made quiet (or given mm_ok=0)."""
    lines = text.splitlines()
    for index, group in devices:
        if group in active:
            continue
        match = DEVICE.match(lines[index].strip())
        name, nets, model, rest = match.group(1), match.group(2), match.group(3), match.group(4) or ""
        if method == "mm_ok":
            lines[index] = f"{name} {nets} {model}{rest} mm_ok=0"
        else:
            lines[index] = f"{name} {nets} {model.lower()}_quiet{rest}"
    return "\n".join(lines) + "\n"


def die_order(lines, name):
    """The macro's instances (adc_analog, then both latches) ahead of every other line of a path, so
    that they take the first draws as in every deck of a die."""
    heads = (f"x{name} ", f"xlh{name} ", f"xll{name} ")
    macro, rest, current = [], [], None
    for line in lines:
        if line.startswith("+") and current is not None:
            current.append(line)
            continue
        current = macro if line.startswith(heads) else rest
        current.append(line)
    if len(macro) < 3:
        raise adc_codes.MeasurementError("the path has no macro instance")
    return macro + rest


def deck_body(folder):
    """One instance that tracks 0 V and runs one cycle with decision 0, from the files in folder."""
    lines = stage_deck.common(str(folder / "shortcycle_adc.spice"), 16)
    lines += die_order(stage_deck.path(NAME, 0.0, [0]), NAME)
    read = stage_deck.read_time(1)
    lines += [stage_deck.STAGE_OPTIONS, ".control", "set num_threads=1",
              f"save v(outp{NAME}) v(outn{NAME}) v(vcm) v(x{NAME}.xcore.cmfb) v(vcmi{NAME}) v(x{NAME}.vbp) v(x{NAME}.vbn)"
              f" v(x{NAME}.bp) v(x{NAME}.hp) v(x{NAME}.bn) v(x{NAME}.hn)",
              f"tran 5n {read + 20e-9:.7g} uic",
              f"let differential = v(outp{NAME})-v(outn{NAME})",
              f"let common = (v(outp{NAME})+v(outn{NAME}))/2-v(vcm)",
              f"let stored = {stage_deck.residue_expression(NAME)[0]}",
              f"meas tran signature find differential at={SIGNATURE_TIME:.7g}",
              f"meas tran residue find stored at={read:.7g}",
              f"meas tran cm find common at={SIGNATURE_TIME:.7g}",
              "print signature residue cm", ".endc"]
    return "\n".join(lines)


def write_run(setting, label, sources, active, method="quiet"):
    """A folder with the netlists of one run and its deck; returns the deck's path."""
    folder = setting.folder / label
    folder.mkdir(exist_ok=True)
    for name, (text, devices) in sources.items():
        (folder / name).write_text(quieted(text, devices, active, method))
    (folder / "quiet.spice").write_text(QUIET)
    deck = folder / f"{label}.sp"
    deck.write_text(f"* offset of one die, {label}\n.include {setting.header}\n.include {folder / 'quiet.spice'}\n"
                    f".include {folder / 'cells.spice'}\n.include {folder / 'stdcells.spice'}\n"
                    f"{deck_body(folder)}\n.end\n")
    return deck


def sources(setting):
    """Each netlist that the deck reads, with its kit devices by block."""
    root = setting.root / "spice"
    texts = {"cells.spice": (setting.netlist.read_text(), None),
             "shortcycle_adc.spice": ((root / "shortcycle_adc.spice").read_text(), None),
             "phase_gen.spice": ((root / "phase_gen.spice").read_text(), None),
             "switch_drive.spice": ((root / "switch_drive.spice").read_text(), None),
             "stdcells.spice": (spice_runs.STANDARD_CELLS.read_text(), "kit_cells")}
    out = {}
    for name, (text, default) in texts.items():
        out[name] = (text, classify(text, default))
    return out


RUNS = {"whole": GROUPS, "none": (), **{group: (group,) for group in GROUPS}}


def figures(values):
    """Signature and residue of each run in uV and mV, each block's share and the parts' sum against the
    whole die, less the nominal devices' own figure."""
    out = {}
    for quantity, scale, unit in (("signature", 1e6, "uv"), ("residue", 1e3, "mv")):
        for run in list(RUNS) + ["pair_mm_ok"]:
            if (run, quantity) not in values:
                raise adc_codes.MeasurementError(f"the {run} run printed no {quantity}")
        nominal = values["none", quantity]
        parts = {group: scale * (values[group, quantity] - nominal) for group in GROUPS}
        whole = scale * (values["whole", quantity] - nominal)
        for group, value in parts.items():
            out[f"{quantity}_{group}_{unit}"] = value
        out[f"{quantity}_whole_{unit}"] = whole
        out[f"{quantity}_nominal_{unit}"] = scale * nominal
        out[f"{quantity}_parts_sum_{unit}"] = sum(parts.values())
        out[f"{quantity}_sum_error_{unit}"] = sum(parts.values()) - whole
        out[f"{quantity}_pair_mm_ok_{unit}"] = scale * (values["pair_mm_ok", quantity] - nominal)
    return out


def main():
    setting = spice_runs.Setting()
    netlists = sources(setting)
    counts = {group: sum(1 for devices in netlists.values() for _, g in devices[1] if g == group) for group in GROUPS}
    for group, count in counts.items():
        print(f"devices_{group} = {count}")
    decks = {run: write_run(setting, run, netlists, active) for run, active in RUNS.items()}
    decks["pair_mm_ok"] = write_run(setting, "pair_mm_ok", netlists, ("pair",), method="mm_ok")
    values = {}
    for run, text in zip(decks, spice_runs.run(list(decks.values()))):
        for name, value in adc_codes.log_values(text).items():
            values[run, name] = value
    for name, value in figures(values).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"offset_blocks: {error}")
