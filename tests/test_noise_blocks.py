"""Noise by block tests"""

import math
from pathlib import Path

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
                              "front_input_noise_a", "boost_share"}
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
