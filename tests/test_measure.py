"""Lane measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from rxlane import measure, spice
from model.prbs import prbs7

UI = 62.5e-12
CASES = Path(__file__).resolve().parent / "cases"


def nrz(levels, start, edge, shifts=None):
    """Return PWL time and value arrays of an NRZ level sequence with linear edges."""
    shifts = np.zeros(len(levels)) if shifts is None else shifts
    time = [start - UI]
    value = [levels[0]]
    for index in range(1, len(levels)):
        centre = start + index * UI + shifts[index]
        time += [centre - edge / 2, centre + edge / 2]
        value += [levels[index - 1], levels[index]]
    time.append(start + (len(levels) + 1) * UI)
    value.append(levels[-1])
    return np.array(time), np.array(value)


def demux_waves(bits, cycles, first_rise, delay, lane):
    """Return a 2 GHz clock and four outputs carrying bits lane, lane + 2, ... of each cycle."""
    time = np.arange(0, (cycles + 2) * 500e-12, 1e-12)
    clock = np.where(((time - first_rise) % 500e-12) < 250e-12, 0.7, 0.0)
    clock[(time < first_rise) | (time >= first_rise + cycles * 500e-12)] = 0.0
    outputs = []
    for position in range(4):
        wave = np.zeros_like(time)
        for cycle in range(cycles):
            change = first_rise + cycle * 500e-12 + delay
            wave[time >= change] = 0.7 * bits[8 * cycle + 2 * position + lane]
        outputs.append(wave)
    return time, clock, outputs


# Edges and sampling

def test_falling_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.falling_edges(time, wave, 0.25), [1.75, 3.75])
    assert np.allclose(measure.rising_edges(time, wave, 0.25), [0.25, 2.25])


def test_demux_streams_merge_in_transmission_order():
    bits = prbs7(8 * 12)
    time, clock_a, outputs_a = demux_waves(bits, 12, 100e-12, 60e-12, 0)
    _, clock_b, outputs_b = demux_waves(bits, 12, 100e-12 + UI, 60e-12, 1)
    edges_a, bits_a = measure.sample_outputs(time, outputs_a, clock_a, 0.7)
    edges_b, bits_b = measure.sample_outputs(time, outputs_b, clock_b, 0.7)
    stream, times = measure.interleave(edges_a, bits_a, edges_b, bits_b, UI)
    assert stream.size == 8 * edges_a.size
    assert np.array_equal(stream, bits[:stream.size])
    assert np.all(np.diff(times) >= 0)


def test_swapped_demuxes_do_not_merge_cleanly():
    bits = prbs7(8 * 12)
    time, clock_a, outputs_a = demux_waves(bits, 12, 100e-12, 60e-12, 0)
    _, clock_b, outputs_b = demux_waves(bits, 12, 100e-12 + UI, 60e-12, 1)
    edges_a, bits_a = measure.sample_outputs(time, outputs_a, clock_a, 0.7)
    edges_b, bits_b = measure.sample_outputs(time, outputs_b, clock_b, 0.7)
    stream, _ = measure.interleave(edges_b, bits_b, edges_a, bits_a, -UI)
    assert np.count_nonzero(stream != bits[:stream.size]) > 10


# Alignment

def aligned_streams(shift=20, latency=500e-12):
    sent = prbs7(300)
    sent_times = UI * np.arange(sent.size)
    received = sent[shift:].copy()
    received_times = sent_times[shift:] + latency
    return sent, sent_times, received, received_times


def test_align_finds_shift_without_errors():
    sent, sent_times, received, received_times = aligned_streams()
    result = measure.align(received, received_times, sent, sent_times, 32, 128, 0.1e-9, 3e-9)
    assert result["errors"] == 0
    assert result["compared"] == 128
    assert result["shift"] == 20
    assert result["latency_min"] == pytest.approx(500e-12)


def test_align_counts_a_flipped_bit():
    sent, sent_times, received, received_times = aligned_streams()
    received[70] ^= 1
    result = measure.align(received, received_times, sent, sent_times, 32, 128, 0.1e-9, 3e-9)
    assert result["errors"] == 1


def test_align_never_inverts():
    sent, sent_times, received, received_times = aligned_streams()
    result = measure.align(1 - received, received_times, sent, sent_times, 32, 128, 0.1e-9, 3e-9)
    assert result["errors"] >= 40


def test_align_counts_a_one_bit_slip():
    sent, sent_times, received, received_times = aligned_streams()
    slipped = np.delete(received, 90)
    result = measure.align(slipped, received_times[:-1], sent, sent_times, 32, 128, 0.1e-9, 3e-9)
    assert result["errors"] >= 10


def test_align_keeps_to_its_latency_window():
    sent, sent_times, received, received_times = aligned_streams()
    result = measure.align(received, received_times, sent, sent_times, 32, 128, 0.6e-9, 3e-9)
    assert result["errors"] >= 40
    with pytest.raises(measure.MeasurementError):
        measure.align(received, received_times, sent, sent_times, 32, 128, 0.51e-9, 0.55e-9)


# Eye

def test_eye_height_with_postcursor():
    bits = prbs7(200)
    signs = 2.0 * bits - 1
    levels = 0.1 * signs + 0.02 * np.concatenate(([signs[0]], signs[:-1]))
    time, wave = nrz(levels, 40e-12, 2e-12)
    delays = np.arange(0, 3 * UI, 0.25e-12)
    result = measure.eye(time, wave, bits, UI * np.arange(bits.size), 32, 128, UI, delays)
    assert result["height"] == pytest.approx(0.16, rel=1e-3)
    assert result["width"] == pytest.approx(0.994, abs=0.01)
    assert result["centre"] == pytest.approx(40e-12 + UI / 2, abs=1e-12)


def test_eye_width_with_alternate_edge_shifts():
    bits = prbs7(200)
    levels = 0.1 * (2.0 * bits - 1)
    shifts = np.where(np.arange(bits.size) % 2 == 0, 8e-12, -8e-12)
    time, wave = nrz(levels, 40e-12, 20e-12, shifts)
    delays = np.arange(0, 3 * UI, 0.25e-12)
    result = measure.eye(time, wave, bits, UI * np.arange(bits.size), 32, 128, UI, delays)
    assert result["width"] == pytest.approx((UI - 16e-12) / UI, abs=0.01)
    assert result["height"] == pytest.approx(0.2, rel=1e-3)


def test_eye_of_swapped_polarity_is_closed():
    bits = prbs7(200)
    time, wave = nrz(0.1 * (2.0 * bits - 1), 40e-12, 2e-12)
    delays = np.arange(0, 3 * UI, 0.25e-12)
    result = measure.eye(time, -wave, bits, UI * np.arange(bits.size), 32, 128, UI, delays)
    assert result["height"] < 0
    assert result["width"] == 0.0


@pytest.mark.parametrize("weak", [(40, 0.05, 100, 0.07), (40, 0.07, 100, 0.05)])
def test_eye_height_takes_the_weakest_one_in_either_order(weak):
    bits = prbs7(200)
    ones = np.nonzero(bits[32:160])[0] + 32
    early, late = ones[ones > weak[0]][0], ones[ones > weak[2]][0]
    levels = 0.1 * (2.0 * bits - 1)
    levels[early] = weak[1]
    levels[late] = weak[3]
    time, wave = nrz(levels, 40e-12, 2e-12)
    delays = np.arange(0, 3 * UI, 0.25e-12)
    result = measure.eye(time, wave, bits, UI * np.arange(bits.size), 32, 128, UI, delays)
    assert result["height"] == pytest.approx(0.15, rel=1e-3)


@pytest.mark.parametrize("weak", [(-0.05, -0.07), (-0.07, -0.05)])
def test_eye_height_takes_the_weakest_zero_in_either_order(weak):
    bits = prbs7(200)
    zeros = np.nonzero(bits[32:160] == 0)[0] + 32
    levels = 0.1 * (2.0 * bits - 1)
    levels[zeros[3]] = weak[0]
    levels[zeros[40]] = weak[1]
    time, wave = nrz(levels, 40e-12, 2e-12)
    delays = np.arange(0, 3 * UI, 0.25e-12)
    result = measure.eye(time, wave, bits, UI * np.arange(bits.size), 32, 128, UI, delays)
    assert result["height"] == pytest.approx(0.15, rel=1e-3)


def test_eye_window_past_waveform_fails():
    bits = prbs7(200)
    time, wave = nrz(0.1 * (2.0 * bits - 1), 40e-12, 2e-12)
    with pytest.raises(measure.MeasurementError):
        measure.eye(time[:50], wave[:50], bits, UI * np.arange(bits.size), 32, 128, UI,
                    np.arange(0, 3 * UI, 1e-12))


# Power

def test_average_power_of_a_current_step():
    time = np.array([0.0, 5e-9, 5e-9 + 1e-15, 10e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    assert measure.average_power(time, current, 0.7, 0.0, 10e-9) == pytest.approx(1.4e-3, rel=1e-4)
    assert measure.average_power(time, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-4)
    assert measure.average_power(time, current, 0.7, 1e-9, 4e-9) == pytest.approx(0.7e-3, rel=1e-4)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, current, 0.7, 0.0, 11e-9)


# Waveform files

def test_reads_an_ngspice_rc_step():
    waves = spice.read_wrdata(CASES / "rc_step.dat", ["vout", "supply"])
    tau = np.searchsorted(waves["time"], 1e-9)
    assert waves["vout"][tau] == pytest.approx(1 - np.exp(-1), abs=5e-3)
    assert waves["supply"][tau] == pytest.approx(-np.exp(-1) * 1e-3, rel=2e-2)
    spice.check_end_time(waves, 3e-9)
    with pytest.raises(spice.SimulationError):
        spice.check_end_time(waves, 4e-9)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "absent.dat", ["vout"])


@pytest.mark.parametrize("text", [
    "",
    " time vout\n",
    " time vout\n 0 0\n 1e-9 abc\n",
    " time vout\n 0 0\n 1e-9\n",
    " time vout\n 0 0\n 1e-9 nan\n",
    " time vout\n 1e-9 0\n 0 0\n",
])
def test_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["vout"])


def test_missing_vector_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "rc_step.dat", ["vout", "lpf"])


def test_subckt_removal():
    text = ".subckt tia in out\nR1 in out 1k\n.ends tia\n.SUBCKT la a b\nR2 a b 1k\n.ends\n"
    assert spice.subckt_names(text) == ["tia", "la"]
    kept = spice.remove_subckts(text, ["LA"])
    assert spice.subckt_names(kept) == ["tia"]
    assert "R2" not in kept and "R1" in kept


def test_average_power_known_answer():
    # 100 uA for the first half and 300 uA for the second, sampled unevenly, at 0.7 V
    time = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1e-9 + 1e-15, 2e-9, 11)))
    current = np.where(time <= 1e-9, -100e-6, -300e-6)
    power = measure.average_power(time, current, 0.7, 0.0, 2e-9)
    assert power == pytest.approx(0.7 * 200e-6, rel=1e-3)


def test_average_power_window_in_either_place():
    time = np.linspace(0, 2e-9, 2001)
    current = np.where(time < 1e-9, -100e-6, -300e-6)
    first = measure.average_power(time, current, 0.7, 0.0, 0.9e-9)
    second = measure.average_power(time, current, 0.7, 1.1e-9, 2e-9)
    assert first == pytest.approx(70e-6, rel=1e-6)
    assert second == pytest.approx(210e-6, rel=1e-6)


@pytest.mark.parametrize("time, current, start, stop", [
    (np.linspace(0, 1e-9, 11), np.zeros(10), 0.0, 1e-9),
    (np.linspace(0, 1e-9, 11), np.zeros(11), 0.5e-9, 0.5e-9),
    (np.linspace(0, 1e-9, 11), np.zeros(11), 0.0, 2e-9),
    (np.linspace(0.2e-9, 1e-9, 11), np.zeros(11), 0.0, 1e-9),
])
def test_average_power_rejects_bad_input(time, current, start, stop):
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, current, 0.7, start, stop)
