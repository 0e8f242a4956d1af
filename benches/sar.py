#!/usr/bin/env python3
"""SAR monitor conversion bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxlane import measure, spice  # noqa: E402
from rxlane.comparator import ComparatorError, offset_bracket, trial_times  # noqa: E402
from rxlane.offset import Session  # noqa: E402

OSDI = Path(os.environ.get("PDK_ROOT", "")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
CELLS = ["dcoc", "bias", "sar_dac", "sarcmp", "clkbuf"]

PERIOD = 2e-9
MAX_STEP = 100e-12
SOLVER_OPTIONS = ".option abstol=1e-9 chgtol=1e-16 method=gear"
DECISION_SOLVER = ".option abstol=1e-9 chgtol=1e-16"
# A conversion whose time step collapses runs once more at a tenth of the default relative tolerance.
# At slow (commit 054c4a8) the 50 uA conversion fired the comparator 0.14 mV from balance at 28 ns and
# stopped there by gear, by the trapezoidal rule, at a 20 ps step ceiling, with maxord 2, itl4 200 and
# 1 Tohm shunts alike; at reltol 1e-4 it ran to the end.
RETRY_OPTIONS = ".option reltol=1e-4"
# The direct Newton attempt at the operating point never converges here, so go straight to gmin steps
OPERATING_POINT_OPTIONS = ".option noopiter gminfactor=1.5"
CLOCK_EDGE = 10e-12
START_EDGE = 1e-9
CONVERSION_CYCLES = 32
PHASES = 8
STOP = START_EDGE + (CONVERSION_CYCLES + 1.5) * PERIOD

# Convert at 50 uA only, which lies inside the string's range, because each conversion costs
# minutes. The Makefile's sar_sweep target sets SAR_SINKS to convert at 5, 50 and 300 uA as well.
SINKS_UA = (50,)
OFFSET_SINK_UA = 50
SEEDS = tuple(range(1, 21))
SIGMA_V = 15e-3
OFFSET_SPAN_V = 40e-3
# Offset decisions on a 0.4 mV grid of string voltages, half a step either side of the balance
GRID_STEP_V = 0.4e-3
# Fire 50 ps after the operating point and read the held decision 200 ps after the firing.
# In the last decision of every seed the output had resolved 40 to 76 ps after the firing at
# each corner, and the clock buffer delays the firing by under 30 ps.
DECISION_EDGE = 50e-12
DECISION_READ = 200e-12
DECISION_STOP = DECISION_EDGE + DECISION_READ + 50e-12
# A read within this fraction of half the supply from mid-rail counts as unresolved
RESOLVED = 0.6
# Integrate the decisions by the trapezoidal rule with steps of at most 4 ps
# With 5 ps the time step collapsed about 20 ps after the firing in 6 of the 20 seeds at
# typical by gear and in 13 at fast by the trapezoidal rule, 5 of them by gear as well.
# With 4 ps every decision of the 20 seeds ran at typical, slow and fast.
DECISION_MAX_STEP = 4e-12
# Balance the comparator at DC by bisection on operating points to 10 uV, about 0.003 LSB
BALANCE_TOLERANCE_V = 10e-6
LATCH_SPAN_V = 60e-3
LATCH_CELL = "sarcmp_latch"
LATCH_PATH = "xcmp.xlatch."
LISTED_DEVICE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\s(.*)$", re.IGNORECASE | re.MULTILINE)
LISTED_DRAW = re.compile(r"\bdelvtrand=\s*(\S+)", re.IGNORECASE)
FRONTEND_OHM = 2.8e3
SETTLE_LSB = 0.125
NEAR_LSB = 4
CODE_BITS = 7
READING = re.compile(r"sar reading (\d+) at (\d+) ps")
PROBES = {"lpf": "lpf", "sense": "xcmp.sense", "dac": "dacout", "sar_clock": "sarclk",
          "decision": "cmp", "code_clock": "clkword", "tap0": "xdac.tap0",
          "tap127": "xdac.xupper.xupper.xupper.xupper.xupper.three_quarter"}


class BenchError(RuntimeError):
    """A conversion that did not give a reading."""


def compile_control(workdir):
    """Compile rx_sar and its co-simulation shell for d_cosim."""
    image = Path(workdir) / "sar_cosim"
    command = ["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / "sar_cosim.sv"),
               str(ROOT / "rtl" / "rx_sar.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return image


def pulse(name, vdd, delay):
    width = PERIOD / 2 - CLOCK_EDGE
    return f"V{name} {name}_source 0 PULSE(0 {vdd} {delay:.4e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} {width:.4e} {PERIOD:.4e})"


def trial_cycles():
    """Return the word clock cycles, counted from the first code, in which rx_sar decides a bit."""
    return [cycle for cycle in range(CONVERSION_CYCLES) if cycle % PHASES != PHASES - 1]


def comparator_clock(vdd):
    """Return PWL points of the comparator clock, one firing in each word clock that decides a bit."""
    points = ["0 0"]
    for cycle in trial_cycles():
        edge = START_EDGE + PERIOD / 2 + cycle * PERIOD
        points.append(f"{edge:.4e} 0 {edge + CLOCK_EDGE:.4e} {vdd} {edge + PERIOD / 2:.4e} {vdd} "
                      f"{edge + PERIOD / 2 + CLOCK_EDGE:.4e} 0")
    return " ".join(points)


def write_deck(path, header, netlist, image, vdd, sink_ua, waves, sigma=0.0, seed=None, retry=False):
    """Write one conversion of lpf at a sink current through rx_sar, with the retry's tolerance if set."""
    lines = ["* SAR conversion"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {header}", f".include {netlist}", ""]

    # Loosen the current tolerance to 1 nA, tighten the charge tolerance to 0.1 aC and integrate by gear
    # Gate leakage of the split comparator pairs does not converge to 1 pA, and Newton then
    # takes 25 iterations a time point. The charge tolerance keeps the time step from
    # collapsing when the latch resets, and gear when it resolves a balanced input at slow.
    lines += [SOLVER_OPTIONS, OPERATING_POINT_OPTIONS]

    # Give the analog time step its usual truncation tolerance
    # ngspice lowers trtol from 7 to 1 when the deck holds XSPICE devices, and the bridges and the
    # logic here only pass edges, so the tighter tolerance only multiplied the time points.
    lines += [".option xtrtol=7", ""]
    if retry:
        lines += [RETRY_OPTIONS, ""]

    lines += ["* Supplies and reference",
              f"Vdd vdd 0 {vdd}",
              f"Vsar vdd_sar 0 {vdd}",
              "Iref vdd iref 20u",
              "Xbias iref nbias pbias vdd 0 bias", ""]

    lines += ["* Close the offset loop through the front-end gain",
              f"Iphoto photo 0 {-sink_ua * 1e-6:.6e}",
              "Rphoto photo 0 1",
              f"Bsensep sense_p_source 0 V = 0.5 + 0.5*{FRONTEND_OHM}*(v(photo) - i(Vsinkmeter))",
              f"Bsensen sense_n_source 0 V = 0.5 - 0.5*{FRONTEND_OHM}*(v(photo) - i(Vsinkmeter))",
              "Rsensep sense_p_source sense_p 1k",
              "Rsensen sense_n_source sense_n 1k",
              "Csensep sense_p 0 1p",
              "Csensen sense_n 0 1p",
              "Vtia tia 0 0.35",
              "Xdcoc sense_p sense_n 0 0 0 0 0 0 0 sinkd lpf nbias vdd 0 dcoc",
              "Vsinkmeter tia sinkd 0", ""]

    # Fire the comparator only in the cycles where rx_sar takes its decision. In the last cycle
    # of each conversion the string holds the final code, within a fraction of an LSB of lpf, and
    # such firings stopped the solver at fast and slow, while rx_sar ignores their decision.
    lines += ["* Clocks, the comparator firing 1 ns after each code change",
              pulse("clkword", vdd, 1e-9),
              "Rclkword clkword_source clkword 50",
              f"Vsarclock sarclock_source 0 PWL({comparator_clock(vdd)})",
              "Rsarclock sarclock_source sarclock_in 50",
              "Xclkbuf sarclock_in sarclk vdd_sar 0 clkbuf", ""]

    lines += ["* Reset, then start one reading",
              f"Vreset reset 0 PWL(0 0 {START_EDGE - 0.8e-9:.4e} 0 {START_EDGE - 0.79e-9:.4e} {vdd})",
              f"Vstart start 0 PWL(0 0 {START_EDGE - 0.5e-9:.4e} 0 {START_EDGE - 0.49e-9:.4e} {vdd} "
              f"{START_EDGE + 0.5e-9:.4e} {vdd} {START_EDGE + 0.51e-9:.4e} 0)", ""]

    # Name the logic image from the run folder, because ngspice lowers the case of the deck's
    # text and an absolute path with capitals is then not found.
    # One threshold for the bridges, because a clock passing through an unknown state
    # gives Icarus two rising edges. The logic's outputs follow the clock by 50 ps, not 1 ns.
    lines += ["* Logic through the co-simulation",
              "Alogicin [clkword reset start cmp] [dclk dreset dstart dcmp] logic_in",
              f".model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
              f".model control d_cosim delay=50p simulation=\"ivlng\" sim_args=[\"{Path(image).name}\"]",
              "Acontrol [dclk dreset dstart dcmp] [dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 "
              "ddither1 ddither0 ddone dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] control",
              "Alogicout [dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddither1 ddither0] "
              "[lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 ldither1 ldither0] logic_out",
              f".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p"]
    for name in [f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1)] + ["dither1", "dither0"]:
        lines.append(f"Rdrive_{name} l{name} {name} 200")
    lines.append("")

    lines += ["* Monitor",
              "Xdac code6 code5 code4 code3 code2 code1 code0 dither1 dither0 dacout pbias vdd_sar 0 sar_dac",
              f"Xcmp lpf dacout sarclk cmp pbias vdd_sar 0 sarcmp sigma={sigma}",
              "Ccmp cmp 0 1f", ""]

    # The hold latch has a balanced operating point, so start it from one side
    lines += ["* Start the hold latch on one side",
              f".ic v(xcmp.state)={vdd} v(xcmp.state_bar)=0", ""]

    names = list(PROBES)
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1",
              f"tran 2p {STOP:.4e} 0 {MAX_STEP:.1e}",
              *[f"let {name} = v({node})" for name, node in PROBES.items()],
              "let supply_sar = i(vsar)",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata {waves} {' '.join(names)} supply_sar", "quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return names + ["supply_sar"]


