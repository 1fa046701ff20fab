import math

import numpy as np
import pytest

import model_figures
from model_figures import MeasurementError

HITS = 16


def ramp_codes(hits=None):
    hits = np.full(1024, HITS) if hits is None else hits
    return np.repeat(np.arange(1024), hits)


def write_codes(path, codes, **header):
    lines = [f"# {name} = {value}" for name, value in header.items()]
    lines += [str(int(code)) for code in codes]
    path.write_text("\n".join(lines) + "\n")
    return path


def quantized_sine(count=8192, cycles=67, dbfs=-1.0):
    phase = 2 * np.pi * cycles * np.arange(count) / count
    codes = np.floor((10 ** (dbfs / 20) * np.sin(phase) + 1) * 512)
    return np.clip(codes, 0, 1023).astype(int)


# code density

def test_ideal_ramp_has_no_dnl_inl_or_missing_code():
    dnl, inl, missing = model_figures.density(ramp_codes())
    assert len(dnl) == 1022
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.abs(inl)) == pytest.approx(0.0, abs=1e-12)
    assert missing == 0


def test_code_with_twice_the_hits_reads_plus_one_lsb():
    hits = np.full(1024, HITS)
    hits[300] = 2 * HITS
    dnl, inl, missing = model_figures.density(ramp_codes(hits))
    assert dnl[300 - 1] == pytest.approx(1.0, abs=0.002)
    assert np.argmax(np.abs(dnl)) == 300 - 1
    assert inl[301 - 1] - inl[300 - 1] == pytest.approx(1.0, abs=0.002)
    assert missing == 0


def test_removed_code_is_missing():
    hits = np.full(1024, HITS)
    hits[500] = 0
    dnl, _, missing = model_figures.density(ramp_codes(hits))
    assert missing == 1
    assert dnl[500 - 1] == pytest.approx(-1.0, abs=0.002)


def test_end_codes_are_not_counted():
    hits = np.full(1024, HITS)
    hits[0] = 5 * HITS
    hits[1023] = 1
    dnl, _, missing = model_figures.density(ramp_codes(hits))
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-12)
    assert missing == 0


def test_ramp_that_misses_an_end_code_fails():
    hits = np.full(1024, HITS)
    hits[1023] = 0
    with pytest.raises(MeasurementError):
        model_figures.density(ramp_codes(hits))


@pytest.mark.parametrize("wide, narrow", [(200, 700), (700, 200)])
def test_worst_dnl_and_inl_take_either_order(wide, narrow):
    hits = np.full(1024, 100)
    hits[wide] = 130
    hits[narrow] = 40
    dnl, inl, _ = model_figures.density(ramp_codes(hits))
    mean = (1020 * 100 + 130 + 40) / 1022
    assert model_figures.worst(dnl) == pytest.approx(1 - 40 / mean)
    assert model_figures.worst(inl) == pytest.approx(np.max(np.abs(np.cumsum(hits[1:1022] / mean - 1))))


# sine

def test_quantized_sine_gives_the_ideal_sndr():
    power = model_figures.spectrum(quantized_sine(), 67)
    figures = model_figures.sine_figures(power, 67)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)
    assert figures["enob_bits"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)
    assert figures["sfdr_db"] > figures["sndr_db"] + 10


@pytest.mark.parametrize("large, small", [(301, 1201), (1201, 301)])
def test_sfdr_takes_the_largest_spur_in_either_order(large, small):
    count = 8192
    time = np.arange(count) / count
    codes = np.round(512 + 400 * np.sin(2 * np.pi * 67 * time) + 4 * np.sin(2 * np.pi * large * time)
                     + 1 * np.sin(2 * np.pi * small * time) + 0.01 * np.sin(2 * np.pi * 5 * time))
    power = model_figures.spectrum(codes.astype(int), 67)
    figures = model_figures.sine_figures(power, 67)
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(400 / 4), abs=0.5)


def test_tone_off_its_bin_fails():
    with pytest.raises(MeasurementError):
        model_figures.spectrum(quantized_sine(cycles=67), 71)


@pytest.mark.parametrize("cycles", [0, 64, 4096, 5000])
def test_record_that_is_not_coherent_fails(cycles):
    with pytest.raises(MeasurementError):
        model_figures.spectrum(quantized_sine(), cycles)


# files and command line

def good_files(tmp_path):
    density = write_codes(tmp_path / "density.codes", ramp_codes(), trim=16, samples=1024 * HITS)
    sine = write_codes(tmp_path / "sine.codes", quantized_sine(), trim=16, samples=8192, cycles=67)
    return density, sine


def test_command_prints_every_figure(tmp_path, capsys):
    density, sine = good_files(tmp_path)
    assert model_figures.main(["--density", str(density), "--sine", str(sine)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"dnl_lsb", "inl_lsb", "missing_codes", "sndr_db", "sfdr_db", "enob_bits"}
    assert float(lines["dnl_lsb"]) == 0.0
    assert lines["missing_codes"] == "0"
    assert float(lines["sndr_db"]) == pytest.approx(60.96, abs=0.3)


def test_command_writes_two_small_plots(tmp_path, capsys):
    density, sine = good_files(tmp_path)
    untrimmed = write_codes(tmp_path / "untrimmed.codes", quantized_sine(dbfs=-1.5), trim=0,
                            samples=8192, cycles=67)
    arguments = ["--density", str(density), "--sine", str(sine), "--untrimmed", str(untrimmed),
                 "--plots", str(tmp_path / "plots")]
    assert model_figures.main(arguments) == 0
    assert "sndr_untrimmed_db = " in capsys.readouterr().out
    for name in ("dnl_inl.png", "spectrum.png"):
        picture = tmp_path / "plots" / name
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert picture.stat().st_size < 100_000


@pytest.mark.parametrize("text", [
    "",
    "# samples = 0\n",
    "# samples = 3\n1\n2\n",
    "# samples = 3\n1\n2\n3\n4\n",
    "# samples = 2\n1\nx\n",
    "# samples = 2\n1\n1024\n",
    "# samples = 2\n1\n-3\n",
    "# samples = 2\n1\n2.5\n",
    "# samples = two\n1\n2\n",
    "1\n2\n",
])
def test_empty_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "codes"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model_figures.read_codes(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_figures.read_codes(tmp_path / "none.codes")


def test_sine_without_cycles_fails(tmp_path):
    path = write_codes(tmp_path / "sine.codes", quantized_sine(), samples=8192)
    with pytest.raises(MeasurementError):
        model_figures.sine_record(path)


@pytest.mark.parametrize("broken", ["density", "sine"])
def test_command_fails_on_a_bad_file(tmp_path, capsys, broken):
    density, sine = good_files(tmp_path)
    (density if broken == "density" else sine).write_text("# samples = 1\nabc\n")
    assert model_figures.main(["--density", str(density), "--sine", str(sine)]) != 0
    assert "model_figures:" in capsys.readouterr().err
