#!/usr/bin/env python3
"""Transistor lane bench"""

import argparse
import importlib.util
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import apd, corner  # noqa: E402
from rxlane import blocks, die, drive, levels, measure, offset, spice, wiring  # noqa: E402
from model.prbs import longest_run, prbs7, prbs31_long_runs  # noqa: E402

UI = 62.5e-12
BIT_RATE = 16e9
PREAMBLE_BITS = 32
COMPARED_BITS = 128
# The PRBS31 segment's 31 ones start this many bits into the compared bits, so both long runs are compared
LONG_RUN_LEAD = 16
LATENCY_WINDOW = (0.1e-9, 1.0e-9)
EYE_DELAYS = np.arange(0.0, 8 * UI, 0.25e-12)

OSDI = Path(os.environ.get("PDK_ROOT", "")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

LANE_BLOCKS = ["tia", "fetrim", "s2d", "ctle", "la", "dcoc", "slicer", "demux", "clkbuf", "bias", "sar_dac",
               "sarcmp"]
STANDIN_BLOCKS = [block for block in LANE_BLOCKS if block not in ("fetrim", "sarcmp")]
OUTPUTS = ["qa0", "qa1", "qa2", "qa3", "qb0", "qb1", "qb2", "qb3"]
PROBES = ["clk8", "clk8b", "clk2a", "clk2b", "la_p", "la_n", "lpf", "sar_clk"]
SUPPLIES = ["tia", "s2d", "ctle", "la", "dcoc", "slicer", "demux", "clk", "bias", "sar"]

# Photodiode
RESPONSIVITY = 0.4
BREAKDOWN = 10.0
CURRENT_ONE = 66.7e-6
CURRENT_ZERO = 16.7e-6
APD_POLE = 3.5e9
EDGE = 15e-12

# Clock phases in seconds after the 0 degree clock, one UI apart for the two demuxes
# These centre both demux stages on the transistor slicer output at typical.
PHASES = {"clk8": 0.0, "clk8b": UI, "clk4a": 90e-12, "clk2a": 210e-12,
          "clk4b": 90e-12 + UI, "clk2b": 210e-12 + UI}
PERIODS = {"clk8": 125e-12, "clk8b": 125e-12, "clk4a": 250e-12, "clk2a": 500e-12,
           "clk4b": 250e-12, "clk2b": 500e-12}
CLOCK_EDGE = 10e-12
REFERENCE_CURRENT = 20e-6

# SAR comparator clock, firing 1 ns after rx_sar changes the code on the word clock
SAR_PERIOD = 2e-9
SAR_FIRST_EDGE = 1e-9
SAR_START_CODE = 18
DATA_START = 0.319e-9

# Newton finds the closed offset loop only from a starting lpf near its 41.7 uA point,
# and then not with every solver setting, so the settings below are tried in turn on
# the operating point alone and the transient takes the first that converges.
# The first goes straight to gmin stepping by at most 2 a step, which reached the same lpf
# within 10 nV in about a third less time than the direct attempt and steps of 10.
LPF_NODESET = 0.07
LATCH_NODESETS = {"xslice_a.state_p": 0, "xslice_a.state_n": 1, "xslice_b.state_p": 0, "xslice_b.state_n": 1,
                  "xsar_cmp.state": 0, "xsar_cmp.state_bar": 1}
OPERATING_POINT_AIDS = ["rshunt=1e12 noopiter gminfactor=2", "rshunt=1e12", "klu rshunt=1e12",
                        "rshunt=1e10", "klu", "rshunt=1e12 gmin=1e-11"]

# Offset loop at an optical power
# The sink carries the photocurrent and the front-end offset at the trained trim code. The block
# runs give that offset to a few tens of nA, so a sink 2 % away is a wrong operating point.
# Over the compared bits, a whole PRBS7 period, the balanced loop held the mean LA output
# within 1.5 % of its mean magnitude at every corner, and an LA held at a rail reads 100 %.
SINK_TOLERANCE = 0.02
LA_IMBALANCE_LIMIT = 0.1


def load_bench(name):
    """Import another bench of the project as a module."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_model_bench():
    """Import the model bench, whose block runs and training give the lane its codes."""
    return load_bench("model")


def die_trims(seed, header, netlist, nominal, vdd, folder):
    """Run the trim searches on one die's own transistor decks and return its trims and figures.

    The front end's search (benches/balance.py) trims the dcoc integrator with zero asserted
    and then the front end at 5 uA, on the die's copies of the lane's front-end instances; the
    slicer search (rxlane.offset) trims both slicers on the die's copies of Xslice_a, Xslice_b,
    Xclk8 and Xclk8b. Both are the searches of the balance and offset benches.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    balance_bench = load_bench("balance")
    lsb = balance_bench.string_lsb(folder, header, nominal, vdd)
    front = balance_bench.run_seed(seed, folder, header, netlist, vdd, balance_bench.FRONT_TARGET, lsb, die=True)
    balance_bench.describe(front)
    if not front["converged"]:
        raise die.DieError(f"the front-end search of die {seed} found no operating point at {front.get('failed_at')}")
    faults = balance_bench.balance.faults(front, balance_bench.FE_BITS, balance_bench.DCOC_BITS)
    slicers = offset.trim_die_slicers(header, netlist, vdd, folder, seed)
    print(f"die {seed}: slicer codes {slicers['slicer_codes']}, before {slicers['slicer_before_mv']} mV, "
          f"after {slicers['slicer_after_mv']} mV", file=sys.stderr, flush=True)
    trims = {"dcoc": int(front["dcoc_code"]), "front": int(front["fe_code"]),
             "slicer0": int(slicers["slicer_codes"][0]), "slicer1": int(slicers["slicer_codes"][1])}
    figures = {"die_unbalanced": len(faults),
               "die_lpf_low_lsb": front["low_lpf_v"] / lsb,
               "die_la_offset_low_mv": front["low_la_mv"], "die_la_offset_high_mv": front["high_la_mv"],
               "die_slice_a_before_mv": slicers["slicer_before_mv"][0],
               "die_slice_b_before_mv": slicers["slicer_before_mv"][1],
               "die_slice_a_after_mv": slicers["slicer_after_mv"][0],
               "die_slice_b_after_mv": slicers["slicer_after_mv"][1]}
    if faults:
        print(f"die {seed}: unbalanced: {'; '.join(faults)}", file=sys.stderr, flush=True)
    return trims, figures


def signed_bits(code, bits=6):
    """Return the trim bits of a signed code, top bit first."""
    half = 1 << (bits - 1)
    if not -half <= code < half:
        raise ValueError(f"trim code {code} is outside {-half} .. {half - 1}")
    word = code & ((1 << bits) - 1)
    return [(word >> bit) & 1 for bit in range(bits - 1, -1, -1)]


def swap_standins(netlist, standins):
    """Replace the listed blocks of a netlist by their behavioural stand-ins."""
    texts = [(ROOT / "benches" / "standins" / f"{block}.sp").read_text() for block in standins]
    names = [name for text in texts for name in spice.subckt_names(text)]
    return spice.remove_subckts(netlist, names) + "\n".join(texts)


def set_phases(text):
    """Take clock phases in ps from a list such as clk4a=94,clk2a=281."""
    for item in filter(None, (part.strip() for part in text.split(","))):
        name, _, value = item.partition("=")
        if name not in PHASES or not value:
            raise SystemExit(f"cannot read clock phase {item}")
        PHASES[name] = float(value) * 1e-12
    for name, value in PHASES.items():
        report(f"phase_{name}_ps", value * 1e12)


def parse_standins(text):
    if not text:
        return []
    if text == "all":
        return list(STANDIN_BLOCKS)
    blocks = [block.strip() for block in text.split(",") if block.strip()]
    unknown = [block for block in blocks if block not in STANDIN_BLOCKS]
    if unknown:
        raise SystemExit(f"unknown stand-in blocks: {', '.join(unknown)}")
    return blocks


def photocurrent_pwl(bits, start, one=CURRENT_ONE, zero=CURRENT_ZERO):
    """Return PWL points of the photocurrent, held at its average before the data."""
    average = 0.5 * (one + zero)
    points = [(0.0, average)]
    previous = average
    for index, bit in enumerate(bits):
        level = one if bit else zero
        begin = start + index * UI
        if level != previous:
            points.append((begin, previous))
            points.append((begin + EDGE, level))
        previous = level

    # Hold the last level to the end, because pwl() in a B source extrapolates its last segment,
    # which is otherwise the last edge, and ramped the photocurrent to milliamperes after it
    points.append((start + len(bits) * UI, previous))
    return points


def pulse(name, vdd):
    """Return a clock source and its 50 ohm line into a clock buffer input."""
    period = PERIODS[name]
    delay = PHASES[name] % period
    expression = spice.clock_expression(vdd, delay, period, CLOCK_EDGE)
    return f"B{name} {name}_source 0 V = {expression}\nR{name} {name}_source {name}_in 50\n"


def write_deck(path, header, netlist, settings):
    """Write the lane transient deck."""
    vdd = settings["vdd"]
    lines = ["* Lane transient", f".include {header}", f".include {netlist}",
             f".include {settings['lane']}", ""]

    # Drive the clocks and the photocurrent from B sources, because every corner of a PULSE or
    # PWL source is a breakpoint that cuts the step tenfold, and these made a third of the time
    # points. Under the step ceiling the truncation error control still takes short steps on the edges.
    lines.append("* Photodiode current through its pole")
    points = photocurrent_pwl(settings["bits"], settings["data_start"], *settings["currents"])
    body = ", ".join(f"{time:.6e}, {value:.6e}" for time, value in points)
    lines.append("Bphoto 0 photo I = pwl(time, " + body + ")")
    lines.append("Rphoto photo 0 1")
    lines.append(f"Cphoto photo 0 {1 / (2 * np.pi * APD_POLE):.6e}")
    lines.append("Gphoto 0 pad photo 0 1")
    lines.append("Cjunction pad 0 80f")
    lines.append("Cpad pad 0 {150f*cscale}")
    lines.append("")

    lines.append("* Clocks")
    for name in PERIODS:
        lines.append(pulse(name, vdd).rstrip())
    lines.append("")

    lines.append("* SAR clock")
    expression = spice.clock_expression(vdd, SAR_FIRST_EDGE, SAR_PERIOD, CLOCK_EDGE)
    lines.append(f"Bsar_clk sar_clk_source 0 V = {expression}")
    lines.append("Rsar_clk sar_clk_source sar_clk_in 50")
    lines.append("")

    lines.append("* Supplies and reference")
    for group in SUPPLIES:
        lines.append(f"Vsupply_{group} vdd_{group} 0 {vdd}")
    lines.append(f"Ireference vdd_bias iref {REFERENCE_CURRENT:g}")
    lines.append("")

    lines.append("* Control levels")
    levels = {"z1": settings["z_code"] >> 1 & 1, "z0": settings["z_code"] & 1, "zero": 0}
    for bit, value in zip(range(6, -1, -1), signed_bits(settings["fe_trim"], 7)):
        levels[f"fe_trim{bit}"] = value
    for prefix, code in (("dcoc_trim", settings["dcoc_trim"]),
                         ("slice_a_trim", settings["slice_a_trim"]),
                         ("slice_b_trim", settings["slice_b_trim"])):
        for bit, value in zip(range(5, -1, -1), signed_bits(code)):
            levels[f"{prefix}{bit}"] = value
    # Hold a code near lpf, as rx_sar does while idle, so the comparator keeps firing near its
    # operating point. It is two taps below lpf rather than at it, because a latch that resolves
    # a balanced input for a whole clock phase can stop the solver.
    for bit in range(6, -1, -1):
        levels[f"sar_code{bit}"] = settings["sar_code"] >> bit & 1
    levels["sar_dither1"] = 0
    levels["sar_dither0"] = 0
    for name, value in levels.items():
        lines.append(f"Vlevel_{name} {name}_level 0 {vdd * value}")
        lines.append(f"Rlevel_{name} {name}_level {name} 1k")
    lines.append("")

    lines.append("* Lane")
    ports = ("pad clk8_in clk8b_in clk4a_in clk2a_in clk4b_in clk2b_in iref z1 z0 zero "
             + " ".join(f"dcoc_trim{bit}" for bit in range(5, -1, -1)) + " "
             + " ".join(f"fe_trim{bit}" for bit in range(6, -1, -1)) + " "
             + " ".join(f"slice_a_trim{bit}" for bit in range(5, -1, -1)) + " "
             + " ".join(f"slice_b_trim{bit}" for bit in range(5, -1, -1)) + " "
             + "sar_clk_in " + " ".join(f"sar_code{bit}" for bit in range(6, -1, -1))
             + " sar_dither1 sar_dither0 sar_cmp "
             + "qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 "
             + " ".join(f"vdd_{group}" for group in SUPPLIES) + " 0")
    lines.append(f"Xlane {ports} lane")
    lines.append("")

    lines.append("* Start the offset loop near its operating point")
    lines.append(f".nodeset v(xlane.lpf)={settings['lpf_nodeset']:.6g}")

    # Start each slicer's and the SAR comparator's latch in one state. Left balanced, the operating
    # point lands on their metastable middle, where the first solver setting's gmin and source
    # stepping failed at fast and took 19 minutes to do so. The first clock edges set the latches
    # long before the preamble ends.
    lines.append("* Start the latches in one state")
    for node, value in LATCH_NODESETS.items():
        lines.append(f".nodeset v(xlane.{node})={value * vdd:g}")
    aid = settings["aid"]
    if not settings.get("operating_point_only"):
        # KLU reached the operating point at ss and 0 C where Sparse did not, but its transient then
        # stopped 27 ps after a slicer clock edge with the step at 2.5e-24 s, and Sparse ran that transient
        aid = aid.replace("klu", "sparse")
    lines.append(f".option {aid}")
    lines.append("")

    # The split pairs of the SAR comparator do not converge to 1 pA of gate leakage, and the
    # time step collapses when its latch resets unless the charge tolerance is 0.1 aC
    lines.append(".option abstol=1e-9 chgtol=1e-16")

    # Loosen the truncation error control. At fast the default of 7 rejected 1215 of 6188 time
    # points, and 25 rejected 52 of 3939 in 39 % less CPU time with the same eye, errors and energy.
    lines.append(".option trtol=25")
    lines.append("")

    lines.append("* Logic input load")
    for name in OUTPUTS + ["sar_cmp"]:
        lines.append(f"Cload_{name} {name} 0 1f")
    lines.append("")

    vectors = [f"let {name} = v({name})" for name in OUTPUTS]
    vectors += [f"let {name} = v(xlane.{name})" for name in PROBES]
    vectors += ["let pad_voltage = v(pad)"]
    if settings.get("sink_meter"):
        vectors += ["let photo_current = v(photo)", "let sink_current = i(v.xlane.vmeter_sink)"]
    vectors += [f"let supply_{group} = i(vsupply_{group})" for group in SUPPLIES]
    # Turn each meter's current to the supply sources' sign, negative while it delivers
    vectors += [f"let meter_{name} = -i(v.xlane.vmeter_{name})" for name in settings["meters"]]
    names = (OUTPUTS + PROBES + ["pad_voltage"] + [f"supply_{group}" for group in SUPPLIES]
             + [f"meter_{name}" for name in settings["meters"]])
    if settings.get("sink_meter"):
        names += ["photo_current", "sink_current"]
    if settings.get("operating_point_only"):
        prints = ["print v(xlane.lpf)"]
        if settings.get("sink_meter"):
            prints += ["print v(photo)", "print i(v.xlane.vmeter_sink)"]
        lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", "op",
                  *prints, "quit", ".endc", ".end"]
        Path(path).write_text("\n".join(lines) + "\n")
        return names
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1",
              f"tran 1p {settings['stop']:.6e} 0 {settings['max_step']:.3e}",
              *vectors, "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata {settings['waves']} {' '.join(names)}", "quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return names