def read_reading(output):
    """Return the one reading that rx_sar reported in an ngspice log."""
    found = READING.findall(output)
    if len(found) != 1:
        raise BenchError(f"expected one reading from rx_sar, found {len(found)}")
    return int(found[0][0])


def reading_error(reading, lpf_v, lsb_v):
    """Return the reading minus floor(4 lpf / LSB), in quarter LSB."""
    if not lsb_v > 0:
        raise BenchError(f"the LSB must be positive, not {lsb_v}")
    return reading - int(np.floor(4 * lpf_v / lsb_v))


def settling(time, dac, changes, firings, lsb_v, final_times):
    """Return, for each trial, the time left between the DAC settling and the firing, and the error.

    The DAC counts as settled once it stays within SETTLE_LSB of the value it holds just
    before the next code change. The error is the distance from that value at the firing, in LSB.
    The settled time is interpolated between the last sample outside the band and the next one,
    so that it does not move with the time step.
    """
    if not (len(changes) == len(firings) == len(final_times)) or len(changes) == 0:
        raise BenchError("settling needs a code change, a firing and a final time for each trial")
    margins = []
    errors = []
    for change, firing, final_time in zip(changes, firings, final_times):
        final = np.interp(final_time, time, dac)
        window = (time >= change) & (time <= final_time)
        times = time[window]
        distance = np.abs(dac[window] - final) - SETTLE_LSB * lsb_v
        outside = np.nonzero(distance > 0)[0]
        if not outside.size:
            settled = change
        elif outside[-1] + 1 < times.size:
            last = outside[-1]
            fraction = distance[last] / (distance[last] - distance[last + 1])
            settled = times[last] + fraction * (times[last + 1] - times[last])
        else:
            settled = times[-1]
        margins.append(firing - settled)
        errors.append(abs(np.interp(firing, time, dac) - final) / lsb_v)
    return np.array(margins), np.array(errors)


