"""DNL, INL, missing codes and sine figures from the code files of tb_model."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

BITS = 10
CODES = 2 ** BITS


class MeasurementError(Exception):
    """A code file whose figures can't be trusted: missing, empty or garbled."""


def read_codes(path):
    """The header entries (`# name = value` lines) and the codes of one file.

    The header must give `samples`, and the file must hold exactly that many
    codes, each a decimal number from 0 to 1023 on a line of its own.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    header = {}
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            name, equals, value = line[1:].partition("=")
            if equals and name.strip().isidentifier():
                header[name.strip()] = value.strip()
            continue
        if not (line.isascii() and line.isdigit()) or int(line) >= CODES:
            raise MeasurementError(f"{path} line {number} is no code: {line!r}")
        codes.append(int(line))

    if not codes:
        raise MeasurementError(f"{path} holds no code")
    if "samples" not in header:
        raise MeasurementError(f"{path} has no samples entry")
    if header_int(header, "samples", path) != len(codes):
        raise MeasurementError(f"{path} holds {len(codes)} codes, its header says {header['samples']}")
    return header, np.array(codes)


def header_int(header, name, path):
    try:
        return int(header[name])
    except KeyError:
        raise MeasurementError(f"{path} has no {name} entry") from None
    except ValueError:
        raise MeasurementError(f"{path}: {name} = {header[name]!r} is no integer") from None


def density(codes):
    """DNL of codes 1 to 1022 and INL of their lower transitions, in LSB.

    The input is a ramp that runs past both ends of the range, so every inner
    code should get the same share of the hits. The end codes are left out,
    and the INL is taken against the line through the transitions 0-1 and
    1022-1023.
    """
    hits = np.bincount(codes, minlength=CODES)
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise MeasurementError("the ramp does not reach both end codes, so the outer code widths are unknown")
    inner = hits[1:CODES - 1]
    dnl = inner / inner.mean() - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    missing = int(np.count_nonzero(inner == 0))
    return dnl, inl, missing


def spectrum(codes, cycles):
    """One-sided power spectrum of a coherently sampled sine, rectangular window.

    The tone must fall on bin `cycles`, which must be prime to the record
    length so that no code pattern repeats inside the record.
    """
    count = len(codes)
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} samples is no coherent record")
    samples = codes - codes.mean()
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:] *= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0
    if int(np.argmax(power)) != cycles:
        raise MeasurementError(f"the largest bin is {int(np.argmax(power))}, not the tone's bin {cycles}")
    return power


def sine_figures(power, cycles):
    signal = power[cycles]
    others = power.copy()
    others[cycles] = 0.0
    sndr = 10.0 * math.log10(signal / others.sum())
    sfdr = 10.0 * math.log10(signal / others.max())
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob_bits": (sndr - 1.76) / 6.02}


def sine_record(path):
    header, codes = read_codes(path)
    cycles = header_int(header, "cycles", path)
    power = spectrum(codes, cycles)
    return header, power, sine_figures(power, cycles)


def worst(values):
    return float(np.max(np.abs(values)))


def plot(directory, dnl, inl, sines):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    codes = np.arange(1, CODES - 1)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=80)
    top.plot(codes, dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, inl, linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(directory / "dnl_inl.png")
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=80)
    for label, (power, cycles, figures) in sines.items():
        count = 2 * (len(power) - 1)
        level = 10.0 * np.log10(np.maximum(power, 1e-30) / power[cycles])
        axes.plot(np.arange(1, len(power)) / count * 125.0, level[1:], linewidth=0.5,
                  label=f"{label}, SNDR {figures['sndr_db']:.1f} dB")
    axes.set_xlabel("frequency at 125 kS/s (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(directory / "spectrum.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--density", default="density.codes", help="ramp codes")
    parser.add_argument("--sine", default="sine.codes", help="sine codes at the trim code under test")
    parser.add_argument("--untrimmed", help="sine codes at the untrimmed code, for the spectrum plot")
    parser.add_argument("--plots", metavar="DIR", help="write dnl_inl.png and spectrum.png here")
    args = parser.parse_args(argv)

    try:
        _, codes = read_codes(args.density)
        dnl, inl, missing = density(codes)
        header, power, figures = sine_record(args.sine)
        sines = {f"trim {header.get('trim', '?')}": (power, int(header["cycles"]), figures)}
        if args.untrimmed:
            untrimmed_header, untrimmed_power, untrimmed = sine_record(args.untrimmed)
            sines[f"trim {untrimmed_header.get('trim', '?')}"] = (
                untrimmed_power, int(untrimmed_header["cycles"]), untrimmed)
    except MeasurementError as error:
        print(f"model_figures: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {worst(dnl):.4f}")
    print(f"inl_lsb = {worst(inl):.4f}")
    print(f"missing_codes = {missing}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    if args.untrimmed:
        for name, value in untrimmed.items():
            stem, unit = name.rsplit("_", 1)
            print(f"{stem}_untrimmed_{unit} = {value:.3f}")
    if args.plots:
        plot(args.plots, dnl, inl, sines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
