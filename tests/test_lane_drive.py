"""Lane drive tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from rxlane import drive

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load_lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def standin_transfer():
    table = np.loadtxt(CASES / "dcoc_transfer_standin.csv", delimiter=",", skiprows=2)
    return {"sink_ua": list(table[:, 0]), "lpf_v": list(table[:, 1])}


# Check the levels against values typed by hand
# At -17 dBm and 6 dB the powers are 31.894 and 8.011 uW, and code 252 gives 9.880 V and M = 41.92.
def test_photocurrents_at_minus_17_dbm():
    one, zero = drive.photocurrents(-17.0, 252)
    assert one == pytest.approx(534.8e-6, rel=1e-3)
    assert zero == pytest.approx(134.3e-6, rel=1e-3)
    assert 0.5 * (one + zero) == pytest.approx(334.5e-6, rel=1e-3)


# At -20 dBm the powers are 15.985 and 4.015 uW, and code 0 gives 4.084 V and M = 1.200
def test_photocurrents_at_code_0():
    one, zero = drive.photocurrents(-20.0, 0)
    assert one == pytest.approx(7.674e-6, rel=1e-3)
    assert zero == pytest.approx(1.927e-6, rel=1e-3)


def test_photocurrents_rise_with_power_and_code():
    assert drive.photocurrents(-17.0, 200)[0] / drive.photocurrents(-20.0, 200)[0] == pytest.approx(1.995, rel=1e-3)
    assert drive.photocurrents(-17.0, 252)[0] > drive.photocurrents(-17.0, 251)[0]


@pytest.mark.parametrize("power, code", [(-17.0, -1), (-17.0, 256), (-17.0, 12.5), (math.nan, 100),
                                         (math.inf, 100)])
def test_photocurrents_of_bad_input_fail(power, code):
    with pytest.raises(drive.DriveError):
        drive.photocurrents(power, code)


# Read lpf from the linear stand-in, 0.15 V plus 1.5 mV/uA
def test_lpf_for_sink_known_answer():
    transfer = standin_transfer()
    assert drive.lpf_for_sink(transfer, 264e-6) == pytest.approx(0.546, abs=1e-6)
    assert drive.lpf_for_sink(transfer, 41.7e-6) == pytest.approx(0.21255, abs=1e-6)


def test_lpf_for_sink_outside_transfer_fails():
    transfer = standin_transfer()
    with pytest.raises(drive.DriveError):
        drive.lpf_for_sink(transfer, 264.0)
    with pytest.raises(drive.DriveError):
        drive.lpf_for_sink(transfer, -1e-6)


def test_lpf_for_sink_of_garbled_transfer_fails():
    with pytest.raises(drive.DriveError):
        drive.lpf_for_sink({"sink_ua": [0.0, 100.0, 50.0], "lpf_v": [0.1, 0.2, 0.3]}, 20e-6)
    with pytest.raises(drive.DriveError):
        drive.lpf_for_sink({"sink_ua": [0.0, 100.0], "lpf_v": [0.1, math.nan]}, 20e-6)
    with pytest.raises(drive.DriveError):
        drive.lpf_for_sink({"sink_ua": [0.0], "lpf_v": [0.1]}, 0.0)


# Meter the dcoc sink in the lane
def test_meter_sink_in_the_lane():
    lane = (ROOT / "analog" / "lane.sp").read_text()
    metered = drive.meter_sink(lane)
    lines = metered.splitlines()
    assert "Vmeter_sink pad dcoc_sink 0" in lines
    assert "+ dcoc_sink lpf nbias vdd_dcoc vss dcoc  $ sinks the average photocurrent at the pad" in lines
    assert any(line.startswith("Xtia pad tia_out") for line in lines)
    assert sum(" dcoc_sink" in line for line in lines) == 2


def test_meter_sink_without_a_pad_sink_fails():
    with pytest.raises(drive.DriveError):
        drive.meter_sink("* lane\nXtia pad tia_out vdd vss tia\n")
    with pytest.raises(drive.DriveError):
        drive.meter_sink("Xdcoc a b zero t5 t4 t3 t2 t1 t0\n+ other lpf nbias vdd vss dcoc\n")


# Add the front-end offset of the trim code to the photocurrent
def offsets_table():
    return {"front": {"sink_offset_ua": [2.365 * (code - 63) - 0.273 for code in range(128)]}}


def test_expected_sink_known_answer():
    parameters = offsets_table()
    assert drive.expected_sink(parameters, 201.5e-6, 1) == pytest.approx(205.96e-6, abs=0.01e-6)
    assert drive.expected_sink(parameters, 201.5e-6, -1) == pytest.approx(201.23e-6, abs=0.01e-6)
    assert drive.expected_sink(parameters, 1e-6, -20) == 0.0


def test_expected_sink_of_bad_input_fails():
    parameters = offsets_table()
    for trim in (-65, 64, 0.5):
        with pytest.raises(drive.DriveError):
            drive.expected_sink(parameters, 201.5e-6, trim)
    with pytest.raises(drive.DriveError):
        drive.expected_sink({"front": {"sink_offset_ua": [0.0] * 64}}, 201.5e-6, 0)
    with pytest.raises(drive.DriveError):
        drive.expected_sink(parameters, math.nan, 0)


# Compare the sink with the expected sink in both orders
def test_sink_balance_known_answer():
    assert drive.sink_balance(264e-6, 260e-6, 0.02) == pytest.approx(0.01515, rel=1e-3)
    assert drive.sink_balance(260e-6, 264e-6, 0.02) == pytest.approx(-0.01538, rel=1e-3)


def test_sink_balance_beyond_tolerance_fails():
    with pytest.raises(drive.DriveError):
        drive.sink_balance(264e-6, 132e-6, 0.02)
    with pytest.raises(drive.DriveError):
        drive.sink_balance(132e-6, 264e-6, 0.02)


@pytest.mark.parametrize("photocurrent, sink", [(0.0, 1e-6), (-264e-6, -264e-6), (math.nan, 1e-6),
                                                (264e-6, math.nan)])
def test_sink_balance_of_bad_input_fails(photocurrent, sink):
    with pytest.raises(drive.DriveError):
        drive.sink_balance(photocurrent, sink, 0.02)


# Average a ramp and a square wave over a window
def test_window_mean_known_answer():
    time = np.linspace(0.0, 1.0, 11)
    assert drive.window_mean(time, 2.0 * time, 0.25, 0.75) == pytest.approx(1.0)
    square = np.array([0.0, 0.0, 4.0, 4.0])
    assert drive.window_mean(np.array([0.0, 1.0, 1.0 + 1e-9, 2.0]), square, 0.5, 2.0) == pytest.approx(
        (0.5 * 0.0 + 1.0 * 4.0) / 1.5, rel=1e-6)


def test_window_mean_of_bad_input_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(drive.DriveError):
        drive.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(drive.DriveError):
        drive.window_mean(time, np.full(11, math.nan), 0.2, 0.4)
    with pytest.raises(drive.DriveError):
        drive.window_mean(time, time[:5], 0.2, 0.4)


# Drive the lane's photocurrent at given levels
def test_photocurrent_pwl_levels():
    lane = load_lane_bench()
    points = lane.photocurrent_pwl(np.array([1, 0, 1]), 1e-9, 400e-6, 100e-6)
    assert points[0] == (0.0, pytest.approx(250e-6))
    values = [value for _, value in points]
    assert max(values) == pytest.approx(400e-6)
    assert min(values) == pytest.approx(100e-6)
    assert points[2] == (pytest.approx(1e-9 + lane.EDGE), pytest.approx(400e-6))


def test_photocurrent_pwl_default_drive():
    lane = load_lane_bench()
    points = lane.photocurrent_pwl(np.array([0, 1]), 1e-9)
    assert points[0][1] == pytest.approx(41.7e-6)
    assert max(value for _, value in points) == pytest.approx(66.7e-6)
    assert min(value for _, value in points) == pytest.approx(16.7e-6)


def test_photocurrent_pwl_holds_the_last_level():
    lane = load_lane_bench()
    points = lane.photocurrent_pwl(np.array([0, 1, 1, 1]), 1e-9, 400e-6, 100e-6)
    assert points[-1] == (pytest.approx(1e-9 + 4 * lane.UI), pytest.approx(400e-6))
    assert points[-2][1] == pytest.approx(400e-6)
    times = [time for time, _ in points]
    assert times == sorted(times)


# Take the imbalance of a limited square wave in both signs
def test_imbalance_known_answer():
    time = np.linspace(0.0, 1.0, 1001)
    square = np.where(time < 0.6, 0.4, -0.4)
    assert drive.imbalance(time, square, 0.0, 1.0) == pytest.approx(0.2, abs=2e-3)
    assert drive.imbalance(time, -square, 0.0, 1.0) == pytest.approx(-0.2, abs=2e-3)
    assert drive.imbalance(time, np.full(time.size, -0.4), 0.0, 1.0) == pytest.approx(-1.0)


def test_imbalance_of_bad_input_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(drive.DriveError):
        drive.imbalance(time, np.zeros(11), 0.0, 1.0)
    with pytest.raises(drive.DriveError):
        drive.imbalance(time, np.full(11, math.nan), 0.0, 1.0)
    with pytest.raises(drive.DriveError):
        drive.imbalance(time, np.ones(11), 0.5, 2.0)
