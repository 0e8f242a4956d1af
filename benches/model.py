#!/usr/bin/env python3
"""Bit-by-bit model bench"""

import argparse
import importlib.util
import json
import math
import os
import resource
import sys

import numpy
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import apd, ber, corner, lpf, pulse  # noqa: E402
from rxlane import blocks  # noqa: E402
from model.prbs import prbs7, prbs31_long_runs  # noqa: E402

SEEDS = range(1, 21)
SWEEP_CODES = list(range(230, apd.CODE_MAX + 1))
# A pulse run stands for powers within this of its own
RATED_TOLERANCE_DB = 0.5
RATED_RUNS = 3
# Bits of the PRBS31 stretch, its 31 ones at the middle; the loop forgets a run in about 1000 bits at fast
LONG_SEGMENT_BITS = 4096
TRAINING_JOBS = int(os.environ.get("TRAINING_JOBS", "4"))


class LogicHarnessMissing(RuntimeError):
    """The training harness that runs the RTL on the corner parameters is not there."""


def report(name, value, digits=4):
    print(f"{name} = {value + 0.0:.{digits}g}", flush=True)


def signoff_inputs():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        corner_name = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set; run the bench with signoff sim")
    return folder, header, netlist, corner_name, vdd


def load_training():
    path = ROOT / "tb" / "logic" / "training.py"
    if not path.exists():
        raise LogicHarnessMissing("tb/logic/training.py is missing, so training and the search "
                                  "cannot run on the corner parameters")
    spec = importlib.util.spec_from_file_location("training", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not callable(getattr(module, "run_training", None)):
        raise LogicHarnessMissing("tb/logic/training.py has no run_training")
    return module


def run_logic(parameters_path, power_dbm, seeds, folder):
    """Training and the bias search in the RTL on the corner parameters, one result a seed."""
    training = load_training()
    print(f"model: training and search at {power_dbm:g} dBm on seeds {seeds[0]} to {seeds[-1]}",
          flush=True)
    # Run the seeds in up to four simulations at once, which shortens the bench but not its CPU time
    jobs = min(TRAINING_JOBS, os.cpu_count() or 1)
    results = training.run_training(Path(folder) / "training", parameters_path, list(seeds), power_dbm, jobs=jobs)
    for result in results:
        if result["search_time_us"] is None:
            raise RuntimeError(f"seed {result['seed']} has no search time: the search never "
                               f"reached WAIT or PARK (state {result['train_state']})")
        if not result["flags"].get("locked"):
            print(f"model: seed {result['seed']} did not lock, flags {result['flags']}", flush=True)
        if result["flags"].get("ctle_unmeasured"):
            print(f"model: seed {result['seed']} locked with the CTLE step unmeasured", flush=True)
    return results


def worst_seed(results, nearest):
    """Code of the seed farthest from the code nearest M_opt, that distance, and the longest search.

    Of two seeds equally far, the higher code is taken, because it has the larger shot noise.
    """
    if not results:
        raise RuntimeError("training returned no seeds")
    codes = [int(result["stop_code"]) for result in results]
    errors = [abs(code - nearest) for code in codes]
    worst = max(range(len(codes)), key=lambda index: (errors[index], codes[index]))
    return codes[worst], errors[worst], max(float(result["search_time_us"]) for result in results)


def trained_ctle(results):
    """CTLE code that most seeds chose (the lower of equal counts), the seeds that chose
    another, and the mean count of each code's errors over the seeds."""
    if not results:
        raise RuntimeError("training returned no seeds")
    codes = [int(result["ctle_code"]) for result in results]
    counts = [codes.count(code) for code in range(corner.CTLE_CODES)]
    chosen = max(range(corner.CTLE_CODES), key=lambda code: (counts[code], -code))
    errors = []
    for code in range(corner.CTLE_CODES):
        values = [result["ctle_errors"][code] for result in results]
        errors.append(sum(values) / len(values))
    return chosen, len(codes) - counts[chosen], errors


class RatedRuns:
    """Step runs at the levels of an optical power, bias code and CTLE code, in the bench's run folder."""

    def __init__(self, header, folder, parameters, vdd):
        self.header = header
        self.folder = Path(folder)
        self.parameters = parameters
        self.vdd = vdd
        self.limiter, _ = corner.amplifier(parameters)
        self.runs = {}
        self.clamped = []

    def pulse(self, power_dbm, code, ctle_code, kind="pattern"):
        """A run of the pattern, or of the steps of both edges, at a power and codes."""
        key = (kind, round(power_dbm, 2), int(code), int(ctle_code))
        if key not in self.runs:
            name = f"rated_{len(self.runs)}"
            zero, one = corner.levels(key[1], key[2])
            print(f"model: {kind} run {name} at {key[1]:.2f} dBm, code {key[2]} and CTLE code {key[3]:02b}, "
                  f"{zero * 1e6:.1f} to {one * 1e6:.1f} uA", flush=True)
            arguments = (self.header, self.folder / "blocks_netlist.sp", self.folder / "rated", name,
                         self.parameters["model"]["la_load_f"], (zero, one), key[3], self.vdd)
            if kind == "pattern":
                self.runs[key] = blocks.rated_pattern(*arguments, prbs7(corner.PATTERN_BITS))
            else:
                run = blocks.rated_pulse(*arguments)
                try:
                    corner.rated_link(self.parameters, run, key[2], limiter=self.limiter)
                    self.runs[key] = run
                except pulse.StepsDisagree as error:
                    # Steps that have not settled by the end of their run give no edge wave
                    print(f"model: {error} in {name}, so the codes are run as the pattern", flush=True)
                    self.runs[key] = self.pulse(power_dbm, code, ctle_code, kind="pattern")
        return self.runs[key]

    def link(self, power_dbm, code, ctle_code, run_code=None, kind="pattern"):
        """Link at a bias code on the run at a power and run code (the bias code unless given)."""
        run = self.pulse(power_dbm, code if run_code is None else run_code, ctle_code, kind)
        return corner.rated_link(self.parameters, run, code, limiter=self.limiter, high_pass=True)

    def highest_power_dbm(self, code):
        """Highest average power whose photocurrent at the code lies in the sink's measured range."""
        sink_a = max(self.parameters["dcoc_transfer"]["sink_ua"]) * 1e-6
        power = 10.0 * math.log10(sink_a / (apd.RESPONSIVITY * apd.gain(code)) / 1e-3)
        return math.floor(power * 100.0) / 100.0

    def sensitivity(self, code, ctle_code, start_dbm, kind="pattern"):
        """Sensitivity at the codes on runs at its own levels, and the power of the run it stands on.

        A run whose own sensitivity lies within RATED_TOLERANCE_DB of its power gives it. Where the
        compression at higher levels keeps the runs from agreeing, the runs that pass and fail at
        their own power are bisected, and the lowest power shown to pass is taken. A sensitivity
        above the highest power that the sink can take stands on the run at that power.
        """
        top = self.highest_power_dbm(code)
        power = min(round(start_dbm, 2), top)
        passing = failing = None
        for _ in range(RATED_RUNS + 1):
            found = corner.sensitivity_or_top(self.link(power, code, ctle_code, kind=kind))
            if abs(found - power) <= RATED_TOLERANCE_DB:
                return found, power
            if found > top and power == top:
                print(f"model: the sensitivity at code {code} lies above {top:.2f} dBm, the highest power whose "
                      f"average photocurrent the sink's measured range takes, so it stands on the run there",
                      flush=True)
                self.clamped.append(code)
                return found, power
            if found < power:
                passing = power if passing is None else min(passing, power)
            else:
                failing = power if failing is None else max(failing, power)
            if passing is not None and failing is not None:
                power = round(0.5 * (passing + failing), 2)
            else:
                power = min(round(found, 2), top)
        if passing is None:
            raise RuntimeError(f"no run passes at its own power at codes {code} and {ctle_code:02b} "
                               f"in {RATED_RUNS + 1} runs")
        print(f"model: the runs at codes {code} and {ctle_code:02b} do not agree within {RATED_TOLERANCE_DB} dB, "
              f"so the sensitivity is the lowest power shown to pass at its own levels, {passing:.2f} dBm",
              flush=True)
        return passing, passing

    def summary(self):
        """Levels of each run, with the peaks of the rising and falling one-bit pulses of a step run
        against the small-signal pulse's at its CTLE code."""
        table = []
        for (kind, power, code, ctle_code), run in self.runs.items():
            entry = {"kind": kind, "power_dbm": power, "code": code, "ctle_code": ctle_code,
                     "zero_ua": run["zero_a"] * 1e6, "one_ua": run["one_a"] * 1e6, "sink_ua": run["sink_op_ua"]}
            if kind == "steps" and "ctle_rise_v_per_a" in run:
                small = max(corner.ctle_pulse(self.parameters, "ctle_pulse_small_v_per_a", ctle_code))
                for edge in ("rise", "fall"):
                    entry[f"{edge}_peak_ratio"] = max(step_pulse(run[f"ctle_{edge}_v_per_a"], run["step_s"])) / small
            table.append(entry)
        return table


def step_pulse(values, step):
    """One-bit pulse of a step response, the step less itself one UI later."""
    values = numpy.asarray(values, dtype=float)
    shift = int(round(corner.pulse.UI / step))
    return values - numpy.concatenate((numpy.zeros(shift), values[:-shift]))


def worst_pair(sensitivities):
    """Pair of codes whose figure is the worst, the higher of equal ones."""
    return max(sensitivities, key=lambda pair: (sensitivities[pair], pair))


def lane_inputs(header, netlist_text, folder, corner_name, vdd):
    """Block runs, the model's noiseless eye and the codes that training finds, for the lane bench."""
    folder = Path(folder)
    parameters, path = blocks.run(header, netlist_text, folder, corner_name, vdd)
    found = run_logic(path, corner.SEARCH_POWER_DBM, list(SEEDS)[:1], folder)[0]
    eye = corner.noiseless_eye(parameters, int(found["ctle_code"]))
    return {"parameters": parameters, "parameters_path": path,
            "model_eye_height_mv": eye["height"] * 1e3, "codes": found}


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    started = time.time()

    # Take the corner from sign-off
    folder, header, netlist, corner_name, vdd = signoff_inputs()
    print(f"model: corner {corner_name} in {folder}", flush=True)

    # Run the blocks
    try:
        parameters, path = blocks.run(header, netlist, folder, corner_name, vdd)
    except (blocks.BlockRunError, blocks.spice.SimulationError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("block_cpu_s", usage.ru_utime + usage.ru_stime)

    # Report the block figures
    model = parameters["model"]
    real_code, nearest = corner.optimum_code(parameters)
    report("input_noise_ua", parameters["input_noise_a"] * 1e6)
    report("chain_input_noise_ua", model["chain_input_noise_a"] * 1e6)
    report("operating_sink_ua", model["operating_sink_ua"])
    report("chain_gain_kohm", model["chain_mid_ohm"] * 1e-3)
    report("optimum_gain", apd.optimum_gain(apd.dbm_to_watts(corner.SEARCH_POWER_DBM),
                                            parameters["input_noise_a"]))
    report("optimum_code", real_code)
    report("sar_lsb_mv", parameters["sar"]["lsb_v"] * 1e3)
    report("loop_tau_us", parameters["loop"]["tau_s"] * 1e6)
    report("drift_lsb_per_us_per_mv", parameters["dcoc"]["drift_lsb_per_us_per_mv"])

    # Run training and the search
    try:
        results = run_logic(path, corner.SEARCH_POWER_DBM, list(SEEDS), folder)
    except (LogicHarnessMissing, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        provisional = corner.figures(parameters, nearest)
        print("model: figures at the code nearest M_opt, not at a searched code:", flush=True)
        report("eye_height_mv", provisional["model_eye_height_mv"])
        report("sensitivity_at_optimum_dbm", provisional["sensitivity_dbm"])
        report("timing_margin_at_optimum_ui", provisional["timing_margin_ui"])
        print("model failed: no searched code, so sensitivity_dbm, timing_margin_ui, "
              "search_code_error and search_time_us are not printed", file=sys.stderr)
        return 1
    (folder / "logic_results.json").write_text(json.dumps(
        [{"seed": result["seed"], "stop_code": result["stop_code"],
          "search_time_us": result["search_time_us"], "trims": result["trims"],
          "ctle_code": result["ctle_code"], "ctle_errors": result["ctle_errors"]}
         for result in results], indent=1))

    # Set each code's errors against its eye
    ctle_code, ctle_others, errors = trained_ctle(results)
    eyes = [corner.noiseless_eye(parameters, code)["height"] * 1e3 for code in range(corner.CTLE_CODES)]
    fewest, highest, shortfall = corner.ctle_choice_shortfall(errors, eyes)
    report("ctle_code", ctle_code)
    report("ctle_code_other_seeds", ctle_others)
    for code in range(corner.CTLE_CODES):
        report(f"ctle_boost_8g_db_code{code}", parameters["model"]["ctle_boost_8g_db"][code])
        report(f"ctle_errors_code{code}", errors[code])
        report(f"ctle_eye_mv_code{code}", eyes[code])
    report("ctle_highest_eye_code", highest)
    report("ctle_fewest_errors_code", fewest)
    report("ctle_fewest_errors_eye_shortfall_pct", shortfall * 100.0)
    report("ctle_trained_eye_shortfall_pct", (eyes[highest] - eyes[ctle_code]) / eyes[highest] * 100.0)

    # Report the noise at the slicer by block at the trained code
    by_block = model["noise_by_code"][ctle_code]
    report("noise_slicer_mv", by_block["slicer_noise_v"] * 1e3)
    report("noise_input_ua", by_block["input_noise_a"] * 1e6)
    for block, value in by_block["blocks_v"].items():
        report(f"noise_{block}_mv", value * 1e3)
        report(f"noise_{block}_pct", 100.0 * (value / by_block["slicer_noise_v"]) ** 2)
    report("noise_boost_share_pct", by_block["boost_share"] * 100.0)

    # Take the small-signal figures at the middle seed's code
    codes = sorted(int(result["stop_code"]) for result in results)
    middle = codes[len(codes) // 2]
    small = corner.figures(parameters, middle, ctle_code)
    print(f"model: small-signal figures at code {middle}, the pulses scaled from 5 and 50 uA", flush=True)
    report("sensitivity_small_signal_dbm", small["sensitivity_dbm"])
    report("timing_margin_small_signal_ui", small["timing_margin_ui"])

    # Find the code of best sensitivity on step runs at the levels of the sensitivity; the step runs build each
    # bit from the pulse of its own edge and screen, and only the worst pair is run as the pattern itself
    rated = RatedRuns(header, folder, parameters, vdd)
    _, guess = rated.sensitivity(middle, ctle_code, small["sensitivity_dbm"], kind="steps")
    sweep_codes, sweep_dbm, best = corner.code_sweep(parameters, rated.pulse(guess, middle, ctle_code, kind="steps"),
                                                     SWEEP_CODES)
    searched, code_error, search_time = worst_seed(results, best)
    report("best_code", best)
    report("best_code_sensitivity_dbm", sweep_dbm[sweep_codes.index(best)])
    report("best_code_at_range_top", int(best == apd.CODE_MAX))
    report("shot_bandwidth_ghz", corner.shot_bandwidth(parameters, ctle_code) * 1e-9)
    report("noise_stop_ghz", model["noise_by_code"][ctle_code]["stop_hz"] * 1e-9)
    report("aperture_ps", corner.aperture(parameters) * 1e12)
    search_w = apd.dbm_to_watts(corner.SEARCH_POWER_DBM)
    rule_noise = corner.slicer_noise(parameters, ctle_code)[0]
    rule_bandwidth = corner.shot_bandwidth(parameters, ctle_code)
    rule_code = apd.optimum_code(search_w, rule_noise, bandwidth=rule_bandwidth)
    report("rule_mopt_code", rule_code)
    if rule_code <= apd.CODE_MAX:
        report("rule_limit", lpf.search_limit(parameters, rule_noise, search_w, bandwidth=rule_bandwidth))
    else:
        print("model: M_opt of the noise at the slicer lies above the code range, so the search limit rule "
              "has no code to take the second difference at", flush=True)
        report("top_code_limit", lpf.second_difference(parameters, apd.CODE_MAX, search_w))
    report("best_code_limit", lpf.second_difference(parameters, best, search_w))
    report("best_code_headroom", apd.CODE_MAX - best)

    # Screen every pair of searched and trained codes on one run at each CTLE code
    pairs = sorted({(int(result["stop_code"]), int(result["ctle_code"])) for result in results})
    screened = {}
    for code, ctle in pairs:
        screened[(code, ctle)] = corner.sensitivity_or_top(rated.link(guess, code, ctle, run_code=middle,
                                                                      kind="steps"))
        print(f"model: codes {code} and {ctle:02b} screened at {screened[(code, ctle)]:.2f} dBm", flush=True)

    # Take the worst pair's sensitivity from pattern runs at its own levels
    pair_code, pair_ctle = worst_pair(screened)
    sensitivity, power = rated.sensitivity(pair_code, pair_ctle, screened[(pair_code, pair_ctle)])
    if sensitivity >= ber.POWER_RANGE_DBM[1]:
        print(f"model: the estimated BER stays above 1e-12 up to {ber.POWER_RANGE_DBM[1]:g} dBm, so the "
              f"sensitivity is printed as that top of the searched range", flush=True)
    noise, _ = corner.slicer_noise(parameters, pair_ctle)
    print(f"model: {corner.PATTERN_BITS}-bit PRBS7 pattern, Gaussian tails per bit, estimates with "
          f"{noise * 1e6:.3g} uA rms input-referred noise at the slicer over a {corner.aperture(parameters) * 1e12:.3g} ps "
          f"aperture, shot noise at M = {apd.gain(pair_code):.3g} in "
          f"{corner.shot_bandwidth(parameters, pair_ctle) * 1e-9:.3g} GHz, "
          f"{parameters['slicer']['noise_mv']:g} mV slicer noise, "
          f"{corner.threshold_offset_mv(parameters):.3g} mV threshold offset and 0.01 UI rms jitter", flush=True)

    # The same pair on the stretch of PRBS31 that holds its 31 ones and 28 zeros, against PRBS7, on one step run
    report("loop_bandwidth_mhz", 1e-6 / (2.0 * math.pi * parameters["loop"]["tau_s"]))
    report("loop_high_pass_mhz", corner.high_pass_corner(parameters) * 1e-6)
    steps = rated.pulse(power, pair_code, pair_ctle, kind="steps")
    if "ctle_rise_v_per_a" in steps:
        long_bits = prbs31_long_runs(LONG_SEGMENT_BITS, LONG_SEGMENT_BITS // 2)
        short = corner.sensitivity_or_top(corner.rated_link(parameters, steps, pair_code, limiter=rated.limiter,
                                                            high_pass=True))
        long = corner.sensitivity_or_top(corner.rated_link(parameters, steps, pair_code, limiter=rated.limiter,
                                                           bits=long_bits, high_pass=True))
        print(f"model: codes {pair_code} and {pair_ctle:02b} on the step run at {power:.2f} dBm, with the loop's "
              f"high-pass at {corner.high_pass_corner(parameters) * 1e-6:.3g} MHz: {LONG_SEGMENT_BITS} bits of PRBS31 "
              f"with its 31 ones and 28 zeros need {long:.2f} dBm, the {corner.PATTERN_BITS}-bit PRBS7 {short:.2f} dBm",
              flush=True)
        report("sensitivity_prbs7_steps_dbm", short)
        report("sensitivity_prbs31_dbm", long)
        report("prbs31_penalty_db", long - short)
    else:
        print(f"model: the steps of codes {pair_code} and {pair_ctle:02b} at {power:.2f} dBm disagree, so the PRBS31 "
              "stretch, which only a step run can build, has no sensitivity", flush=True)

    # Search at the margin's power and screen every pair of its codes
    margin_results = run_logic(path, corner.MARGIN_POWER_DBM, list(SEEDS), folder / "margin")
    margin_pairs = sorted({(int(result["stop_code"]), int(result["ctle_code"])) for result in margin_results})
    margin_codes = sorted({code for code, _ in margin_pairs})
    margin_middle = sorted(int(result["stop_code"]) for result in margin_results)[len(margin_results) // 2]
    margin_power = apd.dbm_to_watts(corner.MARGIN_POWER_DBM)
    margins = {}
    for code, ctle in margin_pairs:
        margins[(code, ctle)] = rated.link(corner.MARGIN_POWER_DBM, code, ctle, run_code=margin_middle,
                                           kind="steps").timing_margin_ui(margin_power)
        print(f"model: codes {code} and {ctle:02b} screened at a {margins[(code, ctle)]:.3f} UI margin", flush=True)
    margin_code, margin_ctle = min(margins, key=lambda pair: (margins[pair], pair))
    margin = rated.link(corner.MARGIN_POWER_DBM, margin_code, margin_ctle).timing_margin_ui(margin_power)

    report("searched_code", searched)
    report("sensitivity_code", pair_code)
    report("sensitivity_ctle_code", pair_ctle)
    report("sensitivity_pairs", len(pairs))
    report("sensitivity_dbm", sensitivity)
    report("sensitivity_run_dbm", power)
    report("sensitivity_run_clamped", int(pair_code in rated.clamped))
    report("margin_code_lowest", margin_codes[0])
    report("margin_code_highest", margin_codes[-1])
    report("margin_code", margin_code)
    report("margin_ctle_code", margin_ctle)
    report("margin_pairs", len(margin_pairs))
    report("timing_margin_ui", margin)
    report("search_code_error", code_error)
    report("search_time_us", search_time)
    report("eye_height_mv", small["model_eye_height_mv"])
    report("bits_simulated", corner.PATTERN_BITS)
    positions, rates = rated.link(corner.MARGIN_POWER_DBM, margin_code, margin_ctle).bathtub(margin_power)
    (folder / "model_results.json").write_text(json.dumps({
        "corner": corner_name, "ctle_code": ctle_code, "searched_codes": codes, "searched_code": searched,
        "best_code": best, "sweep_codes": sweep_codes, "sweep_sensitivity_dbm": sweep_dbm,
        "pairs": [list(pair) for pair in pairs], "sensitivity_code": pair_code, "sensitivity_ctle_code": pair_ctle,
        "sensitivity_dbm": sensitivity, "sensitivity_run_dbm": power, "margin_code": margin_code,
        "margin_ctle_code": margin_ctle, "margin_pairs": [list(pair) for pair in margin_pairs],
        "margin_codes": margin_codes, "timing_margin_ui": margin,
        "bathtub_ui": list(positions), "bathtub_ber": list(rates), "runs": rated.summary()}, indent=1))
    for run in rated.summary():
        if "rise_peak_ratio" in run:
            print(f"model: steps at {run['power_dbm']:.2f} dBm, code {run['code']}, CTLE code {run['ctle_code']:02b}, "
                  f"{run['zero_ua']:.1f} to {run['one_ua']:.1f} uA: rising and falling pulse peaks "
                  f"{run['rise_peak_ratio']:.3f} and {run['fall_peak_ratio']:.3f} of the small-signal pulse's",
                  flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", usage.ru_utime + usage.ru_stime + time.process_time())
    print(f"model: done in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
