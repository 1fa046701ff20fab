"""Parameter files of the real-number model (rtl/shortcycle_model.sv), from a corner's stage runs."""

import math
from pathlib import Path

import adc_codes

BOLTZMANN = 1.380649e-23
# blocks that a bench did not simulate keep these values
NOMINAL = {"vref": adc_codes.VREF, "gain_amp_100": 0.0, "gain_amp_250": 0.0, "gain_amp_370": 0.0,
           "settle_fraction": 0.0, "threshold_h": 0.125, "threshold_l": -0.125, "threshold_last": 0.0,
           "noise_sample": 0.0, "noise_cycle": 0.0, "noise_latch": 0.0, "seed": 1}


def from_table(table, **measured):
    """Every name of the model: the dG and reference gain tables of the stage, then the measured
    blocks, and nominal values for the rest."""
    unknown = set(measured) - set(NOMINAL)
    if unknown:
        raise adc_codes.MeasurementError(f"no model parameter {sorted(unknown)[0]}")
    values = {**NOMINAL, **measured}
    upper, lower = table.upper, table.lower
    reference_upper, reference_lower = table.reference(table.loss_upper), table.reference(table.loss_lower)
    for code in sorted(table.gain):
        values[f"dg_upper_{code}"] = upper[code]
        values[f"dg_lower_{code}"] = lower[code]
        values[f"ref_upper_{code}"] = reference_upper[code]
        values[f"ref_lower_{code}"] = reference_lower[code]
    if table.amplitude:
        for level, change in table.amplitude.items():
            values[f"gain_amp_{level}"] = change
    return values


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
