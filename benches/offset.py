#!/usr/bin/env python3
"""Slicer and offset loop mismatch bench"""

import argparse
import json
import os
import resource
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxlane import offset, spice  # noqa: E402

BLOCKS = ["slicer", "clkbuf", "dcoc", "bias", "sar_dac"]
CORNERS = {
    "tt": {"models": "TT", "vdd": 0.70, "temp": 25, "scale": 1.0},
    "slow": {"models": "SS", "vdd": 0.665, "temp": 110, "scale": 1.2},
    "fast": {"models": "FF", "vdd": 0.735, "temp": 0, "scale": 0.8},
}
CWIRE = 0.15e-15


def compose_header(corner):
    """Return a corner header like the one signoff writes."""
    values = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{values['models']}.pm"
    return "\n".join([
        f"* {corner}", f".include {models}", ".option seed=1", f".temp {values['temp']}",
        f".param vdd={values['vdd']}", f".param rscale={values['scale']}",
        f".param cscale={values['scale']}", f".param cwire={CWIRE}"]) + "\n"


def report(name, value, digits=4):
    print(f"{name} = {value + 0.0:.{digits}g}", flush=True)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), help="compose the corner here (development)")
    parser.add_argument("--out", help="run folder (development)")
    parser.add_argument("--seeds", default=os.environ.get("OFFSET_SEEDS"), help="comma-separated seeds or dice")
    parser.add_argument("--nominal", action="store_true",
                        help="print the nominal tables of the model as JSON instead")
    parser.add_argument("--dcoc-codes", help="print the integrator offset of each seed at these "
                        "comma-separated trim codes instead (development)")
    parser.add_argument("--dice", action="store_true", default=os.environ.get("OFFSET_DICE") == "1",
                        help="trim dice of rxlane.die, each block instance its own fixed draws, "
                             "instead of the seeds of ngspice's agauss")
    arguments = parser.parse_args()

    # Take or compose the header and netlist
    if arguments.corner:
        if "PDK_ROOT" not in os.environ:
            raise SystemExit("PDK_ROOT is not set")
        workdir = Path(arguments.out or tempfile.mkdtemp(prefix="offset_")).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.sp"
        header.write_text(compose_header(arguments.corner))
        netlist_text = "\n".join((ROOT / "analog" / f"{block}.sp").read_text() for block in BLOCKS)
        vdd = CORNERS[arguments.corner]["vdd"]
    else:
        try:
            workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
            header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise SystemExit(f"{error.args[0]} is not set; give --corner to run outside signoff")
    missing = [block for block in BLOCKS if block not in spice.subckt_names(netlist_text)]
    if missing:
        raise SystemExit(f"the netlist lacks {', '.join(missing)}")
    seeds = offset.SEEDS
    if arguments.seeds:
        seeds = tuple(int(seed) for seed in arguments.seeds.split(","))

    try:
        # Measure the nominal tables
        if arguments.nominal:
            tables = offset.nominal(header, netlist_text, vdd, workdir, progress=progress)
            print(json.dumps(tables, indent=1))
            return 0

        # Map the integrator trim of each seed
        if arguments.dcoc_codes:
            codes = [int(code) for code in arguments.dcoc_codes.split(",")]
            for seed in seeds:
                offsets = offset.integrator_codes(header, netlist_text, vdd, workdir, seed, codes)
                print(f"seed {seed}: " + ", ".join(f"{code:+d} {value:+.2f} mV"
                                                   for code, value in offsets.items()), flush=True)
            return 0

        # Trim and measure every seed
        if arguments.dice:
            progress(f"trimming {len(seeds)} dice in {workdir}")
            lane_text = (ROOT / "analog" / "lane.sp").read_text()
            records = offset.run_dice(header, netlist_text, lane_text, vdd, workdir, seeds, progress=progress)
            report("dice", 1)
        else:
            progress(f"trimming {len(seeds)} seeds in {workdir}")
            records = offset.run_seeds(header, netlist_text, vdd, workdir, seeds, progress=progress)
        (Path(workdir) / "offset_records.json").write_text(
            json.dumps([{key: value for key, value in record.items() if key not in ("transients", "analyses")}
                        for record in records], indent=1, default=float) + "\n")
        figures = offset.summarize(records)
    except (spice.SimulationError, offset.MeasurementError) as error:
        print(f"offset failed: {error}", file=sys.stderr)
        return 1

    # Report
    report("seeds", len(records))
    for name, value in figures.items():
        report(name, value)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("simulation_cpu_s", usage.ru_utime + usage.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
