from pathlib import Path

import pytest

import die_deck
import model_params
import dies
import stage_deck
import trim_table
from adc_codes import MeasurementError

P = stage_deck.PERIOD


def element_lines(text):
    return [line for line in text.splitlines() if line and line[0] in "xX"]


def test_sequence_reads_follow_each_path():
    paths = [(0.125, [0, +1]), (0.125, [+1, -1]), (-0.125, [0, -1])]
    assert stage_deck.sequence_starts(paths) == pytest.approx([0, 5 * P, 10 * P])
    # phi1 of the period after the two cycles
    assert stage_deck.sequence_reads(paths) == pytest.approx([4 * P + 250e-9, 9 * P + 250e-9, 14 * P + 250e-9])


def test_sequence_enables_and_input_per_path():
    text = "\n".join(stage_deck.sequence("d", [(0.125, [0, +1]), (-0.125, [-1, +1])]))
    hold = next(line for line in text.splitlines() if line.startswith("vholdd "))
    amp = next(line for line in text.splitlines() if line.startswith("vampd "))
    vin = next(line for line in text.splitlines() if line.startswith("vindp "))
    # hold rises in phi2 of P0 and falls in phi2 of the read period, for both paths
    for time in (P + 428.3e-9, 4 * P + 428.3e-9, 6 * P + 428.3e-9, 9 * P + 428.3e-9):
        assert f"{time:.7g} " in hold
    for time in (2 * P + 100e-9, 4 * P + 100e-9, 7 * P + 100e-9, 9 * P + 100e-9):
        assert f"{time:.7g} " in amp
    # the second input arrives 20 ns after the first read, before its own P11
    change = 4 * P + 250e-9 + 20e-9
    assert f"0 {{vdd/2+0.0625}} {change:.7g} {{vdd/2+0.0625}} {change + 1e-9:.7g} {{vdd/2-0.0625}}" in vin
    assert change < 5 * P


def test_sequence_reset_is_low_at_every_path_start():
    text = stage_deck.sequence_reset([(0.1, [0, 1]), (0.1, [1, -1])])
    assert text.startswith("vrst rsts 0 pwl(0 {0} 1e-06 {0} 1.001e-06 {vdd}")
    assert f"{5 * P:.5g} {{vdd}} {5 * P + 1e-9:.5g} {{0}} {5 * P + 1e-6:.5g} {{0}}" in text


def test_macro_comes_before_every_bench_cell():
    lines = element_lines("\n".join(stage_deck.instance("t", 0.1, [], [], {"qh": [], "ql": []})))
    assert [line.split()[0] for line in lines[:3]] == ["xt", "xlht", "xllt"]
    assert all("sg13g2_" in line for line in lines[3:])


def test_die_deck_has_one_macro_and_its_latches_first():
    text = die_deck.die_body("net.spice", 1.2)
    macros = [line for line in text.splitlines() if line.endswith(" adc_analog")]
    assert len(macros) == 1
    names = [line.split()[0] for line in element_lines(text)]
    assert names[:3] == ["xd", "xlhd", "xlld"]


def test_check_deck_differs_from_the_die_in_trim_sources_only():
    netlist = lambda text: text.split(".control")[0].splitlines()
    die, check = netlist(die_deck.die_body("net.spice", 1.2, 16)), netlist(die_deck.check_body("net.spice", 21))
    assert len(die) == len(check)
    changed = [(a, b) for a, b in zip(die, check) if a != b]
    assert changed and all(a.startswith("vtrim") and b.startswith("vtrim") for a, b in changed)
    assert "ac lin" not in die_deck.check_body("net.spice", 21)


def test_die_deck_reads_every_path_and_the_signature():
    text = die_deck.die_body("net.spice", 1.2)
    for path, read in die_deck.READS.items():
        assert f"meas tran r_{path} find stored at={read:.7g}" in text
    assert "meas tran signature find die_output at=1.3e-06" in text
    # first hold and first residue of each path, one read period into its own cycles
    for path, start in zip(die_deck.READS, stage_deck.sequence_starts(die_deck.PATHS)):
        assert f"meas tran r0_{path} find stored at={start + stage_deck.read_time(0):.7g}" in text
        assert f"meas tran r1_{path} find stored at={start + stage_deck.read_time(1):.7g}" in text
    # the network's forcing opens before the AC runs, after the transient
    assert text.index("tran 5n") < text.index("alter rfxp = 0.001") < text.index("ac lin")
    # every code's Cf and one Cs
    assert text.count("ac lin") == 33
    assert all(f"print cf_{code}\n" in text for code in range(32)) and "print cs\n" in text


def test_signature_is_read_before_the_first_cycle():
    assert stage_deck.RESET_END < die_deck.SIGNATURE_TIME < P + stage_deck.PHI2_START + 333.3e-9
    assert die_deck.SIGNATURE_TIME < stage_deck.cycle_start(0)


def network_values(base=1.0e-12, step=1.3e-15, cs=1.02e-12):
    values = {f"cf_{code}": base + step * code for code in range(32)}
    values["cs"] = cs
    return values


def test_network_gain_by_code():
    gain = die_deck.network_gain(network_values())
    assert gain[0] == pytest.approx(2.02)
    assert gain[31] == pytest.approx(1 + 1.02e-12 / (1e-12 + 31 * 1.3e-15))
    assert gain[0] > gain[16] > gain[31]


