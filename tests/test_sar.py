"""SAR bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sar  # noqa: E402

LSB = 0.5 / 128


def test_reading_error_known_answer():
    # lpf at 10.3 LSB reads floor(41.2) = 41 quarter LSB when exact
    assert sar.reading_error(41, 10.3 * LSB, LSB) == 0
    assert sar.reading_error(39, 10.3 * LSB, LSB) == -2
    assert sar.reading_error(43, 10.3 * LSB, LSB) == 2


def test_reading_error_rejects_bad_lsb():
    with pytest.raises(sar.BenchError):
        sar.reading_error(41, 0.04, 0.0)
    with pytest.raises(sar.BenchError):
        sar.reading_error(41, 0.04, float("nan"))


def test_read_reading():
    log = "noise\nsar reading 137 at 69006 ps\nmore noise\n"
    assert sar.read_reading(log) == 137


@pytest.mark.parametrize("log", ["", "sar reading at 5 ps\n",
                                 "sar reading 1 at 5 ps\nsar reading 2 at 7 ps\n"])
def test_read_reading_needs_exactly_one(log):
    with pytest.raises(sar.BenchError):
        sar.read_reading(log)


def test_offset_bracket_known_answer():
    # A comparator whose threshold is +2 mV decides 1 only above it
    differences = np.array([-8e-3, 5e-3, 1.5e-3, 2.5e-3, 1.9e-3, 2.2e-3])
    decisions = differences > 2e-3
    low, high = sar.offset_bracket(differences, decisions)
    assert low == pytest.approx(1.9e-3)
    assert high == pytest.approx(2.2e-3)


def test_offset_bracket_sign():
    differences = np.array([-3e-3, -1e-3, -2.5e-3, 0.5e-3])
    low, high = sar.offset_bracket(differences, differences > -2e-3)
    assert low == pytest.approx(-2.5e-3)
    assert high == pytest.approx(-1e-3)


def test_offset_bracket_order_does_not_matter():
    differences = np.array([1e-3, -1e-3, 3e-3, -4e-3])
    decisions = differences > 0
    forward = sar.offset_bracket(differences, decisions)
    backward = sar.offset_bracket(differences[::-1], decisions[::-1])
    assert forward == backward == (pytest.approx(-1e-3), pytest.approx(1e-3))


@pytest.mark.parametrize("differences, decisions", [
    ([1e-3, 2e-3], [True, True]),
    ([1e-3, 2e-3], [False, False]),
    ([], []),
    ([1e-3, 2e-3], [True]),
])
def test_offset_bracket_fails_without_both_decisions(differences, decisions):
    with pytest.raises(sar.ComparatorError):
        sar.offset_bracket(differences, decisions)


def rc_steps(tau, lsb):
    """Two code steps of 10 and 3 LSB on a 2 ns grid, settling with one time constant."""
    time = np.arange(0, 4e-9, 1e-12)
    levels = [(0.0, 0.0), (0.0, 10 * lsb), (2e-9, 3 * lsb)]
    wave = np.zeros_like(time)
    for (start, level), (_, previous) in zip(levels[1:], levels[:-1]):
        after = time >= start
        wave[after] = level + (previous - level) * np.exp(-(time[after] - start) / tau)
    return time, wave


def test_settling_margin_known_answer():
    # 10 LSB settles to 1/8 LSB after tau ln(80), 3 LSB (7 LSB step) after tau ln(56)
    tau = 50e-12
    time, wave = rc_steps(tau, LSB)
    changes = np.array([0.0, 2e-9])
    firings = changes + 1e-9
    finals = changes + 2e-9 - 20e-12
    margin, error = sar.settling_margin(time, wave, changes, firings, LSB, finals)
    assert margin == pytest.approx(1e-9 - tau * np.log(80), abs=2e-12)
    assert error == pytest.approx(10 * np.exp(-1e-9 / tau), abs=1e-6)


def test_settling_margin_picks_the_worst_step_in_either_order():
    tau = 50e-12
    time, wave = rc_steps(tau, LSB)
    changes = np.array([0.0, 2e-9])
    firings = changes + 1e-9
    finals = changes + 2e-9 - 20e-12
    forward = sar.settling_margin(time, wave, changes, firings, LSB, finals)
    backward = sar.settling_margin(time, wave, changes[::-1], firings[::-1], LSB, finals[::-1])
    assert forward[0] == pytest.approx(backward[0])


def test_settling_margin_goes_negative_when_late():
    # The reference is the level at 1.98 ns, itself short of the final value by 10 exp(-6.6) LSB
    tau = 300e-12
    time, wave = rc_steps(tau, LSB)
    margin, _ = sar.settling_margin(time, wave, np.array([0.0]), np.array([1e-9]), LSB,
                                    np.array([1.98e-9]))
    settled = -tau * np.log(0.0125 + np.exp(-1.98e-9 / tau))
    assert margin == pytest.approx(1e-9 - settled, abs=2e-12)
    assert margin < 0


def test_trial_times_finds_rising_edges():
    time = np.linspace(0, 10e-9, 10001)
    clock = np.where((time % 2e-9) >= 1e-9, 0.7, 0.0)
    edges = sar.trial_times(time, clock, 0.7, 0.5e-9, 9e-9)
    assert np.allclose(edges, [1e-9, 3e-9, 5e-9, 7e-9], atol=2e-12)


def test_settling_needs_matching_trials():
    time, wave = rc_steps(50e-12, LSB)
    with pytest.raises(sar.BenchError):
        sar.settling(time, wave, np.array([0.0, 2e-9]), np.array([1e-9]), LSB, np.array([1.98e-9]))
    with pytest.raises(sar.BenchError):
        sar.settling(time, wave, np.array([]), np.array([]), LSB, np.array([]))


def test_settling_margin_does_not_move_with_the_time_step():
    # A 200 ps constant sampled every 50 ps settles where the 1 ps grid says, within 5 ps
    tau = 200e-12
    fine_time, fine_wave = rc_steps(tau, LSB)
    coarse_time = fine_time[::50]
    coarse_wave = fine_wave[::50]
    changes = np.array([0.0, 2e-9])
    firings = changes + 1e-9
    finals = changes + 2e-9 - 20e-12
    fine, _ = sar.settling_margin(fine_time, fine_wave, changes, firings, LSB, finals)
    coarse, _ = sar.settling_margin(coarse_time, coarse_wave, changes, firings, LSB, finals)
    assert coarse == pytest.approx(fine, abs=5e-12)
