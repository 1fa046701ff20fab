#!/usr/bin/env python3
"""Block parameters of the real-number model at this corner, and its linearity and spectrum in Icarus.

The stage's dG table and its gain against amplitude come from the drawn stage, the latch thresholds from
the threshold bench's bisection with nominal devices, and the noise from .noise of the stage in its amplify
and hold configurations plus kT/C of the capacitors. ngspice's devices are silent in a transient, so the
noise is an estimate.
"""

import math
import sys

import adc_codes
import model_figures
import model_params
import spice_runs
import trim_procedure
import trim_table

UNTRIMMED = 16
# Latch gate node of latch_sa: Cin of 80 fF, Csh of 20 fF and about 10 fF of gate. .noise has no meaning
# at a regenerating latch, so its noise is the kT/C that the reset leaves on the gates, referred to the
# OTA output; the input pair's own noise in the decision is left out, and redundancy absorbs both in
# every decision but the last, whose weight is 1/512 of the input.
LATCH_GATE_CAPACITANCE = 110e-15
LATCH_ATTENUATION = 110 / 80


def threshold_body(root):
    """The threshold bench's deck on this corner's cells, with nominal devices."""
    text = (root / "benches" / "threshold.sp").read_text()
    include = ".include ../spice/phase_gen.spice"
    if include not in text:
        raise adc_codes.MeasurementError("the threshold deck no longer includes the phase generator as expected")
    lines = text.replace(include, f".include {root / 'spice' / 'phase_gen.spice'}").splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def noise_body(root):
    """The stage with its loop closed, in amplify and then in hold: integrated output noise."""
    lines = [f".include {root / 'benches' / 'stage_cfg.spice'}",
             "vdd vdd 0 {vdd}", "vcm vcm 0 {vdd/2}", ".param amp=1 hold=0 rst=0",
             "xs op on yp yn vdd 0 vcm stage_cfg amp={amp} hold={hold} rst={rst}",
             "vjp yp op dc 0 ac 1", "vjn yn on dc 0 ac 1 180",
             ".option rshunt=1e12 itl1=1000", ".control", "set num_threads=1"]
    for label, amp, hold in (("amp", 1, 0), ("hold", 0, 1)):
        lines += [f"alterparam amp={amp}", f"alterparam hold={hold}", "reset",
                  # the integrated noise is the last plot that the analysis makes
                  "noise v(yp,yn) vjp dec 20 1k 1g",
                  f"let noise_{label} = onoise_total", f"print noise_{label}"]
    lines.append(".endc")
    return "\n".join(lines)


def noise_figures(values, table, kelvin):
    """noise_sample (input-referred) and noise_cycle (at a residue), differential rms volts."""
    for name in ("noise_amp", "noise_hold", "ch", f"cs_{table.anchor}", f"cf_{table.anchor}"):
        if name not in values:
            raise adc_codes.MeasurementError(f"no {name} in the noise runs")
    cs, cf = values[f"cs_{table.anchor}"], values[f"cf_{table.anchor}"]
    hold = model_params.sampled_noise(values["ch"], kelvin)
    top_plate = model_params.sampled_noise(cs + cf, kelvin) * (cs + cf) / cf
    return {"noise_sample": math.hypot(hold, values["noise_hold"]),
            "noise_cycle": math.sqrt(values["noise_amp"] ** 2 + top_plate ** 2 + hold ** 2)}


def latch_noise(kelvin):
    """kT/C that the reset leaves on the latch gates, referred to the output through Cin and the gate."""
    return model_params.sampled_noise(LATCH_GATE_CAPACITANCE, kelvin) * LATCH_ATTENUATION


def icarus(setting, params, trim, name, sine_only=False):
    """DNL, INL and missing codes from the code-density ramp, and the sine's figures; with sine_only, the
    sine alone."""
    folder = setting.folder / name
    folder.mkdir(exist_ok=True)
    spice_runs.vvp(setting.root, spice_runs.MODEL_IMAGE, folder, "model.log", f"+params={params}", f"+trim={trim}",
                   *(["+sine_only"] if sine_only else []))
    try:
        _, _, sine = model_figures.sine_record(folder / "sine.codes")
        if sine_only:
            return sine
        _, codes = model_figures.read_codes(folder / "density.codes")
        dnl, inl, missing = model_figures.density(codes)
    except model_figures.MeasurementError as error:
        raise adc_codes.MeasurementError(str(error)) from None
    return {"dnl_lsb": model_figures.worst(dnl), "inl_lsb": model_figures.worst(inl), "missing_codes": missing, **sine}


def main():
    setting = spice_runs.Setting()
    kelvin = setting.temp + 273.15
    result = trim_table.table(setting, amplitude=True, pairs=trim_table.UPPER)
    threshold_text, noise_text = spice_runs.run([setting.deck("threshold", threshold_body(setting.root)),
                                                 setting.deck("noise", noise_body(setting.root))])
    values = {**adc_codes.log_values(threshold_text), **adc_codes.log_values(noise_text), **result.network}
    for name in ("thr_h_mv", "thr_l_mv"):
        if name not in values:
            raise adc_codes.MeasurementError(f"no {name} in the threshold and noise runs")

    # The anchor's dG comes from whole transients, so the part of each step left unsettled at the end of
    # the amplify phase is already in the table, and the model adds no settling term of its own.
    measured = {"threshold_h": values["thr_h_mv"] / 1000, "threshold_l": values["thr_l_mv"] / 1000,
                "settle_fraction": 0.0, "noise_latch": latch_noise(kelvin),
                **noise_figures(values, result, kelvin)}
    params = model_params.write(setting.folder / "model.params", model_params.from_table(result, **measured),
                                f"shortcycle_model parameters at {setting.corner}, from the drawn stage (noise an estimate)")
    for name, value in sorted(measured.items()):
        print(f"{name} = {value:.6g}")
    for level, change in sorted(result.amplitude.items()):
        print(f"gain_amp_{level}_pct = {change:.5f}")

    code = trim_procedure.choose(setting, params)
    print(f"trim_code = {code}")
    # Without trim only the sine is run: its SNDR is the datasheet's figure without trim, and the ramp's
    # DNL without trim, 95 % of the Icarus run's time, served no row and no document.
    for label, trim in (("untrimmed", UNTRIMMED), ("trimmed", code)):
        figures = icarus(setting, params, trim, label, sine_only=label == "untrimmed")
        for name, value in figures.items():
            stem, unit = name.rsplit("_", 1)
            print(f"{name if label == 'trimmed' else f'{stem}_untrimmed_{unit}'} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"model: {error}")
