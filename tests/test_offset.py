"""Offset bench measurement tests"""

import math

import numpy as np
import pytest

from rxlane import offset
from model.trim import binary_trim


def comparators(*thresholds):
    def decide(inputs):
        return [value > threshold for value, threshold in zip(inputs, thresholds)]
    return decide


# Bisection

def test_thresholds_known_answer():
    found = offset.find_thresholds(comparators(0.0123, -0.0207), [-0.128, -0.128],
                                   [0.128, 0.128], 0.1e-3)
    assert found[0] == pytest.approx(0.0123, abs=0.05e-3)
    assert found[1] == pytest.approx(-0.0207, abs=0.05e-3)


def test_thresholds_narrow_window_off_centre():
    found = offset.find_thresholds(comparators(0.0301), [0.025], [0.035], 0.1e-3)
    assert found[0] == pytest.approx(0.0301, abs=0.05e-3)


def test_thresholds_without_flip_fail():
    with pytest.raises(offset.MeasurementError):
        offset.find_thresholds(comparators(0.2), [-0.128], [0.128], 0.1e-3)
    with pytest.raises(offset.MeasurementError):
        offset.find_thresholds(lambda inputs: [True] * len(inputs), [-0.1], [0.1], 0.1e-3)


def test_thresholds_of_inverted_decision_fail():
    with pytest.raises(offset.MeasurementError):
        offset.find_thresholds(lambda inputs: [value < 0.01 for value in inputs], [-0.1], [0.1],
                               0.1e-3)


def test_thresholds_garbled_input_fails():
    with pytest.raises(offset.MeasurementError):
        offset.find_thresholds(lambda inputs: [True], [-0.1, -0.1], [0.1, 0.1], 0.1e-3)
    with pytest.raises(offset.MeasurementError):
        offset.find_thresholds(comparators(0.0), [0.1], [-0.1], 0.1e-3)
    with pytest.raises(offset.MeasurementError):
        offset.find_thresholds(comparators(0.0), [], [], 0.1e-3)


# Worst picking

def test_worst_both_orders():
    assert offset.worst([3.0, -7.5, 5.0]) == (1, -7.5)
    assert offset.worst([-7.5, 5.0, 3.0]) == (0, -7.5)
    assert offset.worst([2.0, 9.0]) == (1, 9.0)
    assert offset.worst([9.0, 2.0]) == (0, 9.0)


def test_worst_missing_or_garbled_fails():
    with pytest.raises(offset.MeasurementError):
        offset.worst([])
    with pytest.raises(offset.MeasurementError):
        offset.worst([1.0, None])
    with pytest.raises(offset.MeasurementError):
        offset.worst([1.0, math.nan])


def test_summary_reports_magnitudes():
    records = [{"slicer_before_mv": [13.6, -24.5], "slicer_after_mv": [-1.2, 0.4],
                "slicer_codes": [-6, 9], "dcoc_before_mv": 30.2, "dcoc_after_mv": -0.8,
                "dcoc_code": -32},
               {"slicer_before_mv": [5.0, 20.0], "slicer_after_mv": [0.9, -0.3],
                "slicer_codes": [-2, -7], "dcoc_before_mv": -4.0, "dcoc_after_mv": 1.1,
                "dcoc_code": 4}]
    figures = offset.summarize(records)
    assert figures["before_trim_mv"] == pytest.approx(24.5)
    assert figures["after_trim_mv"] == pytest.approx(1.2)
    assert figures["dcoc_before_trim_mv"] == pytest.approx(30.2)
    assert figures["dcoc_after_trim_mv"] == pytest.approx(1.1)
    assert (figures["slicer_code_min"], figures["slicer_code_max"]) == (-7, 9)


# Decisions and trims

def test_majority():
    assert offset.majority([1, 1, 0])
    assert not offset.majority([1, 0, 0])
    assert not offset.majority([1, 0])
    with pytest.raises(offset.MeasurementError):
        offset.majority([])
    with pytest.raises(offset.MeasurementError):
        offset.majority([1, 2, 0])


def test_lockstep_matches_single_searches():
    offsets_mv = [13.6, -24.5, 0.4]
    step_mv = 2.8

    def evaluate(codes):
        return [offset_mv + step_mv * code > 0 for offset_mv, code in zip(offsets_mv, codes)]

    alone = [binary_trim(lambda code, value=value: value + step_mv * code > 0) for value in offsets_mv]
    assert offset.lockstep_trims(3, evaluate) == alone
    assert alone[0] in (-5, -6) and alone[1] in (8, 9)


