import math

import numpy as np
import pytest

import datasheet_plots
import stage_deck
from adc_codes import MeasurementError


def dg_log(path, upper=None, lower=None, trim_code=17, drop=(), replace=None):
    """A trim bench log whose dG falls 0.065 % a code through zero at code 17, lower break 0.002 % below."""
    upper = upper or {code: 0.065 * (17 - code) for code in range(32)}
    lower = lower or {code: value - 0.002 for code, value in upper.items()}
    lines = []
    for code in range(32):
        lines += [f"dg_upper_{code} = {upper[code]:.5f}", f"dg_lower_{code} = {lower[code]:.5f}"]
    lines += [f"largest_step_pct = 0.06500", f"trim_code = {trim_code}"]
    lines = [line for line in lines if line.split(" = ")[0] not in drop]
    if replace:
        lines = [f"{line.split(' = ')[0]} = {replace[1]}" if line.startswith(replace[0] + " ") else line
                 for line in lines]
    path.write_text("\n".join(lines) + "\n")
    return path


# trim bench logs

@pytest.mark.parametrize("upper, lower, expected", [(-0.05, 0.03, -0.05), (0.03, -0.05, -0.05),
                                                    (0.04, -0.02, 0.04), (-0.02, 0.04, 0.04)])
def test_worse_break_point_keeps_its_sign_in_either_order(tmp_path, upper, lower, expected):
    uppers = {code: 0.0 for code in range(32)}
    lowers = dict(uppers)
    uppers[5], lowers[5] = upper, lower
    table, _ = datasheet_plots.trim_log(dg_log(tmp_path / "command.log", uppers, lowers))
    assert table[5] == pytest.approx(expected)


def test_table_and_code_from_a_log(tmp_path):
    table, chosen = datasheet_plots.trim_log(dg_log(tmp_path / "command.log", trim_code=19))
    assert chosen == 19
    assert sorted(table) == list(range(32))
    assert table[0] == pytest.approx(1.105)
    assert table[31] == pytest.approx(-0.912)
    assert table[17] == pytest.approx(-0.002)


@pytest.mark.parametrize("drop", ["dg_lower_7", "dg_upper_31", "dg_upper_0", "trim_code"])
def test_missing_entry_fails(tmp_path, drop):
    with pytest.raises(MeasurementError, match=drop):
        datasheet_plots.trim_log(dg_log(tmp_path / "command.log", drop=(drop,)))


@pytest.mark.parametrize("name, word", [("dg_upper_3", "0.1x2"), ("dg_lower_12", ""), ("dg_upper_20", "nan"),
                                        ("trim_code", "17.5"), ("trim_code", "32"), ("trim_code", "seventeen")])
def test_garbled_entry_fails(tmp_path, name, word):
    with pytest.raises(MeasurementError, match=name):
        datasheet_plots.trim_log(dg_log(tmp_path / "command.log", replace=(name, word)))


def test_entry_given_twice_fails(tmp_path):
    log = dg_log(tmp_path / "command.log")
    log.write_text(log.read_text() + "dg_upper_4 = 0.5\n")
    with pytest.raises(MeasurementError, match="twice"):
        datasheet_plots.trim_log(log)


def test_corner_arguments():
    logs = datasheet_plots.corner_logs(["tt=a/command.log", "ss_cold=b/command.log"])
    assert list(logs) == ["tt", "ss_cold"]
    for bad in (["a/command.log"], ["=a.log"], ["tt="], ["tt=a.log", "tt=b.log"]):
        with pytest.raises(MeasurementError):
            datasheet_plots.corner_logs(bad)


def test_dg_plot_is_drawn_for_a_good_set(tmp_path):
    out = tmp_path / "dg_trim.png"
    logs = [f"{corner}={dg_log(tmp_path / f'{corner}.log', trim_code=code)}"
            for corner, code in (("tt", 17), ("ss_cold", 19))]
    assert datasheet_plots.main(["dg", "--out", str(out), *logs]) == 0
    assert 0 < out.stat().st_size < 80_000


@pytest.mark.parametrize("fault", ["missing file", "missing code", "garbled value"])
def test_bad_set_draws_nothing(tmp_path, fault):
    out = tmp_path / "dg_trim.png"
    good = dg_log(tmp_path / "tt.log")
    bad = {"missing file": tmp_path / "none.log",
           "missing code": dg_log(tmp_path / "ss.log", drop=("dg_upper_9",)),
           "garbled value": dg_log(tmp_path / "ss.log", replace=("dg_lower_9", "-0.1e"))}[fault]
    assert datasheet_plots.main(["dg", "--out", str(out), f"tt={good}", f"ss_cold={bad}"]) != 0
    assert not out.exists()


# wrdata files and the settling figures