def report(name, value, digits=4):
    print(f"{name} = {value + 0.0:.{digits}g}", flush=True)


def measure_lane(waves, settings):
    """Print the lane figures from its waveforms."""
    vdd = settings["vdd"]
    time = waves["time"]
    sent = settings["bits"]
    sent_times = settings["data_start"] + UI * np.arange(sent.size)

    # Recover the bits in transmission order
    edges_a, bits_a = measure.sample_outputs(time, [waves[f"qa{i}"] for i in range(4)],
                                             waves["clk2a"], vdd)
    edges_b, bits_b = measure.sample_outputs(time, [waves[f"qb{i}"] for i in range(4)],
                                             waves["clk2b"], vdd)
    stream, stream_times = measure.interleave(edges_a, bits_a, edges_b, bits_b,
                                              PHASES["clk2b"] - PHASES["clk2a"])
    result = measure.align(stream, stream_times, sent, sent_times, PREAMBLE_BITS,
                           settings["compared"], *LATENCY_WINDOW)
    report("bit_errors", result["errors"])
    report("bits_compared", result["compared"])
    report("latency_min_ps", result["latency_min"] * 1e12)

    # Measure the eye at the slicer input
    difference = waves["la_p"] - waves["la_n"]
    opening = measure.eye(time, difference, sent, sent_times, PREAMBLE_BITS,
                          settings["compared"], UI, EYE_DELAYS)
    report("eye_width_ui", opening["width"])
    report("eye_height_mv", opening["height"] * 1e3)
    report("eye_centre_delay_ps", opening["centre"] * 1e12)

    # Measure the LA output levels at the eye centre
    pair = levels.pair_levels(time, waves["la_p"], waves["la_n"], sent, sent_times, PREAMBLE_BITS,
                              settings["compared"], opening["centre"])
    for key in ("p_high", "p_low", "n_high", "n_low", "p_swing", "n_swing", "common_mode",
                "high_difference", "low_difference", "offset"):
        report(f"la_{key}_mv", pair[key] * 1e3)

    # Compare the slicer clocks with the eye centre
    for clock, parity in (("clk8", 0), ("clk8b", 1)):
        rises = measure.rising_edges(time, waves[clock], vdd / 2)
        index = np.arange(PREAMBLE_BITS + parity, PREAMBLE_BITS + settings["compared"], 2)
        centres = sent_times[index] + opening["centre"]
        nearest = rises[np.searchsorted(rises, centres).clip(0, rises.size - 1)]
        earlier = rises[(np.searchsorted(rises, centres) - 1).clip(0, rises.size - 1)]
        offset = np.where(np.abs(nearest - centres) < np.abs(earlier - centres),
                          nearest - centres, earlier - centres)
        report(f"{clock}_from_eye_centre_ps", np.mean(offset) * 1e12)

    # Sum the supply power
    start = sent_times[PREAMBLE_BITS]
    stop = start + settings["compared"] * UI
    total = 0.0
    for group in SUPPLIES:
        power = measure.average_power(time, waves[f"supply_{group}"], vdd, start, stop)
        report(f"power_{group}_mw", power * 1e3)
        total += power
    report("power_total_mw", total * 1e3)
    report("energy_pj_per_bit", total / BIT_RATE * 1e12)

    # Split the supplies block by block
    # Ireference is the bench's 20 uA into iref, drawn from vdd_bias outside any block.
    blocks_total = 0.0
    for name in settings["meters"]:
        power = measure.average_power(time, waves[f"meter_{name}"], vdd, start, stop)
        report(f"block_{name}_uw", power * 1e6)
        report(f"block_{name}_fj_per_bit", power / BIT_RATE * 1e15)
        blocks_total += power
    reference = vdd * REFERENCE_CURRENT
    report("block_reference_uw", reference * 1e6)
    report("block_reference_fj_per_bit", reference / BIT_RATE * 1e15)
    blocks_total += reference
    report("block_sum_pj_per_bit", blocks_total / BIT_RATE * 1e12)
    report("block_sum_error_pct", abs(blocks_total - total) / total * 100)

    # Report the operating point
    report("tia_input_v", waves["pad_voltage"][0])
    report("lpf_start_v", waves["lpf"][0])
    report("lpf_end_v", waves["lpf"][-1])

    # Measure the pattern on lpf over the compared bits
    window = (time >= start) & (time <= stop)
    ripple = np.ptp(waves["lpf"][window])
    report("lpf_ripple_mv", ripple * 1e3)
    report("lpf_ripple_lsb", ripple / settings["sar_lsb_v"])
    return opening["height"] * 1e3


