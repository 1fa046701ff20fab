import pytest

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