@pytest.mark.parametrize("name", ["cs", "cf_4", "cf_31"])
def test_network_gain_needs_every_run(name):
    values = network_values()
    del values[name]
    with pytest.raises(MeasurementError):
        die_deck.network_gain(values)


def test_network_gain_rejects_a_zero_capacitance():
    values = network_values()
    values["cf_0"] = 0.0
    with pytest.raises(MeasurementError):
        die_deck.network_gain(values)


def test_spread_takes_the_largest_difference_in_any_order():
    assert dies.spread([-6850.0, -6851.5, -6849.0]) == pytest.approx(2.5)
    assert dies.spread([-6849.0, -6851.5, -6850.0]) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        dies.spread([-6850.0])


def test_missing_signature_fails():
    with pytest.raises(MeasurementError):
        dies.signature({"r_ua": 0.001}, "check")


def test_end_figures_from_codes():
    inputs = [-0.47, 0.0615, 0.465]
    # ideal codes 30, 574, 988; one code short at the top and 3 LSB high at 0 V
    figures = dies.end_figures(inputs, [30, 574, 987], 515)
    assert figures["offset_lsb"] == 3
    assert figures["full_scale_gain_error_pct"] == pytest.approx(100 * (957 / 958 - 1))
    # the ends are found whatever the order of the inputs
    shuffled = dies.end_figures([0.465, -0.47, 0.0615], [987, 30, 574], 515)
    assert shuffled == figures


def test_end_figures_need_a_code_for_every_input():
    with pytest.raises(MeasurementError):
        dies.end_figures([-0.47, 0.465], [30], 512)


def test_threshold_deck_keeps_the_die_order():
    text = die_deck.threshold_body("net.spice", 16)
    names = [line.split()[0] for line in element_lines(text)]
    assert names[:3] == ["xd", "xlh", "xll"]
    assert f"while step < {die_deck.HALVINGS}" in text
    assert f"tran 5n {die_deck.DECISION_TIME:.7g} uic" in text
    assert "let signature_uv = $signature_text" in text
    # the decision is taken after the release, in the phi2 after phi1 falls
    assert stage_deck.RESET_END < 2 * P + 323.3e-9 < die_deck.DECISION_TIME < 2 * P + stage_deck.PHI2_START + 333e-9


def test_converter_deck_gets_the_signature():
    body = "* t\n.control\nset num_threads=1\nsave v(drdy)\ntran 5n 10u uic\n.endc\n"
    text = die_deck.converter_body(body)
    lines = text.splitlines()
    assert lines[3].startswith("save v(xadc.outp) v(xadc.outn) v(vcm) v(xadc.xanalog.xcore.cmfb)")
    assert lines.index("let signature_uv = 1e6*signature") < lines.index(".endc")
    with pytest.raises(ValueError):
        die_deck.converter_body("* t\ntran 5n 10u\n")


class Setting:
    vdd = 1.2
    root = Path("/nonexistent")

    def deck(self, name, body):
        return Path(name)


def die_log(upper, lower, signature=-6850.0):
    values = network_values()
    text = "".join(f"{name} = {value:.12e}\n" for name, value in values.items())
    text += f"r_ua = {upper / 200}\nr_ub = {-upper / 200}\nr_lb = {lower / 200}\nr_la = {-lower / 200}\n"
    # held inputs of +-125 mV with 0.1 % gain and 1 mV offset, first residues with 2 mV of cycle offset
    text += "r0_ua = 0.126125\nr0_la = -0.124125\nr1_ua = 0.2545\nr1_la = -0.2455\nr1_ub = -0.2455\nr1_lb = 0.2545\n"
    return text + (f"signature_uv = {signature}\n" if signature is not None else "")


def test_die_table_takes_its_anchor_from_the_sequence(monkeypatch):
    monkeypatch.setattr(dies.spice_runs, "run", lambda decks, **options: [die_log(0.30, -0.10)])
    table, signature = dies.die_table(Setting())
    assert table.upper[16] == pytest.approx(0.30)
    assert table.lower[16] == pytest.approx(-0.10)
    assert signature == -6850.0
    # codes away from the anchor follow the network with the anchor's loss
    gain = die_deck.network_gain(network_values())
    assert table.upper[0] - table.upper[16] == pytest.approx(100 * (gain[0] - gain[16]) * (1 + table.loss_upper) / 2)
    # the model's anchor terms come from the same session
    values = model_params.from_table(table)
    assert values["sample_gain"] == pytest.approx(0.1)
    assert values["sample_offset"] == pytest.approx(0.001)


def test_die_table_without_a_signature_fails(monkeypatch):
    monkeypatch.setattr(dies.spice_runs, "run", lambda decks, **options: [die_log(0.30, -0.10, None)])
    with pytest.raises(MeasurementError):
        dies.die_table(Setting())


def test_die_table_without_a_residue_fails(monkeypatch):
    text = die_log(0.30, -0.10).replace("r_lb", "r_xx")
    monkeypatch.setattr(dies.spice_runs, "run", lambda decks, **options: [text])
    with pytest.raises(MeasurementError):
        dies.die_table(Setting())


def test_paths_run_in_the_trim_table_order():
    assert die_deck.PATHS == [trim_table.PATHS[name] for name in ("ua", "ub", "la", "lb")]
    assert list(die_deck.READS) == ["ua", "ub", "la", "lb"]
