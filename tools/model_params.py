"""Parameter files of the real-number model (rtl/shortcycle_model.sv), from a corner's stage runs."""

import math
from pathlib import Path

import adc_codes

# the anchor paths ua and la hold +-Vref/4
PATHS_VIN = adc_codes.VREF / 4

BOLTZMANN = 1.380649e-23
# blocks that a bench did not simulate keep these values
NOMINAL = {"vref": adc_codes.VREF, "gain_amp_100": 0.0, "gain_amp_250": 0.0, "gain_amp_370": 0.0,
           "settle_fraction": 0.0, "threshold_h": 0.125, "threshold_l": -0.125, "threshold_last": 0.0,
           "noise_sample": 0.0, "noise_cycle": 0.0, "noise_latch": 0.0, "seed": 1,
           "sample_gain": 0.0, "sample_offset": 0.0, "cycle_offset": 0.0}
# anchor paths whose first hold and first residue give the sample, offset and reference terms
PLUS, MINUS = "ua", "la"


def from_table(table, **measured):
    """Every name of the model: the dG and reference gain tables of the stage, then the measured
    blocks, and nominal values for the rest."""
    unknown = set(measured) - set(NOMINAL)
    if unknown:
        raise adc_codes.MeasurementError(f"no model parameter {sorted(unknown)[0]}")
    values = {**NOMINAL, **anchor_terms(table), **measured}
    upper, lower = table.upper, table.lower
    reference_upper, reference_lower = measured_reference(table)
    for code in sorted(table.gain):
        values[f"dg_upper_{code}"] = upper[code]
        values[f"dg_lower_{code}"] = lower[code]
        values[f"ref_upper_{code}"] = reference_upper[code]
        values[f"ref_lower_{code}"] = reference_lower[code]
    if table.amplitude:
        for level, change in table.amplitude.items():
            values[f"gain_amp_{level}"] = change
    return values


def _reads(table, names):
    reads = table.reads or {}
    if missing := [name for name in names if name not in reads]:
        raise adc_codes.MeasurementError(f"the anchor run has no {missing[0]}")
    return [reads[name] for name in names]


def anchor_terms(table):
    """sample_gain (%) and sample_offset (V) of the input held on Ch, and cycle_offset (V) added in each
    amplify phase, from the first hold and the first residue of the anchor's paths at +-Vref/4 (decision 0)."""
    held_plus, held_minus, first_plus, first_minus = _reads(
        table, [f"r0_{PLUS}", f"r0_{MINUS}", f"r1_{PLUS}", f"r1_{MINUS}"])
    vin = PATHS_VIN
    gain = (held_plus - held_minus) / (2 * vin)
    offset = (held_plus + held_minus) / 2
    cycle_gain = 2 * (1 + table.measured[0] / 100)
    return {"sample_gain": 100 * (gain - 1), "sample_offset": offset,
            "cycle_offset": (first_plus + first_minus) / 2 - cycle_gain * offset}


def measured_reference(table):
    """Reference gain error tables in %, upper and lower. The anchor's first residues with decisions 0 and
    +1 from the same held input differ by exactly the reference step, offsets and cycle gain cancelling, and
    the other codes follow the network's Cs/Cf against the anchor's. The lower break without its own pair
    is the mirror of the upper."""
    plain, plus = _reads(table, ["r1_ua", "r1_ub"])
    upper_step = (plain - plus) / adc_codes.VREF
    if table.reads and "r1_lb" in table.reads:
        minus, plain_lower = _reads(table, ["r1_lb", "r1_la"])
        lower_step = (minus - plain_lower) / adc_codes.VREF
    else:
        lower_step = upper_step
    ratio = {code: (table.gain[code] - 1) / (table.gain[table.anchor] - 1) for code in table.gain}
    return ({code: 100 * (upper_step * ratio[code] - 1) for code in table.gain},
            {code: 100 * (lower_step * ratio[code] - 1) for code in table.gain})


def write(path, values, title):
    """A `name = value` file for load_parameters, with a title line."""
    for name, value in values.items():
        if not math.isfinite(value):
            raise adc_codes.MeasurementError(f"model parameter {name} is {value}")
    lines = [f"# {title}"] + [f"{name} = {int(value) if name == 'seed' else f'{value:.9g}'}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def sampled_noise(capacitance, kelvin):
    """Differential rms noise that a switch leaves on a pair of capacitors, kT/C on each side."""
    if capacitance <= 0:
        raise adc_codes.MeasurementError("no capacitance for a kT/C noise estimate")
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance)
