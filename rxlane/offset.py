"""Slicer and offset loop trims with mismatch"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.trim import binary_trim
from rxlane import die, spice

SEEDS = tuple(range(1, 21))
SIGMA = "15m"
MISMATCH = "delvtrand={agauss(0, %s, 1)}"
SENTINEL = "offset_bench_done"

# Slicer timing at 8 GHz
CLOCK_PERIOD = 125e-12
CLOCK_DELAY = 0.0
CLOCK_EDGE = 10e-12
FIRST_EDGE = 25e-12
SAMPLE_AFTER_EDGE = 100e-12
TRAN_STEP = "1p"
# A 4 ps step ceiling took 355 CPU s for the 20 seeds at typical against 554 s at 2 ps, with untrimmed
# slicer offsets at most 0.6 mV apart, but at fast a slicer transient's time step collapsed. 3 ps ran
# the 20 seeds at fast in 446 CPU s.
TRAN_MAX_STEP = "3p"
TRIM_DECISIONS = 1
THRESHOLD_DECISIONS = 1

# Search windows in volts
# The trim step is 2.3 mV at slow and 3.3 mV at fast, so a window found from the
# trim code widens with the code.
BEFORE_WINDOW = 0.128
AFTER_WINDOW = 0.0064
# Window of a trimmed slicer
# The trim keeps the largest code at which the shorted inputs give no more ones than zeros,
# so the trimmed flip lies between zero and one trim step. The window spans 6.3 mV, which
# six bisections take under RESOLUTION where the 12.8 mV of AFTER_WINDOW took eight.
TRIMMED_LOW = -1.5e-3
TRIMMED_HIGH = 4.8e-3
NOMINAL_STEP = 2.6e-3
WINDOW_BASE = 4.8e-3
WINDOW_PER_CODE = 0.8e-3
RESOLUTION = 0.1e-3
# The untrimmed thresholds feed only the reported spread, so a coarser bisection serves them
BEFORE_RESOLUTION = 0.4e-3
DCOC_WINDOW = 0.128
# Window of the trimmed integrator, widened to DCOC_WINDOW where the drift does not reverse in it
DCOC_TRIMMED_WINDOW = 0.016
DCOC_COARSE_STEP = 4e-3
DCOC_FINE_STEP = 0.1e-3
# The untrimmed integrator flips near its trim code times this step, where a window of
# DCOC_TRIMMED_WINDOW is swept on the same coarse grid before the whole of DCOC_WINDOW
DCOC_NOMINAL_STEP = 1.0e-3

# Trim codes measured for the nominal tables
SLICER_TABLE_CODES = (-32, -24, -16, -8, -4, -1, 0, 1, 4, 8, 16, 24, 31)
DCOC_TABLE_CODES = (-32, -16, -8, -1, 0, 1, 8, 16, 31)

# Go straight to gmin stepping in small steps in the integrator decks
# Its operating points fail the direct Newton attempt, and dynamic gmin stepping by 1.5 a step
# converges in fewer iterations than by the default factor of 10.
DCOC_OPTIONS = ("* Go straight to gmin stepping in small steps", ".option noopiter gminfactor=1.5", "")

# Go straight to gmin stepping by at most 2 a step in the integrator decks of the seeds
# Their operating points take about a third fewer iterations than by 1.5. The nominal tables
# keep 1.5, so that the figures the model takes stay as they were.
DCOC_SEED_OPTIONS = ("* Go straight to gmin stepping by at most 2 a step", ".option noopiter gminfactor=2", "")

# Offset loop drift, step above the balance point and its window
DRIFT_STEP = 1e-3
DRIFT_START = 20e-9
DRIFT_STOP = 420e-9
DRIFT_SETTLE = 100e-9


class MeasurementError(RuntimeError):
    """A decision sequence that cannot give the offset asked for."""


# Measurement

def find_thresholds(decide, lows, highs, resolution):
    """Bisect several thresholds at once and return their midpoints.

    decide(inputs) takes one input per search and returns a decision per input, true
    for a one. Each search needs a zero at its low end and a one at its high end; the
    ends are tried first and a search whose window holds no flip raises.
    """
    lows = [float(value) for value in lows]
    highs = [float(value) for value in highs]
    if not lows or len(lows) != len(highs):
        raise MeasurementError("every search needs one low and one high end")
    if resolution <= 0 or any(high <= low for low, high in zip(lows, highs)):
        raise MeasurementError("a search window is empty or its resolution is not positive")
    at_low = list(decide(lows))
    at_high = list(decide(highs))
    if len(at_low) != len(lows) or len(at_high) != len(highs):
        raise MeasurementError("the decision function returned the wrong count")
    for index, (low_one, high_one) in enumerate(zip(at_low, at_high)):
        if low_one or not high_one:
            raise MeasurementError(
                f"search {index} finds no flip between {lows[index] * 1e3:.2f} and "
                f"{highs[index] * 1e3:.2f} mV")
    while max(high - low for low, high in zip(lows, highs)) > resolution:
        middles = [(low + high) / 2 for low, high in zip(lows, highs)]
        ones = list(decide(middles))
        if len(ones) != len(middles):
            raise MeasurementError("the decision function returned the wrong count")
        for index, (middle, one) in enumerate(zip(middles, ones)):
            if one:
                highs[index] = middle
            else:
                lows[index] = middle
    return [(low + high) / 2 for low, high in zip(lows, highs)]


def worst(values):
    """Return the index and value of the largest magnitude in a list of offsets."""
    values = list(values)
    if not values:
        raise MeasurementError("no offset to pick the worst of")
    for value in values:
        if value is None or not np.isfinite(value):
            raise MeasurementError("an offset is missing or not a number")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]


def majority(decisions):
    """Return whether a list of 0/1 decisions holds more ones than zeros."""
    decisions = list(decisions)
    if not decisions or any(value not in (0, 1) for value in decisions):
        raise MeasurementError("decisions must be a non-empty list of 0 and 1")
    return 2 * sum(decisions) > len(decisions)


class _Trial(Exception):
    def __init__(self, code):
        super().__init__(code)
        self.code = code


def lockstep_trims(count, evaluate, bits=6, search=binary_trim):
    """Run several trim searches side by side and return their final codes.

    evaluate(codes) takes one trial code per search and returns too_high for each, so
    that one simulation serves every search at each step. Each search is replayed from
    its recorded answers until it asks a new question.
    """
    answers = [[] for _ in range(count)]

    def replay(recorded):
        position = iter(recorded)

        def too_high(code):
            try:
                return next(position)
            except StopIteration:
                raise _Trial(code) from None
        return too_high

    while True:
        finals = []
        trials = []
        for index in range(count):
            try:
                finals.append(search(replay(answers[index]), bits=bits))
            except _Trial as trial:
                trials.append((index, trial.code))
        if not trials:
            return finals
        if len(trials) != count:
            raise MeasurementError("the trim searches asked different numbers of questions")
        results = list(evaluate([code for _, code in trials]))
        if len(results) != count:
            raise MeasurementError("the trim evaluation returned the wrong count")
        for (index, _), result in zip(trials, results):
            answers[index].append(bool(result))


def input_offsets_mv(thresholds):
    """Turn flip points in volts into input offsets in millivolts.

    An input offset is the voltage that adds to the signal, so a slicer with a
    positive offset gives more ones with its inputs shorted and flips at minus
    that offset.
    """
    return [-1e3 * float(threshold) for threshold in thresholds]


def signed_bits(code, bits=6):
    """Return the bits of a signed trim code, top bit first."""
    if not -(1 << (bits - 1)) <= code < (1 << (bits - 1)):
        raise ValueError(f"trim code {code} does not fit {bits} bits")
    word = code & ((1 << bits) - 1)
    return [(word >> bit) & 1 for bit in range(bits - 1, -1, -1)]


def interpolate_table(codes, values, full=range(-32, 32)):
    """Interpolate a trim table measured at a few codes onto every code."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise MeasurementError("a trim table needs two or more rising codes")
    return [float(value) for value in np.interp(list(full), codes, values)]