def settling_margin(time, dac, changes, firings, lsb_v, final_times):
    """Return the worst settling margin and the worst error at the firing over all trials."""
    margins, errors = settling(time, dac, changes, firings, lsb_v, final_times)
    return margins.min(), errors.max()


def convert(workdir, header, netlist, vdd, sink_ua, sigma=0.0, seed=None, tag="nominal"):
    """Convert lpf once at a sink current and return the reading and its waveforms' figures."""
    workdir = Path(workdir)
    image = workdir / "sar_cosim"
    if not image.exists():
        compile_control(workdir)
    deck = workdir / f"sar_{tag}.sp"
    waves_path = workdir / f"sar_{tag}.dat"
    names = write_deck(deck, header, netlist, image, vdd, sink_ua, waves_path, sigma, seed)
    try:
        output = spice.run(deck, workdir, workdir / f"sar_{tag}.log")
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        # The stop itself stays in the first run's log
        print(f"conversion at {sink_ua:g} uA: its time step collapsed (sar_{tag}.log); converting again "
              f"with {RETRY_OPTIONS}", file=sys.stderr, flush=True)
        write_deck(deck, header, netlist, image, vdd, sink_ua, waves_path, sigma, seed, retry=True)
        output = spice.run(deck, workdir, workdir / f"sar_{tag}_retry.log")
    waves = spice.read_wrdata(waves_path, names)
    spice.check_end_time(waves, STOP)
    reading = read_reading(output)
    time = waves["time"]

    # Take lpf and the string before the first code step
    before = time < START_EDGE
    lpf_v = float(np.mean(waves["lpf"][before]))
    lsb_v = float(np.mean(waves["tap127"][before] - waves["tap0"][before])) / 127
    base_lsb = float(np.mean(waves["tap0"][before])) / lsb_v

    # Find the trials and their decisions
    window_start = START_EDGE
    window_stop = START_EDGE + CONVERSION_CYCLES * PERIOD + PERIOD / 2
    firings = trial_times(time, waves["sar_clock"], vdd, window_start, window_stop)
    if firings.size != len(trial_cycles()):
        raise BenchError(f"the comparator fired {firings.size} times, not {len(trial_cycles())}")
    changes = firings - PERIOD / 2
    final_times = firings + PERIOD / 2 - 20e-12
    difference = np.interp(firings, time, waves["sense"] - waves["dac"])
    decided = np.interp(firings + PERIOD / 2 - 20e-12, time, waves["decision"]) > vdd / 2
    top_v = float(np.mean(waves["tap127"][before]))
    in_range = lpf_v < top_v
    low, high = offset_bracket(difference, decided) if in_range else (np.nan, np.nan)

    # Measure the disturbance and the settling
    during = (time >= START_EDGE) & (time <= window_stop)
    kickback_lpf = float(np.ptp(waves["lpf"][during]))
    kickback_sense = float(np.ptp(waves["sense"][during]))
    margins, settle_errors = settling(time, waves["dac"], changes, firings, lsb_v, final_times)
    near = np.abs(difference) < NEAR_LSB * lsb_v
    if not near.any():
        near = np.ones(near.shape, dtype=bool)
    power = measure.average_power(time, waves["supply_sar"], vdd, START_EDGE, window_stop)
    return {"sink_ua": sink_ua, "in_range": in_range, "reading": reading, "lpf_v": lpf_v, "lsb_v": lsb_v, "base_lsb": base_lsb,
            "error_quarter_lsb": reading_error(reading, lpf_v, lsb_v),
            "offset_low_v": float(low), "offset_high_v": float(high),
            "kickback_lpf_v": kickback_lpf, "kickback_sense_v": kickback_sense,
            "settling_margin_s": float(margins.min()), "settling_error_lsb": float(settle_errors.max()),
            "near_settling_margin_s": float(margins[near].min()),
            "near_settling_error_lsb": float(settle_errors[near].max()), "power_w": power}


