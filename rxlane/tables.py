"""Figures of run folders, budget checks and load comparisons"""

import json
import math
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)\s*$",
                    re.IGNORECASE)


class RunError(RuntimeError):
    """A run folder that cannot give its figures."""


def parse_figures(text):
    """Return every 'name = number' line of a log as name -> list of values, in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise RunError(f"figure {match.group(1)} is not finite")
            figures.setdefault(match.group(1).lower(), []).append(value)
    return figures


def read_run(folder):
    """Return the record and figures of a run folder written by a run step.

    The record (run.json) holds the command, its exit code, the commit and the CPU time.
    The figures come from every log the run names in its record.
    """
    folder = Path(folder)
    record_path = folder / "run.json"
    if not record_path.is_file():
        raise RunError(f"{folder} holds no run record")
    try:
        record = json.loads(record_path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{record_path} is not a run record: {error}") from error
    for key in ("command", "exit_code", "commit", "cpu_s", "logs"):
        if key not in record:
            raise RunError(f"{record_path} lacks {key}")
    figures = {}
    for name in record["logs"]:
        path = folder / name
        if not path.is_file():
            raise RunError(f"{path} is missing")
        for key, values in parse_figures(path.read_text(errors="replace")).items():
            figures.setdefault(key, []).extend(values)
    return record, figures


def worst(values, low=None, high=None):
    """Return the value of a list that lies furthest outside, or nearest the edge of, a budget.

    Values below low and above high are measured by how far outside they lie. With only
    a lower bound the least value is worst, with only an upper bound the greatest, and
    with both the one nearest an edge or furthest outside.
    """
    if not values:
        raise RunError("no value to judge")
    if low is None and high is None:
        raise RunError("a budget needs a bound")
    if high is None:
        return min(values)
    if low is None:
        return max(values)
    return min(values, key=lambda value: min(value - low, high - value))


def meets(value, low=None, high=None):
    """Say whether a value lies inside a budget."""
    return (low is None or value >= low) and (high is None or value <= high)


def change_pct(base, loaded):
    """Return the relative change from one load to the other, in percent of the first."""
    if base == 0:
        raise RunError("the change of a zero figure has no percentage")
    return (loaded - base) / abs(base) * 100


def costs(figure, base, loaded, limit_pct=10.0):
    """Say whether doubling the wire load costs more than limit_pct of an eye figure.

    Eye width and height cost when they fall. Bit errors cost when any is added, and
    bits compared when any is lost. The model's error costs when it grows by more
    than limit_pct percentage points.
    """
    if figure in ("eye_width_ui", "eye_height_mv"):
        return change_pct(base, loaded) < -limit_pct
    if figure == "bit_errors":
        return loaded > base
    if figure == "bits_compared":
        return loaded < base
    if figure == "model_eye_error_pct":
        return loaded - base > limit_pct
    raise RunError(f"no cost rule for {figure}")


def format_value(value, digits=4):
    """Return a figure with a few significant digits."""
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"
