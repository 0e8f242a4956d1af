"""Noise by block tests"""

import math
from pathlib import Path

import numpy
import pytest

from rxlane import blocks

CASES = Path(__file__).resolve().parent / "cases"


def section(name):
    return (CASES / name).read_text().splitlines()


def run_output(lines):
    """Output of the noise by block run with the same device list at every code."""
    text = []
    for code in range(blocks.CTLE_CODES):
        text += [f"code{code}_chain_mid_ohm = {10000.0 + 1000.0 * code:g}", f"code{code}_s2d_mid_ohm = 1500",
                 f"code{code}_s2d_noise_v = 0.0015", f"noise_devices_begin = {code}"]
        text += lines + [f"noise_devices_end = {code}"]
    return "\n".join(text) + "\n"


# Read the device list
def test_devices_known_answer():
    print("reading the device list of noise_devices.txt")
    total, devices = blocks.device_noise(section("noise_devices.txt"))
    assert total == pytest.approx(6.164414e-3)
    assert devices == {"n.xctle.nerror_diode": 2e-3, "n.xdcoc.xcopy.nmirror": 1e-3, "n.xtia.nup": 4e-3,
                       "r.xla.rload_n": 2e-3, "r.xla.rload_p": 2e-3, "r.xtia.rfeedback": 3e-3}


def test_blocks_known_answer():
    print("summing noise_devices.txt by block")
    total, devices = blocks.device_noise(section("noise_devices.txt"))
    summed = blocks.block_noise(total, devices)
    assert summed["tia"] == pytest.approx(5e-3)
    assert summed["la"] == pytest.approx(math.sqrt(8) * 1e-3)
    assert summed["ctle"] == pytest.approx(2e-3)
    assert summed["dcoc"] == pytest.approx(1e-3)
    assert summed["s2d"] == 0.0 and summed["bench"] == 0.0
    assert set(summed) == set(blocks.NOISE_GROUPS) | {"bench"}


def test_generators_counted_twice_fail():
    print("summing the devices with their generators")
    total, devices = blocks.device_noise(section("noise_devices.txt"))
    devices["n.xtia.nup_id"] = 4e-3
    with pytest.raises(blocks.BlockRunError):
        blocks.block_noise(total, devices)


def test_missing_device_fails():
    total, devices = blocks.device_noise(section("noise_devices.txt"))
    del devices["r.xla.rload_p"]
    with pytest.raises(blocks.BlockRunError):
        blocks.block_noise(total, devices)


def test_garbled_line_fails():
    print("reading noise_devices_garbled.txt")
    with pytest.raises(blocks.BlockRunError):
        blocks.device_noise(section("noise_devices_garbled.txt"))


def test_missing_total_fails():
    print("reading noise_devices_no_total.txt")
    with pytest.raises(blocks.BlockRunError):
        blocks.device_noise(section("noise_devices_no_total.txt"))


def test_repeated_device_fails():
    lines = section("noise_devices.txt") + ["onoise_total_r.xtia.rfeedback = 1.000000e-03"]
    with pytest.raises(blocks.BlockRunError):
        blocks.device_noise(lines)


# Group the devices
def test_instance_groups():
    assert blocks.instance_group("n.xtia.nup") == "tia"
    assert blocks.instance_group("r.xreplica.rfeedback") == "replica"
    assert blocks.instance_group("n.xdcoc.xcopy.nmirror") == "dcoc"
    assert blocks.instance_group("rloop") == "bench"
    assert blocks.instance_group("r.rloop") == "bench"
    assert blocks.instance_group("n.xslicer.nin") == "bench"


# Split the power
def test_boost_share_known_answer():
    print("finding the boost share of a known split")
    groups = dict.fromkeys(blocks.NOISE_GROUPS + ("bench",), 0.0)
    groups.update(tia=4e-3, s2d=3e-3, ctle=6e-3)
    entry = blocks.code_noise(10000.0, math.sqrt(61) * 1e-3, groups, 0.2e-6)
    # Front end 25 of 61 units at the slicer, of which (0.2 uA x 10 kohm)^2 = 4 units at midband
    assert entry["boost_share"] == pytest.approx(21.0 / 61.0)
    assert entry["input_noise_a"] == pytest.approx(math.sqrt(61) * 1e-7)
    groups.update(tia=3e-3, s2d=4e-3)
    assert blocks.code_noise(10000.0, math.sqrt(61) * 1e-3, groups, 0.2e-6)["boost_share"] == \
        pytest.approx(21.0 / 61.0)
    groups.update(ctle=0.0, tia=4e-3, s2d=0.0)
    assert blocks.code_noise(10000.0, 4e-3, groups, 0.3e-6)["boost_share"] == pytest.approx(7.0 / 16.0)