def write_decision_deck(folder, header, netlist, vdd, level_v, seed, sigma):
    """Write the comparator alone with the string side on a DC source and one clock firing."""
    lines = ["* SAR comparator offset", f".option seed={seed}", f".include {header}",
             f".include {netlist}", "", DECISION_SOLVER, OPERATING_POINT_OPTIONS, "",
             "* Supplies and reference",
             f"Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "Xbias iref nbias pbias vdd 0 bias", "",
             "* lpf side at its level, string side through the switch tree resistance",
             f"Vlevel lpf 0 {level_v}", f"Vstring string 0 {level_v}",
             "Rstring string dacout 50k", "Cstring dacout 0 2f", "",
             "* Clock low at the operating point, then one rising edge",
             pulse("clk", vdd, DECISION_EDGE).replace("Vclk", "Vclock"),
             "Rclock clk_source clk_in 50", "Xclkbuf clk_in sarclk vdd 0 clkbuf",
             f"Xcmp lpf dacout sarclk cmp pbias vdd 0 sarcmp sigma={sigma}", "Ccmp cmp 0 1f",
             f".ic v(xcmp.state)={vdd} v(xcmp.state_bar)=0", "", ".end"]
    deck = Path(folder) / "offset_decision.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def grid_voltage(centre_v, index):
    """Return the string voltage of a grid index, index 0 lying half a step above the balance."""
    return round(centre_v + (index + 0.5) * GRID_STEP_V, 6)


