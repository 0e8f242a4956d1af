#!/usr/bin/env python3
"""Corner parameters for the logic bench, from the model bench's block runs."""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CORNERS = ("tt", "slow", "fast")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", help="tt, slow or fast; all three when none is given")
    parser.add_argument("--runs", type=Path, help="copy from model runs already made here, one folder a corner "
                        "named model_CORNER, in place of running the bench")
    arguments = parser.parse_args()
    unknown = [corner for corner in arguments.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}; choose from {', '.join(CORNERS)}")

    for corner in arguments.corners or CORNERS:
        # Run the model bench at the corner through sign-off
        if arguments.runs:
            out = arguments.runs / f"model_{corner}"
            print(f"reading the model run at {corner} in {out}", flush=True)
        else:
            out = ROOT / "build" / f"corner_parameters_{corner}"
            print(f"running the model bench at {corner} in {out}", flush=True)
            subprocess.run(["signoff", "sim", "signoff/lane.toml", "model", "--corner", corner,
                            "--out", str(out)], cwd=ROOT, check=True, env=os.environ)
        found = sorted(out.glob(f"spec/model/{corner}/corner_parameters_{corner}.json"))
        if len(found) != 1:
            sys.exit(f"the model run at {corner} left {len(found)} corner parameter files")

        # Copy the block runs' parameters with their origin, and the code of best sensitivity that the
        # bench's code sweep found at -20 dBm at the trained CTLE code
        parameters = json.loads(found[0].read_text())
        results = found[0].parent / "model_results.json"
        if not results.exists():
            sys.exit(f"the model run at {corner} left no {results.name}")
        swept = json.loads(results.read_text())
        parameters["best_code"] = {"power_dbm": -20.0, "code": int(swept["best_code"]),
                                   "ctle_code": int(swept["ctle_code"])}
        parameters["generated_by"] = (f"benches/model.py block runs at {corner}, "
                                      f"copied by tests/cases/make_corner_parameters.py")
        target = HERE / f"corner_parameters_{corner}.json"
        target.write_text(json.dumps(parameters, indent=1) + "\n")
        print(f"wrote {target.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
