import math

import numpy as np
import pytest

from radix import mismatch

KIT = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
"""

NETLIST = """.subckt other a b
xminp a b a a sg13_lv_nmos w=1u l=1u
.ends
.subckt ota_cal inp inn outp outn vcm ib phi1 phi2 vdda vss
* input stage
xminp firstp inp tail tail sg13_lv_pmos w=60u l=0.18u ng=12 ; weak inversion
xmloadp firstp mid vss vss sg13_lv_nmos
+ w=8u l=0.18u ng=2 m=2
xrmidp firstp mid vss rppd w=0.5u l=57u b=0
.ends
"""

HALVES = {"input": ("xminp", "xminn"), "load": ("xmloadp", "xmloadn"),
          "output": ("xmoutp", "xmoutn"), "source": ("xmsrcp", "xmsrcn")}
GM = {"xminp": 1e-3, "xminn": 1e-3, "xmloadp": 0.5e-3, "xmloadn": 0.5e-3,
      "xmoutp": 2e-3, "xmoutn": 2e-3, "xmsrcp": 1e-3, "xmsrcn": 1e-3}


def test_threshold_coefficients_read_the_kit_parameters():
    assert mismatch.threshold_coefficients(KIT) == {"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022}


@pytest.mark.parametrize("text", [
    KIT.replace(".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n", ""),
    KIT.replace("0.0022", "0.0o22"),
    KIT + ".param sg13g2_lv_nmos_delvto_mm = 0.004\n",
    KIT.replace("0.0039", "3.9"),
    "",
])
def test_threshold_coefficients_fail_on_missing_garbled_or_doubled_values(text):
    with pytest.raises(ValueError):
        mismatch.threshold_coefficients(text)


def test_mismatch_library_sits_beside_the_corner_library():
    header = ".lib /kit/models/cornerMOSlv.lib mos_ss\n.lib /kit/models/cornerRES.lib res_wcs\n"
    assert str(mismatch.mismatch_library(header)) == "/kit/models/sg13g2_moslv_mismatch.lib"
    with pytest.raises(ValueError):
        mismatch.mismatch_library(".lib /kit/models/cornerRES.lib res_wcs\n")


def test_subckt_devices_read_sizes_of_the_named_cell_only():
    found = mismatch.subckt_devices(NETLIST, "ota_cal", ["xminp", "xmloadp"])
    assert found["xminp"] == mismatch.Device("sg13_lv_pmos", pytest.approx(60e-6), pytest.approx(0.18e-6), 1.0,
                                             ("firstp", "inp", "tail", "tail"))
    assert found["xmloadp"] == mismatch.Device("sg13_lv_nmos", pytest.approx(8e-6), pytest.approx(0.18e-6), 2.0,
                                               ("firstp", "mid", "vss", "vss"))


@pytest.mark.parametrize("names", [["xminn"], ["xrmidp"]])
def test_subckt_devices_fail_on_a_missing_or_foreign_device(names):
    with pytest.raises(ValueError):
        mismatch.subckt_devices(NETLIST, "ota_cal", names)


def test_subckt_devices_fail_on_a_garbled_size():
    with pytest.raises(ValueError):
        mismatch.subckt_devices(NETLIST.replace("w=60u", "w=u60"), "ota_cal", ["xminp"])


EXTRACTED = """.subckt ota_cal inp inn outp outn vcm ib phi1 phi2 vdda vss
X0 firstp inp tail tail sg13_lv_pmos w=15u l=0.18u ng=3
X1 tail inp firstp tail sg13_lv_pmos w=15u l=0.18u ng=3
X2 firstn inn tail tail sg13_lv_pmos w=15u l=0.18u ng=3
X3 firstp inn tail tail sg13_lv_pmos w=15u l=0.18u ng=3
X4 firstp inp tail vdda sg13_lv_pmos w=15u l=0.18u ng=3
Cw0 firstp vss 1e-15
.ends
"""


def test_device_parts_keep_a_named_device():
    device = mismatch.subckt_devices(NETLIST, "ota_cal", ["xminp"])["xminp"]
    assert mismatch.device_parts(NETLIST, "ota_cal", "xminp", device) == ["xminp"]


def test_device_parts_find_parallel_pieces_in_either_orientation():
    device = mismatch.subckt_devices(NETLIST, "ota_cal", ["xminp"])["xminp"]
    assert mismatch.device_parts(EXTRACTED, "ota_cal", "xminp", device) == ["X0", "X1"]


def test_device_parts_fail_where_nothing_matches():
    device = mismatch.subckt_devices(NETLIST, "ota_cal", ["xmloadp"])["xmloadp"]
    with pytest.raises(ValueError):
        mismatch.device_parts(EXTRACTED, "ota_cal", "xmloadp", device)


def test_threshold_sigma_follows_the_kit_area_law():
    load = mismatch.Device("sg13_lv_nmos", 8e-6, 0.18e-6, 1.0)
    assert mismatch.threshold_sigma(0.0039, load) == pytest.approx(3.25e-3)
    doubled = mismatch.Device("sg13_lv_nmos", 8e-6, 0.18e-6, 2.0)
    assert mismatch.threshold_sigma(0.0039, doubled) == pytest.approx(3.25e-3 / math.sqrt(2))
    with pytest.raises(ValueError):
        mismatch.threshold_sigma(0.0039, mismatch.Device("sg13_lv_nmos", 0.0, 0.18e-6, 1.0))


def test_offset_sensitivities_known_answer():
    found = mismatch.offset_sensitivities(GM, 20.0, HALVES)
    assert found == pytest.approx({"xminp": 1.0, "xminn": -1.0, "xmloadp": -0.5, "xmloadn": 0.5,
                                   "xmoutp": 0.05, "xmoutn": -0.05, "xmsrcp": -0.025, "xmsrcn": 0.025})


def test_offset_sensitivities_fail_on_missing_or_bad_inputs():
    with pytest.raises(ValueError):
        mismatch.offset_sensitivities({**GM, "xmsrcn": float("nan")}, 20.0, HALVES)
    with pytest.raises(ValueError):
        mismatch.offset_sensitivities({name: GM[name] for name in list(GM)[:-1]}, 20.0, HALVES)
    with pytest.raises(ValueError):
        mismatch.offset_sensitivities(GM, 0.5, HALVES)


def test_worst_pattern_reaches_the_asked_sigma_with_unit_norm():
    sensitivity = {"a": 1.0, "b": -1.0, "c": -0.5, "d": 0.5}
    sigma = {"a": 1e-3, "b": 1e-3, "c": 4e-3, "d": 4e-3}
    shifts, sigma_offset = mismatch.worst_pattern(sensitivity, sigma, 3.0)
    assert sigma_offset == pytest.approx(math.sqrt(2 * 1e-6 + 2 * 4e-6))
    assert shifts["a"] == pytest.approx(3 * 1e-6 / sigma_offset)
    assert shifts["c"] == pytest.approx(-3 * 0.5 * 16e-6 / sigma_offset)
    assert sum(sensitivity[name] * shifts[name] for name in shifts) == pytest.approx(3 * sigma_offset)
    assert math.sqrt(sum((shifts[name] / sigma[name]) ** 2 for name in shifts)) == pytest.approx(3.0)
    assert [math.copysign(1, shifts[name]) for name in "abcd"] == [1, -1, -1, 1]


def test_worst_pattern_fails_on_mismatched_or_bad_inputs():
    with pytest.raises(ValueError):
        mismatch.worst_pattern({"a": 1.0}, {"b": 1e-3})
    with pytest.raises(ValueError):
        mismatch.worst_pattern({"a": 1.0}, {"a": 0.0})
    with pytest.raises(ValueError):
        mismatch.worst_pattern({"a": 0.0}, {"a": 1e-3})
    with pytest.raises(ValueError):
        mismatch.worst_pattern({"a": float("nan")}, {"a": 1e-3})


def test_offset_change_known_answer():
    gain = 100.0
    out = np.array([0.29, -0.29, 0.29])
    nominal_in = out / gain - 0.5e-3
    shifted_out = out + 0.02
    shifted_in = shifted_out / gain - 8.5e-3
    change, spread = mismatch.offset_change(nominal_in, out, shifted_in, shifted_out, gain)
    assert change == pytest.approx(8e-3)
    assert spread == pytest.approx(0, abs=1e-12)
    reverse, _ = mismatch.offset_change(shifted_in, shifted_out, nominal_in, out, gain)
    assert reverse == pytest.approx(-8e-3)


def test_offset_change_fails_on_missing_or_garbled_reads():
    with pytest.raises(ValueError):
        mismatch.offset_change([0.0, 0.0], [0.1, -0.1], [0.0], [0.1], 100.0)
    with pytest.raises(ValueError):
        mismatch.offset_change([], [], [], [], 100.0)
    with pytest.raises(ValueError):
        mismatch.offset_change([0.0], [0.1], [float("nan")], [0.1], 100.0)
    with pytest.raises(ValueError):
        mismatch.offset_change([0.0], [0.1], [0.0], [0.1], 0.0)


def test_worst_case_in_both_orders():
    assert mismatch.worst_case({"nominal": 0.11e-3, "mismatch": 0.25e-3}) == ("mismatch", 0.25e-3)
    assert mismatch.worst_case({"nominal": 0.25e-3, "mismatch": 0.11e-3}) == ("nominal", 0.25e-3)
    with pytest.raises(ValueError):
        mismatch.worst_case({})
    with pytest.raises(ValueError):
        mismatch.worst_case({"nominal": 0.1e-3, "mismatch": float("nan")})


def test_spice_number_reads_suffixes():
    assert mismatch.spice_number("60u") == pytest.approx(60e-6)
    assert mismatch.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert mismatch.spice_number("2") == 2.0
    with pytest.raises(ValueError):
        mismatch.spice_number("u60")
