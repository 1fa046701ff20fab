import pytest

import adc_codes
import converter_deck
import dense
from adc_codes import MeasurementError


def levels(count, value=0.1):
    return {key: level for index in range(1, count + 1) for key, level in conversion(value, index).items()}


def test_dense_inputs_cover_the_thresholds():
    inputs = adc_codes.dc_inputs(dense.INPUTS)
    assert 20 <= len(inputs) <= 33
    for threshold in (-0.125, 0.125):
        near = [vin for vin in inputs if abs(vin - threshold) <= 0.001]
        assert any(vin < threshold for vin in near) and any(vin > threshold for vin in near)
    assert min(inputs) < -0.49 and max(inputs) > 0.49


def test_pick_keeps_the_order_given():
    assert dense.picked([0.1, 0.2, 0.3], [3, 1]) == [0.3, 0.1]
    assert dense.picked([0.1, 0.2], []) == [0.1, 0.2]


@pytest.mark.parametrize("numbers", [[0], [4], [1, 1]])
def test_pick_refuses_bad_positions(numbers):
    with pytest.raises(MeasurementError):
        dense.picked([0.1, 0.2, 0.3], numbers)


def test_decision_levels_read_every_cycle():
    text = "".join(f"d{index}_{cycle} = {index + cycle / 100}\n" for index in (1, 2) for cycle in range(1, 11))
    found = dense.decision_levels(adc_codes.log_values(text), 2)
    assert found[2, 10] == pytest.approx(2.1)
    assert len(found) == 20
    with pytest.raises(MeasurementError):
        dense.decision_levels(adc_codes.log_values(text.replace("d2_7 =", "dx_7 =")), 2)


def conversion(vin, index, shift=0.0, flip_at=None):
    """Levels of an ideal conversion of vin as {(index, cycle): level}, each level moved by shift referred
    to the input, and with flip_at the decision of that cycle taken one step higher."""
    levels, residue = {}, vin
    for cycle in range(1, 11):
        levels[index, cycle] = residue + shift * 2 ** (cycle - 1)
        decision = 1 if residue > 0.125 else -1 if residue < -0.125 else 0
        if cycle == flip_at:
            decision += 1
        residue = 2 * residue - 0.5 * decision
    return levels


def test_decisions_come_back_from_the_levels():
    # residues -0.108, -0.217, 0.067, 0.133, -0.234, 0.032, 0.064, 0.128, -0.244 V
    levels = conversion(-0.108375, 1)
    assert dense.decisions(levels, 1) == [0, -1, 0, 1, -1, 0, 0, 1, -1]


def test_compare_counts_code_changes_and_finds_the_largest_level_change():
    loose = ([30, 380], {**conversion(-0.47, 1), **conversion(-0.1285, 2)})
    tight = ([30, 381], {**conversion(-0.47, 1, 40e-6), **conversion(-0.1285, 2, 100e-6, flip_at=9)})
    for first, second in ((loose, tight), (tight, loose)):
        figures = dense.compare(first, second)
        assert figures["code_changes"] == 1
        assert figures["decision_changes"] == 1
        # the flipped ninth decision parts the tenth levels by 0.5 V, which is left out
        assert figures["level_change_uv"] == pytest.approx(100, rel=1e-6)
        assert figures["level_change_conversion"] == 2


def test_compare_refuses_runs_of_different_inputs():
    with pytest.raises(MeasurementError):
        dense.compare(([1, 2], levels(2)), ([1, 2, 3], levels(3)))


def test_fallback_decks_are_counted_and_cleared(tmp_path):
    deck = tmp_path / "dense_deck.sp"
    deck.write_text("")
    (tmp_path / "dense_deck_fallback1.sp").write_text("")
    (tmp_path / "dense_deck_fallback1.log").write_text("")
    (tmp_path / "dense_signoff_fallback1.sp").write_text("")
    assert dense.fallbacks(deck) == 1
    dense.clear_fallbacks(deck)
    assert dense.fallbacks(deck) == 0
    assert (tmp_path / "dense_signoff_fallback1.sp").exists()


