"""SAR comparator threshold and noise without mismatch"""

import os
import re
from pathlib import Path

import numpy as np

from rxlane import spice

PERIOD = 2e-9
CLOCK_EDGE = 10e-12
SOLVER_TRAPEZOIDAL = ".option abstol=1e-9 chgtol=1e-16"
SOLVER_GEAR = ".option abstol=1e-9 chgtol=1e-16 method=gear"
SWEEP_SPAN_V = 40e-3
STAIR_STEPS = 6
STAIR_STEP_V = 0.8e-3
# Every step is widened four times when the latch's own offset takes the threshold out of the window
STEP_WIDENING = (1, 4, 16)
MAX_STEP = 5e-12
NOISE_BAND_HZ = (1e3, 100e9)
FIGURE = re.compile(r"^\s*(preamp_flip_v|preamp_gain|preamp_noise_v)\s*=\s*(\S+)", re.MULTILINE)


class ComparatorError(RuntimeError):
    """A comparator run that gave no threshold or no noise."""


def osdi_path():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ComparatorError("PDK_ROOT is not set, so the ASAP7 device models cannot be loaded")
    return Path(kit) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


def staircase(centre_v, step_v=STAIR_STEP_V, steps=STAIR_STEPS):
    """Return PWL points that step the string side by step_v each clock around centre_v."""
    points = []
    for step in range(steps):
        value = centre_v + (step - steps / 2 + 0.5) * step_v
        start = step * PERIOD + 0.1e-9 if step else 0.0
        points.append(f"{start:.4e} {value:.6f} {(step + 1) * PERIOD + 0.05e-9:.4e} {value:.6f}")
    return " ".join(points)


def trial_times(time, clock, vdd, start, stop):
    """Return the rising clock crossings of vdd/2 between start and stop."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    above = clock > vdd / 2
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (vdd / 2 - clock[index]) / (clock[index + 1] - clock[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    return edges[(edges > start) & (edges < stop)]


def offset_bracket(differences, decisions):
    """Return the threshold bracket from input differences (lpf minus string) and decisions.

    A decision of 1 means the lpf side was taken as the higher. The threshold lies
    above every difference that gave 0 and below every one that gave 1.
    """
    differences = np.asarray(differences, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if differences.size == 0 or differences.shape != decisions.shape:
        raise ComparatorError("the threshold needs one decision for each input difference")
    if not np.all(np.isfinite(differences)):
        raise ComparatorError("an input difference is not a finite number")
    if decisions.all() or not decisions.any():
        raise ComparatorError("every decision went one way, so the threshold is not bracketed")
    low = differences[~decisions].max()
    high = differences[decisions].min()
    if low >= high:
        raise ComparatorError(f"the decisions cross: 0 at {low * 1e3:.3f} mV and 1 at {high * 1e3:.3f} mV")
    return low, high


def read_sweep(output):
    """Return the preamplifier balance, its gain and its input noise from the sweep deck's log."""
    figures = {}
    for name, value in FIGURE.findall(output):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in ("preamp_flip_v", "preamp_gain", "preamp_noise_v") if name not in figures]
    if missing:
        raise ComparatorError(f"the sweep deck printed no {', '.join(missing)}")
    if not all(np.isfinite(value) for value in figures.values()):
        raise ComparatorError("the sweep deck printed a value that is not finite")
    if abs(figures["preamp_gain"]) < 1.0:
        raise ComparatorError(f"the preamplifier gain of {figures['preamp_gain']:.3g} is below one")
    return figures


