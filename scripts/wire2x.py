#!/usr/bin/env python3
"""Lane at the corner's wire load and at twice it"""

import argparse
import concurrent.futures
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import run_step  # noqa: E402
from rxlane import tables, wiring  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
LOADS = {"1x": 1.0, "2x": 2.0}

EYE_ROWS = [
    ("ctle_code", "CTLE code found by training", ""),
    ("eye_width_ui", "Eye width at the slicer input", "UI"),
    ("eye_height_mv", "Eye height at the slicer input", "mV"),
    ("bit_errors", "Bit errors", ""),
    ("bits_compared", "Bits compared", ""),
    ("model_eye_height_mv", "Model eye height", "mV"),
    ("model_eye_error_pct", "Model eye height against the lane", "%"),
]
COST_LIMIT_PCT = 10.0

# Energy rows in signal order, each an instance of the lane
ENERGY_ROWS = [
    ("tia", "TIA"), ("replica", "Replica TIA"), ("fetrim", "Front-end offset trim (fetrim)"),
    ("s2d", "S2D"), ("ctle", "CTLE"), ("la", "LA"), ("dcoc", "DCOC, sunk current included"),
    ("slice_a", "Slicer A"), ("slice_b", "Slicer B"), ("demux_a", "Demux A"), ("demux_b", "Demux B"),
    ("clk8", "Clock buffer clk8"), ("clk8b", "Clock buffer clk8b"), ("clk4a", "Clock buffer clk4a"),
    ("clk2a", "Clock buffer clk2a"), ("clk4b", "Clock buffer clk4b"), ("clk2b", "Clock buffer clk2b"),
    ("clk_sar", "Clock buffer of the SAR comparator"), ("sar_dac", "SAR string"), ("sar_cmp", "SAR comparator"),
    ("bias", "Bias"), ("reference", "Bias reference current (20 µA into iref)"),
]


