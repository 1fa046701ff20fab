from pathlib import Path

import pytest

import convert
import converter_deck
from adc_codes import MeasurementError


def code_lines(index, code, tready):
    return f"tready{index} = {tready:.6e}\n" + "".join(
        f"bit{index}_{bit} = {1.08 if (code >> bit) & 1 else 0.0}\n" for bit in range(10))


def stopped_log(codes, stop, extra=0):
    """A deck that stopped at `stop`: its finished conversions, and the bits that ngspice still reads for
    `extra` later conversions at the last time it had."""
    text = "".join(code_lines(k, code, 8e-6 * k) for k, code in enumerate(codes, 1))
    last = len(codes)
    text += "".join(f"bit{last + j}_{bit} = 0.0\n" for j in range(1, extra + 1) for bit in range(10))
    return text + f"doAnalyses: TRAN:  Timestep too small; time = {stop:.6e}, timestep = 6.25e-21: cause unrecorded.\n"


def full_log(codes, current=160.0):
    return "".join(code_lines(k, code, 8e-6 * k) for k, code in enumerate(codes, 1)) + f"supply_current_ua = {current}\n"


def test_finished_codes_stop_at_the_last_read_before_the_stop():
    text = stopped_log([30, 380, 387, 474, 574], 48.03e-6, extra=3)
    assert converter_deck.finished_codes(text, 8, 1.08) == [30, 380, 387, 474, 574]


def test_a_conversion_read_after_the_stop_is_not_finished():
    # drdy of the fifth came at 40 us, but its bits would be read 150 ns later, after the stop
    text = stopped_log([30, 380, 387, 474, 574], 40.1e-6)
    assert converter_deck.finished_codes(text, 8, 1.08) == [30, 380, 387, 474]


def test_finished_codes_need_the_time_of_the_stop():
    with pytest.raises(MeasurementError):
        converter_deck.finished_codes(full_log([30]), 8, 1.08)


class Setting:
    vdd = 1.08
    root = Path("/nonexistent")

    def __init__(self):
        self.bodies = {}

    def deck(self, name, body):
        self.bodies[name] = body
        return Path(name)

    def logic_model(self):
        return "./logic.vvp"


def test_a_stopped_deck_keeps_its_codes_and_a_new_deck_converts_the_rest(monkeypatch):
    setting = Setting()
    logs = {"convert0": (True, stopped_log([30, 380, 387, 474, 574], 48.03e-6, extra=3)),
            "convert0_1": (False, full_log([636, 643, 988], 150.0))}
    monkeypatch.setattr(convert.spice_runs, "attempt", lambda deck: logs[str(deck)])
    monkeypatch.setattr(convert.spice_runs, "fallback", lambda deck: pytest.fail("no fallback expected"))
    inputs = [-0.47, -0.13, -0.1215, -0.0375, 0.0605, 0.1215, 0.1285, 0.465]
    codes, currents, parts = convert.converted(setting, "convert0", inputs, 17)
    assert codes == [30, 380, 387, 474, 574, 636, 643, 988]
    assert parts == 1
    # the stopped deck's current is not used; the second covers two conversions between its three samples
    assert currents == [(150.0, 2)]
    # the second deck starts with the first input that has no code yet
    assert "{vdd/2+0.06075}" in setting.bodies["convert0_1"].split("vinps inps 0 pwl(")[1].split(" ")[1]


def test_a_deck_that_finishes_nothing_goes_to_the_tighter_tolerances(monkeypatch):
    setting = Setting()
    monkeypatch.setattr(convert.spice_runs, "attempt", lambda deck: (True, stopped_log([], 3e-6)))
    monkeypatch.setattr(convert.spice_runs, "fallback", lambda deck: full_log([30, 380]))
    codes, currents, parts = convert.converted(setting, "convert0", [-0.47, -0.13], 17)
    assert codes == [30, 380]
    assert parts == 0
    assert currents == [(160.0, 1)]


def test_transistor_codes_weigh_the_current_by_conversions(monkeypatch, capsys):
    setting = Setting()
    logs = {"convert0": (True, stopped_log([30, 380, 387, 474], 40.5e-6)),
            "convert0_1": (False, full_log([574, 636, 643, 988], 150.0))}
    monkeypatch.setattr(convert.spice_runs, "attempt", lambda deck: logs[str(deck)])
    inputs = [-0.47, -0.13, -0.1215, -0.0375, 0.0605, 0.1215, 0.1285, 0.465]
    codes, current = convert.transistor_codes(setting, inputs, 17)
    assert codes == [30, 380, 387, 474, 574, 636, 643, 988]
    assert current == pytest.approx(150.0)
    out = capsys.readouterr().out
    assert "deck_restarts = 1" in out
    assert "supply_conversions = 3" in out


def test_a_deck_that_stops_after_its_last_code_leaves_no_supply_current(monkeypatch):
    setting = Setting()
    monkeypatch.setattr(convert.spice_runs, "attempt", lambda deck: (True, stopped_log([30, 380], 20e-6)))
    with pytest.raises(MeasurementError):
        convert.transistor_codes(setting, [-0.47, -0.13], 17)
