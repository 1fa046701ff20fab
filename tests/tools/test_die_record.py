import pytest

import die_record
from adc_codes import MeasurementError


def stage_log(gain=0.012, code=18, spread=1.2, dnl=0.14, signature=-2287.8):
    return (f"dg_upper_0 = 1.1\ntrim_code = {code}\ngain_error_16_pct = 0.0712\ngain_error_pct = {gain}\n"
            f"table_error_pct = 0.0011\nthreshold_h_mv = 131.2\nthreshold_l_mv = -118.9\ndnl_lsb = {dnl}\n"
            f"missing_codes = 0\nsignature_die_uv = {signature}\nsignature_check_uv = {signature + spread}\n"
            f"signature_spread_uv = {spread}\n")


def converter_log(offset=-3, gain=-0.104, signature=-2287.8):
    return (f"trim_code = 18\ncode_zero = {512 + offset}\noffset_lsb = {offset}\n"
            f"full_scale_gain_error_pct = {gain}\nsignature_die_uv = {signature}\nsignature_spread_uv = 0.8\n")


def write_run(tmp_path, stage, converter):
    for bench, logs in (("dies", stage), ("dieconvert", converter)):
        for die, text in logs.items():
            folder = tmp_path / bench / f"tt_sample_{die}"
            folder.mkdir(parents=True)
            if text is not None:
                (folder / "command.log").write_text(text)
    return tmp_path


def test_figures_read_each_name_once(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(stage_log())
    found = die_record.figures(log, die_record.STAGE_FIGURES)
    assert found["gain_error_pct"] == 0.012 and found["threshold_l_mv"] == -118.9


@pytest.mark.parametrize("text", [stage_log() + "gain_error_pct = 0.02\n",
                                  stage_log().replace("dnl_lsb = 0.14", "dnl_lsb = nan"),
                                  stage_log().replace("dnl_lsb = 0.14", "dnl_lsb = low"),
                                  stage_log().replace("trim_code", "code"), ""])
def test_figures_reject_a_garbled_log(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        die_record.figures(log, die_record.STAGE_FIGURES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        die_record.figures(tmp_path / "command.log", die_record.STAGE_FIGURES)


def test_a_failed_die_stays_in_with_its_reason(tmp_path):
    spec = write_run(tmp_path, {1: stage_log(), 2: None, 10: stage_log(0.071)}, {1: converter_log()})
    stage = die_record.bench_dies(spec / "dies", die_record.STAGE_FIGURES)
    assert sorted(stage) == [1, 2, 10]
    assert isinstance(stage[2], str) and "cannot read" in stage[2]
    text, failed = die_record.record(stage, die_record.bench_dies(spec / "dieconvert", die_record.CONVERTER_FIGURES), "test")
    assert len(failed) == 1 and "die 2" in failed[0]
    assert "0.0710 (over)" in text
    assert "Statistics over 2 of 3 dies" in text


def test_no_samples_fails(tmp_path):
    (tmp_path / "dies").mkdir()
    with pytest.raises(MeasurementError):
        die_record.bench_dies(tmp_path / "dies", die_record.STAGE_FIGURES)


def test_summary_keeps_the_sign_of_the_worst():
    mean, spread, worst = die_record.summary([-3.0, 1.0, 2.0])
    assert mean == pytest.approx(0.0)
    assert spread == pytest.approx(2.6457513)
    assert worst == -3.0
    assert die_record.summary([2.0, 1.0, -3.0])[2] == -3.0
    assert die_record.summary([-1.0, 3.0])[2] == 3.0
    assert die_record.summary([]) is None


def test_cross_check_compares_the_same_die():
    stage = {1: {"signature_die_uv": -2287.8}, 2: {"signature_die_uv": 1500.0}, 3: "failed"}
    converter = {1: {"signature_die_uv": -2286.3}, 2: {"signature_die_uv": 1500.2}, 3: {"signature_die_uv": 0.0}}
    assert die_record.cross_check(stage, converter) == pytest.approx(1.5)


def test_plot_is_written(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(stage_log())
    stage = {1: die_record.figures(log, die_record.STAGE_FIGURES), 2: "failed"}
    path = tmp_path / "plot.png"
    die_record.plot(stage, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(MeasurementError):
        die_record.plot({1: "failed"}, tmp_path / "none.png")