def test_two_column_file_is_read(tmp_path):
    path = tmp_path / "stored.txt"
    path.write_text(" 0.00000000e+00 -1.00000000e-03 \n 5.00000000e-09 -2.50000000e-01 \n"
                    " 1.00000000e-08 -5.00000000e-01 \n")
    time, value = datasheet_plots.read_wrdata(path)
    assert time == pytest.approx([0, 5e-9, 10e-9])
    assert value == pytest.approx([-1e-3, -0.25, -0.5])


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        datasheet_plots.read_wrdata(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "0 1\n", "0 1\n1e-9\n", "0 1\n1e-9 2 3\n", "0 1\n1e-9 x\n",
                                  "0 1\n1e-9 nan\n", "1e-9 1\n0 2\n"])
def test_garbled_wrdata_file_fails(tmp_path, text):
    path = tmp_path / "stored.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        datasheet_plots.read_wrdata(path)


def test_error_is_the_settle_benchs_for_the_pair():
    assert datasheet_plots.settle_error_mv({"r_sp": -0.5024139, "r_lp": -0.5024001}) == pytest.approx(0.0138)
    assert datasheet_plots.settle_error_mv({"r_sp": -0.5024001, "r_lp": -0.5024139}) == pytest.approx(0.0138)
    with pytest.raises(MeasurementError, match="r_lp"):
        datasheet_plots.settle_error_mv({"r_sp": -0.5, "r_ln": 0.5})


def exponential(time, start, tau, final=-0.5):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_final_values_follow_the_long_twin():
    """A single-pole step with tau = 40 ns: the short path's switches open 5 ns after its phase ends at
    333 ns and leave a 0.5 mV pedestal, and its long twin does the same 1 us later."""
    start, end, stretch, tau, pedestal, delay = 0.0, 333e-9, 1e-6, 40e-9, 0.5e-3, 5e-9
    time = np.linspace(0, 2e-6, 20001)
    long_end = end + stretch
    short = np.where(time < end + delay, exponential(time, start, tau), exponential(end + delay, start, tau) + pedestal)
    late = np.where(time < long_end + delay, exponential(time, start, tau),
                    exponential(long_end + delay, start, tau) + pedestal)

    expected = 1000 * 0.5 * math.exp(-end / tau)
    assert datasheet_plots.phase_end_error_mv((time, short), (time, late), end) == pytest.approx(expected, rel=1e-3)

    probe = np.array([100e-9, end, end + 200e-9])
    final = datasheet_plots.final_values(probe, (time, late), end, stretch)
    settled = float(exponential(long_end, start, tau))
    assert final == pytest.approx([settled, settled, settled + pedestal], abs=1e-9)

    # once held, the difference is the error at the switches' opening
    held_error = 1000 * abs(np.interp(end + 200e-9, time, short) - final[2])
    assert held_error == pytest.approx(1000 * 0.5 * math.exp(-(end + delay) / tau), rel=1e-3)


def test_amplify_phase_of_the_first_cycle():
    start, end = datasheet_plots.amplify_phase(datasheet_plots.short_deck("x.spice", "sp", 0.0, +1))
    assert start == pytest.approx(stage_deck.cycle_start(0) + stage_deck.PHI2_START + 0.5e-9)
    assert end - start == pytest.approx(333.3e-9)
    assert start < end < stage_deck.cycle_start(1) < stage_deck.read_time(1)


def test_decks_write_the_waveforms_of_the_pair_alone():
    short = datasheet_plots.short_deck("x.spice", "sp", 0.0, +1)
    late = datasheet_plots.long_deck("x.spice", 0.0, +1)
    assert short.count(" adc_analog") == 1 and late.count(" adc_analog") == 1
    assert "wrdata settleplot_stored.txt stored_sp" in short
    assert "wrdata settleplot_output.txt output_sp" in short
    assert "let output_sp = v(outpsp)-v(outnsp)" in short
    assert late.splitlines()[-2:] == ["wrdata settleplot_long.txt stored_lp", ".endc"]
    assert "\n".join(stage_deck.path("sp", 0.0, [+1])) in short
    assert f"at={stage_deck.read_time(1):.7g}" in short
    assert f"at={stage_deck.read_time(1) + stage_deck.STRETCH:.7g}" in late


def test_waveform_must_agree_with_the_measured_residue():
    wave = (np.array([0.0, 1e-6, 2e-6]), np.array([0.0, -0.5, -0.5]))
    assert datasheet_plots.checked(wave, 1.5e-6, -0.5000005, "r_sp") is wave
    with pytest.raises(MeasurementError, match="r_sp"):
        datasheet_plots.checked(wave, 1.5e-6, -0.50001, "r_sp")


def test_stage_source_from_the_cell_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench settle\n* residue_core, extracted by the project\n* residue_core\n")
    assert datasheet_plots.stage_source(netlist) == "extracted residue_core"
    netlist.write_text("* The cells of bench settle\n* residue_core\n.subckt residue_core a b\n")
    assert datasheet_plots.stage_source(netlist) == "schematic residue_core"
    assert datasheet_plots.stage_source(tmp_path / "none.spice") is None