def read_decision(waves, vdd, read_after=DECISION_READ):
    """Return the decision and the input difference (lpf minus string) of a one-firing transient."""
    time = waves["time"]
    firings = trial_times(time, waves["v(sarclk)"], vdd, 0.0, time[-1])
    if firings.size != 1:
        raise BenchError(f"the comparator fired {firings.size} times in a decision, not once")
    read = firings[0] + read_after
    if read > time[-1]:
        raise BenchError(f"the decision is read at {read * 1e12:.1f} ps, after the transient ends")
    output = float(np.interp(read, time, waves["v(cmp)"]))
    if abs(output - vdd / 2) < RESOLVED * vdd / 2:
        raise BenchError(f"the comparator output is {output:.3f} V when read, so it has not resolved")
    difference = float(np.interp(firings[0], time, waves["v(xcmp.sense)"] - waves["v(dacout)"]))
    return output > vdd / 2, difference


def flip_indices(decide, limit):
    """Return the adjacent grid indices between which decide(index) turns from true to false.

    decide is tried at index -1 first, half a step below the balance, then at indices that
    double their distance from it until the decision changes, and the last pair is bisected.
    Every index tried lies within limit of zero.
    """
    decisions = {}

    def trial(index):
        if index not in decisions:
            decisions[index] = bool(decide(index))
        return decisions[index]

    # Walk away from the balance until the decision changes
    start = -1
    first = trial(start)
    direction = 1 if first else -1
    same = start
    reach = 1
    while True:
        other = start + direction * reach
        if abs(other) > limit:
            other = direction * limit
        if trial(other) != first:
            break
        if other == direction * limit:
            side = "above" if first else "below"
            raise BenchError(f"every decision up to {limit} steps {side} the balance went one way")
        same = other
        reach *= 2

    # Bisect between the last index on each side
    while abs(other - same) > 1:
        middle = (other + same) // 2
        if trial(middle) == first:
            same = middle
        else:
            other = middle
    low, high = sorted((same, other))
    return low, high, decisions


def bisect_balance(function, low, high, tolerance):
    """Return where function crosses zero between low and high, its slope there and the calls made.

    The two ends must give opposite signs. The bracket is halved until it is narrower than
    tolerance, and the crossing is interpolated inside the last bracket.
    """
    if not high > low or not tolerance > 0:
        raise BenchError(f"cannot bisect between {low} and {high} to {tolerance}")
    values = {}

    def value(point):
        result = float(function(point))
        if not np.isfinite(result):
            raise BenchError(f"the balance gave {result} at {point}")
        values[point] = result
        return result

    low_value, high_value = value(low), value(high)
    if (low_value > 0) == (high_value > 0):
        raise BenchError(f"no balance between {low:.6g} and {high:.6g}: both ends give the same sign "
                         f"({low_value:.3g}, {high_value:.3g})")
    while high - low > tolerance:
        middle = (low + high) / 2
        middle_value = value(middle)
        if (middle_value > 0) == (low_value > 0):
            low, low_value = middle, middle_value
        else:
            high, high_value = middle, middle_value
    slope = (high_value - low_value) / (high - low)
    return low - low_value / slope, slope, len(values)


def listed_draws(listing, path):
    """Return {device: threshold shift} of the transistors under an instance path in a listing of the expanded deck."""
    draws = {}
    for name, rest in LISTED_DEVICE.findall(listing):
        if not name.lower().startswith(path):
            continue
        found = LISTED_DRAW.search(rest)
        if found:
            draws[name.lower()[len(path):]] = float(found.group(1))
    if not draws:
        raise BenchError(f"the expanded deck lists no drawn transistor under {path}")
    return draws