# Read the whole run
def test_run_output_known_answer():
    print("reading a run output of four codes")
    entries = blocks.noise_by_code(run_output(section("noise_devices.txt")))
    assert len(entries) == blocks.CTLE_CODES
    for code, entry in enumerate(entries):
        assert set(entry) == {"chain_mid_ohm", "slicer_noise_v", "input_noise_a", "blocks_v",
                              "front_input_noise_a", "boost_share", "plain_noise_v"}
        assert entry["chain_mid_ohm"] == 10000.0 + 1000.0 * code
        assert entry["front_input_noise_a"] == pytest.approx(1e-6)
        assert entry["input_noise_a"] == pytest.approx(6.164414e-3 / (10000.0 + 1000.0 * code))


def test_run_output_without_a_code_fails():
    output = run_output(section("noise_devices.txt")).replace("noise_devices_end = 2", "")
    with pytest.raises(blocks.BlockRunError):
        blocks.noise_by_code(output)
    output = run_output(section("noise_devices.txt")).replace("code3_chain_mid_ohm = 13000", "")
    with pytest.raises(blocks.BlockRunError):
        blocks.noise_by_code(output)


# Weight by the aperture and the chain's stop
FREQUENCY = numpy.linspace(1e6, 100e9, 20001)


def single_pole(corner_hz, frequency=FREQUENCY):
    return 1.0 / (1.0 + 1j * frequency / corner_hz)


def test_single_pole_noise_bandwidth():
    print("noise bandwidth of a single pole at 5 GHz")
    frequency = numpy.linspace(1e6, 5e12, 500001)
    bandwidth = blocks.shot_bandwidth_hz(frequency, single_pole(5e9, frequency), 1.0, 0.0, 5e12, apd_pole_hz=1e18)
    assert bandwidth == pytest.approx(math.pi / 2.0 * 5e9, rel=2e-3)


def test_flat_chain_with_the_apd_pole():
    print("noise bandwidth of a flat chain behind the APD pole")
    frequency = numpy.linspace(1e6, 3.5e12, 500001)
    bandwidth = blocks.shot_bandwidth_hz(frequency, numpy.ones(frequency.size), 1.0, 0.0, 3.5e12)
    assert bandwidth == pytest.approx(math.pi / 2.0 * blocks.APD_POLE, rel=2e-3)


def test_aperture_alone_passes_half_its_inverse():
    print("noise bandwidth of a flat chain through a 12.5 ps window")
    frequency = numpy.linspace(1e6, 4e12, 400001)
    bandwidth = blocks.shot_bandwidth_hz(frequency, numpy.ones(frequency.size), 1.0, 12.5e-12, 4e12,
                                         apd_pole_hz=1e18)
    assert bandwidth == pytest.approx(1.0 / (2.0 * 12.5e-12), rel=1e-2)
    # A window is zero at multiples of its inverse
    assert blocks.aperture_weight([80e9], 12.5e-12)[0] == pytest.approx(0.0, abs=1e-12)


def test_bandwidth_follows_midband_gain():
    plain = blocks.shot_bandwidth_hz(FREQUENCY, single_pole(5e9), 1.0, 0.0, 50e9)
    assert blocks.shot_bandwidth_hz(FREQUENCY, 2.0 * single_pole(5e9), 1.0, 0.0, 50e9) == pytest.approx(4.0 * plain)


def test_stop_of_a_single_pole():
    print("20 dB point of a single pole at 5 GHz")
    stop = blocks.chain_stop_hz(FREQUENCY, numpy.abs(single_pole(5e9)), 1.0)
    assert stop == pytest.approx(math.sqrt(99.0) * 5e9, rel=1e-3)


