"""Bit error rate from Gaussian tails over the pattern"""

import math

import numpy

from model import apd, chain, pulse

TARGET_BER = 1e-12
EXTINCTION_DB = 6.0
JITTER_UI = 0.01
POWER_RANGE_DBM = (-40.0, 0.0)

_erfc = numpy.frompyfunc(math.erfc, 1, 1)


class NoSensitivity(ValueError):
    """The BER stays above the target up to the top of the power range."""


def tail(x):
    """Gaussian tail probability Q(x)."""
    return 0.5 * numpy.asarray(_erfc(numpy.asarray(x, dtype=float) / math.sqrt(2.0)), dtype=float)


def q_for_ber(ber):
    if not 0.0 < ber < 0.5:
        raise ValueError(f"BER {ber} is outside (0, 0.5)")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if tail(middle) > ber:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def shot_noise_variance(level_current_a, multiplication, k=apd.IONISATION_RATIO,
                        bandwidth=apd.NOISE_BANDWIDTH):
    """Multiplied shot noise 2 q M^2 F I_p B_n of one level, I_p unmultiplied.

    B_n is the noise bandwidth of white current at the pad through the APD's pole, the chain
    and the slicer's aperture, over the midband gain squared. The 8 GHz default serves only
    the specification's formula for M_opt.
    """
    if level_current_a < 0.0:
        raise ValueError("photocurrent must not be negative")
    return (2.0 * apd.ELECTRON_CHARGE * multiplication ** 2 * apd.excess_noise(multiplication, k)
            * level_current_a * bandwidth)


def optical_levels(average_w, extinction_db=EXTINCTION_DB):
    """Powers of the one and zero levels for an average power and extinction ratio."""
    ratio = 10.0 ** (extinction_db / 10.0)
    return 2.0 * average_w * ratio / (ratio + 1.0), 2.0 * average_w / (ratio + 1.0)


def bathtub_width(rates, step_ui, target=TARGET_BER):
    """Width in UI of the span at or under the target around the lowest rate of a bathtub."""
    rates = numpy.asarray(rates, dtype=float)
    best = int(numpy.argmin(rates))
    if rates[best] > target:
        return 0.0
    low = best
    while low > 0 and rates[low - 1] <= target:
        low -= 1
    high = best
    while high < rates.size - 1 and rates[high + 1] <= target:
        high += 1
    if low == 0 or high == rates.size - 1:
        raise ValueError("the bathtub is open across the whole search window")
    return (high - low + 1) * step_ui


class _Rates:
    """Worst-sign BER, sensitivity and bathtub of a link whose ber() and eye_centre() are its own."""

    def worst_ber(self, average_w, delay_steps):
        """BER at each delay with the threshold offset of the worse sign."""
        return numpy.maximum(self.ber(average_w, delay_steps, 1.0),
                             self.ber(average_w, delay_steps, -1.0))

    def search_delays(self, average_w):
        """Delays from one UI before to one UI after the noiseless eye centre."""
        spu = self.pulse.samples_per_ui
        return self.eye_centre(average_w) + numpy.arange(-spu, spu + 1)

    def best_ber(self, average_w):
        return float(self.worst_ber(average_w, self.search_delays(average_w)).min())

    def sensitivity_dbm(self, target=TARGET_BER, power_range_dbm=POWER_RANGE_DBM):
        """Average power at which the best phase reaches the target BER."""
        low, high = power_range_dbm
        if self.best_ber(apd.dbm_to_watts(high)) > target:
            raise NoSensitivity(f"BER stays above {target:g} up to {high} dBm")
        if self.best_ber(apd.dbm_to_watts(low)) <= target:
            raise ValueError(f"BER is below {target:g} already at {low} dBm")
        for _ in range(40):
            middle = 0.5 * (low + high)
            if self.best_ber(apd.dbm_to_watts(middle)) > target:
                low = middle
            else:
                high = middle
        return high

    def bathtub(self, average_w):
        """Delays in UI from the eye centre and the worst-sign BER at each."""
        delays = self.search_delays(average_w)
        centre = self.eye_centre(average_w)
        return (delays - centre) / self.pulse.samples_per_ui, self.worst_ber(average_w, delays)

    def timing_margin_ui(self, average_w, target=TARGET_BER):
        """Width of the bathtub at the target around its lowest point, in UI."""
        _, rates = self.bathtub(average_w)
        return bathtub_width(rates, 1 / self.pulse.samples_per_ui, target)