# Netlists and decks

def add_mismatch(netlist, sigma=SIGMA):
    """Give every transistor of a netlist its own threshold draw."""
    lines = []
    count = 0
    for line in netlist.splitlines():
        if re.match(r"^\s*n\S*\s", line, re.IGNORECASE) and "delvtrand" not in line.lower():
            body, mark, comment = line.partition("$")
            line = f"{body.rstrip()} {MISMATCH % sigma}" + (f"  {mark}{comment}" if mark else "")
            count += 1
        lines.append(line)
    if count == 0:
        raise ValueError("the netlist holds no transistor to draw mismatch for")
    return "\n".join(lines) + "\n"


def _seed_line(seed):
    # The first seed option of a deck wins, so it goes above the corner header.
    return [f".option seed={seed}"] if seed is not None else []


def slicer_lines(names=None):
    """Return the slicer pair with its clock buffers and level sources."""
    names = names or {}
    lines = ["* Clock both slicers at 8 GHz through their own buffers",
             f"Vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4g} {CLOCK_EDGE:.4g} "
             f"{CLOCK_EDGE:.4g} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.4g} {CLOCK_PERIOD:.4g})"]
    for side in ("a", "b"):
        lines += [f"Rclock_{side} clock_source clock_in_{side} 50",
                  f"Xclock_{side} clock_in_{side} clock_{side} vdd 0 {names.get(f'xclock_{side}', 'clkbuf')}"]
    lines.append("")
    for side in ("a", "b"):
        lines.append(f"* Slicer {side.upper()} at the zeroed LA output")
        lines += [f"Vin_p_{side} source_p_{side} 0 {{vdd*5/7}}",
                  f"Vin_n_{side} source_n_{side} 0 {{vdd*5/7}}",
                  f"Rout_p_{side} source_p_{side} in_p_{side} {{1.2k*rscale}}",
                  f"Rout_n_{side} source_n_{side} in_n_{side} {{1.2k*rscale}}",
                  f"Cw_in_p_{side} in_p_{side} 0 {{cwire}}",
                  f"Cw_in_n_{side} in_n_{side} 0 {{cwire}}"]
        lines += [f"Vtrim_{side}{bit} trim_{side}{bit} 0 0" for bit in range(5, -1, -1)]
        trims = " ".join(f"trim_{side}{bit}" for bit in range(5, -1, -1))
        lines += [f"Xslicer_{side} in_p_{side} in_n_{side} clock_{side} {trims} "
                  f"out_p_{side} out_n_{side} vdd 0 {names.get(f'xslicer_{side}', 'slicer')}",
                  f"Cload_p_{side} out_p_{side} 0 2f",
                  f"Cload_n_{side} out_n_{side} 0 2f", ""]
    return lines