def test_stop_lies_above_the_peak():
    # A response that starts 20 dB down and peaks later stops only after its peak
    response = numpy.abs(single_pole(3e9) ** 2 * (0.05 + 1j * FREQUENCY / 2e9))
    stop = blocks.chain_stop_hz(FREQUENCY, response, 1.0)
    assert stop > FREQUENCY[numpy.argmax(response)]
    assert numpy.interp(stop, FREQUENCY, response) == pytest.approx(0.1, rel=1e-2)


def test_bad_transfer_fails():
    with pytest.raises(blocks.BlockRunError):
        blocks.chain_stop_hz(FREQUENCY, numpy.ones(FREQUENCY.size), 1.0)
    garbled = single_pole(5e9)
    garbled[100] = numpy.nan
    with pytest.raises(blocks.BlockRunError):
        blocks.shot_bandwidth_hz(FREQUENCY, garbled, 1.0, 0.0, 50e9)
    with pytest.raises(blocks.BlockRunError):
        blocks.shot_bandwidth_hz(FREQUENCY, single_pole(5e9), 1.0, 0.0, 200e9)
    with pytest.raises(blocks.BlockRunError):
        blocks.shot_bandwidth_hz(FREQUENCY[:10], single_pole(5e9), 1.0, 0.0, 50e9)


def test_weighted_noise_known_answer():
    print("a flat 10 nV per root hertz to 25 GHz")
    density = numpy.full(FREQUENCY.size, 10e-9)
    assert blocks.weighted_noise_v(FREQUENCY, density, 0.0, 25e9) == pytest.approx(10e-9 * math.sqrt(25e9 - 1e6))
    weighted = blocks.weighted_noise_v(FREQUENCY, density, 12.5e-12, 80e9)
    assert weighted < blocks.weighted_noise_v(FREQUENCY, density, 0.0, 80e9)
    with pytest.raises(blocks.BlockRunError):
        blocks.weighted_noise_v(FREQUENCY, -density, 0.0, 25e9)
    with pytest.raises(blocks.BlockRunError):
        blocks.weighted_noise_v(FREQUENCY, density, 0.0, 200e9)


def flat_spectra(total_v):
    density = numpy.full(FREQUENCY.size, total_v / math.sqrt(FREQUENCY[-1] - FREQUENCY[0]))
    return [{"frequency": FREQUENCY, "onoise_spectrum": density}] * blocks.CTLE_CODES


def transfers(corner_hz):
    table = {"frequency": FREQUENCY, "la_re": single_pole(corner_hz).real * 1e4,
             "la_im": single_pole(corner_hz).imag * 1e4}
    return [table] * blocks.CTLE_CODES


def test_run_output_weighted_known_answer():
    print("reading a run output with flat spectra and a 5 GHz chain")
    total = 6.164414e-3
    entries = blocks.noise_by_code(run_output(section("noise_devices.txt")), flat_spectra(total), transfers(5e9), 0.0)
    # The midband gain is read at 500 MHz, 0.995 of the DC gain, so the stop lies at 10 times the pole
    stop = 50e9
    midband = abs(single_pole(5e9, blocks.MIDBAND_HZ))
    for entry in entries:
        assert entry["stop_hz"] == pytest.approx(stop, rel=2e-3)
        assert entry["slicer_noise_v"] == pytest.approx(total * math.sqrt((stop - 1e6) / (100e9 - 1e6)), rel=2e-3)
        assert entry["shot_bandwidth_hz"] == pytest.approx(
            blocks.shot_bandwidth_hz(FREQUENCY, single_pole(5e9), midband, 0.0, stop), rel=1e-3)
        # Each block keeps its share of the plain total
        assert entry["blocks_v"]["tia"] / entry["slicer_noise_v"] == pytest.approx(5e-3 / total, rel=1e-6)


def test_spectrum_against_its_total_fails():
    with pytest.raises(blocks.BlockRunError, match="spectrum"):
        blocks.noise_by_code(run_output(section("noise_devices.txt")), flat_spectra(2.0 * 6.164414e-3),
                             transfers(5e9), 0.0)
