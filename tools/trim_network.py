#!/usr/bin/env python3
"""The trim network's gain for every code, from an AC run of the drawn stage: its steps and its range."""

import sys

import adc_codes
import spice_runs
import trim_table


def main():
    setting = spice_runs.Setting()
    text, = spice_runs.run([trim_table.network_deck(setting)])
    gain = trim_table.network_gain(text)
    # the network's own dG, with no loss of the stage
    table = {code: 100 * (value / 2 - 1) for code, value in gain.items()}
    steps = [table[code] - table[code + 1] for code in range(31)]
    for code, step in enumerate(steps):
        print(f"step_{code}_pct = {step:.5f}")
    print(f"largest_step_pct = {adc_codes.largest_step(table):.5f}")
    print(f"smallest_step_pct = {min(steps):.5f}")
    print(f"range_pct = {table[0] - table[31]:.5f}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"network: {error}")
