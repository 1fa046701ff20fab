from pathlib import Path

import pytest

import stage_deck
import trim_table
from adc_codes import MeasurementError

# ideal network gain falling 0.13 % of 2 a code, from 2.0126 at code 0
GAIN = {code: 2.0126 - 0.0013 * code for code in range(32)}


def test_anchors_come_out_as_measured():
    anchors = {0: 0.50, 31: -1.60}
    table = trim_table.fit(GAIN, anchors)
    assert table[0] == pytest.approx(0.50)
    assert table[31] == pytest.approx(-1.60)


def test_codes_between_follow_the_network():
    # a stage with no loss of its own is the network's ideal gain at every code
    ideal = {code: 100 * (GAIN[code] / 2 - 1) for code in (0, 31)}
    table = trim_table.fit(GAIN, ideal)
    assert table[16] == pytest.approx(100 * (GAIN[16] / 2 - 1))
    assert table[16] == pytest.approx(-0.41, abs=0.005)


def test_anchor_order_does_not_matter():
    forward = trim_table.fit(GAIN, {0: 0.2, 31: -1.8})
    backward = trim_table.fit(GAIN, dict(reversed(list({0: 0.2, 31: -1.8}.items()))))
    assert forward == pytest.approx(backward)


def test_one_anchor_is_not_enough():
    with pytest.raises(MeasurementError):
        trim_table.fit(GAIN, {16: 0.0})


def test_three_anchors_are_refused():
    with pytest.raises(MeasurementError):
        trim_table.fit(GAIN, {0: 0.5, 16: -0.5, 31: -1.6})


def test_reference_error_follows_the_loss():
    # Cs = Cf with 0.7 % loss reads 0.7 % low at full scale
    assert trim_table.reference_error_pct(2.0, -0.007) == pytest.approx(-0.7)
    assert trim_table.reference_error_pct(2.01, 0.0) == pytest.approx(1.0)


class Setting:
    vdd = 1.2
    root = Path("/nonexistent")

    def deck(self, name, body):
        return Path(name)


def fake_runs(monkeypatch, check_dg):
    """Network logs from GAIN with Cf = 1 pF, and stage logs at the anchors' dG, or at check_dg for code 16."""
    anchors = {0: 0.50, 31: -1.60}
    decks = []

    def run(paths, workers=1, together=False):
        assert together, "the anchors make one table and must rerun together"
        decks.extend(path.name for path in paths)
        assert workers == 1
        texts = []
        for path in paths:
            if path.name == "network":
                texts.append("".join(f"cf_{code} = 1e-12\ncs_{code} = {(GAIN[code] - 1) * 1e-12:.9e}\n"
                                     for code in range(32)))
                continue
            code = int(path.name.removeprefix("stage"))
            dg = check_dg if code == 16 else anchors[code]
            step = 2 * 0.5 * dg / 100
            texts.append(f"r_ua = {step / 2}\nr_ub = {-step / 2}\nr_lb = {step / 2}\nr_la = {-step / 2}\n")
        return texts

    monkeypatch.setattr(trim_table.spice_runs, "run", run)
    monkeypatch.setattr(trim_table, "stage_body", lambda code, root: "")
    monkeypatch.setattr(trim_table, "network_body", lambda vdd: "")
    return decks, anchors


def test_converter_table_runs_the_outer_anchors_only(monkeypatch):
    decks, anchors = fake_runs(monkeypatch, 0.0)
    result = trim_table.table(Setting())
    assert decks == ["network", "stage0", "stage31"]
    assert 16 not in result.measured
    assert result.upper[0] == pytest.approx(anchors[0])
    assert result.lower[31] == pytest.approx(anchors[31])


def test_check_code_leaves_the_fit_alone(monkeypatch):
    decks, _ = fake_runs(monkeypatch, 0.3)
    checked = trim_table.table(Setting(), check=True)
    assert decks == ["network", "stage0", "stage31", "stage16"]
    fake_runs(monkeypatch, -0.3)
    other = trim_table.table(Setting(), check=True)
    assert checked.measured[16] == pytest.approx((0.3, 0.3))
    assert checked.upper == pytest.approx(other.upper)
    assert checked.lower == pytest.approx(other.lower)


def test_decks_run_on_one_thread():
    stage = trim_table.stage_body(0, Path("/nonexistent")).splitlines()
    assert stage_deck.STAGE_OPTIONS in stage
    assert stage[stage.index(".control") + 1] == "set num_threads=1"
    network = trim_table.network_body(1.2).splitlines()
    assert network[network.index(".control") + 1] == "set num_threads=1"
