#!/usr/bin/env python3
"""Training trace plot"""

import argparse
import json
from pathlib import Path

STATE_NAMES = {1: "dcoc", 7: "front end", 2: "slicer 0", 3: "slicer 1", 4: "search", 5: "locked", 6: "halted"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", help="training_results.json of a model or lane run")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--title", default="Training at -20 dBm")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Pick the seed
    print(f"reading {arguments.results}")
    seeds = json.loads(Path(arguments.results).read_text())["seeds"]
    chosen = [result for result in seeds if result["seed"] == arguments.seed]
    if not chosen:
        raise SystemExit(f"seed {arguments.seed} is not in {arguments.results}")
    result = chosen[0]
    if not result["trace"]:
        raise SystemExit(f"seed {arguments.seed} has an empty trace")
    times = [point[0] for point in result["trace"]]
    codes = [point[1] for point in result["trace"]]
    readings = [point[2] / 4.0 for point in result["trace"]]

    # Draw the bias code and the readings on two axes
    figure, (code_axis, reading_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    code_axis.step(times, codes, where="post", color="tab:blue", linewidth=1)
    code_axis.set_ylabel("bias code")
    reading_axis.plot(times, readings, ".", color="tab:red", markersize=3)
    reading_axis.set_ylabel("lpf reading (LSB)")
    reading_axis.set_xlabel("time from training start (us)")
    for time_us, state in result["states"]:
        for axis in (code_axis, reading_axis):
            axis.axvline(time_us, color="grey", linewidth=0.5, alpha=0.6)
        code_axis.text(time_us, max(codes), STATE_NAMES.get(state, str(state)), fontsize=6,
                       rotation=90, va="top")
    code_axis.set_title(f"{arguments.title}: stop code {result['stop_code']}, "
                        f"search {result['search_time_us']:.0f} us", fontsize=9)
    for axis in (code_axis, reading_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