def deck_text(header, netlist, vdd, level_v, centre_v=None, step_v=STAIR_STEP_V, solver=SOLVER_GEAR):
    """Comparator alone on lpf and the string: a sweep and noise run, or a staircase around centre_v."""
    lines = ["* SAR comparator threshold", f".include {header}", f".include {netlist}", "", solver, "",
             "* Supplies and reference",
             f"Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "Xbias iref nbias pbias vdd 0 bias", "",
             "* lpf side at its level, string side through the switch tree resistance",
             f"Vlevel lpf 0 DC {level_v} AC 1",
             f"Vstring string 0 {level_v}" if centre_v is None else
             "Vstring string 0 PWL(" + staircase(centre_v, step_v) + ")",
             "Rstring string dacout 50k noisy=0", "Cstring dacout 0 2f", ""]
    if centre_v is None:
        lines += ["* Hold the latch in reset", "Vclock clk_source 0 0"]
    else:
        width = PERIOD / 2 - CLOCK_EDGE
        lines += ["* Clock at 500 MHz",
                  f"Vclock clk_source 0 PULSE(0 {vdd} 1e-9 {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} "
                  f"{width:.4e} {PERIOD:.4e})"]
    lines += ["Rclock clk_source clk_in 50 noisy=0", "Xclkbuf clk_in sarclk vdd 0 clkbuf",
              "Xcmp lpf dacout sarclk cmp pbias vdd 0 sarcmp", "Ccmp cmp 0 1f",
              f".ic v(xcmp.state)={vdd} v(xcmp.state_bar)=0", ""]
    if centre_v is None:
        # The latch samples the preamplifier output, so the preamplifier's output noise over
        # its own bandwidth, divided by its DC gain, is the noise of a decision. The latch's
        # own noise, divided by that gain, is left out.
        body = [f"dc Vstring {level_v - SWEEP_SPAN_V:.6f} {level_v + SWEEP_SPAN_V:.6f} 0.001",
                "let preamp = v(xcmp.third_p) - v(xcmp.third_n)",
                "meas dc flip find v(string) when preamp=0",
                'echo "preamp_flip_v = $&flip"',
                "alter Vstring dc = $&flip",
                "op",
                "ac lin 1 1k 1k",
                "let gain = mag(v(xcmp.third_p) - v(xcmp.third_n))",
                'echo "preamp_gain = $&gain"',
                "set gain = $&gain",
                f"noise v(xcmp.third_p, xcmp.third_n) Vlevel dec 10 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
                "setplot noise2",
                "let input_noise = onoise_total/$gain",
                'echo "preamp_noise_v = $&input_noise"']
    else:
        body = [f"tran 2p {STAIR_STEPS * PERIOD + 1e-9:.4e} 0 {MAX_STEP:.0e}",
                "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                "wrdata offset_tran.dat v(xcmp.sense) v(dacout) v(sarclk) v(cmp)"]
    return "\n".join(lines + [".control", f"pre_osdi {osdi_path()}", "set num_threads=1", *body,
                              "quit", ".endc", ".end"]) + "\n"


def nominal(folder, header, netlist, vdd, level_v, progress=print):
    """Threshold (lpf minus string at the flip) and input noise of the comparator without mismatch.

    Returns a dict with offset_v, bracket_v, preamp_gain and noise_v.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Find the preamplifier balance and its noise
    deck = folder / "comparator_sweep.sp"
    deck.write_text(deck_text(header, netlist, vdd, level_v))
    sweep = read_sweep(spice.run(deck, folder, folder / "comparator_sweep.log"))
    centre = sweep["preamp_flip_v"]
    progress(f"comparator: preamplifier balances with the string at {centre * 1e3:.2f} mV, "
             f"gain {sweep['preamp_gain']:.3g}, input noise {sweep['preamp_noise_v'] * 1e6:.0f} uV rms")

    # Step the string across the balance, one decision a clock
    # Either integration method stopped at some firings where the other ran, so a staircase
    # that stops runs once more with the other method, and then with wider steps.
    names = ["v(xcmp.sense)", "v(dacout)", "v(sarclk)", "v(cmp)"]
    stop = STAIR_STEPS * PERIOD + 1e-9
    difference = decided = None
    for widening in STEP_WIDENING:
        step_v = widening * STAIR_STEP_V
        deck = folder / "comparator_staircase.sp"
        finished = False
        for method, solver in (("gear", SOLVER_GEAR), ("trapezoidal", SOLVER_TRAPEZOIDAL)):
            deck.write_text(deck_text(header, netlist, vdd, level_v, centre, step_v, solver))
            log = folder / f"comparator_staircase_{widening}_{method}.log"
            try:
                spice.run(deck, folder, log)
                finished = True
                break
            except spice.SimulationError as error:
                progress(f"comparator: the {method} staircase of {step_v * 1e3:.1f} mV steps stopped ({error})")
        if not finished:
            continue
        waves = spice.read_wrdata(folder / "offset_tran.dat", names)
        spice.check_end_time(waves, stop)
        time = waves["time"]
        firings = trial_times(time, waves["v(sarclk)"], vdd, 0.5e-9, STAIR_STEPS * PERIOD + 0.5e-9)
        if firings.size != STAIR_STEPS:
            raise ComparatorError(f"the staircase fired {firings.size} times, not {STAIR_STEPS}")
        difference = np.interp(firings, time, waves["v(xcmp.sense)"] - waves["v(dacout)"])
        decided = np.interp(firings + PERIOD / 2 - 20e-12, time, waves["v(cmp)"]) > vdd / 2
        if decided.any() and not decided.all():
            break
        progress(f"comparator: every decision went one way with {step_v * 1e3:.1f} mV steps")
    if difference is None:
        raise ComparatorError("every staircase stopped with both integration methods")
    low, high = offset_bracket(difference, decided)
    return {"offset_v": float((low + high) / 2), "bracket_v": float(high - low),
            "preamp_gain": sweep["preamp_gain"], "noise_v": sweep["preamp_noise_v"]}
