import pytest

import offset_blocks
from adc_codes import MeasurementError

CORE = """.subckt residue_core gp gn op on outp outn vdd vss
XM16 xota_foldp gn xota_tail vss sg13_lv_nmos w=8e-05 l=0.5u ng=8
XM0 vss vbn xota_tail vss sg13_lv_nmos w=0.00016 l=2u ng=16
XM12 xota_gpp xota_foldn xota_tbp vss sg13_lv_nmos w=3e-07 l=0.13u
XM4 vss xota_dan xota_gnn vss sg13_lv_nmos w=2e-06 l=2u
XM62 vdd xota_pb xota_vrefp vdd sg13_lv_pmos w=2e-06 l=1u
XM3 outp preb vcm vdd sg13_lv_pmos w=1.76e-05 l=0.4u
XM26 outn tb2 xcap_un2 vdd sg13_lv_pmos w=5e-07 l=0.4u
X3 xcmfb_apt xcmfb_apb cap_cmim l=9.13u w=9.13u
X4 hn bn cap_cmim l=3.67u w=3.67u
C1 xp 0 1f
.ends
.subckt tgate a b en enb vdd vss wn=1u wp=2u l=0.13u
XMN a en b vss sg13_lv_nmos w={wn} l={l} ng=1 m=1
.ends
"""

GROUPS = ["pair", "mirrors", "boost_pcas_inputs", "boost_ncas", "boost_refs", "cmfb", "switches", "cmfb", "capacitors",
          "switches"]


def test_devices_fall_in_their_blocks():
    devices = offset_blocks.classify(CORE)
    assert [group for _, group in devices] == GROUPS


def test_device_outside_a_known_block_fails():
    with pytest.raises(MeasurementError):
        offset_blocks.classify(".subckt other a b\nXM1 a b a a sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(MeasurementError):
        offset_blocks.classify(".subckt residue_core a\nXM1 n1 n2 n3 vss sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_kit_cells_take_the_default_block():
    text = ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n.ends\n"
    assert offset_blocks.classify(text, "kit_cells") == [(1, "kit_cells")]


def test_inactive_devices_are_made_quiet_and_active_ones_kept():
    devices = offset_blocks.classify(CORE)
    lines = offset_blocks.quieted(CORE, devices, ("pair",)).splitlines()
    assert lines[1] == CORE.splitlines()[1]
    assert lines[2].startswith("XM0 vss vbn xota_tail vss sg13_lv_nmos_quiet w=0.00016")
    assert lines[6].split()[5] == "sg13_lv_pmos_quiet"
    assert lines[9] == "X4 hn bn cap_cmim_quiet l=3.67u w=3.67u"
    assert lines[10] == "C1 xp 0 1f"


def test_every_block_active_leaves_the_netlist_as_it_was():
    devices = offset_blocks.classify(CORE)
    assert offset_blocks.quieted(CORE, devices, offset_blocks.GROUPS) == CORE


def test_mm_ok_method_switches_mismatch_off():
    devices = offset_blocks.classify(CORE)
    lines = offset_blocks.quieted(CORE, devices, ("capacitors",), method="mm_ok").splitlines()
    assert lines[2].endswith("ng=16 mm_ok=0") and "sg13_lv_nmos w=" in lines[2]
    assert lines[9] == "X4 hn bn cap_cmim l=3.67u w=3.67u"


def test_macro_instances_come_first():
    lines = ["vind p 0 1", "xbhd hold holds vdd 0 sg13g2_buf_1", "xd a b c adc_analog", "+ d e f",
             "xlhd a b latch_sa", "+ g h", "xlld a b latch_sa", "xlhld q r vdd 0 sg13g2_inv_1"]
    ordered = offset_blocks.die_order(lines, "d")
    assert ordered[:5] == ["xd a b c adc_analog", "+ d e f", "xlhd a b latch_sa", "+ g h", "xlld a b latch_sa"]
    assert ordered[5:] == ["vind p 0 1", "xbhd hold holds vdd 0 sg13g2_buf_1", "xlhld q r vdd 0 sg13g2_inv_1"]


def test_path_without_the_macro_fails():
    with pytest.raises(MeasurementError):
        offset_blocks.die_order(["vind p 0 1", "xbhd hold holds vdd 0 sg13g2_buf_1"], "d")


def run_values(parts, whole, nominal=0.001):
    values = {("none", "signature"): nominal, ("none", "residue"): nominal}
    for group in offset_blocks.GROUPS:
        values[group, "signature"] = nominal + parts.get(group, 0.0)
        values[group, "residue"] = nominal + 4 * parts.get(group, 0.0)
    values["whole", "signature"] = nominal + whole
    values["whole", "residue"] = nominal + 4 * whole
    values["pair_mm_ok", "signature"] = nominal
    values["pair_mm_ok", "residue"] = nominal
    return values


def test_shares_are_taken_against_the_nominal_run():
    figures = offset_blocks.figures(run_values({"pair": -0.002, "boost_pcas": 0.0005}, -0.0015))
    assert figures["signature_pair_uv"] == pytest.approx(-2000)
    assert figures["residue_pair_mv"] == pytest.approx(-8)
    assert figures["residue_boost_pcas_mv"] == pytest.approx(2)
    assert figures["signature_nominal_uv"] == pytest.approx(1000)
    assert figures["signature_sum_error_uv"] == pytest.approx(0, abs=1e-6)


def test_parts_that_miss_the_whole_show_in_the_sum_error():
    figures = offset_blocks.figures(run_values({"pair": -0.002, "mirrors": -0.001}, -0.002))
    assert figures["signature_sum_error_uv"] == pytest.approx(-1000)
    figures = offset_blocks.figures(run_values({"mirrors": -0.001, "pair": -0.002}, -0.004))
    assert figures["signature_sum_error_uv"] == pytest.approx(1000)


def test_missing_run_fails():
    values = run_values({"pair": -0.002}, -0.002)
    del values["boost_ncas", "residue"]
    with pytest.raises(MeasurementError):
        offset_blocks.figures(values)