def drawn_latch(netlist_text, draws, name="sarcmp_latch_drawn"):
    """Return the latch subcircuit under a new name with each matched transistor's shift written in."""
    bodies, _ = spice.subckt_bodies(netlist_text)
    if LATCH_CELL not in bodies:
        raise BenchError(f"the netlist lacks {LATCH_CELL}")
    lines = bodies[LATCH_CELL].strip().splitlines()
    lines[0] = re.sub(rf"(?i)(\.subckt\s+){LATCH_CELL}\b", rf"\g<1>{name}", lines[0])
    lines[-1] = f".ends {name}"
    used = set()
    for index, line in enumerate(lines):
        code, mark, comment = line.partition("$")
        if not code.lstrip()[:1].lower() == "n" or "delvtrand" not in code.lower():
            continue
        device = code.split()[0].lower()
        if device not in draws:
            raise BenchError(f"no draw is listed for {device} of the latch")
        used.add(device)
        code = re.sub(r"(?i)delvtrand\s*=\s*(\{[^}]*\}|\S+)", f"delvtrand={draws[device]:.9e}", code)
        lines[index] = code + mark + comment
    unused = sorted(set(draws) - used)
    if unused:
        raise BenchError(f"draws listed for {', '.join(unused)} have no matched transistor in the latch")
    return "\n".join(lines) + "\n"


def write_latch_deck(folder, header, latch_text, vdd, common_v):
    """Write the latch alone with its clock in evaluation and each decision node held at 0 V by a meter."""
    lines = ["* SAR latch balance", f".include {header}", latch_text, OPERATING_POINT_OPTIONS, "",
             "* Supply, clock held in evaluation, inputs at the preamplifier's output level",
             f"Vdd vdd 0 {vdd}", "Vclock clock_n 0 0",
             f"Vinp inp 0 {common_v:.6f}", f"Vinn inn 0 {common_v:.6f}", "",
             "* Hold the decision nodes where the reset leaves them",
             "Xlatch inp inn clock_n decide_p decide_n vdd 0 sarcmp_latch_drawn",
             "Vdecide_p decide_p 0 0", "Vdecide_n decide_n 0 0", "", ".end"]
    deck = Path(folder) / "latch_balance.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def latch_offset(folder, header, netlist_text, vdd, common_v, draws):
    """Return the latch's input difference (inp minus inn) at its balance and the operating points taken.

    Evaluation starts from decision nodes at 0 V, where the nmos pair is off, and the latch takes
    the side whose pmos path charges its node faster. With both nodes held at 0 V the operating
    point is unique, and the balance is the input at which the two paths carry equal currents.
    The nmos pair's mismatch is left out, since it acts only once the nodes pass its threshold.
    """
    deck = write_latch_deck(folder, header, drawn_latch(netlist_text, draws), vdd, common_v)
    with Session(deck, folder, Path(folder) / "latch_session.log") as session:

        def imbalance(difference):
            session.command(f"alter vinp dc={common_v + difference / 2:.9f}\n"
                            f"alter vinn dc={common_v - difference / 2:.9f}\nop")
            charging = session.values(["i(vdecide_p)", "i(vdecide_n)"])
            return charging[0] - charging[1]

        offset, _, count = bisect_balance(imbalance, -LATCH_SPAN_V, LATCH_SPAN_V, BALANCE_TOLERANCE_V)
    return offset, count