def searched_inputs(model_bench, header, netlist_text, folder, vdd, power_dbm):
    """Block runs and the codes that training and the search find at an optical power, seed 1."""
    folder = Path(folder)
    parameters, path = blocks.run(header, netlist_text, folder, os.environ["SIGNOFF_CORNER"], vdd)
    found = model_bench.run_logic(path, power_dbm, [1], folder)[0]
    one, zero = drive.photocurrents(power_dbm, int(found["stop_code"]))
    eye = corner.noiseless_eye(parameters, int(found["ctle_code"]), swing_a=one - zero)
    return {"parameters": parameters, "parameters_path": path,
            "model_eye_height_mv": eye["height"] * 1e3, "codes": found}


def check_offset_loop(waves, settings, parameters, front_trim):
    """Check that the dcoc sinks the photocurrent at the start and over the compared bits, and balances the LA."""
    time = waves["time"]
    start = settings["data_start"] + UI * PREAMBLE_BITS
    stop = start + settings["compared"] * UI
    window = (time >= start) & (time <= stop)
    expected = drive.expected_sink(parameters, waves["photo_current"][0], front_trim)
    shortfall = drive.sink_balance(expected, waves["sink_current"][0], SINK_TOLERANCE)
    report("start_sink_shortfall_pct", shortfall * 100)
    photocurrent = drive.window_mean(time, waves["photo_current"], start, stop)
    sink = drive.window_mean(time, waves["sink_current"], start, stop)
    expected = drive.expected_sink(parameters, photocurrent, front_trim)
    report("window_photocurrent_ua", photocurrent * 1e6)
    report("window_sink_ua", sink * 1e6)
    report("window_sink_shortfall_pct", drive.sink_balance(expected, sink, SINK_TOLERANCE) * 100)
    report("lpf_drift_lsb", (np.interp(stop, time, waves["lpf"]) - waves["lpf"][0]) / settings["sar_lsb_v"])
    report("pad_ripple_mv", np.ptp(waves["pad_voltage"][window]) * 1e3)
    imbalance = drive.imbalance(time, waves["la_p"] - waves["la_n"], start, stop)
    report("la_imbalance_pct", imbalance * 100)
    if abs(imbalance) > LA_IMBALANCE_LIMIT:
        raise drive.DriveError(f"the mean LA output over the compared bits is {imbalance * 100:+.1f} % of "
                               f"its magnitude, more than {LA_IMBALANCE_LIMIT * 100:g} %, so the offset loop "
                               "is not balanced")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standins", default=os.environ.get("LANE_STANDINS", ""),
                        help="all, or blocks to replace by behavioural stand-ins")
    parser.add_argument("--compared", type=int, default=COMPARED_BITS)
    # A 2 ps step ceiling halved the run time against 1 ps and moved the slow eye by 0.4 mV. A 3 ps
    # ceiling took 3932 time points at slow and 4973 at fast, against 5794 and 6187 at 2 ps in the
    # sign-off run of 8af1c15, and moved the eyes by at most 1.3 mV and 0.004 UI. At 4 ps the fast
    # transient stopped 22 ps in, where the first clock edges set the latches.
    parser.add_argument("--max-step", type=float, default=3e-12)
    parser.add_argument("--data-start", type=float, default=DATA_START)
    parser.add_argument("--phases", default=os.environ.get("LANE_PHASES", ""),
                        help="clock phases in ps after clk8, as clk4a=94,clk2a=281")
    parser.add_argument("--wire-doubled", default=os.environ.get("LANE_WIRE_DOUBLED", ""),
                        help="all, or blocks whose own nets and output nets carry twice cwire")
    parser.add_argument("--pattern", choices=("prbs7", "prbs31"), default=os.environ.get("LANE_PATTERN", "prbs7"),
                        help="prbs31 sends the stretch of PRBS31 that holds its 31 ones and 28 zeros, "
                             f"the ones from compared bit {LONG_RUN_LEAD}")
    parser.add_argument("--die", type=int, default=int(os.environ.get("LANE_DIE", "0")),
                        help="run die N of rxlane.die, every transistor its own 15 mV threshold draw, "
                             "at the trims that the searches find on that die's own decks")
    parser.add_argument("--power-dbm", type=float, default=None,
                        help="average optical power; without it the lane takes the specification's 50 uA drive")
    arguments = parser.parse_args()
    power_dbm = arguments.power_dbm
    standins = parse_standins(arguments.standins)
    set_phases(arguments.phases)
    try:
        doubled = wiring.parse_blocks(arguments.wire_doubled)
    except ValueError as error:
        raise SystemExit(str(error))

    # Take the corner's header and netlist from sign-off
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set; run the bench with signoff sim")
    if not OSDI.is_file():
        raise SystemExit(f"no BSIM-CMG model at {OSDI}; set PDK_ROOT to the kit's root")
    if arguments.die and (standins or arguments.wire_doubled):
        raise SystemExit("a die runs on its own transistors, without stand-ins or doubled wire")
    netlist_text = swap_standins(netlist_text, standins)
    missing = [block for block in LANE_BLOCKS if block not in spice.subckt_names(netlist_text)]
    if missing:
        raise SystemExit(f"the netlist lacks {', '.join(missing)}")
    lane_text = (ROOT / "analog" / "lane.sp").read_text()
    if doubled:
        print(f"wire load doubled on: {', '.join(doubled)}", file=sys.stderr)
        netlist_text = wiring.double_subckt_wire(netlist_text, doubled)
        lane_text = wiring.double_lane_wire(lane_text, doubled)
    netlist = workdir / "lane_netlist.sp"
    netlist.write_text(netlist_text)
    if arguments.die:
        die_text, lane_text = die.die_netlist(netlist_text, lane_text, arguments.die)
        netlist = workdir / "lane_die_netlist.sp"
        netlist.write_text(die_text)
        report("die", arguments.die)
    if standins:
        print(f"stand-ins: {', '.join(standins)}", file=sys.stderr)

    # Meter the dcoc sink at an optical power
    if power_dbm is not None:
        lane_text = drive.meter_sink(lane_text)

    # Meter each instance's supply in a copy of the lane
    lane_text, meters = wiring.meter_supplies(lane_text)
    lane = workdir / "lane_metered.sp"
    lane.write_text(lane_text)

    # Find the codes on the model of this corner
    model_bench = load_model_bench()
    if power_dbm is None:
        found = model_bench.lane_inputs(header, netlist_text, workdir / "model", os.environ["SIGNOFF_CORNER"],
                                        vdd)
    else:
        found = searched_inputs(model_bench, header, netlist_text, workdir / "model", vdd, power_dbm)
    codes = found["codes"]
    if not codes["flags"].get("locked"):
        print(f"lane failed: training did not lock on the model, flags {codes['flags']}", file=sys.stderr)
        return 1
    trims = codes["trims"]
    if arguments.die:
        try:
            trims, figures = die_trims(arguments.die, header, netlist, workdir / "lane_netlist.sp", vdd,
                                       workdir / "die")
        except (die.DieError, spice.SimulationError, offset.MeasurementError) as error:
            print(f"lane failed: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            report(name, value)
    code = int(codes["stop_code"])
    report("dcoc_trim", trims["dcoc"])
    report("front_trim", trims["front"])
    report("slice_a_trim", trims["slicer0"])
    report("slice_b_trim", trims["slicer1"])
    report("ctle_code", codes["ctle_code"])

    # Set the drive
    gain = apd.gain(code, BREAKDOWN)
    currents = (CURRENT_ONE, CURRENT_ZERO)
    if power_dbm is not None:
        try:
            currents = drive.photocurrents(power_dbm, code)
        except drive.DriveError as error:
            print(f"lane failed: {error}", file=sys.stderr)
            return 1
    average = 0.5 * sum(currents)
    if power_dbm is not None:
        report("power_dbm", power_dbm)
    report("bias_code", code)
    report("apd_gain", gain)
    report("optical_average_dbm", 10 * np.log10(average / (gain * RESPONSIVITY) / 1e-3))

    # Start lpf where the dcoc transfer sinks the average and the front-end offset
    # The fixed start was found at 41.7 uA and lies 0.19 to 0.31 V low at the -17 dBm levels.
    lpf_nodeset = LPF_NODESET
    if power_dbm is not None:
        report("current_one_ua", currents[0] * 1e6)
        report("current_zero_ua", currents[1] * 1e6)
        report("current_average_ua", average * 1e6)
        try:
            sink = drive.expected_sink(found["parameters"], average, trims["front"])
            lpf_nodeset = drive.lpf_for_sink(found["parameters"]["dcoc_transfer"], sink)
        except drive.DriveError as error:
            print(f"lane failed: {error}", file=sys.stderr)
            return 1
        report("expected_sink_ua", sink * 1e6)
        report("lpf_nodeset_v", lpf_nodeset)
    data_bits = PREAMBLE_BITS + arguments.compared
    stop = arguments.data_start + data_bits * UI + LATENCY_WINDOW[1] + 0.25e-9
    count = int(np.ceil((stop - arguments.data_start) / UI)) + 1
    if arguments.pattern == "prbs31":
        bits = prbs31_long_runs(count, PREAMBLE_BITS + LONG_RUN_LEAD)
    else:
        bits = prbs7(count)
    report("pattern_prbs", 31 if arguments.pattern == "prbs31" else 7)
    report("longest_run_bits", longest_run(bits[PREAMBLE_BITS:PREAMBLE_BITS + arguments.compared]))
    settings = {"vdd": vdd, "bits": bits, "data_start": arguments.data_start, "stop": stop,
                "max_step": arguments.max_step, "z_code": int(codes["ctle_code"]),
                "dcoc_trim": trims["dcoc"], "fe_trim": trims["front"],
                "slice_a_trim": trims["slicer0"], "slice_b_trim": trims["slicer1"],
                "compared": arguments.compared, "sar_lsb_v": found["parameters"]["sar"]["lsb_v"],
                "waves": workdir / "lane.dat", "lane": lane, "meters": list(meters),
                "currents": currents, "lpf_nodeset": lpf_nodeset, "sink_meter": power_dbm is not None}

    # Find solver settings that reach the operating point
    operating_deck = workdir / "lane_op.sp"
    settings["sar_code"] = SAR_START_CODE
    for aid in OPERATING_POINT_AIDS:
        settings["aid"] = aid
        write_deck(operating_deck, header, netlist, {**settings, "operating_point_only": True})
        try:
            output = spice.run(operating_deck, workdir, workdir / "lane_op.log")
            break
        except spice.SimulationError:
            print(f"operating point failed with {aid}", file=sys.stderr, flush=True)
    else:
        print("lane failed: no solver setting reached the operating point", file=sys.stderr)
        return 1
    print(f"operating point reached with {aid}", file=sys.stderr, flush=True)

    # Set the SAR code two taps below lpf
    lpf_match = re.search(r"v\(xlane\.lpf\)\s*=\s*(\S+)", output)
    if not lpf_match:
        print("lane failed: the operating point printed no lpf", file=sys.stderr)
        return 1
    settings["sar_code"] = int(np.clip(np.floor(float(lpf_match.group(1)) / settings["sar_lsb_v"] - 0.5) - 2, 0, 127))
    report("sar_code", settings["sar_code"])

    # Check that the dcoc sinks the photocurrent at the operating point
    if settings["sink_meter"]:
        report("operating_lpf_v", float(lpf_match.group(1)))
        photo_match = re.search(r"v\(photo\)\s*=\s*(\S+)", output)
        sink_match = re.search(r"i\(v\.xlane\.vmeter_sink\)\s*=\s*(\S+)", output)
        if not photo_match or not sink_match:
            print("lane failed: the operating point printed no photocurrent or sink current", file=sys.stderr)
            return 1
        report("operating_photocurrent_ua", float(photo_match.group(1)) * 1e6)
        report("operating_sink_ua", float(sink_match.group(1)) * 1e6)
        try:
            expected = drive.expected_sink(found["parameters"], float(photo_match.group(1)), trims["front"])
            shortfall = drive.sink_balance(expected, float(sink_match.group(1)), SINK_TOLERANCE)
        except drive.DriveError as error:
            print(f"lane failed: operating point: {error}", file=sys.stderr)
            return 1
        report("operating_sink_shortfall_pct", shortfall * 100)

    # Simulate
    deck = workdir / "lane.sp"
    names = write_deck(deck, header, netlist, settings)
    print(f"simulating {stop * 1e9:.2f} ns in {workdir}", file=sys.stderr, flush=True)
    try:
        spice.run(deck, workdir, workdir / "lane.log")
        waves = spice.read_wrdata(settings["waves"], names)
        spice.check_end_time(waves, stop)
        eye_height_mv = measure_lane(waves, settings)
        if settings["sink_meter"]:
            check_offset_loop(waves, settings, found["parameters"], trims["front"])
        if arguments.pattern == "prbs7":
            report("model_eye_height_mv", found["model_eye_height_mv"])
            report("model_eye_error_pct", abs(found["model_eye_height_mv"] - eye_height_mv) / eye_height_mv * 100)
        else:
            # The model's noiseless eye is of the repeated PRBS7, so it is printed apart from this pattern's
            print("lane: the model eye below is the repeated PRBS7's, not this pattern's", file=sys.stderr)
            report("model_prbs7_eye_height_mv", found["model_eye_height_mv"])
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        report("simulation_cpu_s", usage.ru_utime + usage.ru_stime)
    except (spice.SimulationError, measure.MeasurementError, drive.DriveError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