class Link(_Rates):
    """Input-referred signal, noise and threshold of one lane at one bias.

    The pulse is the chain's small-signal response to a one-UI input current
    pulse, divided by the pulse amplitude and the midband chain gain, so that a
    photocurrent step of one ampere reads as one ampere at the slicer.
    """

    def __init__(self, input_pulse, bits, multiplication, input_noise_a, slicer_noise_a=0.0,
                 offset_a=0.0, jitter_ui=JITTER_UI, extinction_db=EXTINCTION_DB,
                 shot_bandwidth_hz=apd.NOISE_BANDWIDTH):
        if input_noise_a < 0.0 or slicer_noise_a < 0.0 or jitter_ui < 0.0:
            raise ValueError("noise and jitter must not be negative")
        if not shot_bandwidth_hz > 0.0:
            raise ValueError("the shot noise bandwidth must be positive")
        self.shot_bandwidth_hz = shot_bandwidth_hz
        self.pulse = input_pulse
        self.bits = numpy.asarray(bits, dtype=int)
        self.multiplication = multiplication
        self.input_noise_a = input_noise_a
        self.slicer_noise_a = slicer_noise_a
        self.offset_a = offset_a
        self.jitter_ui = jitter_ui
        self.extinction_db = extinction_db
        wave = pulse.pattern_wave(input_pulse.values, self.bits, input_pulse.samples_per_ui)
        self.unit_wave = wave - wave.mean()
        lowest_one, highest_zero = pulse.eye_opening(self.unit_wave, self.bits,
                                                     input_pulse.samples_per_ui)
        self.centre_index = int(numpy.argmax(lowest_one - highest_zero))

    def _samples(self, delay_steps):
        """Unit wave of every bit at fractional delays, bits along the last axis."""
        spu = self.pulse.samples_per_ui
        size = self.unit_wave.size
        position = (numpy.arange(self.bits.size) * spu)[None, :] + numpy.asarray(delay_steps)[:, None]
        below = numpy.floor(position)
        fraction = position - below
        below = below.astype(int) % size
        above = (below + 1) % size
        return self.unit_wave[below] * (1.0 - fraction) + self.unit_wave[above] * fraction

    def ber(self, average_w, delay_steps, offset_sign=1.0):
        """Estimated BER at each delay (grid steps after the bit start) for one offset sign."""
        power_one, power_zero = optical_levels(average_w, self.extinction_db)
        swing = self.multiplication * apd.RESPONSIVITY * (power_one - power_zero)
        base = self.input_noise_a ** 2 + self.slicer_noise_a ** 2
        shot_one = shot_noise_variance(apd.RESPONSIVITY * power_one, self.multiplication,
                                       bandwidth=self.shot_bandwidth_hz)
        shot_zero = shot_noise_variance(apd.RESPONSIVITY * power_zero, self.multiplication,
                                        bandwidth=self.shot_bandwidth_hz)
        delay_steps = numpy.atleast_1d(numpy.asarray(delay_steps, dtype=float))
        signal = swing * self._samples(delay_steps) - offset_sign * self.offset_a

        # Convert jitter to noise through the local slope of each bit
        # A Gaussian quadrature over the jitter has no nodes out at 7 sigma, where a 1e-12
        # bathtub lives, so the jitter is linearised on each bit's slope instead.
        slope = swing * 0.5 * (self._samples(delay_steps + 1.0) - self._samples(delay_steps - 1.0))
        jitter = (slope * self.jitter_ui * self.pulse.samples_per_ui) ** 2
        sigma_one = numpy.sqrt(base + shot_one + jitter)
        sigma_zero = numpy.sqrt(base + shot_zero + jitter)
        ones = self.bits == 1
        errors = numpy.where(ones, tail(signal / sigma_one), tail(-signal / sigma_zero))
        return errors.mean(axis=1)

    def eye_centre(self, average_w):
        """Delay of the widest noiseless opening, in grid steps, the same at every power."""
        return self.centre_index


