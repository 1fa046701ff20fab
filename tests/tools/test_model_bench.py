import math
from pathlib import Path
from types import SimpleNamespace

import pytest

import model_bench
import spice_runs
import trim_procedure
from adc_codes import MeasurementError


def test_noise_adds_in_power():
    table = SimpleNamespace(anchor=16)
    values = {"noise_amp": 100e-6, "noise_hold": 30e-6, "ch": 2e-12, "cs_16": 1e-12, "cf_16": 1e-12}
    figures = model_bench.noise_figures(values, table, 300)
    hold = math.sqrt(2 * 1.380649e-23 * 300 / 2e-12)
    assert figures["noise_sample"] == pytest.approx(math.hypot(hold, 30e-6))
    # the top-plate kT/C on Cs + Cf reaches the output doubled
    top = math.sqrt(2 * 1.380649e-23 * 300 / 2e-12) * 2
    assert figures["noise_cycle"] == pytest.approx(math.sqrt(100e-6 ** 2 + top ** 2 + hold ** 2))
    del values["noise_hold"]
    with pytest.raises(MeasurementError):
        model_bench.noise_figures(values, table, 300)


def fake_vvp(monkeypatch, text, code=0):
    def run(command, cwd, stdout, stderr):
        stdout.write(text)
        return SimpleNamespace(returncode=code)

    monkeypatch.setattr(spice_runs.subprocess, "run", run)


@pytest.fixture
def root(tmp_path):
    (tmp_path / "build" / "trim").mkdir(parents=True)
    (tmp_path / spice_runs.PROCEDURE_IMAGE).write_text("")
    return tmp_path


def test_procedure_result_is_read(monkeypatch, tmp_path, root):
    fake_vvp(monkeypatch, "trim_code = 19\nestimate_pct = -0.0123\nconversions = 41000\n")
    result = trim_procedure.run(tmp_path, root, Path("p"))
    assert result == {"trim_code": 19, "estimate_pct": -0.0123, "conversions": 41000}


@pytest.mark.parametrize("text, code", [
    ("trim_code = 19\nestimate_pct = 0.01\n", 0),                      # cut before its last line
    ("trim_code = 19\nestimate_pct = 0.01\nconversions = 10\n", 1),    # failed run
    ("trim_code = 32\nestimate_pct = 0.01\nconversions = 10\n", 0),    # no trim code
    ("trim_code = 2.5\nestimate_pct = 0.01\nconversions = 10\n", 0),
    ("estimate_pct = 0.01\nconversions = 10\n", 0),
    ("", 0),
])
def test_procedure_failures_raise(monkeypatch, tmp_path, root, text, code):
    fake_vvp(monkeypatch, text, code)
    with pytest.raises(MeasurementError):
        trim_procedure.run(tmp_path, root, Path("p"))


def test_missing_image_fails(tmp_path):
    with pytest.raises(MeasurementError):
        trim_procedure.run(tmp_path, tmp_path, Path("p"))


def test_threshold_deck_keeps_its_bisection():
    body = model_bench.threshold_body(Path(__file__).resolve().parents[2])
    assert "print error_mv" in body and "../spice" not in body
    assert ".end\n" not in body + "\n" or body.rstrip().endswith(".endc")


def test_the_untrimmed_run_is_the_sine_alone(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model_bench.spice_runs, "vvp", lambda root, image, folder, log, *args: calls.append(args))
    monkeypatch.setattr(model_bench.model_figures, "sine_record", lambda path: ({}, 1.0, {"sndr_db": 59.0}))
    monkeypatch.setattr(model_bench.model_figures, "read_codes",
                        lambda path: pytest.fail("the sine-only run reads no code density"))
    setting = SimpleNamespace(folder=tmp_path, root=tmp_path)
    assert model_bench.icarus(setting, "p.params", 16, "untrimmed", sine_only=True) == {"sndr_db": 59.0}
    assert calls == [("+params=p.params", "+trim=16", "+sine_only")]