def corner_cwire(name):
    with (ROOT / "signoff" / "lane.limits.toml").open("rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    return corners[name]["params"]["cwire"]


def lane_command(corner, cwire, folder):
    # Name the wire load even at 1x, because the slow corner's doubled-wire rows would otherwise add a second run
    return ["signoff", "sim", "signoff/lane.toml", "lane", "--corner", corner, "-j", "1",
            "--out", str(folder / "signoff"), f"--at=cwire={cwire:g}"]


def run_pool(steps, jobs):
    def work(step):
        command, folder, environment = step
        return run_step.run(command, folder, environment, signoff=True)

    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        records = list(pool.map(work, steps))
    failed = sum(record["exit_code"] != 0 for record in records)
    print(f"{len(records)} runs, {failed} with a non-zero exit code", flush=True)


def run_loads(root, corners, jobs):
    steps = []
    for corner in corners:
        for load, factor in LOADS.items():
            folder = root / f"{corner}_{load}"
            steps.append((lane_command(corner, factor * corner_cwire(corner), folder), folder, {}))
    run_pool(steps, jobs)


def run_blocks(root, corner, blocks, jobs):
    """Run the lane with one block's wire load doubled at a time, and at 1x as the base."""
    steps = []
    cwire = corner_cwire(corner)
    for block in ["base"] + blocks:
        folder = root / corner / block
        environment = {} if block == "base" else {"LANE_WIRE_DOUBLED": block}
        steps.append((lane_command(corner, cwire, folder), folder, environment))
    run_pool(steps, jobs)


def load_run(folder):
    if not folder.exists():
        return None
    try:
        record, figures = tables.read_run(folder)
        return record, figures, None
    except tables.RunError as error:
        return {}, {}, str(error)


def single(run, figure):
    """Return a run's one value of a figure, or None."""
    if run is None or run[2]:
        return None
    values = run[1].get(figure, [])
    return values[-1] if values else None


def state(run):
    if run is None:
        return "not run"
    if run[2]:
        return f"no record: {run[2]}"
    if run[0]["exit_code"] != 0:
        return f"run failed, exit {run[0]['exit_code']}"
    return ""


def value_cell(run, figure):
    value = single(run, figure)
    if value is None:
        return state(run) or "no figure"
    text = tables.format_value(value)
    return text + (f" ({state(run)})" if state(run) else "")


def eye_table(base, loaded, loaded_label="2x"):
    """Return the eye rows of two runs with the change and the cost note."""
    lines = [f"| Figure | 1x | {loaded_label} | Change | Note |", "|---|---|---|---|---|"]
    flagged = []
    for figure, label, unit in EYE_ROWS:
        first, second = single(base, figure), single(loaded, figure)
        change, note = "", ""
        if figure == "ctle_code":
            cells = [f"{int(value):02b}" if value is not None else value_cell(run, figure)
                     for value, run in ((first, base), (second, loaded))]
            if first is not None and second is not None and first != second:
                note = "trained to another code"
            lines.append(f"| {label} | {cells[0]} | {cells[1]} | | {note} |")
            continue
        if first is not None and second is not None:
            if figure in ("bit_errors", "bits_compared"):
                change = f"{second - first:+g}"
            elif figure == "model_eye_error_pct":
                change = f"{second - first:+.2f} points"
            elif first != 0:
                change = f"{tables.change_pct(first, second):+.1f} %"
            if figure != "model_eye_height_mv" and tables.costs(figure, first, second, COST_LIMIT_PCT):
                note = "doubling costs more than 10 %" if figure not in ("bit_errors", "bits_compared") \
                    else "doubling loses bits"
                flagged.append(label)
        elif first is None or second is None:
            note = "no comparison"
            flagged.append(label)
        name = f"{label} ({unit})" if unit else label
        lines.append(f"| {name} | {value_cell(base, figure)} | {value_cell(loaded, figure)} | {change} | {note} |")
    return lines, flagged


def energy_table(base, loaded):
    lines = ["| Block | 1x (fJ/b) | 2x (fJ/b) | Change |", "|---|---|---|---|"]
    for name, label in ENERGY_ROWS:
        first = single(base, f"block_{name}_fj_per_bit")
        second = single(loaded, f"block_{name}_fj_per_bit")
        change = f"{second - first:+.2f}" if first is not None and second is not None else ""
        lines.append(f"| {label} | {value_cell(base, f'block_{name}_fj_per_bit')} | "
                     f"{value_cell(loaded, f'block_{name}_fj_per_bit')} | {change} |")
    for figure, label in (("block_sum_pj_per_bit", "Sum of the blocks (pJ/b)"),
                          ("energy_pj_per_bit", "Supply sources (pJ/b)"),
                          ("block_sum_error_pct", "Sum against the supply sources (%)")):
        first, second = single(base, figure), single(loaded, figure)
        change = f"{second - first:+.4f}" if first is not None and second is not None else ""
        lines.append(f"| {label} | {value_cell(base, figure)} | {value_cell(loaded, figure)} | {change} |")
    return lines


def run_line(label, run):
    if run is None:
        return f"| {label} | not run | | | |"
    if run[2]:
        return f"| {label} | {run[2]} | | | |"
    record = run[0]
    environment = " ".join(f"{key}={value}" for key, value in record.get("environment", {}).items())
    folder = f"`{record['folder']}`" + (f" with `{environment}`" if environment else "")
    return f"| {label} | {record['exit_code']} | {record['cpu_s']:.0f} | {record['commit']} | {folder} |"


def relative(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(root, output, corners):
    lines = ["# Doubled wire load", "",
             f"Generated by `python3 scripts/wire2x.py report` (run by `make wire2x`) from the run folders under "
             f"`{relative(root)}`. Do not edit it by hand.", "",
             "The `lane` bench runs at each corner at the corner's `cwire` (1x) and at twice it (2x), each run "
             "with its own block runs and training, so the codes are found at its own load. The eye figures are "
             "measured at the slicer input over the compared bits. A note marks a figure that doubling costs "
             "more than 10 % of (eye width or height falling, the model's error growing by more than 10 points) "
             "and bits that it loses. The energy rows come from a 0 V meter in each instance's supply, averaged "
             "over the compared bits.", ""]
    runs = {}
    summary = []
    for corner in corners:
        base, loaded = load_run(root / f"{corner}_1x"), load_run(root / f"{corner}_2x")
        runs[corner] = (base, loaded)
        eye, flagged = eye_table(base, loaded)
        summary.append((corner, flagged))
        lines += [f"## {corner}", "", f"cwire {corner_cwire(corner):g} F at 1x.", ""] + eye + [""]
        lines += [f"Energy per bit at {corner}:", ""] + energy_table(base, loaded) + [""]
    lines += ["## Runs", "", "| Run | Exit code | CPU s | Commit | Folder |", "|---|---|---|---|---|"]
    for corner in corners:
        for load, run in zip(LOADS, runs[corner]):
            lines.append(run_line(f"{corner} {load}", run))
    output.write_text("\n".join(lines) + "\n")
    print(f"wrote {output}", flush=True)
    for corner, flagged in summary:
        print(f"{corner}: " + (", ".join(flagged) + " flagged or not compared" if flagged
                               else "no eye figure costs more than 10 %"),
              flush=True)


def report_blocks(root, output, corner, blocks):
    folder = root / corner
    base = load_run(folder / "base")
    lines = [f"# Wire load doubled block by block at {corner}", "",
             f"Generated by `python3 scripts/wire2x.py blocks-report` (run by `make wire2x_blocks CORNER={corner}`) "
             f"from `{relative(folder)}`. Do not edit it by hand.", "",
             "Each run doubles `cwire` on one block's own nets and on the lane nets that it drives "
             "(`LANE_WIRE_DOUBLED`). The lane-level wire lines of the model's block runs stay at 1x, so the "
             "codes follow only the block's own nets.", "",
             "| Doubled | Eye width (UI) | Eye height (mV) | Bit errors | Width change | Height change | Note |",
             "|---|---|---|---|---|---|---|"]
    for block in ["base"] + blocks:
        run = base if block == "base" else load_run(folder / block)
        width, height = single(run, "eye_width_ui"), single(run, "eye_height_mv")
        errors = single(run, "bit_errors")
        changes, note = ["", ""], state(run)
        base_width, base_height = single(base, "eye_width_ui"), single(base, "eye_height_mv")
        if block != "base" and None not in (width, height, base_width, base_height):
            changes = [f"{tables.change_pct(base_width, width):+.1f} %", f"{tables.change_pct(base_height, height):+.1f} %"]
            if tables.costs("eye_width_ui", base_width, width) or tables.costs("eye_height_mv", base_height, height):
                note = (note + " " if note else "") + "costs more than 10 %"
        cells = [tables.format_value(value) if value is not None else "no figure" for value in (width, height, errors)]
        lines.append(f"| {block} | " + " | ".join(cells + changes) + f" | {note} |")
    lines += ["", "| Run | Exit code | CPU s | Commit | Folder |", "|---|---|---|---|---|"]
    for block in ["base"] + blocks:
        lines.append(run_line(block, load_run(folder / block)))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    print(f"wrote {output}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "report", "blocks", "blocks-report"])
    parser.add_argument("--root", type=Path, default=ROOT / "build" / "wire2x")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--corner", default="tt", help="corner of the block-by-block runs")
    parser.add_argument("--blocks", default="all", help="blocks to double one at a time, or all")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args()
    corners = [name for name in arguments.corners.split(",") if name]
    if any(name not in CORNERS for name in corners + [arguments.corner]):
        sys.exit(f"corners are {', '.join(CORNERS)}")
    try:
        blocks = wiring.parse_blocks(arguments.blocks)
    except ValueError as error:
        sys.exit(str(error))
    root = arguments.root.resolve()
    if arguments.action == "run":
        run_loads(root, corners, arguments.jobs)
    elif arguments.action == "report":
        report(root, (arguments.output or ROOT / "doc" / "wire2x.md").resolve(), corners)
    elif arguments.action == "blocks":
        run_blocks(root, arguments.corner, blocks, arguments.jobs)
    else:
        output = arguments.output or root / f"{arguments.corner}.md"
        report_blocks(root, output.resolve(), arguments.corner, blocks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
