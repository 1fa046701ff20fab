from pathlib import Path

import converter_deck
import stage_deck

BENCHES = Path(__file__).resolve().parents[2] / "benches"


def test_committed_stage_decks_are_generated():
    for name, generate in (("startup", stage_deck.startup_deck), ("wake", stage_deck.wake_deck)):
        assert (BENCHES / f"{name}.sp").read_text() == generate(), name


def test_samples_are_one_conversion_apart():
    assert converter_deck.sample_time(1) - converter_deck.sample_time(0) == pytest_approx(12 * 666.7e-9)


def pytest_approx(value):
    import pytest

    return pytest.approx(value, rel=1e-9)


def test_pwl_levels_and_edges():
    text = stage_deck._pwl([(1e-6, 1), (2e-6, 0)], 0)
    assert text == "pwl(0 {0} 1e-06 {0} 1.001e-06 {vdd} 2e-06 {vdd} 2.001e-06 {0})"


def test_decisions_set_latch_levels():
    lines = "\n".join(stage_deck.path("t", 0.0, [+1, -1]))
    assert "vqht" in lines and "vqlt" in lines
    assert stage_deck.DECISIONS[+1] == (1, 1) and stage_deck.DECISIONS[-1] == (0, 0)


def test_settle_figures_take_the_worst_pair():
    values = {"r_sp": 0.5, "r_lp": 0.5001, "r_sn": -0.5, "r_ln": -0.5002, "r_sh": 0.44, "r_lh": 0.4401,
              "r_kas": 0.1, "r_kau": 0.1, "r_kbs": 0.2, "r_kbu": 0.20001}
    figures = stage_deck.settle_figures(values)
    assert figures["error_mv"] == pytest_approx(0.2)
    assert figures["kick_mv"] == pytest_approx(0.01)


def test_settle_decks_hold_every_path():
    decks = stage_deck.settle_decks("net.spice")
    text = "\n".join(decks.values())
    for name in ("sp", "lp", "sn", "ln", "sh", "lh", "kas", "kau", "kbs", "kbu"):
        assert f"meas tran r_{name} " in text
    assert all("num_threads=1" in deck for deck in decks.values())


def test_fallback_options_come_last_before_control():
    import spice_runs

    text = "* t\n.option reltol=1e-3 abstol=1e-10\nr1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n"
    for options in spice_runs.FALLBACK_OPTIONS:
        lines = spice_runs.with_fallback(text, options).splitlines()
        assert lines.index(options) == lines.index(".control") - 1
        assert lines.index(".option reltol=1e-3 abstol=1e-10") < lines.index(options)


def _fake_ngspice(stops):
    """An ngspice stand-in: a deck whose name is in stops ends with a timestep too small."""

    def fake(deck):
        if deck.stem in stops:
            return 1, "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
        return 0, f"ran {deck.name}\n"

    return fake


def _decks(tmp_path, names):
    decks = []
    for name in names:
        deck = tmp_path / f"{name}.sp"
        deck.write_text("* t\nr1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n")
        decks.append(deck)
    return decks


def test_a_set_that_makes_one_figure_is_rerun_whole(tmp_path, monkeypatch):
    import spice_runs

    monkeypatch.setattr(spice_runs, "_ngspice", _fake_ngspice({"b"}))
    texts = spice_runs.run(_decks(tmp_path, ["a", "b", "c"]), 2, together=True)
    assert texts == ["ran a_fallback1.sp\n", "ran b_fallback1.sp\n", "ran c_fallback1.sp\n"]


def test_independent_decks_rerun_alone(tmp_path, monkeypatch):
    import spice_runs

    monkeypatch.setattr(spice_runs, "_ngspice", _fake_ngspice({"b"}))
    texts = spice_runs.run(_decks(tmp_path, ["a", "b", "c"]), 2)
    assert texts == ["ran a.sp\n", "ran b_fallback1.sp\n", "ran c.sp\n"]


def test_a_set_goes_on_to_the_last_options_together(tmp_path, monkeypatch):
    import spice_runs

    monkeypatch.setattr(spice_runs, "_ngspice", _fake_ngspice({"a", "c_fallback1"}))
    texts = spice_runs.run(_decks(tmp_path, ["a", "b", "c"]), 2, together=True)
    assert texts == ["ran a_fallback2.sp\n", "ran b_fallback2.sp\n", "ran c_fallback2.sp\n"]
    assert ".option reltol=1e-4" in (tmp_path / "b_fallback2.sp").read_text()


def test_a_rerun_that_stops_again_fails(tmp_path, monkeypatch):
    import pytest
    import spice_runs
    from adc_codes import MeasurementError

    monkeypatch.setattr(spice_runs, "_ngspice", _fake_ngspice({"b", "b_fallback1", "b_fallback2"}))
    with pytest.raises(MeasurementError):
        spice_runs.run(_decks(tmp_path, ["a", "b"]), 2, together=True)


def test_startup_deck_keeps_its_ramp_and_window():
    lines = stage_deck.startup_deck().splitlines()
    assert "vdd vdd 0 pwl(0 0 1e-05 {vdd})" in lines
    assert any(line.startswith("vrst rsts 0 pwl(0 0 1.1e-05 0 ") for line in lines)
    # the step limit is the fourth number of tran, after a zero start
    tstep, stop, start, limit = next(line for line in lines if line.startswith("tran ")).split()[1:5]
    assert (float(stop), float(start), float(limit)) == (30e-6, 0.0, 20e-9)
    # the figure is the common mode over the period that ends 20 us after the ramp
    assert "meas tran cm_last avg cm_st from=2.93333e-05 to=3e-05" in lines
    assert "klu" in lines[1].split()


def test_one_stopped_deck_goes_through_the_fallback_options(tmp_path, monkeypatch):
    import spice_runs

    monkeypatch.setattr(spice_runs, "_ngspice", _fake_ngspice({"a_fallback1"}))
    deck, = _decks(tmp_path, ["a"])
    assert spice_runs.fallback(deck) == "ran a_fallback2.sp\n"
    assert ".option reltol=1e-4" in (tmp_path / "a_fallback2.sp").read_text()