def dcoc_lines(names=None):
    """Return the offset loop integrator with its bias and level sources."""
    names = names or {}
    lines = ["* Bias", "Iref vdd iref 20u", f"Xbias iref nbias pbias vdd 0 {names.get('xbias', 'bias')}", "",
             "* Sense inputs at the zeroed LA output, sink at the TIA input",
             "Vdifference difference 0 0",
             "Esense_p sense_p 0 vol='vdd*5/7 + v(difference)/2'",
             "Esense_n sense_n 0 vol='vdd*5/7 - v(difference)/2'",
             "Vzero zero 0 {vdd}",
             "Vtia tia 0 0.35"]
    lines += [f"Vtrim_d{bit} trim_d{bit} 0 0" for bit in range(5, -1, -1)]
    trims = " ".join(f"trim_d{bit}" for bit in range(5, -1, -1))
    lines += [f"Xdcoc sense_p sense_n zero {trims} tia lpf nbias vdd 0 {names.get('xdcoc', 'dcoc')}",
              "Ccomparator lpf 0 1f", ""]
    return lines


def write_deck(path, title, header, netlist, seed, parts, options=(), names=None):
    """Write a deck of the slicer pair, the offset loop or both.

    names maps the deck's instances to the subcircuits that they place, where a die's
    copies stand for the blocks; seed is None for a die, whose draws are fixed.
    """
    lines = [f"* {title}", *_seed_line(seed), f".include {header}", f".include {netlist}",
             "", *options, "Vdd vdd 0 {vdd}", ""]
    if "slicer" in parts:
        lines += slicer_lines(names)
    if "dcoc" in parts:
        lines += dcoc_lines(names)
    if "string" in parts:
        lines += ["* Bias and the SAR string", "Iref vdd iref 20u", "Xbias iref nbias pbias vdd 0 bias",
                  "Xsar 0 0 0 0 0 0 0 0 0 sar_out pbias vdd 0 sar_dac", "Csar_out sar_out 0 1f", ""]
    lines.append(".end")
    Path(path).write_text("\n".join(lines) + "\n")


# ngspice session

def osdi_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.SimulationError("PDK_ROOT is not set, so the BSIM-CMG OSDI model cannot be loaded")
    path = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.exists():
        raise spice.SimulationError(f"{path} does not exist")
    return path