class Decisions:
    """Single comparator decisions at DC string voltages in one ngspice session."""

    def __init__(self, session, folder, vdd, seed):
        self.session = session
        self.folder = Path(folder)
        self.vdd = vdd
        self.seed = seed
        self.points = 0

    def balance(self, level_v):
        """Return the string voltage at which the preamplifier outputs balance, by a DC sweep."""
        self.session.command(f"dc vstring {level_v - OFFSET_SPAN_V:.6f} {level_v + OFFSET_SPAN_V:.6f} 0.001\n"
                             "let preamp = v(xcmp.third_p) - v(xcmp.third_n)\n"
                             "meas dc flip find v(string) when preamp=0")
        try:
            return self.session.values(["flip"])[0]
        except spice.SimulationError as error:
            raise BenchError(f"seed {self.seed}: the preamplifier does not balance within the sweep") from error

    def preamplifier(self, string_v):
        """Return the preamplifier's output (third_n minus third_p), its common level and the input
        difference (lpf minus string) at the operating point with the string at string_v and the clock low."""
        self.session.command(f"alter vstring dc={string_v:.9f}\nop\n"
                             "let preamp = v(xcmp.third_n) - v(xcmp.third_p)\n"
                             "let common = (v(xcmp.third_n) + v(xcmp.third_p))/2\n"
                             "let difference = v(xcmp.sense) - v(dacout)")
        return self.session.values(["preamp", "common", "difference"])

    def dc_offset(self, level_v, header, netlist_text):
        """Return the input difference at which the comparator balances at DC, the latch's share of it
        and the operating points taken.

        The latch's own balance, taken on a copy with this seed's draws, is the preamplifier output
        at which the comparator balances, so the string is bisected to that output.
        """
        _, common, _ = self.preamplifier(level_v)
        draws = listed_draws(self.session.command("listing e"), LATCH_PATH)
        latch_v, latch_points = latch_offset(self.folder, header, netlist_text, self.vdd, common, draws)
        string_v, slope, points = bisect_balance(lambda string: self.preamplifier(string)[0] - latch_v,
                                                 level_v - OFFSET_SPAN_V, level_v + OFFSET_SPAN_V,
                                                 BALANCE_TOLERANCE_V)
        difference = self.preamplifier(string_v)[2]
        return difference, -latch_v / slope, latch_points + points + 2

    def decide(self, string_v):
        """Fire the comparator once with the string at string_v and return the decision and difference.

        A transient that stops runs once more by gear, and the stop is printed.
        """
        self.session.command(f"alter vstring dc={string_v:.6f}")
        try:
            waves = self.transient()
        except spice.SimulationError as error:
            print(f"seed {self.seed}: the decision at {string_v * 1e3:.3f} mV stopped ({error}), "
                  f"trying again by gear", file=sys.stderr, flush=True)
            self.session.command("option method=gear")
            try:
                waves = self.transient()
            finally:
                self.session.command("option method=trap")
        return read_decision(waves, self.vdd)

    def transient(self):
        path = self.folder / "offset_decision.dat"
        if path.exists():
            path.unlink()
        self.session.command(f"tran 2p {DECISION_STOP:.4e} 0 {DECISION_MAX_STEP:.1e}")
        self.session.command(f"wrdata {path} v(xcmp.sense) v(dacout) v(sarclk) v(cmp)")
        waves = spice.read_wrdata(path, ["v(xcmp.sense)", "v(dacout)", "v(sarclk)", "v(cmp)"])
        spice.check_end_time(waves, DECISION_STOP)
        self.points += waves["time"].size
        return waves


def comparator_offset(workdir, header, netlist, vdd, level_v, seed, sigma=SIGMA_V):
    """Return the threshold bracket (lpf minus string at the flip), the decisions taken, their time
    points, and the DC balance with the latch's share of it and its operating points."""
    folder = Path(workdir) / f"offset_seed{seed}"
    folder.mkdir(exist_ok=True)
    deck = write_decision_deck(folder, header, netlist, vdd, level_v, seed, sigma)
    with Session(deck, folder, folder / "offset_session.log") as session:
        comparator = Decisions(session, folder, vdd, seed)
        dc, latch, operating_points = comparator.dc_offset(level_v, header, Path(netlist).read_text())
        centre = comparator.balance(level_v)
        differences = {}

        def decide(index):
            decided, differences[index] = comparator.decide(grid_voltage(centre, index))
            return decided

        _, _, decisions = flip_indices(decide, int(round(OFFSET_SPAN_V / GRID_STEP_V)))
    indices = sorted(decisions)
    low, high = offset_bracket([differences[index] for index in indices], [decisions[index] for index in indices])
    return {"low": low, "high": high, "decisions": len(indices), "time_points": comparator.points,
            "dc": dc, "latch": latch, "operating_points": operating_points}


