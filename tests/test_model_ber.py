"""BER model tests."""


import numpy
import pytest

from model import apd, ber, pulse

UI = pulse.UI


def rectangle():
    time = numpy.array([0.0, UI - 1e-15, UI, 4 * UI])
    return pulse.PulseResponse(time, numpy.array([1.0, 1.0, 0.0, 0.0]))


def alternating_bits():
    return numpy.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1])


# Check excess noise and shot noise against hand values
def test_excess_noise_known():
    assert apd.excess_noise(1.0) == pytest.approx(1.0)
    assert apd.excess_noise(20.0, 0.02) == pytest.approx(2.311, abs=5e-4)


def test_shot_noise_known():
    # 2 q M^2 F I B at M = 20, 1 uA, 8 GHz
    assert ber.shot_noise_variance(1e-6, 20.0) == pytest.approx(2.370e-12, rel=2e-3)


def test_shot_noise_rejects_negative_current():
    with pytest.raises(ValueError):
        ber.shot_noise_variance(-1e-6, 5.0)


# Check the Gaussian tail at the 1e-12 point
def test_q_at_1e_12():
    assert ber.q_for_ber(1e-12) == pytest.approx(7.03, abs=0.01)
    assert ber.tail(7.034) == pytest.approx(1e-12, rel=0.02)
    assert ber.tail(-7.034) == pytest.approx(1.0, abs=1e-9)


def test_q_rejects_out_of_range():
    with pytest.raises(ValueError):
        ber.q_for_ber(0.7)


def test_optical_levels():
    one, zero = ber.optical_levels(10e-6, 6.0)
    assert (one + zero) / 2 == pytest.approx(10e-6)
    assert one / zero == pytest.approx(10 ** 0.6)


# Check the BER of an ideal pulse at Q = 7.03 against thermal noise alone
def test_ber_at_q_7():
    noise = 10e-6
    multiplication = 1.0
    one_minus_zero = 2 * 7.034 * noise / (multiplication * apd.RESPONSIVITY)
    ratio = 10 ** 0.6
    average = one_minus_zero * (ratio + 1) / (2 * (ratio - 1))
    link = ber.Link(rectangle(), alternating_bits(), multiplication, noise, jitter_ui=0.0)
    rate = link.ber(average, [32.0])[0]
    # Shot noise of this level adds about 0.2 % to sigma, which the upper bound allows
    assert 0.95e-12 < rate < 1.3e-12


def test_offset_worst_sign_both_orders():
    # Shot noise makes the one level noisier, so a threshold raised towards it costs more
    def make(offset, bits):
        return ber.Link(rectangle(), bits, 20.0, 1e-6, offset_a=offset, jitter_ui=0.0)

    average = 2e-6
    link = make(1e-6, alternating_bits())
    plus = link.ber(average, [32.0], 1.0)[0]
    minus = link.ber(average, [32.0], -1.0)[0]
    assert plus > 10 * minus
    assert link.worst_ber(average, [32.0])[0] == pytest.approx(plus)
    flipped = make(-1e-6, alternating_bits())
    assert flipped.worst_ber(average, [32.0])[0] == pytest.approx(plus)
    clean = make(0.0, alternating_bits())
    assert minus < clean.ber(average, [32.0])[0] < plus


def test_sensitivity_reaches_target():
    link = ber.Link(rectangle(), alternating_bits(), 10.0, 2e-6, jitter_ui=0.0)
    power = link.sensitivity_dbm()
    assert link.best_ber(apd.dbm_to_watts(power)) == pytest.approx(1e-12, rel=0.05)
    assert link.best_ber(apd.dbm_to_watts(power - 0.5)) > 1e-11


def test_sensitivity_moves_with_noise():
    quiet = ber.Link(rectangle(), alternating_bits(), 1.0, 10e-6, jitter_ui=0.0)
    noisy = ber.Link(rectangle(), alternating_bits(), 1.0, 20e-6, jitter_ui=0.0)
    # Thermal noise dominates, so twice the noise costs about 3 dB of optical power
    assert noisy.sensitivity_dbm() - quiet.sensitivity_dbm() == pytest.approx(3.0, abs=0.3)


# Check the bathtub of a single pole, which has a slope everywhere
def single_pole_link(jitter):
    time = numpy.linspace(0.0, 12 * UI, 2001)
    response = pulse.PulseResponse(time, pulse.single_pole_pulse(time, UI / 4))
    return ber.Link(response, alternating_bits(), 10.0, 0.2e-6, jitter_ui=jitter)


def test_bathtub_centre_is_one_ui_late():
    link = single_pole_link(0.01)
    # The single pole's eye is best at the end of the bit, one UI after it starts
    assert link.centre_index == pytest.approx(64, abs=2)


def test_jitter_narrows_bathtub():
    power = apd.dbm_to_watts(-15.0)
    calm = single_pole_link(0.0).timing_margin_ui(power)
    shaky = single_pole_link(0.03).timing_margin_ui(power)
    assert 0.5 < calm <= 1.0
    assert shaky < calm - 0.1


def test_negative_noise_fails():
    with pytest.raises(ValueError):
        ber.Link(rectangle(), alternating_bits(), 1.0, -1e-6)