def test_trimmed_window_holds_the_trimmed_flip():
    for step in (2.3e-3, 3.5e-3):
        for untrimmed in (-0.0613, -0.0123, 0.0, 0.0042, 0.0587):
            code = binary_trim(lambda trial: untrimmed - step * trial < 0)
            flip = untrimmed - step * code
            assert 0.0 <= flip < step
            calls = []

            def decide(inputs):
                calls.append(inputs)
                return [value > flip for value in inputs]
            found = offset.find_thresholds(decide, [offset.TRIMMED_LOW], [offset.TRIMMED_HIGH],
                                           offset.RESOLUTION)
            assert found[0] == pytest.approx(flip, abs=offset.RESOLUTION / 2)
            assert len(calls) == 8


def test_dcoc_centre_on_the_coarse_grid():
    assert offset.dcoc_centre(0) == 0.0
    assert offset.dcoc_centre(-14) == pytest.approx(-0.016)
    assert offset.dcoc_centre(13) == pytest.approx(0.012)
    assert offset.dcoc_centre(21) == pytest.approx(0.020)
    for code in range(-32, 32):
        steps = offset.dcoc_centre(code) / offset.DCOC_COARSE_STEP
        assert steps == pytest.approx(round(steps))
        assert abs(offset.dcoc_centre(code)) + offset.DCOC_TRIMMED_WINDOW <= offset.DCOC_WINDOW


def test_lockstep_garbled_evaluation_fails():
    with pytest.raises(offset.MeasurementError):
        offset.lockstep_trims(2, lambda codes: [True])


def test_signed_bits():
    assert offset.signed_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert offset.signed_bits(-32) == [1, 0, 0, 0, 0, 0]
    assert offset.signed_bits(31) == [0, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        offset.signed_bits(32)


# Sweep crossing and tables

def test_crossing_known_answer():
    inputs = np.linspace(-0.1, 0.1, 201)
    outputs = 0.35 + 100 * (inputs - 0.0213)
    assert offset.crossing(inputs, outputs, 0.35) == pytest.approx(0.0213, abs=1e-6)


def test_crossing_without_single_rise_fails():
    inputs = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(offset.MeasurementError):
        offset.crossing(inputs, np.full(21, 0.1), 0.35)
    with pytest.raises(offset.MeasurementError):
        offset.crossing(inputs, 0.35 - inputs, 0.35)
    with pytest.raises(offset.MeasurementError):
        offset.crossing(inputs, 0.35 + np.sin(100 * inputs), 0.35)
    with pytest.raises(offset.MeasurementError):
        offset.crossing(inputs[:5], np.zeros(4), 0.35)
    with pytest.raises(offset.MeasurementError):
        offset.crossing(inputs, np.where(inputs > 0, np.nan, 0.0), 0.35)


def test_interpolated_table():
    table = offset.interpolate_table([-32, 0, 31], [-90.0, 0.0, 62.0])
    assert len(table) == 64
    assert table[0] == pytest.approx(-90.0)
    assert table[32] == pytest.approx(0.0)
    assert table[32 + 16] == pytest.approx(32.0)
    with pytest.raises(offset.MeasurementError):
        offset.interpolate_table([0, 0], [1.0, 2.0])


# Netlist

def test_mismatch_on_every_transistor():
    text = ("* cell\n.subckt pair a b vdd vss\n"
            "Nm1 a b vss vss nmos_lvt nfin=2  $ input\n"
            "nm2 b a vdd vdd pmos_lvt nfin=1\n"
            "Rload a vdd {1k*rscale}\n.ends pair\n")
    result = offset.add_mismatch(text)
    lines = result.splitlines()
    assert lines[2] == "Nm1 a b vss vss nmos_lvt nfin=2 delvtrand={agauss(0, 15m, 1)}  $ input"
    assert lines[3].endswith("delvtrand={agauss(0, 15m, 1)}")
    assert "delvtrand" not in lines[4]
    with pytest.raises(ValueError):
        offset.add_mismatch("* no devices\nRload a b 1k\n")


def test_input_offset_sign_and_scale():
    assert offset.input_offsets_mv([0.0123, -0.0207]) == pytest.approx([-12.3, 20.7])
