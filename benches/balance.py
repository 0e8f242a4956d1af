#!/usr/bin/env python3
"""Front-end balance bench"""

import argparse
import concurrent.futures
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxlane import balance, spice  # noqa: E402
from rxlane import die as die_draws  # noqa: E402
from model.trim import binary_trim  # noqa: E402

OSDI = Path(os.environ.get("PDK_ROOT", "")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MISMATCH_BLOCKS = ["tia", "fetrim", "s2d", "ctle", "la", "dcoc", "bias"]
DECK_BLOCKS = MISMATCH_BLOCKS + ["sar_dac"]
MISMATCH = "delvtrand={agauss(0, 15m, 1)}"
SEEDS = range(1, 21)

# Smallest photocurrent of the search at -22 dBm, and the top of the sink range
LOW_CURRENT = 5e-6
HIGH_CURRENT = 300e-6

# The integrator's gates are shorted while zeroing, so its decision does not depend on the photocurrent.
# Its operating points solve about twice as fast at this current as at 5 uA.
ZEROING_CURRENT = 150e-6
SWEEP_STEP = 5e-6

# FRONT_TARGET in quarter LSB. 6 LSB keeps the 4 LSB floor after a trim step of about 1 LSB.
FRONT_TARGET = 24
FE_BITS = 7
DCOC_BITS = 6
Z_CODE = 1

# An integrator output this close to a rail leaves the sink at an end stop
RAIL_MARGIN = 0.05
PROBES = ["v(lpf)", "v(la_p)", "v(la_n)", "i(vsinkmeter)", "v(xdcoc.vint)"]
WORKERS = 2

# Starting aids for an operating point that fails, kept for the rest of the seed once used.
# Shunts of 1 Gohm or more leave the solved point the loop's own.
# KLU missed seed 1 at typical where Sparse solved it, so Sparse is tried first
OPERATING_POINT_AIDS = ["sparse", "rshunt=1e12", "rshunt=1e10"]
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def with_mismatch(netlist, blocks):
    """Give every transistor of the listed subcircuits its own threshold draw."""
    wanted = {block.lower() for block in blocks}
    found = set()
    lines = []
    inside = None
    for line in netlist.splitlines():
        start = re.match(r"^\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            inside = start.group(1).lower()
            found.add(inside)
        elif re.match(r"^\s*\.ends\b", line, re.IGNORECASE):
            inside = None
        elif inside in wanted and re.match(r"^\s*N\S*\s", line, re.IGNORECASE):
            body, mark, comment = line.partition("$")
            if "delvtrand" in body.lower():
                raise SystemExit(f"device already carries a threshold shift: {line.strip()}")
            line = f"{body.rstrip()} {MISMATCH}" + (f"  ${comment}" if mark else "")
        lines.append(line)
    missing = wanted - found
    if missing:
        raise SystemExit(f"the netlist lacks {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def bit_names(prefix, bits):
    return [f"{prefix}{bit}" for bit in range(bits - 1, -1, -1)]


def block_names(die):
    """Return the subcircuit that each instance of the deck places: a die's own copies, or the blocks."""
    blocks = {"xbias": "bias", "xtia": "tia", "xreplica": "tia", "xfetrim": "fetrim", "xs2d": "s2d",
              "xctle": "ctle", "xla": "la", "xdcoc": "dcoc", "xsar": "sar_dac"}
    if not die:
        return blocks
    return {instance: die_draws.copy_name(block, instance) if instance != "xsar" else block
            for instance, block in blocks.items()}


def write_deck(path, seed, header, netlist, vdd, string=False, die=False):
    """Write the front end of the lane with its trim levels as sources that the search alters.

    With die set, the netlist holds the copies of a die (rxlane.die) and the deck places the
    copies of the lane instances of the same names; their draws are fixed, so no seed is set.
    """
    fe = " ".join(bit_names("fe_trim", FE_BITS))
    dcoc = " ".join(bit_names("dcoc_trim", DCOC_BITS))
    names = block_names(die)
    if die:
        title, option = f"* Front-end balance, die {seed}", ""
    elif seed:
        title, option = f"* Front-end balance, seed {seed}", f".option seed={seed}"
    else:
        title, option = "* Front-end balance without mismatch", ""
    lines = [
        title,
        option,
        f".include {header}",
        f".include {netlist}",
        "",
        "* Supply and reference",
        f"Vsupply vdd 0 {vdd}",
        "Ireference vdd iref 20u",
        f"Xbias iref nbias pbias vdd 0 {names['xbias']}",
        "",
        "* Photocurrent into the pad",
        f"Iphoto 0 pad DC {LOW_CURRENT:.6e}",
        "",
        "* Front end as placed in the lane",
        f"Xtia pad tia_out vdd 0 {names['xtia']} size=1",
        f"Xreplica replica_in replica_out vdd 0 {names['xreplica']} size=0.25",
        f"Xfetrim {fe} replica_in nbias pbias vdd 0 {names['xfetrim']}",
        f"Xs2d tia_out replica_out s2d_p s2d_n nbias vdd 0 {names['xs2d']}",
        f"Xctle s2d_p s2d_n z1 z0 ctle_p ctle_n nbias vdd 0 {names['xctle']}",
        f"Xla ctle_p ctle_n zero la_p la_n nbias vdd 0 {names['xla']}",
        f"Xdcoc la_p la_n zero {dcoc} sink lpf nbias vdd 0 {names['xdcoc']}",
        "Vsinkmeter pad sink 0",
        "",
    ]
    if string:
        lines += ["* SAR string for the corner's LSB",
                  "Xsar 0 0 0 0 0 0 0 0 0 sarout pbias vdd 0 sar_dac",
                  "Csarout sarout 0 1f", ""]
    lines.append("* Control levels")
    levels = {"z1": Z_CODE >> 1 & 1, "z0": Z_CODE & 1, "zero": 0}
    levels.update({name: 0 for name in bit_names("fe_trim", FE_BITS) + bit_names("dcoc_trim", DCOC_BITS)})
    for name, value in levels.items():
        lines.append(f"Vlevel_{name} {name} 0 {vdd * value}")
    # Newton alone never reaches the closed loop from zero, so skip it. Fewer gmin steps than the
    # default ten were faster on most points but failed on several seeds. Dynamic gmin stepping by
    # at most 1.5 a step cut the CPU time of a seed by about a quarter against the default factor of 10.
    # Zero optran times drop the transient that ngspice runs after failed gmin and source stepping.
    # It took minutes on a few points, where Sparse then solved in seconds.
    lines += ["", ".control", f"pre_osdi {OSDI}", "set num_threads=1",
              "option klu noopiter gminfactor=1.5", "optran 0 1 1 0 0 0", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


class Session:
    """One ngspice process that keeps a seed's draws while the search alters its sources."""

    def __init__(self, deck, log_path):
        self.deck = Path(deck)
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=Path(deck).parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.count = 0

    def send(self, commands):
        """Run control commands and return the lines that they printed."""
        self.count += 1
        marker = f"balance_step_{self.count}_done"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise spice.SimulationError("ngspice closed its input") from error
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return lines
            lines.append(line)
        raise spice.SimulationError(f"ngspice ended before step {self.count} finished")

    def cpu_seconds(self):
        """Return the CPU time that the ngspice process has used so far."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rpartition(")")[2].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


class FrontEnd:
    """The trim levels, the photocurrent and the operating point of one seed."""

    def __init__(self, session, vdd, lsb):
        self.session = session
        self.vdd = vdd
        self.lsb = lsb
        self.aids = list(OPERATING_POINT_AIDS)

    def set_levels(self, prefix, bits, code):
        half = 1 << (bits - 1)
        if not -half <= code < half:
            raise ValueError(f"{prefix} code {code} is outside {-half} .. {half - 1}")
        word = code & ((1 << bits) - 1)
        commands = [f"alter vlevel_{prefix}{bit} dc={self.vdd * (word >> bit & 1)}"
                    for bit in range(bits - 1, -1, -1)]
        self.session.send(commands)

    def set_zero(self, asserted):
        self.session.send([f"alter vlevel_zero dc={self.vdd if asserted else 0}"])

    def set_current(self, current):
        self.session.send([f"alter iphoto dc={current:.6e}"])

    def operating_point(self, probes=PROBES):
        """Return the probes at the operating point, or None where ngspice found none."""
        point = self.solve(probes)
        while point is None and self.aids:
            aid = self.aids.pop(0)
            print(f"seed session {self.session.deck.name}: retrying with {aid}", file=sys.stderr, flush=True)
            self.session.send([f"option {aid}"])
            point = self.solve(probes)
        return point

    def solve(self, probes):
        lines = self.session.send(["destroy all", "op", "print " + " ".join(probes)])
        text = "".join(lines)
        if spice.ERROR_PATTERN.search(text) or re.search(r"iteration limit|not converge", text, re.IGNORECASE):
            return None
        values = {}
        for line in lines:
            match = VALUE.match(line.split("->")[-1])
            if match:
                try:
                    values[match.group(1).lower()] = float(match.group(2))
                except ValueError as error:
                    raise spice.SimulationError(f"cannot read {line.strip()}") from error
        missing = [probe for probe in probes if probe not in values]
        if missing:
            return None
        return values


def settle(front, current, point=None):
    """Return the figures of one balanced point, or None without an operating point."""
    if point is None:
        front.set_current(current)
        point = front.operating_point()
    if point is None:
        return None
    vint = point["v(xdcoc.vint)"]
    return {"lpf_v": point["v(lpf)"],
            "la_mv": (point["v(la_p)"] - point["v(la_n)"]) * 1e3,
            "sink_ua": point["i(vsinkmeter)"] * 1e6,
            "sink_at_end": vint < RAIL_MARGIN or vint > front.vdd - RAIL_MARGIN}


class NoOperatingPoint(Exception):
    """A training step at which ngspice found no operating point."""


def train(front, target):
    """Trim the dcoc integrator with zero asserted, then the front end against the target."""
    front.set_current(ZEROING_CURRENT)
    front.set_zero(True)

    # Trim the integrator on the side its output drifts to
    residuals = []

    def drift_up(code):
        front.set_levels("dcoc_trim", DCOC_BITS, code)
        point = front.operating_point()
        if point is None:
            raise NoOperatingPoint(f"dcoc trim {code}")
        residuals.append(abs(point["v(la_p)"] - point["v(la_n)"]) * 1e3)
        return point["v(lpf)"] > 64 * front.lsb

    dcoc_code = binary_trim(drift_up, bits=DCOC_BITS)
    front.set_levels("dcoc_trim", DCOC_BITS, dcoc_code)
    front.set_zero(False)

    # Measure the untrimmed offset at the top current, where the sink is far from its stop
    untrimmed = settle(front, HIGH_CURRENT)
    if untrimmed is None:
        raise NoOperatingPoint("untrimmed front end")
    offset = None if untrimmed["sink_at_end"] else untrimmed["sink_ua"] - HIGH_CURRENT * 1e6

    # Trim the front end on the reading at the smallest current
    front.set_current(LOW_CURRENT)
    points = {}

    def reading_high(code):
        front.set_levels("fe_trim", FE_BITS, code)
        point = front.operating_point()
        if point is None:
            raise NoOperatingPoint(f"front-end trim {code}")
        points[code] = point
        return balance.reading(point["v(lpf)"], front.lsb) > target

    fe_code = binary_trim(reading_high, bits=FE_BITS)
    front.set_levels("fe_trim", FE_BITS, fe_code)
    return dcoc_code, fe_code, offset, points.get(fe_code), max(residuals)


def string_lsb(workdir, header, netlist, vdd):
    """Return the SAR LSB, the string top over 128, at the corner's nominal operating point."""
    deck = workdir / "balance_lsb.sp"
    write_deck(deck, 0, header, netlist, vdd, string=True)
    session = Session(deck, workdir / "balance_lsb.log")
    try:
        point = FrontEnd(session, vdd, None).operating_point(["v(xsar.tap128)"])
    finally:
        session.close()
    if point is None:
        raise spice.SimulationError("the string deck reached no operating point")
    return point["v(xsar.tap128)"] / 128


def run_seed(seed, workdir, header, netlist, vdd, target, lsb, die=False):
    """Train one seed, or one die's front end, and return its record."""
    stem = f"balance_die{seed}" if die else f"balance_{seed}"
    deck = workdir / f"{stem}.sp"
    write_deck(deck, seed, header, netlist, vdd, die=die)
    session = Session(deck, workdir / f"{stem}.log")
    front = FrontEnd(session, vdd, lsb)
    record = {"seed": seed, "die": die, "converged": False, "lsb_v": lsb}
    try:
        record["dcoc_code"], record["fe_code"], offset, low, record["zero_residual_mv"] = train(front, target)
        if offset is not None:
            record["offset_ua"] = offset
        for name, current in (("low", LOW_CURRENT), ("high", HIGH_CURRENT)):
            point = settle(front, current, low if name == "low" else None)
            if point is None:
                raise NoOperatingPoint(f"{name} current after training")
            for key, value in point.items():
                record[f"{name}_{key}"] = value
        record["converged"] = True
    except NoOperatingPoint as error:
        record["failed_at"] = str(error)
    finally:
        record["cpu_s"] = session.cpu_seconds()
        session.close()
    return record


def write_transfer(record, workdir, header, netlist, vdd, lsb, path):
    """Sweep the photocurrent of a trained seed and write its sink current and lpf."""
    seed = record["seed"]
    deck = workdir / f"balance_{seed}_sweep.sp"
    write_deck(deck, seed, header, netlist, vdd, die=record.get("die", False))
    session = Session(deck, workdir / f"balance_{seed}_sweep.log")
    front = FrontEnd(session, vdd, lsb)
    table = workdir / "sweep.txt"
    try:
        front.set_levels("dcoc_trim", DCOC_BITS, record["dcoc_code"])
        front.set_levels("fe_trim", FE_BITS, record["fe_code"])
        # The sweep's first point runs on Sparse, which solved the operating points that KLU failed
        lines = session.send(["option sparse", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                              f"dc iphoto {LOW_CURRENT:.6e} {HIGH_CURRENT:.6e} {SWEEP_STEP:.6e}",
                              "let sink_ua = i(vsinkmeter)*1e6", "let lpf_v = v(lpf)",
                              f"wrdata {table} sink_ua lpf_v"])
    finally:
        session.close()
    if spice.ERROR_PATTERN.search("".join(lines)):
        raise spice.SimulationError(f"the sweep of seed {seed} failed, see its log")
    data = np.loadtxt(table, skiprows=1)
    expected = int(round((HIGH_CURRENT - LOW_CURRENT) / SWEEP_STEP)) + 1
    if data.ndim != 2 or data.shape[0] != expected or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"the sweep of seed {seed} stopped short")
    rows = [f"# lpf of balance seed {seed} from {LOW_CURRENT * 1e6:.0f} to {HIGH_CURRENT * 1e6:.0f} uA "
            f"of photocurrent, dcoc trim {record['dcoc_code']}, front-end trim {record['fe_code']}",
            f"# generated by benches/balance.py --write-worst at the {os.environ['SIGNOFF_CORNER']} corner",
            "photocurrent_ua,front_trim,sink_ua,lpf_v"]
    rows += [f"{photo * 1e6:.3f},{record['fe_code']},{sink:.3f},{lpf:.6f}" for photo, sink, lpf in data]
    Path(path).write_text("\n".join(rows) + "\n")
    print(f"wrote seed {seed} to {path}", file=sys.stderr, flush=True)


def describe(record):
    """Print one trained seed as it finishes."""
    seed = record["seed"]
    label = "die" if record.get("die") else "seed"
    if not record["converged"]:
        print(f"{label} {seed}: no operating point at {record.get('failed_at')} "
              f"after {record['cpu_s']:.0f} s of CPU", file=sys.stderr, flush=True)
        return
    reasons = balance.faults(record, FE_BITS, DCOC_BITS)
    print(f"{label} {seed}: dcoc {record['dcoc_code']} front {record['fe_code']} "
          f"lpf {record['low_lpf_v'] / record['lsb_v']:.2f} LSB at 5 uA, "
          f"sink {record['low_sink_ua']:.1f} and {record['high_sink_ua']:.1f} uA, "
          f"LA {record['low_la_mv']:.2f} and {record['high_la_mv']:.2f} mV, "
          f"zeroed {record['zero_residual_mv']:.2f} mV, {record['cpu_s']:.0f} s of CPU"
          + (f", unbalanced: {'; '.join(reasons)}" if reasons else ""), file=sys.stderr, flush=True)


def report(name, value, digits=4):
    print(f"{name} = {value + 0.0:.{digits}g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--target", type=int, default=FRONT_TARGET, help="FRONT_TARGET in quarter LSB")
    parser.add_argument("--seeds", type=int, default=int(os.environ.get("BALANCE_SEEDS", len(SEEDS))),
                        help="first seeds or dice only")
    parser.add_argument("--write-worst", action="store_true",
                        default=os.environ.get("BALANCE_WRITE_WORST") == "1",
                        help="write the lowest seed's lpf transfer into tests/cases")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("BALANCE_WORKERS", WORKERS)),
                        help="ngspice sessions at a time")
    parser.add_argument("--dice", action="store_true", default=os.environ.get("BALANCE_DICE") == "1",
                        help="train dice of rxlane.die, each block instance its own fixed draws, "
                             "instead of the seeds of ngspice's agauss")
    arguments = parser.parse_args()
    if arguments.dice and arguments.write_worst:
        raise SystemExit("--write-worst writes the transfer of a seed, not of a die")

    # Take the corner's header and netlist from sign-off
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set; run the bench with signoff sim")
    if not OSDI.is_file():
        raise SystemExit(f"no BSIM-CMG model at {OSDI}; set PDK_ROOT to the kit's root")
    missing = [block for block in DECK_BLOCKS if block not in spice.subckt_names(netlist_text)]
    if missing:
        raise SystemExit(f"the netlist lacks {', '.join(missing)}")
    netlist = workdir / "balance_netlist.sp"
    netlist.write_text(with_mismatch(netlist_text, MISMATCH_BLOCKS))
    seeds = list(SEEDS)[:arguments.seeds]
    netlists = {seed: netlist for seed in seeds}
    if arguments.dice:
        lane_text = (ROOT / "analog" / "lane.sp").read_text()
        for seed in seeds:
            netlists[seed] = workdir / f"balance_die{seed}_netlist.sp"
            wanted = [instance for instance in block_names(False) if instance != "xsar"]
            netlists[seed].write_text(die_draws.die_netlist(netlist_text, lane_text, seed, wanted=wanted)[0])
        report("dice", 1)
    nominal = workdir / "balance_nominal.sp"
    nominal.write_text(netlist_text)

    # Read the corner's LSB off the string without mismatch
    try:
        lsb = string_lsb(workdir, header, nominal, vdd)
    except spice.SimulationError as error:
        print(f"balance failed: {error}", file=sys.stderr)
        return 1
    print(f"SAR LSB {lsb * 1e3:.3f} mV", file=sys.stderr, flush=True)

    # Train every seed, two ngspice sessions at a time
    records = []
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        futures = [pool.submit(run_seed, seed, workdir, header, netlists[seed], vdd, arguments.target, lsb,
                               arguments.dice)
                   for seed in seeds]
        try:
            for future in concurrent.futures.as_completed(futures):
                records.append(future.result())
                describe(records[-1])
        except (spice.SimulationError, subprocess.TimeoutExpired) as error:
            print(f"balance failed: {error}", file=sys.stderr)
            for future in futures:
                future.cancel()
            return 1
    records.sort(key=lambda record: record["seed"])
    (workdir / "balance_records.json").write_text(json.dumps(records, indent=1) + "\n")

    # Report the figures
    unbalanced = [record["seed"] for record in records if balance.faults(record, FE_BITS, DCOC_BITS)]
    report("seeds", len(records))
    report("unbalanced_seeds", len(unbalanced))
    if unbalanced:
        print(f"unbalanced seeds: {' '.join(map(str, unbalanced))}", file=sys.stderr)
    try:
        report("worst_la_offset_mv", balance.worst_la_offset_mv(records))
    except balance.BalanceError as error:
        print(f"balance failed: {error}", file=sys.stderr)
        return 1
    trained = [record for record in records if record["converged"]]
    report("front_target_quarter_lsb", arguments.target)
    report("lowest_lpf_lsb", min(record["low_lpf_v"] / record["lsb_v"] for record in trained))
    report("fe_code_min", min(record["fe_code"] for record in trained))
    report("fe_code_max", max(record["fe_code"] for record in trained))
    report("dcoc_code_min", min(record["dcoc_code"] for record in trained))
    report("dcoc_code_max", max(record["dcoc_code"] for record in trained))
    offsets = [record["offset_ua"] for record in records if "offset_ua" in record]
    report("untrimmed_offsets_measured", len(offsets))
    if len(offsets) > 1:
        report("front_offset_sigma_ua", np.std(offsets, ddof=1))
        report("front_offset_mean_ua", np.mean(offsets))
    report("lsb_mv", np.mean([record["lsb_v"] for record in trained]) * 1e3)
    report("worst_zero_residual_mv", max(record["zero_residual_mv"] for record in trained))

    # Write the lowest seed's transfer for the logic bench
    if arguments.write_worst:
        worst = min(trained, key=lambda record: record["low_lpf_v"] / record["lsb_v"])
        try:
            write_transfer(worst, workdir, header, netlist, vdd, lsb,
                           ROOT / "tests" / "cases" / f"balance_worst_seed_{corner}.csv")
        except spice.SimulationError as error:
            print(f"balance failed: {error}", file=sys.stderr)
            return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("simulation_cpu_s", usage.ru_utime + usage.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
