from pathlib import Path

import pytest

import model_params
import stage_deck
import trim_table
from adc_codes import MeasurementError

# ideal network gain falling 0.13 % of 2 a code, from 2.0126 at code 0
GAIN = {code: 2.0126 - 0.0013 * code for code in range(32)}


class Setting:
    vdd = 1.2
    root = Path("/nonexistent")

    def deck(self, name, body):
        return Path(name)


def network_log(gain=GAIN):
    return "".join(f"cf_{code} = 1e-12\ncs_{code} = {(gain[code] - 1) * 1e-12:.12e}\n" for code in range(32)) + "ch = 2e-12\n"


# an excerpt of ngspice's print all after op
OPERATING_POINT = ("bn = 5.400000e-01\nvbp = 5.745739e-01\nxbias.su = 4.123000e-03\nxcore.x12 = -1.250000e-02\n"
                   "n.xbias.xmn1.nsg13_lv_nmos#gp = 4.562796e-01\nvdd#branch = -1.034000e-05\n")


def stage_log(upper, lower, first=None):
    """Stored residues whose break steps are upper and lower dG in %, and first-cycle residues."""
    text = (f"r_ua = {upper / 200}\nr_ub = {-upper / 200}\n"
            f"r_lb = {lower / 200}\nr_la = {-lower / 200}\n")
    for name, value in (first or {}).items():
        text += f"r1_{name} = {value}\n"
    return text


def fake_runs(monkeypatch, upper, lower, first=None):
    decks = []

    def run(paths, workers=1, together=False):
        assert workers == 1
        decks.extend(path.name for path in paths)
        if [path.name for path in paths] == ["network_op"]:
            return [OPERATING_POINT]
        assert together, "the network and the anchor make one table and must rerun together"
        return [network_log() if path.name == "network" else stage_log(upper, lower, first) for path in paths]

    monkeypatch.setattr(trim_table.spice_runs, "run", run)
    monkeypatch.setattr(trim_table, "stage_body", lambda code, root, amplitude=False, pairs=(): "")
    monkeypatch.setattr(trim_table, "network_body", lambda vdd, guesses=(): "")
    return decks


def test_anchor_comes_out_as_measured(monkeypatch):
    decks = fake_runs(monkeypatch, 0.30, -0.10)
    result = trim_table.table(Setting())
    assert decks == ["network_op", "network", "stage16"]
    assert result.upper[16] == pytest.approx(0.30)
    assert result.lower[16] == pytest.approx(-0.10)


def test_codes_follow_the_network_with_the_anchor_loss(monkeypatch):
    # a stage with no loss of its own is the network's ideal gain at every code
    fake_runs(monkeypatch, 100 * (GAIN[16] / 2 - 1), 100 * (GAIN[16] / 2 - 1))
    result = trim_table.table(Setting())
    assert result.loss_upper == pytest.approx(0.0, abs=1e-12)
    assert result.upper[0] == pytest.approx(100 * (GAIN[0] / 2 - 1))
    assert result.upper[31] == pytest.approx(100 * (GAIN[31] / 2 - 1))
    assert result.upper[0] - result.upper[1] == pytest.approx(0.065)


def test_worse_break_keeps_its_sign(monkeypatch):
    fake_runs(monkeypatch, 0.02, -0.05)
    assert trim_table.table(Setting()).worse()[16] == pytest.approx(-0.05)
    fake_runs(monkeypatch, -0.05, 0.02)
    assert trim_table.table(Setting()).worse()[16] == pytest.approx(-0.05)


def test_reference_error_follows_the_loss():
    # Cs = Cf with 0.7 % loss reads 0.7 % low at full scale
    assert trim_table.reference_error_pct(2.0, -0.007) == pytest.approx(-0.7)
    assert trim_table.reference_error_pct(2.01, 0.0) == pytest.approx(1.0)


def test_amplitude_gains_against_a_known_stage(monkeypatch):
    # gain 2 at 0.25 V, 0.1 % more at 0.1 V and 0.2 % less at 0.37 V, 3 mV offset on every path
    first = {"ua": 0.25 + 0.003, "la": -0.25 + 0.003, "g100": 2 * 1.001 * 0.05 + 0.003, "g370": 2 * 0.998 * 0.185 + 0.003}
    fake_runs(monkeypatch, 0.0, 0.0, first)
    changes = trim_table.table(Setting(), amplitude=True).amplitude
    assert changes[250] == 0.0
    assert changes[100] == pytest.approx(0.1)
    assert changes[370] == pytest.approx(-0.2)


def test_missing_residues_fail():
    with pytest.raises(MeasurementError):
        trim_table.break_steps({"r_ua": 0.1, "r_ub": 0.0, "r_la": 0.0}, 16)
    with pytest.raises(MeasurementError):
        trim_table.amplitude_gains({"r1_ua": 0.25, "r1_la": -0.25, "r1_g100": 0.1})


def test_garbled_network_fails():
    with pytest.raises(MeasurementError):
        trim_table.network_gain(network_log().replace("cs_7 =", "cs_7 :"))
    with pytest.raises(MeasurementError):
        trim_table.network_gain(network_log().replace("cf_3 = 1e-12", "cf_3 = 0"))


