import pytest

import adc_codes
from adc_codes import MeasurementError


def test_ideal_code_known_points():
    assert adc_codes.ideal_code(0.0) == 512
    assert adc_codes.ideal_code(0.25) == 768
    assert adc_codes.ideal_code(-0.25) == 256
    assert adc_codes.ideal_code(-0.5) == 0
    assert adc_codes.ideal_code(0.5) == 1023
    assert adc_codes.ideal_code(-0.7) == 0


def test_case_list_gives_the_review_codes():
    codes = [adc_codes.ideal_code(vin) for vin in adc_codes.dc_inputs()]
    assert codes == [30, 380, 387, 474, 574, 636, 643, 988]


def test_case_list_must_not_be_empty(tmp_path):
    empty = tmp_path / "inputs.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(MeasurementError):
        adc_codes.dc_inputs(empty)


def bit_lines(index, code, vdd=1.2, low=0.01):
    return f"tready{index} = {8e-6 * index:.6g}\n" + "".join(
        f"bit{index}_{bit} = {vdd if (code >> bit) & 1 else low}\n" for bit in range(10))


def test_codes_from_log_reads_lsb_first():
    text = bit_lines(1, 643) + bit_lines(2, 30)
    assert adc_codes.codes_from_log(text, 2, 1.2) == [643, 30]


def test_codes_from_log_fails_on_a_missing_bit():
    text = bit_lines(1, 643).replace("bit1_7 =", "bitx_7 =")
    with pytest.raises(MeasurementError):
        adc_codes.codes_from_log(text, 1, 1.2)


def test_codes_from_log_fails_without_the_conversions_drdy():
    # ngspice reads bits at the previous conversion's time when a drdy never came
    text = bit_lines(1, 643) + bit_lines(2, 643).replace("tready2 =", "treadyx =")
    with pytest.raises(MeasurementError):
        adc_codes.codes_from_log(text, 2, 1.2)


def test_codes_from_log_fails_on_a_level_between_rails():
    text = bit_lines(1, 643).replace("bit1_0 = 1.2", "bit1_0 = 0.6")
    with pytest.raises(MeasurementError):
        adc_codes.codes_from_log(text, 1, 1.2)


def test_worst_error_in_both_orders():
    inputs = [-0.4700, 0.1285]
    assert adc_codes.worst_error([31, 640], inputs) == (3, 1)
    assert adc_codes.worst_error([640, 31], inputs[::-1]) == (3, 0)
    assert adc_codes.worst_error([27, 643], inputs) == (3, 0)


def test_worst_error_needs_one_code_per_input():
    with pytest.raises(MeasurementError):
        adc_codes.worst_error([30], [-0.47, 0.1285])
    with pytest.raises(MeasurementError):
        adc_codes.worst_error([], [])


def test_gain_error_from_step():
    assert adc_codes.gain_error_pct(0.001) == pytest.approx(0.1)
    assert adc_codes.gain_error_pct(-0.0005) == pytest.approx(-0.05)
    with pytest.raises(MeasurementError):
        adc_codes.gain_error_pct(float("nan"))


def test_largest_step_in_both_orders():
    rising = {0: 0.10, 1: 0.20, 2: 0.25}
    falling = {0: 0.25, 1: 0.20, 2: 0.10}
    assert adc_codes.largest_step(rising) == pytest.approx(0.10)
    assert adc_codes.largest_step(falling) == pytest.approx(0.10)
    with pytest.raises(MeasurementError):
        adc_codes.largest_step({0: 0.1, 2: 0.2})


def test_best_code_in_both_orders():
    assert adc_codes.best_code({12: 0.070, 13: -0.010}) == 13
    assert adc_codes.best_code({12: -0.010, 13: 0.070}) == 12
    with pytest.raises(MeasurementError):
        adc_codes.best_code({})


def test_log_values_skip_words():
    values = adc_codes.log_values("error_mv = 0.12\nnote = failed\n  kick_mv = 3e-2\n")
    assert values == {"error_mv": 0.12, "kick_mv": 0.03}


def test_endpoint_figures():
    import endpoints

    assert endpoints.figures([51, 512, 972]) == {"offset_lsb": 0, "gain_error_pct": 0.0}
    low = endpoints.figures([52, 514, 972])
    assert low["offset_lsb"] == 2 and low["gain_error_pct"] == pytest.approx(-100 / 921)
    # swapped ends read as a negative gain, never as a small error
    assert endpoints.figures([972, 512, 51])["gain_error_pct"] == pytest.approx(-200)
