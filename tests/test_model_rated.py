"""Rated-level link and code sweep tests."""

import math

import numpy
import pytest

from model import apd, ber, chain, corner, pulse
from rxlane import blocks
from rxlane.prbs import prbs7
from test_model_corner import synthetic_parameters

UI = pulse.UI
STEP = UI / 64
GAIN_OHM = 1000.0


def square_link(noise_a=2e-6, offset_v=0.0, multiplication=1.0):
    """A lane with no ISI: a one-UI square pulse of GAIN_OHM volts per ampere and a linear LA of gain 10."""
    square = numpy.zeros(16 * 64)
    square[:64] = GAIN_OHM
    limiter = chain.LimitingAmplifier([-1.0, 0.0, 1.0], [-10.0, 0.0, 10.0])
    return ber.RatedLink(pulse.PulseResponse(STEP * numpy.arange(square.size), square), prbs7(127), limiter,
                         multiplication, GAIN_OHM, noise_a, offset_v=offset_v, jitter_ui=0.0)


def expected_ber(link, average_w):
    """Tails of the two levels that the offset loop leaves, computed here from the optical levels."""
    power_one, power_zero = ber.optical_levels(average_w)
    swing = link.multiplication * apd.RESPONSIVITY * (power_one - power_zero)
    ones = int(numpy.sum(prbs7(127)))
    zeros = 127 - ones
    sigma_one = math.sqrt(link.input_noise_a ** 2 + ber.shot_noise_variance(apd.RESPONSIVITY * power_one,
                                                                            link.multiplication))
    sigma_zero = math.sqrt(link.input_noise_a ** 2 + ber.shot_noise_variance(apd.RESPONSIVITY * power_zero,
                                                                             link.multiplication))
    high = swing * zeros / 127
    low = swing * ones / 127
    return (ones * ber.tail(high / sigma_one) + zeros * ber.tail(low / sigma_zero)) / 127


def test_square_pulse_known_answer():
    link = square_link()
    for power_dbm in (-24.0, -22.0):
        average = apd.dbm_to_watts(power_dbm)
        assert link.best_ber(average) == pytest.approx(float(expected_ber(link, average)), rel=0.02)


def test_square_pulse_sensitivity_moves_with_noise():
    low = square_link(noise_a=2e-6).sensitivity_dbm()
    high = square_link(noise_a=4e-6).sensitivity_dbm()
    # With shot noise small at M = 1, twice the noise needs twice the swing
    assert high - low == pytest.approx(10.0 * math.log10(2.0), abs=0.15)


@pytest.mark.parametrize("offset_v", [0.05, -0.05])
def test_worst_sign_in_both_orders(offset_v):
    link = square_link(offset_v=offset_v)
    average = apd.dbm_to_watts(-22.0)
    delays = link.search_delays(average)
    plus = link.ber(average, delays, 1.0)
    minus = link.ber(average, delays, -1.0)
    assert not numpy.allclose(plus, minus)
    assert numpy.array_equal(link.worst_ber(average, delays), numpy.maximum(plus, minus))
    # A threshold moved towards the weaker ones level hurts more
    worse = plus if offset_v > 0.0 else minus
    assert link.best_ber(average) == pytest.approx(float(worse.min()))


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        square_link(noise_a=-1e-6)
    with pytest.raises(ValueError):
        square_link(multiplication=0.5)
    parameters = synthetic_parameters()
    rated = {"ctle_code": 1, "step_s": STEP, "ctle_v_per_a": [0.0] * 64 + [1000.0] * 64 + [0.0] * 128,
             "zero_a": 10e-6, "one_a": 40e-6}
    with pytest.raises(ValueError, match="noise_by_code"):
        corner.rated_link(parameters, rated, 200)
    parameters["model"]["noise_by_code"] = [{"input_noise_a": 2e-6, "chain_mid_ohm": float("nan")}] * 4
    with pytest.raises(ValueError, match="chain_mid_ohm"):
        corner.rated_link(parameters, rated, 200)
    with pytest.raises(blocks.BlockRunError):
        blocks.rated_pulse("header", "netlist", "/tmp", "bad", 1e-15, (40e-6, 10e-6), 1, 0.7)
    with pytest.raises(blocks.BlockRunError):
        blocks.rated_pulse("header", "netlist", "/tmp", "bad", 1e-15, (10e-6, 40e-6), 4, 0.7)


def test_levels_known_answer():
    zero, one = corner.levels(-20.0, 250)
    gain = apd.gain(250)
    # 6 dB extinction: the one level is 3.98 times the zero level, about 2 x 10 uW x 0.8
    assert one == pytest.approx(gain * 0.4 * 2e-5 * 3.981 / 4.981, rel=1e-3)
    assert zero == pytest.approx(gain * 0.4 * 2e-5 / 4.981, rel=1e-3)


def test_sweep_moves_up_with_noise():
    parameters = synthetic_parameters()
    rated = {"ctle_code": 1, "step_s": STEP, "ctle_v_per_a": parameters["model"]["ctle_pulse_small_v_per_a"],
             "zero_a": 10e-6, "one_a": 40e-6}
    codes = list(range(200, 256, 5)) + [255]
    bests = []
    for noise in (1e-6, 4e-6):
        parameters["model"]["noise_by_code"] = [{"input_noise_a": noise, "chain_mid_ohm": 5000.0}] * 4
        _, sensitivities, best = corner.code_sweep(parameters, rated, codes)
        assert sensitivities[codes.index(best)] == min(sensitivities)
        bests.append(best)
    # More noise at the slicer puts the optimum at a higher gain
    assert bests[1] > bests[0]


def test_no_sensitivity_gives_range_top():
    # A signal far under the noise never reaches 1e-12 within the power range
    link = square_link(noise_a=1.0)
    with pytest.raises(ber.NoSensitivity):
        link.sensitivity_dbm()
    assert corner.sensitivity_or_top(link) == ber.POWER_RANGE_DBM[1]