class Session:
    """One interactive ngspice holding a deck, so its draws stay fixed across trials."""

    def __init__(self, deck, workdir, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.command("set num_threads=1\nset wr_singlescale\nset wr_vecnames")
        self.command(f"osdi {osdi_path()}")
        self.command(f"source {deck}")
        self.command("option numdgt=9")

    def command(self, text):
        """Send commands and return their output, raising on any ngspice error."""
        self.process.stdin.write(f"{text}\necho {SENTINEL}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise spice.SimulationError(f"ngspice stopped during: {text.splitlines()[0]}")
            if line.strip() == SENTINEL:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        for line in lines:
            if spice.ERROR_PATTERN.search(line) or "circuit not parsed" in line.lower():
                raise spice.SimulationError(f"ngspice reported an error: {line.strip()}")
            if "warning from checkvalid" in line.lower():
                raise spice.SimulationError(f"ngspice lacks a vector: {line.strip()}")
        return output

    def values(self, expressions):
        """Print expressions and return their values as floats."""
        output = self.command("\n".join(f"print {expression}" for expression in expressions))
        found = re.findall(r"^\s*\S+\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(found) != len(expressions):
            raise spice.SimulationError(f"ngspice printed {len(found)} values for {len(expressions)}")
        try:
            numbers = [float(value) for value in found]
        except ValueError as error:
            raise spice.SimulationError(
                f"ngspice printed a value that is not a number: {error}") from error
        if not all(np.isfinite(numbers)):
            raise spice.SimulationError("ngspice printed a value that is not finite")
        return numbers

    def __enter__(self):
        return self

    def __exit__(self, *error):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


# Slicer pair

class SlicerPair:
    """Two slicers in one transient, each with its own input and trim code."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.codes = [None, None]
        self.transients = 0

    def set_codes(self, codes):
        commands = []
        for index, (side, code) in enumerate(zip("ab", codes)):
            if code == self.codes[index]:
                continue
            for bit, value in zip(range(5, -1, -1), signed_bits(code)):
                commands.append(f"alter vtrim_{side}{bit} dc={value * self.vdd:.6g}")
            self.codes[index] = code
        if commands:
            self.session.command("\n".join(commands))

    def set_inputs(self, differences):
        commands = []
        for side, difference in zip("ab", differences):
            commands.append(f"alter vin_p_{side} dc={self.vdd * 5 / 7 + difference / 2:.9g}")
            commands.append(f"alter vin_n_{side} dc={self.vdd * 5 / 7 - difference / 2:.9g}")
        self.session.command("\n".join(commands))

    def decisions(self, count):
        """Clock the slicers from a cold start and return count decisions of each.

        The first decision after the cold start is dropped, because it flips about
        0.2 mV away from every later one at the same input.
        """
        samples = [FIRST_EDGE + cycle * CLOCK_PERIOD + SAMPLE_AFTER_EDGE
                   for cycle in range(1, count + 1)]
        stop = samples[-1] + 5e-12
        self.session.command(f"tran {TRAN_STEP} {stop:.6g} 0 {TRAN_MAX_STEP} uic")
        self.transients += 1
        names = []
        for side in "ab":
            self.session.command(f"let output_{side} = v(out_p_{side}) - v(out_n_{side})")
            for number, time in enumerate(samples):
                name = f"decision_{side}{number}"
                self.session.command(f"meas tran {name} find output_{side} at={time:.6g}")
                names.append(name)
        reached = self.session.values(["time[length(time)-1]"])[0]
        if reached < stop - 1e-13:
            raise spice.SimulationError(
                f"transient stopped at {reached * 1e12:.1f} ps before {stop * 1e12:.1f} ps")
        values = self.session.values(names)
        for value in values:
            if abs(value) < self.vdd / 2:
                raise MeasurementError(
                    f"a slicer output pair is {value * 1e3:.0f} mV apart at its sampling time, unresolved")
        return ([int(value > 0) for value in values[:count]],
                [int(value > 0) for value in values[count:]])

    def too_high(self, codes):
        """Trial both trim codes with the inputs shorted: more ones than zeros."""
        self.set_codes(codes)
        self.set_inputs([0.0, 0.0])
        first, second = self.decisions(TRIM_DECISIONS)
        return [majority(first), majority(second)]

    def decide(self, differences):
        self.set_inputs(differences)
        first, second = self.decisions(THRESHOLD_DECISIONS)
        return [majority(first), majority(second)]

    def thresholds(self, codes, centres, windows, resolution=RESOLUTION):
        """Return the differential input at which each slicer flips, in volts."""
        self.set_codes(codes)
        if np.isscalar(windows):
            windows = [windows] * len(centres)
        return find_thresholds(self.decide,
                               [centre - window for centre, window in zip(centres, windows)],
                               [centre + window for centre, window in zip(centres, windows)],
                               resolution)


# Offset loop integrator

class Integrator:
    """The dcoc integrator in operating points and sweeps of its sense difference."""

    def __init__(self, session, vdd, workdir):
        self.session = session
        self.vdd = vdd
        self.workdir = Path(workdir)
        self.code = None
        self.analyses = 0

    def set_code(self, code):
        if code == self.code:
            return
        commands = [f"alter vtrim_d{bit} dc={value * self.vdd:.6g}"
                    for bit, value in zip(range(5, -1, -1), signed_bits(code))]
        self.session.command("\n".join(commands))
        self.code = code

    def rising(self):
        """Return whether lpf rises with the sense inputs equal.

        With its inputs equal the integrator output sits at a rail in an operating
        point, and the high rail is the side on which lpf rises.
        """
        self.session.command("alter vdifference dc=0\nop")
        self.analyses += 1
        return self.session.values(["v(xdcoc.vint)"])[0] > self.vdd / 2

    def too_high(self, codes):
        self.set_code(codes[0])
        return [self.rising()]

    def sweep(self, low, high, step):
        """Sweep the sense difference and return it with the integrator output."""
        path = self.workdir / "offset_dcoc_sweep.dat"
        if path.exists():
            path.unlink()
        self.session.command(f"dc vdifference {low:.9g} {high:.9g} {step:.9g}")
        self.analyses += 1
        self.session.command(f"let sense_difference = v(difference)\nlet integrator = v(xdcoc.vint)\n"
                             f"wrdata {path} sense_difference integrator")
        waves = spice.read_wrdata(path, ["sense_difference", "integrator"])
        return waves["sense_difference"], waves["integrator"]

    def release(self, released):
        """Release zero so that the sense difference reaches the pair, or assert it again.

        The block shorts its own pair inputs while zero is asserted, so a sweep of the
        sense difference reads the offset only with zero released.
        """
        self.session.command(f"alter vzero dc={0.0 if released else self.vdd:.6g}")

    def threshold(self, code, window=DCOC_WINDOW, centre=0.0):
        """Return the sense difference at which the drift reverses, in volts.

        The coarse sweep runs from centre - window to centre + window, and the fine
        sweep between the two coarse points either side of the reversal.
        """
        self.set_code(code)
        self.release(True)
        difference, integrator = self.sweep(centre - window, centre + window, DCOC_COARSE_STEP)
        above = np.nonzero(integrator > self.vdd / 2)[0]
        crossing(difference, integrator, self.vdd / 2)
        low = difference[above[0] - 1] - DCOC_FINE_STEP
        high = difference[above[0]] + DCOC_FINE_STEP
        difference, integrator = self.sweep(low, high, DCOC_FINE_STEP)
        self.release(False)
        return crossing(difference, integrator, self.vdd / 2)


    def drift_rate(self, code, balance):
        """Return the lpf drift in volts a second per volt of net input offset.

        The sense difference steps from the balance point to DRIFT_STEP above it, and
        the lpf slope is taken once the fold has settled.
        """
        self.set_code(code)
        path = self.workdir / "offset_dcoc_drift.dat"
        if path.exists():
            path.unlink()
        self.session.command(
            f"alter @vdifference[pwl] = [ 0 {balance:.9g} {DRIFT_START:.6g} {balance:.9g} "
            f"{DRIFT_START + 1e-9:.6g} {balance + DRIFT_STEP:.9g} ]")
        self.release(True)
        self.session.command(f"tran 1n {DRIFT_STOP:.6g}")
        self.release(False)
        self.analyses += 1
        self.session.command(f"let lpf_drift = v(lpf)\nwrdata {path} lpf_drift")
        waves = spice.read_wrdata(path, ["lpf_drift"])
        spice.check_end_time(waves, DRIFT_STOP, tolerance=1e-10)
        start = DRIFT_START + DRIFT_SETTLE
        window = (waves["time"] >= start) & (waves["time"] <= DRIFT_STOP)
        if np.count_nonzero(window) < 10:
            raise MeasurementError("the drift window holds fewer than ten points")
        slope = np.polyfit(waves["time"][window], waves["lpf_drift"][window], 1)[0]
        return float(slope / DRIFT_STEP)


def crossing(inputs, outputs, level):
    """Return the input at which a rising sweep crosses a level, by interpolation.

    The sweep must cross exactly once, from below to above.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 2:
        raise MeasurementError("a sweep needs matching input and output arrays of two points or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("a sweep holds a value that is not finite")
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("the sweep input does not rise")
    above = outputs > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1 or above[0]:
        raise MeasurementError(f"the sweep crosses {level:.3f} V {changes.size} times, not once upwards")
    index = changes[0]
    fraction = (level - outputs[index]) / (outputs[index + 1] - outputs[index])
    return float(inputs[index] + fraction * (inputs[index + 1] - inputs[index]))


# Runs

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _prepare(workdir, netlist_text, mismatch):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / ("offset_netlist_mismatch.sp" if mismatch else "offset_netlist.sp")
    netlist.write_text(add_mismatch(netlist_text) if mismatch else netlist_text)
    return workdir, netlist


def code_window(code):
    """Return the centre and half width of the window where a threshold is expected.

    code is the trim code that cancels the threshold, so the threshold at code 0 lies
    near code steps above zero.
    """
    return code * NOMINAL_STEP, WINDOW_BASE + WINDOW_PER_CODE * abs(code)


def pair_thresholds(pair, codes, centres, window, resolution=RESOLUTION):
    """Return both thresholds in volts, widening the window once if a flip lies outside."""
    try:
        return pair.thresholds(codes, centres, window, resolution)
    except MeasurementError as error:
        print(f"widening the slicer window: {error}", file=sys.stderr, flush=True)
        return pair.thresholds(codes, [0.0, 0.0], BEFORE_WINDOW, resolution)


def trim_slicers(session, vdd):
    """Trim both slicers, then return their offsets before and after trim in millivolts."""
    pair = SlicerPair(session, vdd)
    codes = lockstep_trims(2, pair.too_high)
    windows = [code_window(code) for code in codes]
    before = pair_thresholds(pair, [0, 0], [centre for centre, _ in windows],
                             [width for _, width in windows], BEFORE_RESOLUTION)
    after = pair_thresholds(pair, codes, [(TRIMMED_LOW + TRIMMED_HIGH) / 2] * 2,
                            (TRIMMED_HIGH - TRIMMED_LOW) / 2)
    return {"slicer_codes": codes,
            "slicer_before_mv": input_offsets_mv(before),
            "slicer_after_mv": input_offsets_mv(after),
            "transients": pair.transients}


def dcoc_centre(code):
    """Return the coarse grid point nearest the untrimmed integrator's flip for a trim code."""
    return round(code * DCOC_NOMINAL_STEP / DCOC_COARSE_STEP) * DCOC_COARSE_STEP


def trim_integrator(session, vdd, workdir):
    """Trim the integrator, then return its offset before and after trim in millivolts."""
    integrator = Integrator(session, vdd, workdir)
    code = lockstep_trims(1, integrator.too_high)[0]
    try:
        before = integrator.threshold(0, DCOC_TRIMMED_WINDOW, dcoc_centre(code))
    except MeasurementError as error:
        print(f"widening the untrimmed integrator window: {error}", file=sys.stderr, flush=True)
        before = integrator.threshold(0)
    try:
        after = integrator.threshold(code, DCOC_TRIMMED_WINDOW)
    except MeasurementError as error:
        print(f"widening the integrator window: {error}", file=sys.stderr, flush=True)
        after = integrator.threshold(code)
    before, after = input_offsets_mv([before, after])
    return {"dcoc_code": code, "dcoc_before_mv": before, "dcoc_after_mv": after,
            "analyses": integrator.analyses}


def run_seed(header, netlist, vdd, workdir, seed):
    """Trim and measure both slicers and the integrator of one seed.

    The slicer pair and the integrator are separate decks of the same seed, because
    the slicer latches slow the integrator's operating points fourfold. The integrator
    deck therefore repeats the slicer deck's draw sequence on other devices, which no
    figure combines.
    """
    record = {"seed": seed}
    slicer_deck = workdir / f"offset_slicer_seed{seed}.sp"
    write_deck(slicer_deck, f"Slicer offset, seed {seed}", header, netlist, seed, ["slicer"])
    start = child_cpu()
    with Session(slicer_deck, workdir, workdir / f"offset_slicer_seed{seed}.log") as session:
        record.update(trim_slicers(session, vdd))
    record["slicer_cpu_s"] = child_cpu() - start
    dcoc_deck = workdir / f"offset_dcoc_seed{seed}.sp"
    write_deck(dcoc_deck, f"Offset loop integrator, seed {seed}", header, netlist, seed, ["dcoc"],
               DCOC_SEED_OPTIONS)
    start = child_cpu()
    with Session(dcoc_deck, workdir, workdir / f"offset_dcoc_seed{seed}.log") as session:
        record.update(trim_integrator(session, vdd, workdir))
    record["dcoc_cpu_s"] = child_cpu() - start
    return record


# Deck instances of a die and the lane instances whose copies they place
DIE_INSTANCES = {"xclock_a": ("clkbuf", "xclk8"), "xclock_b": ("clkbuf", "xclk8b"),
                 "xslicer_a": ("slicer", "xslice_a"), "xslicer_b": ("slicer", "xslice_b"),
                 "xbias": ("bias", "xbias"), "xdcoc": ("dcoc", "xdcoc")}


def die_names():
    """Return the copy of a die that each instance of the slicer and integrator decks places."""
    return {instance: die.copy_name(block, lane_instance)
            for instance, (block, lane_instance) in DIE_INSTANCES.items()}


def trim_die_slicers(header, netlist, vdd, workdir, seed):
    """Trim and measure both slicers of one die, on its copies of Xslice_a, Xslice_b, Xclk8 and Xclk8b."""
    deck = workdir / f"offset_slicer_die{seed}.sp"
    write_deck(deck, f"Slicer offset, die {seed}", header, netlist, None, ["slicer"], names=die_names())
    start = child_cpu()
    with Session(deck, workdir, workdir / f"offset_slicer_die{seed}.log") as session:
        record = trim_slicers(session, vdd)
    record["slicer_cpu_s"] = child_cpu() - start
    return record


def run_dice(header, netlist_text, lane_text, vdd, workdir, seeds=SEEDS, progress=print):
    """Run the trimmed offset method on dice of rxlane.die and return one record a die.

    Each die's slicer pair and integrator are its own copies of the lane's instances,
    so the two decks hold the same transistors as the lane of that die.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    records = []
    for seed in seeds:
        netlist = workdir / f"offset_die{seed}_netlist.sp"
        wanted = [lane_instance for _, lane_instance in DIE_INSTANCES.values()]
        netlist.write_text(die.die_netlist(netlist_text, lane_text, seed, wanted=wanted)[0])
        record = {"seed": seed, "die": True}
        record.update(trim_die_slicers(header, netlist, vdd, workdir, seed))
        deck = workdir / f"offset_dcoc_die{seed}.sp"
        write_deck(deck, f"Offset loop integrator, die {seed}", header, netlist, None, ["dcoc"],
                   DCOC_SEED_OPTIONS, names=die_names())
        start = child_cpu()
        with Session(deck, workdir, workdir / f"offset_dcoc_die{seed}.log") as session:
            record.update(trim_integrator(session, vdd, workdir))
        record["dcoc_cpu_s"] = child_cpu() - start
        progress(describe(f"die {seed}", record))
        records.append(record)
    return records


def integrator_codes(header, netlist_text, vdd, workdir, seed, codes):
    """Return the integrator offset of one seed at each listed trim code, in millivolts."""
    workdir, netlist = _prepare(workdir, netlist_text, mismatch=True)
    deck = workdir / f"offset_dcoc_codes_seed{seed}.sp"
    write_deck(deck, f"Offset loop integrator trim codes, seed {seed}", Path(header).resolve(),
               netlist, seed, ["dcoc"])
    with Session(deck, workdir, workdir / f"offset_dcoc_codes_seed{seed}.log") as session:
        integrator = Integrator(session, vdd, workdir)
        return {code: input_offsets_mv([integrator.threshold(code)])[0] for code in codes}


def describe(label, record):
    """Return one line on the trims and offsets of a seed or die."""
    return (f"{label}: slicer codes {record['slicer_codes'][0]:+d} {record['slicer_codes'][1]:+d}, "
            f"before {record['slicer_before_mv'][0]:+.2f} {record['slicer_before_mv'][1]:+.2f} mV, "
            f"after {record['slicer_after_mv'][0]:+.2f} {record['slicer_after_mv'][1]:+.2f} mV; "
            f"dcoc code {record['dcoc_code']:+d}, before {record['dcoc_before_mv']:+.2f} mV, "
            f"after {record['dcoc_after_mv']:+.2f} mV; "
            f"{record['slicer_cpu_s']:.0f} s and {record['dcoc_cpu_s']:.0f} s of CPU")


def run_seeds(header, netlist_text, vdd, workdir, seeds=SEEDS, progress=print):
    """Run the trimmed offset method on a list of seeds and return one record a seed.

    Offsets are in millivolts, signed as an input added to the signal: a positive
    slicer offset gives more ones with the inputs shorted, and a positive integrator
    offset makes lpf rise with zero asserted.
    """
    workdir, netlist = _prepare(workdir, netlist_text, mismatch=True)
    records = []
    for seed in seeds:
        record = run_seed(Path(header).resolve(), netlist, vdd, workdir, seed)
        progress(describe(f"seed {seed}", record))
        records.append(record)
    return records


def summarize(records):
    """Return the bench figures of a list of seed records."""
    before = [value for record in records for value in record["slicer_before_mv"]]
    after = [value for record in records for value in record["slicer_after_mv"]]
    codes = [code for record in records for code in record["slicer_codes"]]
    dcoc_before = [record["dcoc_before_mv"] for record in records]
    dcoc_after = [record["dcoc_after_mv"] for record in records]
    dcoc_codes = [record["dcoc_code"] for record in records]
    return {"before_trim_mv": abs(worst(before)[1]),
            "after_trim_mv": abs(worst(after)[1]),
            "dcoc_before_trim_mv": abs(worst(dcoc_before)[1]),
            "dcoc_after_trim_mv": abs(worst(dcoc_after)[1]),
            "slicer_sigma_mv": float(np.std(before, ddof=1)),
            "dcoc_sigma_mv": float(np.std(dcoc_before, ddof=1)) if len(records) > 1 else 0.0,
            "slicer_code_min": min(codes), "slicer_code_max": max(codes),
            "dcoc_code_min": min(dcoc_codes), "dcoc_code_max": max(dcoc_codes)}


# Nominal tables for the model

def slicer_table(session, vdd, codes=SLICER_TABLE_CODES):
    """Return the nominal slicer offsets and the threshold shift at every trim code.

    Slicers A and B are measured at two codes a transient, and the shift between the
    measured codes is interpolated linearly.
    """
    pair = SlicerPair(session, vdd)
    offsets = input_offsets_mv(pair_thresholds(pair, [0, 0], [0.0, 0.0], AFTER_WINDOW))
    measured = {0: sum(offsets) / 2}
    others = [code for code in codes if code != 0]
    for first, second in zip(others[0::2], others[1::2] + others[-1:]):
        windows = [code_window(-first), code_window(-second)]
        thresholds = pair_thresholds(pair, [first, second], [centre for centre, _ in windows],
                                     [width for _, width in windows])
        for code, value in zip((first, second), input_offsets_mv(thresholds)):
            measured[code] = value
    ordered = sorted(measured)
    shifts = [measured[code] - measured[0] for code in ordered]
    return {"offset_mv": offsets,
            "trim_codes_measured": ordered,
            "trim_mv": interpolate_table(ordered, shifts)}


def integrator_table(session, vdd, workdir, codes=DCOC_TABLE_CODES):
    """Return the nominal integrator offset and the offset added at every trim code."""
    integrator = Integrator(session, vdd, workdir)
    measured = {code: input_offsets_mv([integrator.threshold(code)])[0] for code in codes}
    ordered = sorted(measured)
    shifts = [measured[code] - measured[0] for code in ordered]
    balance = -measured[0] * 1e-3
    rate = integrator.drift_rate(0, balance)
    return {"offset_mv": measured[0], "trim_codes_measured": ordered,
            "trim_mv": interpolate_table(ordered, shifts), "drift_v_per_s_per_v": rate}


def string_lsb(session):
    """Return the SAR LSB as the string top over 128."""
    session.command("op")
    return session.values(["v(xsar.tap128)"])[0] / 128


def nominal(header, netlist_text, vdd, workdir, progress=print):
    """Measure the nominal slicer and integrator figures that the model takes.

    No mismatch is drawn. Offsets and trim shifts are signed as in run_seeds.
    """
    workdir, netlist = _prepare(workdir, netlist_text, mismatch=False)
    header = Path(header).resolve()
    deck = workdir / "offset_nominal_slicer.sp"
    write_deck(deck, "Nominal slicer offset and trim", header, netlist, None, ["slicer"])
    with Session(deck, workdir, workdir / "offset_nominal_slicer.log") as session:
        slicer = slicer_table(session, vdd)
    progress(f"nominal slicer offsets {slicer['offset_mv'][0]:+.2f} {slicer['offset_mv'][1]:+.2f} mV, "
             f"trim {slicer['trim_mv'][0]:+.2f} mV at -32 and {slicer['trim_mv'][-1]:+.2f} mV at 31")
    deck = workdir / "offset_nominal_dcoc.sp"
    write_deck(deck, "Nominal integrator offset, trim and drift", header, netlist, None, ["dcoc"],
               DCOC_OPTIONS)
    with Session(deck, workdir, workdir / "offset_nominal_dcoc.log") as session:
        dcoc = integrator_table(session, vdd, workdir)
    deck = workdir / "offset_nominal_string.sp"
    write_deck(deck, "SAR string top", header, netlist, None, ["string"])
    with Session(deck, workdir, workdir / "offset_nominal_string.log") as session:
        lsb = string_lsb(session)
    drift = dcoc["drift_v_per_s_per_v"] / lsb * 1e-6 * 1e-3
    progress(f"nominal dcoc offset {dcoc['offset_mv']:+.2f} mV, trim {dcoc['trim_mv'][0]:+.2f} mV at -32 "
             f"and {dcoc['trim_mv'][-1]:+.2f} mV at 31, drift {drift:.4g} LSB/us/mV, LSB {lsb * 1e3:.4f} mV")
    return {"sar": {"lsb_v": lsb},
            "slicer": {"offset_mv": slicer["offset_mv"], "trim_mv": slicer["trim_mv"],
                       "trim_codes_measured": slicer["trim_codes_measured"]},
            "dcoc": {"offset_mv": dcoc["offset_mv"], "trim_mv": dcoc["trim_mv"],
                     "trim_codes_measured": dcoc["trim_codes_measured"],
                     "drift_lsb_per_us_per_mv": drift}}
