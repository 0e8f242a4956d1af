"""ngspice deck helper tests"""

import shutil

import numpy as np
import pytest

from rxlane import spice


def run_clocks(tmp_path, delay, period, edge, stop):
    """Simulate a PULSE clock and the B-source clock of the same wave side by side."""
    width = period / 2 - edge
    deck = tmp_path / "clocks.sp"
    deck.write_text("\n".join([
        "* PULSE and B-source clocks",
        ".param high=0.7",
        f"Vpulse pulse 0 PULSE(0 0.7 {delay:.9e} {edge:.9e} {edge:.9e} {width:.9e} {period:.9e})",
        "Rpulse pulse 0 1k",
        f"Bclock clock 0 V = {spice.clock_expression('{high}', delay, period, edge)}",
        "Rclock clock 0 1k",
        ".control",
        f"tran {edge / 20:.6e} {stop:.6e} 0 {edge / 20:.6e}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {tmp_path / 'clocks.dat'} v(pulse) v(clock)",
        "quit", ".endc", ".end"]) + "\n")
    spice.run(deck, tmp_path, tmp_path / "clocks.log")
    return spice.read_wrdata(tmp_path / "clocks.dat", ["v(pulse)", "v(clock)"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("delay", [0.0, 152.5e-12])
def test_clock_expression_follows_pulse(tmp_path, delay):
    print(f"comparing the B-source clock with PULSE at a delay of {delay * 1e12:g} ps")
    waves = run_clocks(tmp_path, delay, 250e-12, 10e-12, 1e-9)
    assert np.max(np.abs(waves["v(clock)"] - waves["v(pulse)"])) < 1e-6
    assert waves["v(clock)"].max() == pytest.approx(0.7)
    assert np.count_nonzero(waves["v(clock)"] > 0.35) > 0.4 * waves["time"].size


def test_clock_expression_is_low_before_its_delay():
    text = spice.clock_expression(0.7, 100e-12, 250e-12, 10e-12)
    assert text.startswith("time < 1.000000000e-10 ? 0 :")
    assert "0.7*max(0, min(1," in text


@pytest.mark.parametrize("edge", [0.0, 125e-12, -1e-12])
def test_clock_expression_refuses_an_edge_that_does_not_fit(edge):
    with pytest.raises(ValueError):
        spice.clock_expression(0.7, 0.0, 250e-12, edge)


def test_clock_expression_refuses_a_negative_delay():
    with pytest.raises(ValueError):
        spice.clock_expression(0.7, -1e-12, 250e-12, 10e-12)
