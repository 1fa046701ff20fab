#!/usr/bin/env python3
"""Offset and full-scale gain error of the whole converter at a trim code, from three DC inputs."""

import argparse
import sys

import adc_codes
import convert
import spice_runs

INPUTS = (-0.45, 0.0, 0.45)


def figures(codes):
    """offset_lsb from the code at 0 V, gain_error_pct from the codes at -0.45 and +0.45 V."""
    low, middle, high = codes
    ideal = [adc_codes.ideal_code(vin) for vin in INPUTS]
    return {"offset_lsb": middle - ideal[1],
            "gain_error_pct": 100 * ((high - low) / (ideal[2] - ideal[0]) - 1)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, help="trim code; without it, the code that the trim procedure chooses")
    code = parser.parse_args().code
    setting = spice_runs.Setting()
    if code is None:
        code, _ = convert.procedure_code(setting)
    print(f"trim_code = {code}")
    codes, _ = convert.transistor_codes(setting, list(INPUTS), code)
    for vin, found in zip(INPUTS, codes):
        print(f"code_{'m' if vin < 0 else 'p'}{abs(vin) * 1000:03.0f}mv = {found}")
    for name, value in figures(codes).items():
        stem, unit = name.rsplit("_", 1)
        print(f"{name} = {value:.4f}")
        print(f"{stem}_abs_{unit} = {abs(value):.4f}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"endpoints: {error}")
