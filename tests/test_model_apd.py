"""APD and lpf model tests."""

from pathlib import Path

import pytest

from model import apd, lpf

CASES = Path(__file__).resolve().parent / "cases"


# Check the Miller gain against the code table
@pytest.mark.parametrize("code, gain", [(0, 1.2), (250, 30.4), (252, 41.9), (255, 98.3)])
def test_gain_table(code, gain):
    assert apd.gain(code) == pytest.approx(gain, rel=0.02)


def test_gain_rises_with_code():
    assert apd.gain(251) > apd.gain(250)
    assert apd.gain(250) / apd.gain(249) == pytest.approx(1.137, abs=0.005)


def test_gain_at_breakdown_fails():
    with pytest.raises(ValueError):
        apd.gain_at_voltage(10.0)


def test_no_limit_breakdown():
    assert apd.gain(255, breakdown=10.8) == pytest.approx(6.61, abs=0.01)


# Check M_opt at -20 dBm and 1.2 uA, typed from the formula by hand
def test_optimum_gain():
    power = apd.dbm_to_watts(-20.0)
    assert power == pytest.approx(10e-6)
    assert apd.optimum_gain(power, 1.2e-6) == pytest.approx(24.13, abs=0.05)


def test_optimum_gain_scaling():
    power = apd.dbm_to_watts(-20.0)
    base = apd.optimum_gain(power, 1.2e-6)
    assert apd.optimum_gain(power, 2.4e-6) / base == pytest.approx(2.0 ** (2.0 / 3.0))
    assert apd.optimum_gain(2.0 * power, 1.2e-6) / base == pytest.approx(2.0 ** (-1.0 / 3.0))


def test_optimum_gain_needs_light():
    with pytest.raises(ValueError):
        apd.optimum_gain(0.0, 1.2e-6)


def test_code_for_gain_inverts_gain():
    for code in (100, 249, 252):
        assert apd.code_for_gain(apd.gain(code)) == pytest.approx(code, abs=1e-9)
    assert apd.optimum_code(apd.dbm_to_watts(-20.0), 1.2e-6) == pytest.approx(248.1, abs=0.1)


def test_excess_noise():
    assert apd.excess_noise(1.0) == pytest.approx(1.0)
    assert apd.excess_noise(24.13) == pytest.approx(2.402, abs=0.002)


def test_photocurrent():
    assert apd.photocurrent(250, 10e-6) == pytest.approx(30.37 * 0.4 * 10e-6, rel=1e-3)


# Check the lpf table reader on the linear stand-in
def test_lpf_interpolation():
    transfer = lpf.DcocTransfer(CASES / "dcoc_transfer_standin.csv")
    assert transfer.lpf_volts(100.0) == pytest.approx(0.300)
    assert transfer.lpf_volts(125.0) == pytest.approx(0.3375)
    assert transfer.lpf_lsb(100.0) == pytest.approx(0.300 / (0.5 / 128))


def test_lpf_for_code():
    transfer = lpf.DcocTransfer(CASES / "dcoc_transfer_standin.csv")
    sink_ua = 1e6 * apd.photocurrent(250, 10e-6)
    assert lpf.lpf_for_code(transfer, 250, 10e-6) == pytest.approx(0.15 + 1.5e-3 * sink_ua)


def test_lpf_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        lpf.DcocTransfer(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    "# garbled\nsink_ua,lpf_v\n0,0.1\n50,abc\n",
    "# wrong columns\nlpf_v,sink_ua\n0,0.1\n50,0.2\n",
    "# falling current\nsink_ua,lpf_v\n50,0.1\n0,0.2\n",
    "# one row\nsink_ua,lpf_v\n0,0.1\n",
])
def test_lpf_garbled_table(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        lpf.DcocTransfer(path)


# Corner parameters with a linear lpf of 1 mV per uA and a 1 mV LSB
def linear_parameters(offset_ua=0.0):
    return {"front": {"sink_offset_ua": [offset_ua] * 128},
            "dcoc_transfer": {"sink_ua": [0.0, 1000.0], "lpf_v": [0.0, 1.0]},
            "sar": {"lsb_v": 1e-3, "offset_v": 0.0}}


def test_search_reading_linear():
    power = apd.dbm_to_watts(-20.0)
    photo_ua = 1e6 * apd.photocurrent(250, power)
    assert lpf.search_reading(linear_parameters(), 250, power) == pytest.approx(4.0 * photo_ua)
    assert lpf.search_reading(linear_parameters(-20.0), 250, power) == pytest.approx(4.0 * (photo_ua - 20.0))


def test_search_reading_clamps_negative_sink():
    power = apd.dbm_to_watts(-20.0)
    assert lpf.search_reading(linear_parameters(-1000.0), 250, power) == 0.0


def test_second_difference_linear():
    power = apd.dbm_to_watts(-20.0)
    gains = [apd.gain(code) for code in (252, 250, 248)]
    expected = 4.0 * 1e6 * 0.4 * power * (gains[0] - 2.0 * gains[1] + gains[2])
    assert lpf.second_difference(linear_parameters(), 252, power) == pytest.approx(expected)
    assert expected == pytest.approx(16.0 * (41.92 - 2.0 * 30.37 + 23.84), rel=0.01)


def test_first_limit_code_linear():
    power = apd.dbm_to_watts(-20.0)
    limit = lpf.second_difference(linear_parameters(), 250, power)
    assert lpf.first_limit_code(linear_parameters(), power, limit) == 250
    assert lpf.first_limit_code(linear_parameters(), power, 1e9) is None


def test_search_limit_follows_noise():
    power = apd.dbm_to_watts(-20.0)
    low = lpf.search_limit(linear_parameters(), 1.0e-6, power)
    high = lpf.search_limit(linear_parameters(), 2.0e-6, power)
    code = apd.optimum_code(power, 1.0e-6)
    assert low == pytest.approx(lpf.second_difference(linear_parameters(), code, power))
    assert 2.0 ** 1.3 < high / low < 2.0 ** 2.0


def test_search_limit_above_range():
    with pytest.raises(ValueError):
        lpf.search_limit(linear_parameters(), 20e-6, apd.dbm_to_watts(-20.0))


def test_search_reading_missing_table():
    parameters = linear_parameters()
    del parameters["dcoc_transfer"]
    with pytest.raises(KeyError):
        lpf.search_reading(parameters, 250, 1e-5)
