"""Pulse responses and the noiseless eye"""

import math

import numpy

UI = 62.5e-12
SAMPLES_PER_UI = 64
EYE_WINDOW_UI = 8


class PulseResponse:
    """A pulse response resampled onto a grid of whole fractions of a UI."""

    def __init__(self, time, values, ui=UI, samples_per_ui=SAMPLES_PER_UI):
        time = numpy.asarray(time, dtype=float)
        values = numpy.asarray(values, dtype=float)
        if time.ndim != 1 or time.shape != values.shape:
            raise ValueError("pulse time and values must be one-dimensional and of equal length")
        if time.size < 2:
            raise ValueError("a pulse response needs at least two points")
        if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
            raise ValueError("the pulse response holds a value that is not finite")
        if numpy.any(numpy.diff(time) <= 0.0):
            raise ValueError("pulse time does not rise")
        self.ui = ui
        self.samples_per_ui = samples_per_ui
        self.step = ui / samples_per_ui
        count = int(numpy.floor((time[-1] - time[0]) / self.step + 1e-9)) + 1
        if count < samples_per_ui:
            raise ValueError("the pulse response is shorter than one UI")
        self.start = time[0]
        self.values = numpy.interp(time[0] + self.step * numpy.arange(count), time, values)

    def scaled(self, factor):
        copy = object.__new__(PulseResponse)
        copy.__dict__.update(self.__dict__)
        copy.values = self.values * factor
        return copy

    def peak_delay(self):
        """Delay of the largest sample from the pulse start, in seconds."""
        return int(numpy.argmax(self.values)) * self.step


def pattern_wave(values, bits, samples_per_ui=SAMPLES_PER_UI):
    """Periodic response to a repeated bit pattern, one sample per grid step.

    Bit k starts at sample k * samples_per_ui. A pulse longer than the pattern
    is folded onto one period, as a repeated pattern would see it.
    """
    bits = numpy.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 2:
        raise ValueError("the pattern needs at least two bits")
    period = bits.size * samples_per_ui
    folded = numpy.zeros(period)
    for start in range(0, values.size, period):
        piece = values[start:start + period]
        folded[:piece.size] += piece
    impulses = numpy.zeros(period)
    impulses[::samples_per_ui] = bits
    return numpy.real(numpy.fft.ifft(numpy.fft.fft(impulses) * numpy.fft.fft(folded)))


def samples_at(wave, bit_count, delay_index, samples_per_ui=SAMPLES_PER_UI):
    """Sample of every bit at a delay after its start, delay given in grid steps."""
    index = (numpy.arange(bit_count) * samples_per_ui + delay_index) % wave.size
    return wave[index]


def eye_opening(wave, bits, samples_per_ui=SAMPLES_PER_UI, window_ui=EYE_WINDOW_UI):
    """Lowest one minus highest zero at each delay of the window, in grid steps.

    The threshold is zero, as the offset loop places it.
    """
    bits = numpy.asarray(bits)
    if not (numpy.any(bits == 1) and numpy.any(bits == 0)):
        raise ValueError("the pattern needs both ones and zeros")
    delays = numpy.arange(window_ui * samples_per_ui)
    index = (numpy.arange(bits.size)[None, :] * samples_per_ui + delays[:, None]) % wave.size
    samples = wave[index]
    lowest_one = numpy.where(bits == 1, samples, numpy.inf).min(axis=1)
    highest_zero = numpy.where(bits == 0, samples, -numpy.inf).max(axis=1)
    return lowest_one, highest_zero


def eye(wave, bits, step, ui=UI, samples_per_ui=SAMPLES_PER_UI):
    """Eye height and width of a noiseless periodic wave, measured as the lane bench does."""
    lowest_one, highest_zero = eye_opening(wave, bits, samples_per_ui)
    opening = lowest_one - highest_zero
    best = int(numpy.argmax(opening))
    is_open = (lowest_one > 0.0) & (highest_zero < 0.0)
    if not is_open[best]:
        return {"height": opening[best], "width": 0.0, "centre": best * step}
    low = best
    while low > 0 and is_open[low - 1]:
        low -= 1
    high = best
    while high < opening.size - 1 and is_open[high + 1]:
        high += 1
    width = (high - low + 1) * step / ui
    return {"height": opening[best], "width": min(width, 1.0),
            "centre": 0.5 * (low + high) * step}


