#!/usr/bin/env python3
"""Settling of the stored residue after full-scale amplify and hold steps, and latch kickback."""

import sys

import adc_codes
import spice_runs
import stage_deck


def main():
    setting = spice_runs.Setting()
    include = setting.root / "spice" / "shortcycle_adc.spice"
    decks = [setting.deck(name, body) for name, body in stage_deck.settle_decks(include).items()]
    values = {}
    for text in spice_runs.run(decks, together=True):
        values.update(adc_codes.log_values(text))
    try:
        figures = stage_deck.settle_figures(values)
    except KeyError as missing:
        raise adc_codes.MeasurementError(f"no stored residue {missing} in the runs") from None
    for name in sorted(value for value in values if value.startswith("r_")):
        print(f"{name} = {values[name]:.7f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    try:
        main()
    except adc_codes.MeasurementError as error:
        sys.exit(f"settle: {error}")
