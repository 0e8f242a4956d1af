"""Offset loop reading tests"""

import pytest

from model import apd, lpf


# A linear transfer of 1 mV/uA with a 4 mV LSB reads 1 quarter LSB per uA
def linear(offset_ua=0.0, sar_offset_v=0.0):
    return {
        "sar": {"lsb_v": 4e-3, "offset_v": sar_offset_v, "noise_v": 0.0},
        "dcoc_transfer": {"sink_ua": [0.0, 1000.0], "lpf_v": [0.0, 1.0]},
        "front": {"sink_offset_ua": [offset_ua * code for code in range(-64, 64)]},
    }


def test_reading_known_answer():
    power = apd.dbm_to_watts(-20.0)
    photo_ua = 1e6 * apd.photocurrent(200, power)
    assert lpf.search_reading(linear(), 200, power) == pytest.approx(photo_ua, rel=1e-9)


def test_reading_follows_trim_sign():
    power = apd.dbm_to_watts(-20.0)
    base = lpf.search_reading(linear(2.0), 200, power)
    assert lpf.search_reading(linear(2.0), 200, power, front_trim=3) == pytest.approx(base + 6.0)
    assert lpf.search_reading(linear(2.0), 200, power, front_trim=-3) == pytest.approx(base - 6.0)


def test_reading_adds_sar_offset():
    power = apd.dbm_to_watts(-20.0)
    base = lpf.search_reading(linear(), 200, power)
    assert lpf.search_reading(linear(sar_offset_v=2e-3), 200, power) == pytest.approx(base + 2.0)


def test_sink_never_negative():
    power = apd.dbm_to_watts(-30.0)
    assert lpf.search_reading(linear(10.0), 0, power, front_trim=-64) == 0.0