def single_pole_pulse(time, tau, ui=UI):
    """Closed-form response of a single pole to a unit rectangular pulse of one UI."""
    time = numpy.asarray(time, dtype=float)
    rise = numpy.where(time > 0.0, 1.0 - numpy.exp(-numpy.clip(time, 0.0, None) / tau), 0.0)
    late = time - ui
    fall = numpy.where(late > 0.0, 1.0 - numpy.exp(-numpy.clip(late, 0.0, None) / tau), 0.0)
    return rise - fall


def _folded(values, period):
    """Fold a response longer than the pattern onto one period."""
    folded = numpy.zeros(period)
    for start in range(0, values.size, period):
        piece = values[start:start + period]
        folded[:piece.size] += piece
    return folded


class StepsDisagree(ValueError):
    """The rising and falling steps of a run do not settle to one final value within the run."""


# A slow drift common to both steps of a run at the slow corner leaves their values 2.6 % apart
# at the end of the run (model bench, -17 dBm, code 249, CTLE code 00); the pattern run itself
# gives the final figures, and the steps only screen the codes
FINAL_TOLERANCE = 0.04


def edge_wave(rise_values, fall_values, bits, samples_per_ui=SAMPLES_PER_UI, settle_samples=None):
    """Periodic response to a repeated bit pattern built from the step of each edge.

    rise_values is the response to a step from the zero level to the one level and
    fall_values the response to the step from the one level back to zero, negated, so
    that both rise to the same final value. Every 0 to 1 edge starts a rising step and
    every 1 to 0 edge a falling one. The final value of each step is the mean of its last
    settle_samples (one UI unless given), and the two must agree within FINAL_TOLERANCE.
    """
    bits = numpy.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size < 2 or not numpy.all((bits == 0) | (bits == 1)):
        raise ValueError("the pattern needs at least two bits of 0 and 1")
    if not (numpy.any(bits == 1) and numpy.any(bits == 0)):
        raise ValueError("the pattern needs both ones and zeros")
    rise = numpy.asarray(rise_values, dtype=float)
    fall = numpy.asarray(fall_values, dtype=float)
    settle = samples_per_ui if settle_samples is None else settle_samples
    for name, values in (("rising", rise), ("falling", fall)):
        if values.ndim != 1 or values.size < 2 * settle:
            raise ValueError(f"the {name} step is shorter than two settling windows")
        if not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"the {name} step holds a value that is not finite")
    rise_final = rise[-settle:].mean()
    fall_final = fall[-settle:].mean()
    if rise_final <= 0.0 or fall_final <= 0.0:
        raise ValueError("a step does not settle to a positive value")
    if abs(rise_final - fall_final) > FINAL_TOLERANCE * max(rise_final, fall_final):
        raise StepsDisagree(f"the rising step settles to {rise_final:.4g} and the falling one to {fall_final:.4g}")
    final = 0.5 * (rise_final + fall_final)

    # Place the settled levels and each edge's approach to them
    period = bits.size * samples_per_ui
    previous = numpy.roll(bits, 1)
    rising = numpy.zeros(period)
    falling = numpy.zeros(period)
    rising[::samples_per_ui] = (bits == 1) & (previous == 0)
    falling[::samples_per_ui] = (bits == 0) & (previous == 1)
    levels = final * numpy.repeat(bits.astype(float), samples_per_ui)
    approach = (numpy.fft.fft(rising) * numpy.fft.fft(_folded(rise - rise_final, period))
                - numpy.fft.fft(falling) * numpy.fft.fft(_folded(fall - fall_final, period)))
    return levels + numpy.real(numpy.fft.ifft(approach))


def high_pass(values, step, corner_hz):
    """One period of a periodic wave through a first-order high-pass, j f / (j f + corner_hz).

    The offset loop sinks the photocurrent's average, so the data path passes it less this
    low-pass share; its mean is taken out, and corner_hz = 0 only takes out the mean.
    """
    wave = numpy.asarray(values, dtype=float)
    if wave.ndim != 1 or wave.size < 2 or not numpy.all(numpy.isfinite(wave)):
        raise ValueError("the wave needs two finite samples or more")
    if not (math.isfinite(corner_hz) and corner_hz >= 0.0) or not step > 0.0:
        raise ValueError("the corner must be finite and not negative, and the step positive")
    spectrum = numpy.fft.rfft(wave)
    frequency = numpy.fft.rfftfreq(wave.size, step)
    response = numpy.zeros(frequency.size, dtype=complex)
    response[1:] = 1j * frequency[1:] / (1j * frequency[1:] + corner_hz)
    return numpy.fft.irfft(spectrum * response, wave.size)