def test_model_parameters_carry_the_table(monkeypatch, tmp_path):
    first = {"ua": 0.25, "la": -0.25, "ub": -0.25, "lb": 0.25}
    fake_runs(monkeypatch, 0.30, -0.10, first)
    result = trim_table.table(Setting())
    result.reads.update({"r0_ua": 0.125, "r0_la": -0.125})
    values = model_params.from_table(result, threshold_h=0.13)
    assert values["dg_upper_16"] == pytest.approx(0.30)
    assert values["dg_lower_16"] == pytest.approx(-0.10)
    assert values["dg_upper_0"] > values["dg_upper_31"]
    assert values["threshold_h"] == 0.13 and values["threshold_l"] == -0.125
    text = model_params.write(tmp_path / "p", values, "test").read_text()
    assert "seed = 1\n" in text and "dg_lower_31 = " in text
    with pytest.raises(MeasurementError):
        model_params.from_table(result, threshold=0.1)
    with pytest.raises(MeasurementError):
        model_params.write(tmp_path / "q", {**values, "noise_cycle": float("nan")}, "test")


def test_sampled_noise_is_kt_over_c():
    # 2 pF a side at 300 K: 64.4 uV differential
    assert model_params.sampled_noise(2e-12, 300) == pytest.approx(64.4e-6, rel=1e-3)
    assert model_params.sampled_noise(1e-12, 300) == pytest.approx(64.4e-6 * 2 ** 0.5, rel=1e-3)
    with pytest.raises(MeasurementError):
        model_params.sampled_noise(0.0, 300)


def test_decks_run_on_one_thread():
    stage = trim_table.stage_body(16, Path("/nonexistent"), amplitude=True).splitlines()
    assert stage_deck.STAGE_OPTIONS in stage
    assert stage[stage.index(".control") + 1] == "set num_threads=1"
    assert any(line.startswith("meas tran r1_g370 ") for line in stage)
    network = trim_table.network_body(1.2).splitlines()
    assert network[network.index(".control") + 1] == "set num_threads=1"
    assert any("residue_core" in line for line in network)


def test_upper_pair_alone_mirrors_the_lower_break(monkeypatch):
    fake_runs(monkeypatch, 0.30, -0.10)
    result = trim_table.table(Setting(), pairs=trim_table.UPPER)
    assert result.measured == pytest.approx((0.30, 0.30))
    assert trim_table.break_steps({"r_ua": 0.001, "r_ub": -0.001}, 16, trim_table.UPPER) == pytest.approx((0.2, 0.2))
    with pytest.raises(MeasurementError):
        trim_table.break_steps({"r_ua": 0.001}, 16, trim_table.UPPER)


def test_upper_pair_deck_has_no_lower_paths():
    stage = trim_table.stage_body(16, Path("/nonexistent"), pairs=trim_table.UPPER)
    assert "xua " in stage and "xub " in stage
    assert "xla " not in stage and "xlb " not in stage
    # the amplitude paths need la for the offset, never lb
    amplitude = trim_table.stage_body(16, Path("/nonexistent"), amplitude=True, pairs=trim_table.UPPER)
    assert "xla " in amplitude and "xlb " not in amplitude and "meas tran r_lb" not in amplitude


def test_network_reads_both_plates_of_each_code_from_one_ac_run():
    lines = trim_table.network_body(1.2).splitlines()
    runs = [number for number, line in enumerate(lines) if line.startswith("ac ")]
    assert len(runs) == len(trim_table.CODES) + 1
    assert "noopiter" in next(line for line in lines if line.startswith(".option"))
    assert any(line.startswith("vx xp 0 ") and line.endswith(" ac 1") for line in lines)
    # code 5 sets bits 0 and 2 before its run, and Cf comes from the output's source, Cs from sb's
    run = runs[5]
    bits = {line.split()[1]: line.split()[-1] for line in lines[runs[4] + 1:run] if line.startswith("alter vt")}
    assert bits == {"vt0": "1.2", "vtb0": "0", "vt1": "0", "vtb1": "1.2", "vt2": "1.2", "vtb2": "0",
                    "vt3": "0", "vtb3": "1.2", "vt4": "0", "vtb4": "1.2"}
    assert lines[run + 1] == "let cf_5 = abs(imag(i(vout)))/(2*pi*1e+06)"
    assert lines[run + 3] == "let cs_5 = abs(imag(i(vsb)))/(2*pi*1e+06)"
    # Ch is read with x quiet
    assert lines[runs[-1] - 2:runs[-1]] == ["alter vx ac = 0", "alter vhp ac = 1"]


def test_nodesets_take_every_node_voltage_and_no_device_node():
    assert trim_table.nodesets(OPERATING_POINT) == [".nodeset v(bn)=5.400000e-01", ".nodeset v(vbp)=5.745739e-01",
                                                    ".nodeset v(xbias.su)=4.123000e-03",
                                                    ".nodeset v(xcore.x12)=-1.250000e-02"]
    with pytest.raises(MeasurementError):
        trim_table.nodesets("bn = 5.400000e-01\n")
    with pytest.raises(MeasurementError):
        trim_table.nodesets("")


def test_guessed_operating_points_skip_noopiter():
    guesses = trim_table.nodesets(OPERATING_POINT)
    lines = trim_table.network_body(1.2, guesses).splitlines()
    option = next(line for line in lines if line.startswith(".option"))
    assert "noopiter" not in option and ".nodeset v(vbp)=5.745739e-01" in lines
    assert lines.index(".nodeset v(vbp)=5.745739e-01") < lines.index(option)
    # the operating point's deck is the same circuit, so a die keeps its draws
    point = trim_table.operating_point_body().splitlines()
    circuit = trim_table.network_circuit()
    assert point[:len(circuit)] == circuit == lines[:len(circuit)]
    assert point[-3:] == ["op", "print all", ".endc"]
