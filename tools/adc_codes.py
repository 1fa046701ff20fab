"""Codes, errors and gain errors of shortcycle-adc runs, read from ngspice logs."""

import math
import re
from pathlib import Path

VREF = 0.5
BITS = 10
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "dc_inputs.txt"


class MeasurementError(Exception):
    """A run whose figures can't be trusted: missing, garbled or undecided."""


def ideal_code(vin, vref=VREF):
    code = math.floor((vin / vref + 1) * 2 ** (BITS - 1))
    return min(max(code, 0), 2 ** BITS - 1)


def dc_inputs(path=CASES):
    values = [float(word) for line in Path(path).read_text().splitlines()
              if (word := line.split("#")[0].strip())]
    if not values:
        raise MeasurementError(f"{path} lists no input")
    return values


def log_values(text):
    """Every 'name = number' line of an ngspice log, the last value of each name."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", text):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            continue
    return found


def logic_level(volts, vdd):
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise MeasurementError(f"{volts:.3f} V is no logic level at vdd = {vdd} V")


def codes_from_log(text, count, vdd):
    """The codes code1..codeN from the bit voltages bit<k>_<i> (i = 0 is the LSB) that the deck prints.
    Conversion k needs its own drdy time tready<k>: without it ngspice reads the bits at the last time it
    had, which is the previous conversion's."""
    values = log_values(text)
    codes = []
    for k in range(1, count + 1):
        if f"tready{k}" not in values:
            raise MeasurementError(f"the log has no drdy time tready{k}")
        bits = []
        for i in range(BITS):
            name = f"bit{k}_{i}"
            if name not in values:
                raise MeasurementError(f"the log has no {name}")
            bits.append(logic_level(values[name], vdd))
        codes.append(sum(bit << i for i, bit in enumerate(bits)))
    return codes


def worst_error(codes, inputs):
    """Largest |code - ideal| in LSB, and the index where it is."""
    if len(codes) != len(inputs) or not codes:
        raise MeasurementError(f"{len(codes)} codes for {len(inputs)} inputs")
    errors = [abs(code - ideal_code(vin)) for code, vin in zip(codes, inputs)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


def gain_error_pct(step, vref=VREF):
    """dG in percent from the residue step 2 Vref dG between the two decision paths at a break point."""
    if not math.isfinite(step):
        raise MeasurementError("the residue step is not a number")
    return 100 * step / (2 * vref)


def largest_step(table):
    """Largest |dG(code+1) - dG(code)| over neighbouring codes of a {code: dG} table."""
    codes = sorted(table)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasurementError("the dG table needs neighbouring codes")
    return max(abs(table[b] - table[a]) for a, b in zip(codes, codes[1:]))


def best_code(table):
    """The code whose |dG| is smallest; on a tie the one nearer mid-scale."""
    if not table:
        raise MeasurementError("empty dG table")
    middle = 2 ** 4
    return min(table, key=lambda code: (abs(table[code]), abs(code - middle)))
