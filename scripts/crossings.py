#!/usr/bin/env python3
"""Block and lane benches at the crossed corners"""

import argparse
import re
import concurrent.futures
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import run_step  # noqa: E402
from rxlane import tables  # noqa: E402

# Crossings of the specification's ranges, each a corner moved by --at values
CROSSINGS = {
    "ss_cold": ("slow", {"temp": 0}, "ss, 0.665 V, 0 °C"),
    "ff_hot_low": ("fast", {"vdd": 0.665, "temp": 110}, "ff, 0.665 V, 110 °C"),
    "ss_rc_low": ("slow", {"rscale": 0.8, "cscale": 0.8}, "ss, 0.665 V, 110 °C, R and C x0.8"),
    "ff_rc_high": ("fast", {"rscale": 1.2, "cscale": 1.2}, "ff, 0.735 V, 0 °C, R and C x1.2"),
}

# Shortest block deck of each block
BLOCK_DECKS = ["tia_ac", "s2d_ac", "ctle_ac", "la_ac", "dcoc_step", "dcoc_transfer", "slicer_tran", "demux_tran", "sar_dac_dc",
               "clkbuf_tran", "bias_dc"]
SIGNOFF_BENCHES = ["noise", "la_zero", "lane", "balance"]
ITEMS = BLOCK_DECKS + SIGNOFF_BENCHES