def test_deck_reads_each_decision_before_the_input_plates_open():
    text = converter_deck.body([-0.47, 0.1], 17, "./logic.vvp", "macro.spice", decisions=True)
    assert text.count("meas tran open") == 20
    assert "let tdecide = open2_10 - 1n" in text
    assert "meas tran d2_10 find vout at=$&tdecide" in text
    # the tenth decision of the second conversion lies after its sample and before its read
    assert converter_deck.sample_time(1) < converter_deck.decision_time(1, 10) < converter_deck.sample_time(1) + 10.5 * 666.7e-9
    assert converter_deck.decision_time(1, 1) - converter_deck.decision_time(0, 1) == pytest.approx(12 * 666.7e-9)
    plain = converter_deck.body([-0.47], 17, "./logic.vvp", "macro.spice")
    assert "meas tran d1_1" not in plain and "xadc.p1e" not in plain


def test_deck_saves_the_common_mode_cmfb_and_bias_nodes():
    text = converter_deck.body([0.1], 16, "./logic.vvp", "macro.spice")
    save = next(line for line in text.splitlines() if line.startswith("save "))
    for node in ("xadc.outp", "xadc.outn", "xadc.xanalog.xcore.cmfb", "xadc.xanalog.vbp", "xadc.xanalog.vbn", "xadc.vcmi"):
        assert f"v({node})" in save


def test_deck_takes_the_options_given():
    text = converter_deck.body([0.1], 16, "./logic.vvp", "macro.spice", options=dense.SIGNOFF_OPTIONS)
    assert text.splitlines()[0] == dense.SIGNOFF_OPTIONS
    assert converter_deck.OPTIONS not in text


def test_signoff_options_differ_from_the_deck_in_tolerance_alone():
    assert "reltol=1e-4" in dense.SIGNOFF_OPTIONS and "abstol=1e-12" in dense.SIGNOFF_OPTIONS
    assert "reltol=2e-3" in converter_deck.OPTIONS
    assert dense.SIGNOFF_OPTIONS.replace("reltol=1e-4 abstol=1e-12", "") == converter_deck.OPTIONS.replace("reltol=2e-3 abstol=1e-10", "")


def write_log(folder, bench, corner, text):
    path = folder / corner / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def dense_log(codes):
    text = "trim_code = 19\n"
    for index, (vin, code, model) in enumerate(codes, 1):
        text += f"input{index} = {vin}\ncode{index} = {code}\nideal{index} = {adc_codes.ideal_code(vin)}\nmodel_code{index} = {model}\n"
    return text + "error_lsb = 1\nmodel_error_lsb = 1\nfallbacks = 0\ndeck_cpu_s = 600\n"


def tolerance_log():
    text = "trim_code = 17\ncode_changes = 1\ndeck_cpu_s = 1200\n"
    for index, (vin, loose, tight) in enumerate(((-0.47, 30, 30), (0.1, 614, 615)), 1):
        text += f"input{index} = {vin}\ncode{index} = {loose}\nsignoff_code{index} = {tight}\n"
        shifted = conversion(vin, index, 250e-6 if index == 2 else 0.0)
        for (_, cycle), level in conversion(vin, index).items():
            text += f"d{index}_{cycle} = {level}\nsignoff_d{index}_{cycle} = {shifted[index, cycle]}\n"
    return text


def test_report_tabulates_every_corner(tmp_path):
    for corner in dense.CORNERS:
        write_log(tmp_path, "dense", corner, dense_log([(-0.47, 31, 30), (0.1, 614, 614)]))
    write_log(tmp_path, "tolerance", "tt", tolerance_log())
    text = dense.report(tmp_path, "abc1234")
    assert "commit abc1234" in text and "ss_cold, trim code 19" in text and "ss_hot, trim code 19" in text
    assert "-0.4700    30     31    +1     30     -1" in text
    assert "+0.1000    614           615           250              250" in text
    assert "1 of 2 codes differ" in text


def test_report_fails_on_a_missing_or_garbled_log(tmp_path):
    write_log(tmp_path, "dense", "ss_cold", dense_log([(-0.47, 31, 30)]))
    write_log(tmp_path, "tolerance", "tt", tolerance_log())
    with pytest.raises(MeasurementError):
        dense.report(tmp_path, "abc1234")
    write_log(tmp_path, "dense", "ss_hot", dense_log([(-0.47, 31, 30)]).replace("model_code1 =", "model_code1 :"))
    with pytest.raises(MeasurementError):
        dense.report(tmp_path, "abc1234")
