#!/usr/bin/env python3
"""Signoff deck at passive scales that signoff sim refuses"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE")
    arguments = parser.parse_args()
    out = arguments.out.resolve()
    scales, others = {}, []
    for item in arguments.at:
        name, _, value = item.partition("=")
        if name in ("rscale", "cscale"):
            scales[name] = float(value)
        else:
            others.append(item)

    # Write the run at the corner through signoff
    # signoff sim refuses --at rscale and cscale for a deck whose own text never names them, although its
    # cells do, so the scales are set in signoff's copy of the deck and the copy runs again here.
    command = ["signoff", "sim", "signoff/lane.toml", arguments.bench, "--corner", arguments.corner, "-j", "1",
               "--out", str(out / "base")] + [f"--at={item}" for item in others]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    decks = sorted((out / "base" / "spec" / arguments.bench).glob("*/run.sp"))
    if len(decks) != 1:
        print(result.stdout + result.stderr)
        sys.exit(f"signoff sim left {len(decks)} decks of {arguments.bench}, not one")

    # Set the scales and run the copy
    text = decks[0].read_text()
    for name, value in scales.items():
        text, count = re.subn(rf"^\.param {name}=\S+", f".param {name}={value}", text, flags=re.M)
        if count == 0:
            sys.exit(f"the deck never sets {name}")
    copy = decks[0].parent / "crossing.sp"
    copy.write_text(text)
    print(f"running ngspice -b {copy}", flush=True)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(out / "base" / "spice")}
    run = subprocess.run(["ngspice", "-b", str(copy)], cwd=copy.parent, capture_output=True, text=True,
                         env=environment)
    (copy.parent / "crossing.log").write_text(run.stdout + run.stderr)
    figures = [line.strip() for line in run.stdout.splitlines() if FIGURE.match(line)]
    for line in figures:
        print(line)
    if run.returncode != 0 or re.search(r"^(Error|.*simulation\(s\) aborted)", run.stdout, flags=re.M) or not figures:
        sys.exit(f"{copy} failed or printed no figure; see {copy.parent / 'crossing.log'}")


if __name__ == "__main__":
    main()
