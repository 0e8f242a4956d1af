"""SAR comparator threshold and slicer noise of the block runs"""

import math

import numpy as np
import pytest

from rxlane import blocks, comparator

SWEEP_LOG = """\
preamp_flip_v = 8.160000e-02
preamp_gain = 7.82551
preamp_noise_v = 1.03799e-03
"""

SLICER = """\
* Clocked comparator
.subckt slicer inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
Nmlatn dn dp dn_src vss nmos_lvt nfin=6
Nmlatp dp dn dp_src vss nmos_lvt nfin=6
.ends slicer
"""


def test_bracket_known_answer():
    # A threshold of +0.3 mV decides 1 only above it
    differences = np.array([-2.0e-3, -1.2e-3, -0.4e-3, 0.4e-3, 1.2e-3, 2.0e-3])
    low, high = comparator.offset_bracket(differences, differences > 0.3e-3)
    assert low == pytest.approx(-0.4e-3)
    assert high == pytest.approx(0.4e-3)


def test_bracket_sign():
    differences = np.array([-2.0e-3, -1.2e-3, -0.4e-3, 0.4e-3])
    low, high = comparator.offset_bracket(differences, differences > -1.0e-3)
    assert (low, high) == pytest.approx((-1.2e-3, -0.4e-3))


def test_bracket_in_both_orders():
    differences = np.array([0.4e-3, -0.4e-3, 1.2e-3, -1.2e-3])
    forward = comparator.offset_bracket(differences, differences > 0)
    backward = comparator.offset_bracket(differences[::-1], differences[::-1] > 0)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx((-0.4e-3, 0.4e-3))


@pytest.mark.parametrize("differences, decisions", [
    ([], []),
    ([0.1, 0.2], [True]),
    ([0.1, 0.2], [True, True]),
    ([0.1, 0.2], [False, False]),
    ([0.1, float("nan")], [False, True]),
    ([0.1, 0.2], [True, False]),
])
def test_bracket_rejects_bad_input(differences, decisions):
    with pytest.raises(comparator.ComparatorError):
        comparator.offset_bracket(np.array(differences), np.array(decisions, dtype=bool))


def test_trial_times_finds_rising_edges():
    time = np.linspace(0.0, 4e-9, 4001)
    clock = np.where((time % 2e-9) >= 1e-9, 0.7, 0.0)
    edges = comparator.trial_times(time, clock, 0.7, 0.5e-9, 4e-9)
    assert edges == pytest.approx([1e-9, 3e-9], abs=2e-12)


def test_sweep_read():
    figures = comparator.read_sweep(SWEEP_LOG)
    assert figures["preamp_flip_v"] == pytest.approx(0.0816)
    assert figures["preamp_noise_v"] == pytest.approx(1.038e-3, rel=1e-4)


@pytest.mark.parametrize("log", ["", SWEEP_LOG.replace("preamp_gain = 7.82551", ""),
                                 SWEEP_LOG.replace("1.03799e-03", "nan"),
                                 SWEEP_LOG.replace("7.82551", "0.5")])
def test_sweep_missing_or_garbled_fails(log):
    with pytest.raises(comparator.ComparatorError):
        comparator.read_sweep(log)


def test_slicer_noise_known_answer():
    # 20 nV/rtHz over 12.5 ps passes 40 GHz, so 4 mV rms
    assert blocks.slicer_noise(20e-9, 12.5e-12) == pytest.approx(4e-3)
    assert blocks.slicer_noise(20e-9, 50e-12) == pytest.approx(2e-3)


@pytest.mark.parametrize("density, time", [(0.0, 1e-11), (-1e-8, 1e-11), (1e-8, 0.0),
                                           (1e-8, -1e-11), (math.nan, 1e-11), (1e-8, math.inf)])
def test_slicer_noise_rejects_bad_figures(density, time):
    with pytest.raises(blocks.BlockRunError):
        blocks.slicer_noise(density, time)


def test_slicer_hold_brings_out_latch_nodes():
    text = blocks.slicer_hold_text("* other\n" + SLICER)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "slicer_hold"]
    assert lines[0].split()[-2:] == ["dn", "dp"]
    assert lines[-1] == ".ends slicer_hold"
    assert "Nmlatn dn dp dn_src vss nmos_lvt nfin=6" in lines


@pytest.mark.parametrize("text", ["", SLICER.replace("dn", "da").replace("dp", "db"),
                                  SLICER.replace(".ends slicer", "")])
def test_slicer_hold_without_slicer_fails(text):
    with pytest.raises(blocks.BlockRunError):
        blocks.slicer_hold_text(text)
