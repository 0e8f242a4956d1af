#!/usr/bin/env python3
"""Hand-made corner parameters for the logic bench."""

import argparse
import json
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from model import apd  # noqa: E402

BLOCK_CORNER = ROOT / "scripts" / "block_corner.py"
TRANSFER_DECK = ROOT / "benches" / "blocks" / "dcoc_transfer.sp"
SINK_NOISE_DECK = ROOT / "benches" / "blocks" / "dcoc_sink_noise.sp"

# Figures typed from the datasheet: dcoc crossover (dcoc_step) and the TIA and S2D input
# noise to 16 GHz (noise deck)
CROSSOVER_HZ = {"tt": 2.03e6, "slow": 0.89e6, "fast": 4.55e6}
TIA_S2D_NOISE_A = {"tt": 1.4355e-6, "slow": 1.5406e-6, "fast": 1.4643e-6}

# Values picked by hand where no block run exists yet
SUPPLY_TAU_S = 0.4e-6
SAR_OFFSET_V = 0.0
SAR_NOISE_LSB = 0.05
FRONT_STEP_UA = 1.0
DCOC_OFFSET_MV = -7.8
DCOC_STEP_MV = -0.975
DCOC_DRIFT = -0.2
SLICER_OFFSET_MV = [0.3, 0.3]
SLICER_NOISE_MV = 2.0
POWER_DBM = -20.0


def run_deck(deck, corner, folder):
    """Run a block deck at the corner and return its stdout lines."""
    result = subprocess.run([sys.executable, str(BLOCK_CORNER), str(deck), corner, "--out", str(folder)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{deck.name} at {corner} failed: {result.stdout[-500:]} {result.stderr[-500:]}")
    return result.stdout.splitlines()


def figure(lines, name):
    values = [float(m.group(1)) for line in lines
              for m in [re.match(rf"^\s*{name}\s*=\s*(\S+)", line)] if m]
    if not values:
        sys.exit(f"no {name} in the run")
    return values


def slicer_trim_mv():
    # Steps grow by about 10 % toward the ends, 84.8 mV at code 31 (slicer_tran at typical)
    return [2.55 * code + 0.55 * code ** 3 / (3 * 32 ** 2) for code in range(-32, 32)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "slow", "fast"])
    arguments = parser.parse_args()

    for corner in arguments.corners:
        with tempfile.TemporaryDirectory(prefix=f"corner_{corner}_") as folder:
            print(f"{corner}: running {TRANSFER_DECK.name}", flush=True)
            lines = run_deck(TRANSFER_DECK, corner, Path(folder) / "transfer")
            lsb_v = figure(lines, "sar_lsb_mv")[0] * 1e-3
            rows = []
            for line in (Path(folder) / "transfer" / "dcoc_transfer.txt").read_text().splitlines()[1:]:
                fields = line.split()
                rows.append((float(fields[1]), float(fields[2])))
            rows.sort()

            print(f"{corner}: running {SINK_NOISE_DECK.name}", flush=True)
            lines = run_deck(SINK_NOISE_DECK, corner, Path(folder) / "noise")
            sink_points = figure(lines, "sink_ua")
            sink_noise = [value * 1e-6 for value in figure(lines, "sink_noise_ua")]

        # Solve the input noise and the operating current at M_opt together
        power_w = apd.dbm_to_watts(POWER_DBM)
        current_ua = 100.0
        for _ in range(50):
            sink = float(numpy.interp(current_ua, sink_points, sink_noise))
            total = math.hypot(TIA_S2D_NOISE_A[corner], sink)
            current_ua = 1e6 * apd.optimum_gain(power_w, total) * apd.RESPONSIVITY * power_w
        print(f"{corner}: LSB {lsb_v * 1e3:.3f} mV, sink noise {sink * 1e6:.2f} uA at {current_ua:.0f} uA, "
              f"input noise {total * 1e6:.2f} uA", flush=True)

        parameters = {
            "generated_by": "tests/cases/make_corner_parameters.py",
            "corner": corner,
            "sar": {"lsb_v": lsb_v, "offset_v": SAR_OFFSET_V, "noise_v": SAR_NOISE_LSB * lsb_v},
            "dcoc_transfer": {"sink_ua": [round(r[0], 3) for r in rows], "lpf_v": [round(r[1], 6) for r in rows]},
            "front": {"sink_offset_ua": [FRONT_STEP_UA * code for code in range(-64, 64)]},
            "dcoc": {"offset_mv": DCOC_OFFSET_MV, "trim_mv": [DCOC_STEP_MV * code for code in range(-32, 32)],
                     "drift_lsb_per_us_per_mv": DCOC_DRIFT},
            "slicer": {"offset_mv": SLICER_OFFSET_MV, "trim_mv": [round(v, 3) for v in slicer_trim_mv()],
                       "noise_mv": SLICER_NOISE_MV},
            "loop": {"tau_s": 1.0 / (2.0 * math.pi * CROSSOVER_HZ[corner])},
            "supply": {"tau_s": SUPPLY_TAU_S},
            "input_noise_a": total,
            "input_noise_parts": {"tia_s2d_a": TIA_S2D_NOISE_A[corner], "sink_a": sink,
                                  "sink_current_ua": current_ua},
        }
        path = HERE / f"corner_parameters_{corner}.json"
        path.write_text(json.dumps(parameters, indent=1) + "\n")
        print(f"{corner}: wrote {path.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