def report(name, value, digits=4):
    print(f"{name} = {value + 0.0:.{digits}g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sinks", default=os.environ.get("SAR_SINKS", ",".join(str(value) for value in SINKS_UA)),
                        help="sink currents in uA (default SAR_SINKS, else 50)")
    arguments = parser.parse_args()
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set; run the bench with signoff sim")
    if not OSDI.is_file():
        raise SystemExit(f"no BSIM-CMG model at {OSDI}; set PDK_ROOT to the kit's root")
    missing = [cell for cell in CELLS if cell not in spice.subckt_names(netlist.read_text())]
    if missing:
        raise SystemExit(f"the netlist lacks {', '.join(missing)}")
    sinks = [float(value) for value in arguments.sinks.split(",") if value.strip()]

    try:
        compile_control(workdir)

        # Convert at each sink current without mismatch
        results = []
        for sink in sinks:
            print(f"converting at {sink:g} uA", file=sys.stderr, flush=True)
            result = convert(workdir, header, netlist, vdd, sink, tag=f"sink{sink:g}")
            results.append(result)
            print(f"sink {sink:g} uA: lpf {result['lpf_v'] * 1e3:.2f} mV, reading {result['reading']}, "
                  f"error {result['error_quarter_lsb']:+d} quarter LSB", file=sys.stderr, flush=True)
        # Judge readings only where lpf lies below the top tap
        lsb = results[0]["lsb_v"]
        report("sar_lsb_mv", lsb * 1e3)
        report("string_base_lsb", results[0]["base_lsb"])
        inside = [result for result in results if result["in_range"]]
        for result in results:
            if not result["in_range"]:
                print(f"sink {result['sink_ua']:g} uA: lpf {result['lpf_v'] / lsb:.1f} LSB is above the "
                      f"top tap, so its reading is not judged", file=sys.stderr, flush=True)
        report("sinks_above_range", len(results) - len(inside))
        if not inside:
            raise BenchError("lpf is above the top tap at every sink current")
        errors = [result["error_quarter_lsb"] for result in inside]
        report("reading_error_quarter_lsb", max(abs(value) for value in errors))
        offsets = [(result["offset_low_v"] + result["offset_high_v"]) / 2 for result in inside]
        report("nominal_offset_lsb", max(offsets, key=abs) / lsb)
        report("kickback_lpf_mv", max(result["kickback_lpf_v"] for result in results) * 1e3)
        report("kickback_input_lsb", max(result["kickback_sense_v"] for result in results) / lsb)
        report("settling_margin_ps", min(result["settling_margin_s"] for result in results) * 1e12)
        report("settling_error_lsb", max(result["settling_error_lsb"] for result in results))
        report("near_settling_margin_ps", min(result["near_settling_margin_s"] for result in inside) * 1e12)
        report("near_settling_error_lsb", max(result["near_settling_error_lsb"] for result in inside))
        report("power_sar_uw", max(result["power_w"] for result in results) * 1e6)

        # Find the comparator threshold with mismatch, at lpf's level for the offset sink current
        level = min(results, key=lambda result: abs(result["sink_ua"] - OFFSET_SINK_UA))["lpf_v"]
        offsets = []
        balances = []
        latches = []
        for seed in SEEDS:
            found = comparator_offset(workdir, header, netlist, vdd, level, seed)
            offsets.append((found["low"] + found["high"]) / 2 / lsb)
            balances.append(found["dc"] / lsb)
            latches.append(found["latch"] / lsb)
            print(f"seed {seed}: offset {offsets[-1]:+.3f} LSB, bracket {(found['high'] - found['low']) / lsb:.3f} "
                  f"LSB, {found['decisions']} decisions, {found['time_points']} time points; DC balance "
                  f"{balances[-1]:+.3f} LSB, latch {latches[-1]:+.3f} LSB of it, {found['operating_points']} "
                  f"operating points", file=sys.stderr, flush=True)
        report("offset_level_mv", level * 1e3)
        report("offset_worst_lsb", max(abs(value) for value in offsets))
        report("offset_mean_lsb", float(np.mean(offsets)))
        report("offset_sigma_lsb", float(np.std(offsets, ddof=1)))
        report("offset_dc_worst_lsb", max(abs(value) for value in balances))
        report("offset_dc_sigma_lsb", float(np.std(balances, ddof=1)))
        report("offset_dc_gap_lsb", max(abs(dc - decided) for dc, decided in zip(balances, offsets)))
        report("offset_latch_worst_lsb", max(abs(value) for value in latches))
        report("seeds", len(offsets))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        report("simulation_cpu_s", usage.ru_utime + usage.ru_stime)
    except (spice.SimulationError, BenchError, ComparatorError, measure.MeasurementError) as error:
        print(f"sar failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
