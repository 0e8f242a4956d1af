"""Limiting amplifier and the noiseless eye at the slicer"""

import numpy

from model import pulse


class LimitingAmplifier:
    """Static DC transfer of the LA followed by its small-signal pole and delay."""

    def __init__(self, input_v, output_v, tau_s=0.0, delay_s=0.0):
        input_v = numpy.asarray(input_v, dtype=float)
        output_v = numpy.asarray(output_v, dtype=float)
        if input_v.ndim != 1 or input_v.shape != output_v.shape or input_v.size < 3:
            raise ValueError("the LA transfer needs at least three input and output points")
        if not (numpy.all(numpy.isfinite(input_v)) and numpy.all(numpy.isfinite(output_v))):
            raise ValueError("the LA transfer holds a value that is not finite")
        if numpy.any(numpy.diff(input_v) <= 0.0):
            raise ValueError("the LA transfer input does not rise")
        if numpy.any(numpy.diff(output_v) < 0.0):
            raise ValueError("the LA transfer is not monotonic")
        if tau_s < 0.0 or delay_s < 0.0:
            raise ValueError("the LA pole and delay must not be negative")
        self.input_v = input_v
        self.output_v = output_v
        self.tau_s = tau_s
        self.delay_s = delay_s

    def static(self, voltage):
        return numpy.interp(voltage, self.input_v, self.output_v)

    def small_signal_gain(self):
        """Slope of the transfer at its midpoint, where the input crosses the output's centre."""
        centre = 0.5 * (self.output_v[0] + self.output_v[-1])
        index = int(numpy.clip(numpy.searchsorted(self.output_v, centre), 1, self.input_v.size - 1))
        return ((self.output_v[index] - self.output_v[index - 1])
                / (self.input_v[index] - self.input_v[index - 1]))

    def filter(self, wave, step):
        """Apply the pole and delay to a periodic wave."""
        frequency = numpy.fft.fftfreq(wave.size, step)
        response = numpy.exp(-2j * numpy.pi * frequency * self.delay_s) / (
            1.0 + 2j * numpy.pi * frequency * self.tau_s)
        return numpy.real(numpy.fft.ifft(numpy.fft.fft(wave) * response))


def fit_pole(step, input_values, output_values, taus, delays):
    """Gain, pole and delay that best map a small-signal input pulse onto the output pulse.

    Both pulses are on the same grid and start from zero. Returns (gain, tau, delay).
    """
    input_values = numpy.asarray(input_values, dtype=float)
    output_values = numpy.asarray(output_values, dtype=float)
    if input_values.shape != output_values.shape:
        raise ValueError("the two pulses must be on the same grid")
    size = 2 * input_values.size
    frequency = numpy.fft.fftfreq(size, step)
    spectrum = numpy.fft.fft(input_values, size)
    best = None
    for tau in taus:
        pole = 1.0 / (1.0 + 2j * numpy.pi * frequency * tau)
        for delay in delays:
            shaped = numpy.real(numpy.fft.ifft(
                spectrum * pole * numpy.exp(-2j * numpy.pi * frequency * delay)))[:input_values.size]
            energy = float(numpy.dot(shaped, shaped))
            if energy <= 0.0:
                continue
            gain = float(numpy.dot(shaped, output_values)) / energy
            error = float(numpy.sum((output_values - gain * shaped) ** 2))
            if best is None or error < best[0]:
                best = (error, gain, tau, delay)
    if best is None:
        raise ValueError("the input pulse is zero")
    return best[1], best[2], best[3]


def balance(values, amplifier):
    """Input shift that brings the LA output's average to zero, as the offset loop does."""
    low, high = values.min() - 1.0, values.max() + 1.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if amplifier.static(values - middle).mean() > 0.0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def slicer_wave(ctle_pulse, bits, amplifier):
    """Periodic slicer input for the pattern, from the CTLE output pulse through the LA."""
    wave = pulse.pattern_wave(ctle_pulse.values, bits, ctle_pulse.samples_per_ui)
    shift = balance(wave, amplifier)
    return amplifier.filter(amplifier.static(wave - shift), ctle_pulse.step)


def noiseless_eye(ctle_pulse, bits, amplifier):
    wave = slicer_wave(ctle_pulse, bits, amplifier)
    return pulse.eye(wave, bits, ctle_pulse.step, ctle_pulse.ui, ctle_pulse.samples_per_ui)


def aperture(wave, step, aperture_s):
    """Periodic wave averaged over the slicer's aperture, centred on each sample."""
    if aperture_s < 0.0:
        raise ValueError("the aperture must not be negative")
    frequency = numpy.fft.fftfreq(wave.size, step)
    return numpy.real(numpy.fft.ifft(numpy.fft.fft(wave) * numpy.sinc(frequency * aperture_s)))