# Budgets of the datasheet's block figures and the specification's rows, in printed units
# Each row is (item, figure, label, unit, low, high); a row without bounds is printed only.
ROWS = [
    ("tia_ac", "zt_ohm", "TIA transimpedance", "Ω", 350, None),
    ("tia_ac", "f3db_ghz", "TIA bandwidth", "GHz", 8, None),
    ("tia_ac", "noise_ua", "TIA input noise to 8 GHz", "µA", None, 2),
    ("tia_ac", "trip_v", "TIA trip point", "V", 0.30, 0.40),
    ("tia_ac", "power_mw+replica_power_mw", "TIA and replica power", "mW", None, 1.9),
    ("s2d_ac", "gain", "S2D gain", "", 2.5, None),
    ("s2d_ac", "f3db_ghz", "S2D bandwidth", "GHz", 20, None),
    ("s2d_ac", "output_cm", "S2D output common mode", "V", 0.45, 0.55),
    ("s2d_ac", "power_mw", "S2D power", "mW", None, 0.8),
    ("ctle_ac", "codes_in_window", "CTLE codes with the zero at 1.5 to 2.5 GHz and 12 to 14 dB peak", "", 1, None),
    ("ctle_ac", "dc_gain", "CTLE DC gain, lowest code", "", 0.4, None),
    ("ctle_ac", "power_mw", "CTLE power", "mW", None, 1.0),
    ("la_ac", "gain_total_db", "LA gain", "dB", 18, None),
    ("la_ac", "f3db_first_ghz", "LA first stage bandwidth", "GHz", 20, None),
    ("la_ac", "f3db_second_ghz", "LA second stage bandwidth", "GHz", 20, None),
    ("la_ac", "out_cm", "LA output common mode", "V", 0.45, 0.55),
    ("la_ac", "power_mw", "LA power", "mW", None, 2.0),
    ("dcoc_step", "crossover_mhz", "DCOC closed-loop -3 dB point at 121 µA", "MHz", 0.7, 2.5),
    ("dcoc_step", "peaking_db", "DCOC closed-loop peaking at 121 µA", "dB", None, 1),
    ("dcoc_step", "crossover_300ua_mhz", "DCOC closed-loop -3 dB point at 300 µA", "MHz", None, None),
    ("dcoc_transfer", "lpf_lsb_at_300ua", "lpf at 300 µA, inside the string's 127 LSB", "LSB", None, 127),
    ("dcoc_transfer", "lpf_slope_lsb_per_ua", "lpf slope, lowest", "LSB/µA", 0.38, None),
    ("dcoc_transfer", "sink_max_ua", "DCOC largest sink", "µA", 400, None),
    ("dcoc_transfer", "power_at_300ua_mw", "DCOC power at 300 µA, besides the sunk current", "mW", None, 0.1),
    ("dcoc_step", "error_at_wait_lsb", "DCOC lpf error after the 3 µs wait", "LSB", None, 0.25),
    ("slicer_tran", "resolve_ps", "Slicer time to resolve 1 mV", "ps", None, 40),
    ("slicer_tran", "trim_range_mv", "Slicer trim range (about 90 mV)", "mV", None, None),
    ("slicer_tran", "trim_step_mv", "Slicer largest trim step", "mV", None, 3),
    ("slicer_tran", "power_mw", "Slicer power at 8 GHz", "mW", None, 0.2),
    ("demux_tran", "bit_errors", "Demux bit errors", "", None, 0),
    ("demux_tran", "q_delay_ps", "Demux output delay", "ps", None, 100),
    ("demux_tran", "power_mw", "Demux power", "mW", None, 0.4),
    ("sar_dac_dc", "lsb_mv", "SAR DAC LSB", "mV", None, None),
    ("sar_dac_dc", "top_v", "SAR string top (0.5 V typical, 0.6 V slow)", "V", None, None),
    ("sar_dac_dc", "dnl_lsb", "SAR DAC DNL", "LSB", None, 0.5),
    ("sar_dac_dc", "settle_ns", "SAR DAC full-scale settling", "ns", None, 1),
    ("clkbuf_tran", "duty8_pct", "Clock buffer 8 GHz duty cycle", "%", 47, 53),
    ("clkbuf_tran", "power_six_mw", "Clock buffer power, six buffers", "mW", None, 0.8),
    ("bias_dc", "nbias_unit_ua_at_150mv", "Bias nbias unit at 0.15 V drain (10 µA)", "µA", None, None),
    ("bias_dc", "nbias_unit_ua_at_350mv", "Bias nbias unit at 0.35 V drain (10 µA)", "µA", None, None),
    ("bias_dc", "power_uw", "Bias power", "µW", None, 100),
    ("noise", "input_noise_ua", "Front-end input noise to 16 GHz", "µA", None, 3.5),
    ("la_zero", "zero_residual_mv", "LA output with zero asserted and 75 mV at its input", "mV", None, 1),
    ("lane", "bit_errors", "Lane PRBS7 bit errors", "", None, 0),
    ("lane", "bits_compared", "Lane bits compared", "", 127, None),
    ("lane", "eye_width_ui", "Lane eye width at the slicer input", "UI", 0.55, None),
    ("lane", "eye_height_mv", "Lane eye height at the slicer input", "mV", 60, None),
    ("lane", "model_eye_error_pct", "Model eye height against the lane", "%", None, 20),
    ("lane", "lpf_ripple_lsb", "Lane lpf ripple over the compared bits", "LSB", None, 0.1),
    ("lane", "la_p_swing_mv", "LA la_p swing, high minus low level", "mV", None, None),
    ("lane", "la_n_swing_mv", "LA la_n swing, high minus low level", "mV", None, None),
    ("lane", "la_common_mode_mv", "LA output common mode in the lane", "mV", 450, 550),
    ("lane", "la_high_difference_mv", "LA high levels, la_p minus la_n", "mV", None, None),
    ("lane", "la_low_difference_mv", "LA low levels, la_p minus la_n", "mV", None, None),
    ("lane", "energy_pj_per_bit", "Lane energy per bit", "pJ/b", None, None),
    ("balance", "unbalanced_seeds", "Front-end seeds left unbalanced after training", "", None, 0),
    ("balance", "worst_la_offset_mv", "Largest LA offset after training", "mV", None, 10),
]

CTLE_ZERO_GHZ = (1.5, 2.5)
CTLE_PEAK_DB = (12.0, 14.0)


