"""ngspice decks, runs and waveform files"""

import re
import subprocess
import sys

import numpy as np

ERROR_PATTERN = re.compile(
    r"^\s*(error|fatal)|\berror\b|timestep too small|aborted|no such vector|can't find",
    re.IGNORECASE)
WARNING_PATTERN = re.compile(r"singular matrix|gmin stepping failed|source stepping failed",
                             re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed, warned of an error or stopped short."""


def subckt_names(text):
    """Return the lower-case names of every .subckt in a netlist text."""
    return [match.group(1).lower() for match in
            re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)]


SUBCKT_BODY = re.compile(r"^\s*\.subckt\s+(\S+).*?^\s*\.ends\b[^\n]*", re.IGNORECASE | re.MULTILINE | re.DOTALL)


def subckt_bodies(text):
    """Return each .subckt ... .ends block by its lower-case name, and the text outside them."""
    bodies = {found.group(1).lower(): found.group(0) for found in SUBCKT_BODY.finditer(text)}
    return bodies, SUBCKT_BODY.sub("", text)


def remove_subckts(text, names):
    """Drop the .subckt ... .ends blocks whose names are listed."""
    wanted = {name.lower() for name in names}
    kept = []
    skipping = False
    for line in text.splitlines():
        start = re.match(r"^\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start and start.group(1).lower() in wanted:
            skipping = True
            continue
        if skipping:
            if re.match(r"^\s*\.ends\b", line, re.IGNORECASE):
                skipping = False
            continue
        kept.append(line)
    if skipping:
        raise ValueError("netlist ends inside a .subckt that was being removed")
    return "\n".join(kept) + "\n"


def clock_expression(high, delay, period, edge):
    """Return a B-source expression of a clock from 0 to high with linear edges.

    The wave is that of PULSE(0 high delay edge edge period/2-edge period), low before
    its delay. Unlike a PULSE source it sets no breakpoints, and ngspice cuts the time
    step tenfold at every breakpoint. high may be a number or a parameter in braces.
    """
    if not 0.0 < edge < period / 2:
        raise ValueError(f"a clock edge of {edge:g} s does not fit a period of {period:g} s")
    if delay < 0.0:
        raise ValueError("a clock delay must not be negative")
    phase = f"(time-{delay:.9e})"
    position = f"({phase}-{period:.9e}*floor({phase}/{period:.9e}))"
    ramp = f"min({position}/{edge:.9e}, ({period / 2 + edge:.9e}-{position})/{edge:.9e})"
    return f"time < {delay:.9e} ? 0 : {high}*max(0, min(1, {ramp}))"


def run(deck, workdir, log_path, timeout=None):
    """Run ngspice in batch mode on a deck and return its output text."""
    command = ["ngspice", "-b", str(deck)]
    print(f"running {' '.join(command)} in {workdir}", file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                            timeout=timeout)
    output = result.stdout + result.stderr
    with open(log_path, "w") as log:
        log.write(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with code {result.returncode}, see {log_path}")
    for line in output.splitlines():
        if WARNING_PATTERN.search(line):
            print(f"ngspice warned: {line.strip()}", file=sys.stderr)
    errors = [line for line in output.splitlines() if ERROR_PATTERN.search(line)]
    if errors:
        raise SimulationError(f"ngspice reported an error: {errors[0].strip()} (see {log_path})")
    return output


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Return a dict of arrays keyed by the lower-case vector name, 'time' included.
    A missing file, a missing vector, a short table or a value that is not a
    finite number raises, so that no waveform is ever read as zero.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
    except OSError as error:
        raise SimulationError(f"cannot read waveform file {path}: {error}") from error
    if not header:
        raise SimulationError(f"waveform file {path} is empty")
    header = [name.lower() for name in header]
    try:
        table = np.array([[float(value) for value in line.split()]
                          for line in rows.splitlines() if line.strip()])
    except ValueError as error:
        raise SimulationError(f"waveform file {path} holds a value that is not a number") from error
    if table.ndim != 2 or table.shape[0] < 2:
        raise SimulationError(f"waveform file {path} holds fewer than two time points")
    if table.shape[1] != len(header):
        raise SimulationError(
            f"waveform file {path} has {table.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"waveform file {path} holds a value that is not finite")
    columns = dict(zip(header, table.T))
    if np.any(np.diff(columns[header[0]]) < 0):
        raise SimulationError(f"waveform file {path} has time running backwards")
    waves = {"time": columns[header[0]]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise SimulationError(f"waveform file {path} lacks vector {name}")
        waves[key] = columns[key]
    return waves


def check_end_time(waves, stop_time, tolerance=1e-12):
    """Raise unless a transient reached its stop time."""
    reached = waves["time"][-1]
    if reached < stop_time - tolerance:
        raise SimulationError(
            f"transient stopped at {reached * 1e9:.4f} ns before its end at {stop_time * 1e9:.4f} ns")
