#!/usr/bin/env python3
"""Model eye and bathtub plots of a model bench run"""

import argparse
import json
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import apd, chain, corner  # noqa: E402
from rxlane.prbs import prbs7  # noqa: E402


def searched_code(run, parameters):
    """Worst seed's code from the run, or the code nearest M_opt when the run has none."""
    results = Path(run) / "logic_results.json"
    if results.exists():
        seeds = json.loads(results.read_text())
        nearest = corner.optimum_code(parameters)[1]
        worst = max(seeds, key=lambda seed: (abs(seed["stop_code"] - nearest), seed["stop_code"]))
        return worst["stop_code"], "searched code"
    return corner.optimum_code(parameters)[1], "code nearest M_opt, no search in this run"


def plot_eye(parameters, label, png):
    import matplotlib.pyplot as plt

    # Build the noiseless slicer input over the pattern
    model = parameters["model"]
    limiter, _ = corner.amplifier(parameters)
    large = corner._pulse(model["ctle_pulse_large_v_per_a"], model["pulse_step_s"]).scaled(
        model["large_swing_a"])
    bits = prbs7(corner.PATTERN_BITS)
    wave = chain.slicer_wave(large, bits, limiter) * 1e3
    eye = chain.pulse.eye(wave / 1e3, bits, large.step)
    print(f"model eye {eye['height'] * 1e3:.1f} mV, {eye['width']:.3f} UI")

    # Fold two UI around the centre
    spu = large.samples_per_ui
    centre = int(round(eye["centre"] / large.step))
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    span = numpy.arange(-spu, spu + 1)
    time = span * large.step * 1e12
    for bit in range(bits.size):
        index = (bit * spu + centre + span) % wave.size
        axis.plot(time, wave[index], color="tab:blue", linewidth=0.5, alpha=0.5)
    axis.set_xlabel("time from eye centre (ps)")
    axis.set_ylabel("differential (mV)")
    axis.set_title(f"Model slicer input, {label}: {eye['height'] * 1e3:.0f} mV, "
                   f"{eye['width']:.2f} UI\n127-bit pattern at 50 uA pk-pk, no noise", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"wrote {png}")


def plot_bathtub(parameters, code, code_label, label, png):
    import matplotlib.pyplot as plt

    # Sweep the sampling phase at -17 dBm
    link = corner.link(parameters, code)
    power = apd.dbm_to_watts(corner.MARGIN_POWER_DBM)
    positions, rates = link.bathtub(power)
    margin = link.timing_margin_ui(power)
    print(f"timing margin {margin:.3f} UI at code {code}")
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    axis.semilogy(positions, numpy.clip(rates, 1e-30, 1.0), color="tab:blue")
    axis.axhline(1e-12, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_ylim(1e-30, 1.0)
    axis.set_xlabel("sampling phase from the widest noiseless opening (UI)")
    axis.set_ylabel("estimated BER")
    axis.set_title(f"Model bathtub at -17 dBm, {label}: {margin:.2f} UI at 1e-12\n"
                   f"code {code} ({code_label}), {link.input_noise_a * 1e6:.2f} uA rms input noise, "
                   "0.01 UI rms jitter, 127-bit pattern", fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"wrote {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench, holding corner_parameters_CORNER.json")
    parser.add_argument("--eye", help="eye picture to write")
    parser.add_argument("--bathtub", help="bathtub picture to write")
    parser.add_argument("--label", required=True, help="the run that made the figure, for its title")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")

    # Read the run
    found = sorted(Path(arguments.run).glob("corner_parameters_*.json"))
    if len(found) != 1:
        raise SystemExit(f"{arguments.run} holds {len(found)} corner parameters files, not one")
    print(f"reading {found[0]}")
    parameters = corner.load(found[0])

    if arguments.eye:
        plot_eye(parameters, arguments.label, arguments.eye)
    if arguments.bathtub:
        code, code_label = searched_code(arguments.run, parameters)
        plot_bathtub(parameters, code, code_label, arguments.label, arguments.bathtub)


if __name__ == "__main__":
    main()