def corner_values(name):
    with (ROOT / "signoff" / "lane.limits.toml").open("rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    return corners[name]


def step_command(crossing, item, folder):
    """Return the command and whether signoff runs it."""
    corner, overrides, _ = CROSSINGS[crossing]
    if item in BLOCK_DECKS:
        command = [sys.executable, "scripts/block_corner.py", f"benches/blocks/{item}.sp", corner,
                   "--out", str(folder / "deck")]
        return command + [f"--at={name}={value}" for name, value in overrides.items()], False
    if item in ("noise", "la_zero") and ({"rscale", "cscale"} & set(overrides)):
        command = [sys.executable, "scripts/deck_at.py", item, corner, "--out", str(folder / "deck")]
        return command + [f"--at={name}={value}" for name, value in overrides.items()], False
    settings = dict(overrides)
    if item == "lane":
        # Name the corner's own wire load, because the lane's doubled-wire rows would otherwise add a second run
        settings["cwire"] = corner_values(corner)["params"]["cwire"]
    command = ["signoff", "sim", "signoff/lane.toml", item, "--corner", corner, "-j", "1",
               "--out", str(folder / "signoff")]
    return command + [f"--at={name}={value}" for name, value in settings.items()], True


def run_all(root, crossings, items, jobs):
    """Run every item at every crossing, jobs at a time."""
    steps = [(crossing, item) for crossing in crossings for item in items]
    # Start the long benches first, so that the short decks fill in behind them
    steps.sort(key=lambda step: step[1] not in ("lane", "balance"))

    def work(step):
        crossing, item = step
        folder = root / crossing / item
        command, signoff = step_command(crossing, item, folder)
        return run_step.run(command, folder, signoff=signoff)

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        records = list(pool.map(work, steps))
    failed = sum(record["exit_code"] != 0 for record in records)
    print(f"{len(records)} runs, {failed} with a non-zero exit code", flush=True)


def ctle_codes_in_window(figures):
    zeros = figures.get("f_zero_ghz", [])
    peaks = figures.get("ratio_db", [])
    if not zeros or len(zeros) != len(peaks):
        raise tables.RunError("the CTLE deck printed no matching zero and peak per code")
    return [float(sum(CTLE_ZERO_GHZ[0] <= zero <= CTLE_ZERO_GHZ[1] and CTLE_PEAK_DB[0] <= peak <= CTLE_PEAK_DB[1]
                      for zero, peak in zip(zeros, peaks)))]


def row_values(item, figure, figures):
    """Return the values of a row's figure, summing the parts of a figure written a+b."""
    if item == "ctle_ac" and figure == "codes_in_window":
        return ctle_codes_in_window(figures)
    parts = figure.split("+")
    lists = [figures.get(part, []) for part in parts]
    if any(not values for values in lists) or len({len(values) for values in lists}) != 1:
        return []
    return [sum(values) for values in zip(*lists)]


def budget_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return ""


def cell(item, figure, low, high, run):
    """Return a table cell and whether it misses its budget."""
    if run is None:
        return "not run", True
    record, figures, error = run
    if error:
        return f"no record: {error}", True
    values = row_values(item, figure, figures)
    failed = record["exit_code"] != 0
    if not values:
        return ("run failed, no figure" if failed else "no figure"), True
    if low is None and high is None:
        text = tables.format_value(values[0]) if len(values) == 1 else \
            f"{tables.format_value(min(values))} to {tables.format_value(max(values))}"
        return text + (" (run failed)" if failed else ""), failed
    value = tables.worst(values, low, high)
    text = tables.format_value(value)
    miss = not tables.meets(value, low, high)
    if miss:
        text = f"**{text}** miss"
    if failed:
        text += " (run failed)"
    return text, miss or failed


def failure_note(folder):
    """Return the first line of a failed run's output that says why, shortened."""
    path = folder / "stdout.log"
    if not path.is_file():
        return "no output"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    reasons = [line for line in lines if re.search(r"error|not measured|failed|missed|cannot", line, re.I)]
    text = (reasons or lines or ["no output"])[0].replace("|", "/")
    return text if len(text) <= 200 else text[:197] + "..."


def load_runs(root, crossings, items):
    runs = {}
    for crossing in crossings:
        for item in items:
            folder = root / crossing / item
            if not folder.exists():
                runs[crossing, item] = None
                continue
            if not (folder / "run.json").exists():
                runs[crossing, item] = ({}, {}, "no run record, the run is still going or was stopped")
                continue
            try:
                record, figures = tables.read_run(folder)
                runs[crossing, item] = (record, figures, None)
            except tables.RunError as error:
                runs[crossing, item] = ({}, {}, str(error))
    return runs


def report(root, output, crossings):
    """Write the crossings table from the run folders."""
    runs = load_runs(root, crossings, ITEMS)
    header = ["Bench", "Figure", "Budget"] + [CROSSINGS[crossing][2] for crossing in crossings]
    lines = ["# Crossed corners", "",
             f"Generated by `python3 scripts/crossings.py report` (run by `make crossings`) from the run folders "
             f"under `{root.relative_to(ROOT) if root.is_relative_to(ROOT) else root}`. Do not edit it by hand.", "",
             "Each block's shortest deck in `benches/blocks/` runs through `scripts/block_corner.py` with the "
             "crossing's `--at` values, and the `noise`, `la_zero`, `lane` and `balance` benches run through "
             "`signoff sim` with the same values. `signoff sim` refuses `rscale` and `cscale` for the `noise` and "
             "`la_zero` decks, whose own text never names them, so at the two passive crossings "
             "`scripts/deck_at.py` runs signoff's copy of each deck with the scales set. A figure in bold misses its budget, and a run that failed or "
             "was not run is marked so. Where a deck prints a figure more than once, the worst value is shown.",
             "", "| Crossing | Corner | Moved by |", "|---|---|---|"]
    for crossing in crossings:
        corner, overrides, _ = CROSSINGS[crossing]
        moved = ", ".join(f"`--at {name}={value}`" for name, value in overrides.items())
        lines.append(f"| {crossing} | {corner} | {moved} |")
    lines += ["", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    misses = 0
    for item, figure, label, unit, low, high in ROWS:
        cells = []
        for crossing in crossings:
            text, miss = cell(item, figure, low, high, runs[crossing, item])
            misses += miss
            cells.append(text)
        lines.append(f"| `{item}` | {label} | {budget_text(low, high, unit)} | " + " | ".join(cells) + " |")
    lines += ["", "## Runs", "", "A failed run's note is the first line of its output that gives a reason.", "",
              "| Crossing | Bench | Exit code | CPU s | Commit | Folder | Note |", "|---|---|---|---|---|---|---|"]
    for crossing in crossings:
        for item in ITEMS:
            run = runs[crossing, item]
            if run is None:
                lines.append(f"| {crossing} | `{item}` | not run | | | | |")
                continue
            record, _, error = run
            if error:
                lines.append(f"| {crossing} | `{item}` | {error} | | | | |")
                continue
            note = failure_note(root / crossing / item) if record["exit_code"] != 0 else ""
            lines.append(f"| {crossing} | `{item}` | {record['exit_code']} | {record['cpu_s']:.0f} | "
                         f"{record['commit']} | `{record['folder']}` | {note} |")
    commands = sorted({(crossing, item, runs[crossing, item][0]["command"]) for crossing in crossings
                       for item in ("lane",) if runs[crossing, item] and runs[crossing, item][0]})
    if commands:
        lines += ["", "The lane runs were started as:", ""]
        lines += [f"- {crossing}: `{command}`" for crossing, _, command in commands]
    output.write_text("\n".join(lines) + "\n")
    print(f"wrote {output}: {misses} cells miss their budget or lack a figure", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "report"])
    parser.add_argument("--root", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--items", default=",".join(ITEMS), help="benches to run, with commas")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "crossings.md")
    arguments = parser.parse_args()
    crossings = [name for name in arguments.crossings.split(",") if name]
    items = [name for name in arguments.items.split(",") if name]
    unknown = [name for name in crossings if name not in CROSSINGS] + [name for name in items if name not in ITEMS]
    if unknown:
        sys.exit(f"unknown crossing or bench: {', '.join(unknown)}")
    root = arguments.root.resolve()
    if arguments.action == "run":
        run_all(root, crossings, items, max(1, arguments.jobs))
    else:
        report(root, arguments.output.resolve(), crossings)
    return 0


if __name__ == "__main__":
    sys.exit(main())
