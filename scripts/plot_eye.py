#!/usr/bin/env python3
"""Eye plot of a lane run"""

import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxlane import measure, spice  # noqa: E402
from rxlane.prbs import prbs7  # noqa: E402


def load_lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the lane bench, holding lane.dat")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="Slicer input, typical corner")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lane = load_lane_bench()

    # Read the slicer input
    print(f"reading {arguments.run}/lane.dat")
    waves = spice.read_wrdata(Path(arguments.run) / "lane.dat", ["la_p", "la_n"])
    time = waves["time"]
    difference = (waves["la_p"] - waves["la_n"]) * 1e3

    # Find the eye centre as the bench does
    count = lane.PREAMBLE_BITS + lane.COMPARED_BITS
    sent = prbs7(count + 64)
    sent_times = lane.DATA_START + lane.UI * np.arange(sent.size)
    opening = measure.eye(time, difference / 1e3, sent, sent_times, lane.PREAMBLE_BITS,
                          lane.COMPARED_BITS, lane.UI, lane.EYE_DELAYS)
    print(f"eye height {opening['height'] * 1e3:.1f} mV, width {opening['width']:.3f} UI")

    # Fold two UI around the centre
    first = sent_times[lane.PREAMBLE_BITS] + opening["centre"] - lane.UI
    last = first + lane.COMPARED_BITS * lane.UI
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for start in np.arange(first, last - lane.UI, 2 * lane.UI):
        inside = (time >= start) & (time <= start + 2 * lane.UI)
        axis.plot((time[inside] - start) * 1e12, difference[inside], color="tab:blue",
                  linewidth=0.5, alpha=0.5)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("differential (mV)")
    axis.set_title(f"{arguments.title}: {opening['height'] * 1e3:.0f} mV, "
                   f"{opening['width']:.2f} UI", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
