from pathlib import Path

import pytest

import model_params
import trim_table
from adc_codes import MeasurementError

# network gain 1 + Cs/Cf falling 0.13 % of 2 a code, anchor at 16
GAIN = {code: 2.0126 - 0.0013 * code for code in range(32)}


def stage(sample=0.2, offset=-1e-4, cycle=5e-5, upper=0.4, lower=0.3, dg=0.1, lower_pair=True):
    """A table whose anchor reads come from a stage with these terms (gain errors in %, offsets in V)."""
    held = {name: vin * (1 + sample / 100) + offset for name, vin in (("ua", 0.125), ("la", -0.125))}
    gain = 2 * (1 + dg / 100)
    reads = {"r0_ua": held["ua"], "r0_la": held["la"],
             "r1_ua": gain * held["ua"] + cycle, "r1_la": gain * held["la"] + cycle}
    reads["r1_ub"] = reads["r1_ua"] - 0.5 * (1 + upper / 100)
    if lower_pair:
        reads["r1_lb"] = reads["r1_la"] + 0.5 * (1 + lower / 100)
    loss = trim_table.loss_of(GAIN[16], dg)
    return trim_table.Table(GAIN, 16, (dg, dg), loss, loss, reads=reads)


def test_sample_and_offset_terms_come_out_as_put_in():
    for sample, offset, cycle in ((0.2, -1e-4, 5e-5), (-0.3, 2e-4, -1e-4)):
        terms = model_params.anchor_terms(stage(sample, offset, cycle))
        assert terms["sample_gain"] == pytest.approx(sample, abs=1e-9)
        assert terms["sample_offset"] == pytest.approx(offset, abs=1e-12)
        assert terms["cycle_offset"] == pytest.approx(cycle, abs=1e-12)


def test_reference_follows_the_measured_step_and_the_network():
    upper, lower = model_params.measured_reference(stage(upper=0.4, lower=0.3))
    assert upper[16] == pytest.approx(0.4) and lower[16] == pytest.approx(0.3)
    # one code down Cs/Cf is 0.9931 against 0.9918 at the anchor
    assert upper[15] == pytest.approx(100 * (1.004 * 0.9931 / 0.9918 - 1))
    assert upper[0] > upper[16] > upper[31]


def test_lower_reference_mirrors_the_upper_without_its_pair():
    upper, lower = model_params.measured_reference(stage(upper=0.4, lower=0.3, lower_pair=False))
    assert lower == upper


def test_parameter_file_carries_the_terms(tmp_path):
    values = model_params.from_table(stage())
    assert values["sample_gain"] == pytest.approx(0.2)
    assert values["ref_upper_16"] == pytest.approx(0.4)
    assert values["ref_lower_16"] == pytest.approx(0.3)
    text = model_params.write(tmp_path / "p", values, "test").read_text()
    for name in ("sample_gain", "sample_offset", "cycle_offset"):
        assert f"\n{name} = " in text


def test_missing_anchor_reads_fail():
    table = stage()
    del table.reads["r0_la"]
    with pytest.raises(MeasurementError):
        model_params.from_table(table)
    table = stage()
    table.reads = None
    with pytest.raises(MeasurementError):
        model_params.measured_reference(table)


def test_anchor_deck_reads_every_path_in_its_first_hold_and_residue():
    body = trim_table.stage_body(16, Path("/p"), pairs=("ua", "ub", "la"))
    for name in ("ua", "ub", "la"):
        assert f"meas tran r0_{name} " in body and f"meas tran r1_{name} " in body
    assert "meas tran r0_lb" not in body