class RatedLink(_Rates):
    """Signal and noise at the LA input of a lane, on the CTLE output of the pattern at a rated power's levels.

    The CTLE output of the repeated pattern, in volts per ampere of photocurrent swing, comes from
    transistor runs between the levels of the power it was run at, so the front end's and CTLE's
    compression there, on each edge, is in it. Another code or power scales it by its own swing.
    The LA only limits what its input already decides, so errors are counted at its input, after
    its pole and delay, averaged over the slicer's aperture and with the offset loop nulling its
    output. The slicer's noise and offset are referred back through the LA's small-signal gain.
    The input-referred circuit noise, already weighted by the aperture, and the shot noise in the
    chain's own noise bandwidth are carried forward through the CTLE's gain. With high_pass_hz the
    pattern passes the offset loop's first-order high-pass, whose droop shows on long runs.
    """

    def __init__(self, pattern, bits, limiter, multiplication, ctle_gain_ohm, input_noise_a, shot_bandwidth_hz,
                 aperture_s=0.0, slicer_noise_v=0.0, offset_v=0.0, jitter_ui=JITTER_UI,
                 extinction_db=EXTINCTION_DB, high_pass_hz=0.0):
        if input_noise_a < 0.0 or slicer_noise_v < 0.0 or jitter_ui < 0.0:
            raise ValueError("noise and jitter must not be negative")
        if ctle_gain_ohm <= 0.0 or multiplication < 1.0:
            raise ValueError("the CTLE gain must be positive and the multiplication at least 1")
        if not shot_bandwidth_hz > 0.0 or aperture_s < 0.0:
            raise ValueError("the shot noise bandwidth must be positive and the aperture not negative")
        bits = numpy.asarray(bits, dtype=int)
        if pattern.values.size != bits.size * pattern.samples_per_ui:
            raise ValueError("the pattern response does not span one period of the pattern")
        la_gain = limiter.small_signal_gain()
        if la_gain <= 0.0:
            raise ValueError("the LA has no small-signal gain")
        self.pulse = pattern
        self.bits = bits
        self.limiter = limiter
        self.multiplication = multiplication
        self.ctle_gain_ohm = ctle_gain_ohm
        self.input_noise_a = input_noise_a
        self.shot_bandwidth_hz = shot_bandwidth_hz
        self.aperture_s = aperture_s
        self.slicer_noise_in_v = slicer_noise_v / la_gain
        self.offset_in_v = offset_v / la_gain
        self.jitter_ui = jitter_ui
        self.extinction_db = extinction_db
        # The offset loop's high-pass acts on the photocurrent; the chain passes it at the CTLE output alike
        self.high_pass_hz = high_pass_hz
        self.unit_wave = pulse.high_pass(pattern.values, pattern.step, high_pass_hz) if high_pass_hz else pattern.values
        self._waves = {}

    def swing_a(self, average_w):
        power_one, power_zero = optical_levels(average_w, self.extinction_db)
        return self.multiplication * apd.RESPONSIVITY * (power_one - power_zero)

    def wave(self, average_w):
        """LA input after its pole and delay at a power, shifted so that the LA output averages zero."""
        key = float(average_w)
        if key not in self._waves:
            wave = self.unit_wave * self.swing_a(average_w)
            shift = chain.balance(wave, self.limiter)
            filtered = self.limiter.filter(wave - shift, self.pulse.step)
            self._waves = {key: chain.aperture(filtered, self.pulse.step, self.aperture_s)}
        return self._waves[key]

    def _samples(self, wave, delay_steps):
        spu = self.pulse.samples_per_ui
        index = (numpy.arange(self.bits.size) * spu)[None, :] + numpy.asarray(delay_steps, dtype=int)[:, None]
        return wave[index % wave.size]

    def ber(self, average_w, delay_steps, offset_sign=1.0):
        """Estimated BER at each delay (grid steps after the bit start) for one offset sign."""
        power_one, power_zero = optical_levels(average_w, self.extinction_db)
        delay_steps = numpy.atleast_1d(numpy.asarray(delay_steps, dtype=int))
        wave = self.wave(average_w)
        signal = self._samples(wave, delay_steps) - offset_sign * self.offset_in_v

        # Carry the input and shot noise through the CTLE
        shot_one = shot_noise_variance(apd.RESPONSIVITY * power_one, self.multiplication,
                                       bandwidth=self.shot_bandwidth_hz)
        shot_zero = shot_noise_variance(apd.RESPONSIVITY * power_zero, self.multiplication,
                                        bandwidth=self.shot_bandwidth_hz)
        ones = self.bits == 1
        current = self.input_noise_a ** 2 + numpy.where(ones, shot_one, shot_zero)
        spread = self.ctle_gain_ohm ** 2 * current[None, :] + self.slicer_noise_in_v ** 2

        # Convert jitter to noise through the local slope of each bit
        slope = 0.5 * (self._samples(wave, delay_steps + 1) - self._samples(wave, delay_steps - 1))
        jitter = (slope * self.jitter_ui * self.pulse.samples_per_ui) ** 2
        sigma = numpy.sqrt(spread + jitter)
        errors = numpy.where(ones, tail(signal / sigma), tail(-signal / sigma))
        return errors.mean(axis=1)

    def eye_centre(self, average_w):
        """Delay of the widest noiseless opening at a power, in grid steps."""
        lowest_one, highest_zero = pulse.eye_opening(self.wave(average_w), self.bits, self.pulse.samples_per_ui)
        return int(numpy.argmax(lowest_one - highest_zero))
