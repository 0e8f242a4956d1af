"""SAR bench measurements"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sar  # noqa: E402

LSB = 0.5 / 128


def test_reading_error_known_answer():
    # lpf at 10.3 LSB reads floor(41.2) = 41 quarter LSB when exact
    assert sar.reading_error(41, 10.3 * LSB, LSB) == 0
    assert sar.reading_error(39, 10.3 * LSB, LSB) == -2
    assert sar.reading_error(43, 10.3 * LSB, LSB) == 2


def test_reading_error_rejects_bad_lsb():
    with pytest.raises(sar.BenchError):
        sar.reading_error(41, 0.04, 0.0)
    with pytest.raises(sar.BenchError):
        sar.reading_error(41, 0.04, float("nan"))


def test_read_reading():
    log = "noise\nsar reading 137 at 69006 ps\nmore noise\n"
    assert sar.read_reading(log) == 137


@pytest.mark.parametrize("log", ["", "sar reading at 5 ps\n",
                                 "sar reading 1 at 5 ps\nsar reading 2 at 7 ps\n"])
def test_read_reading_needs_exactly_one(log):
    with pytest.raises(sar.BenchError):
        sar.read_reading(log)


def test_offset_bracket_known_answer():
    # A comparator whose threshold is +2 mV decides 1 only above it
    differences = np.array([-8e-3, 5e-3, 1.5e-3, 2.5e-3, 1.9e-3, 2.2e-3])
    decisions = differences > 2e-3
    low, high = sar.offset_bracket(differences, decisions)
    assert low == pytest.approx(1.9e-3)
    assert high == pytest.approx(2.2e-3)


def test_offset_bracket_sign():
    differences = np.array([-3e-3, -1e-3, -2.5e-3, 0.5e-3])
    low, high = sar.offset_bracket(differences, differences > -2e-3)
    assert low == pytest.approx(-2.5e-3)
    assert high == pytest.approx(-1e-3)


def test_offset_bracket_order_does_not_matter():
    differences = np.array([1e-3, -1e-3, 3e-3, -4e-3])
    decisions = differences > 0
    forward = sar.offset_bracket(differences, decisions)
    backward = sar.offset_bracket(differences[::-1], decisions[::-1])
    assert forward == backward == (pytest.approx(-1e-3), pytest.approx(1e-3))


@pytest.mark.parametrize("differences, decisions", [
    ([1e-3, 2e-3], [True, True]),
    ([1e-3, 2e-3], [False, False]),
    ([], []),
    ([1e-3, 2e-3], [True]),
])
def test_offset_bracket_fails_without_both_decisions(differences, decisions):
    with pytest.raises(sar.ComparatorError):
        sar.offset_bracket(differences, decisions)


def rc_steps(tau, lsb):
    """Two code steps of 10 and 3 LSB on a 2 ns grid, settling with one time constant."""
    time = np.arange(0, 4e-9, 1e-12)
    levels = [(0.0, 0.0), (0.0, 10 * lsb), (2e-9, 3 * lsb)]
    wave = np.zeros_like(time)
    for (start, level), (_, previous) in zip(levels[1:], levels[:-1]):
        after = time >= start
        wave[after] = level + (previous - level) * np.exp(-(time[after] - start) / tau)
    return time, wave


def test_settling_margin_known_answer():
    # 10 LSB settles to 1/8 LSB after tau ln(80), 3 LSB (7 LSB step) after tau ln(56)
    tau = 50e-12
    time, wave = rc_steps(tau, LSB)
    changes = np.array([0.0, 2e-9])
    firings = changes + 1e-9
    finals = changes + 2e-9 - 20e-12
    margin, error = sar.settling_margin(time, wave, changes, firings, LSB, finals)
    assert margin == pytest.approx(1e-9 - tau * np.log(80), abs=2e-12)
    assert error == pytest.approx(10 * np.exp(-1e-9 / tau), abs=1e-6)


def test_settling_margin_picks_the_worst_step_in_either_order():
    tau = 50e-12
    time, wave = rc_steps(tau, LSB)
    changes = np.array([0.0, 2e-9])
    firings = changes + 1e-9
    finals = changes + 2e-9 - 20e-12
    forward = sar.settling_margin(time, wave, changes, firings, LSB, finals)
    backward = sar.settling_margin(time, wave, changes[::-1], firings[::-1], LSB, finals[::-1])
    assert forward[0] == pytest.approx(backward[0])


def test_settling_margin_goes_negative_when_late():
    # The reference is the level at 1.98 ns, itself short of the final value by 10 exp(-6.6) LSB
    tau = 300e-12
    time, wave = rc_steps(tau, LSB)
    margin, _ = sar.settling_margin(time, wave, np.array([0.0]), np.array([1e-9]), LSB,
                                    np.array([1.98e-9]))
    settled = -tau * np.log(0.0125 + np.exp(-1.98e-9 / tau))
    assert margin == pytest.approx(1e-9 - settled, abs=2e-12)
    assert margin < 0


def test_trial_times_finds_rising_edges():
    time = np.linspace(0, 10e-9, 10001)
    clock = np.where((time % 2e-9) >= 1e-9, 0.7, 0.0)
    edges = sar.trial_times(time, clock, 0.7, 0.5e-9, 9e-9)
    assert np.allclose(edges, [1e-9, 3e-9, 5e-9, 7e-9], atol=2e-12)


def test_settling_needs_matching_trials():
    time, wave = rc_steps(50e-12, LSB)
    with pytest.raises(sar.BenchError):
        sar.settling(time, wave, np.array([0.0, 2e-9]), np.array([1e-9]), LSB, np.array([1.98e-9]))
    with pytest.raises(sar.BenchError):
        sar.settling(time, wave, np.array([]), np.array([]), LSB, np.array([]))


def test_settling_margin_does_not_move_with_the_time_step():
    # A 200 ps constant sampled every 50 ps settles where the 1 ps grid says, within 5 ps
    tau = 200e-12
    fine_time, fine_wave = rc_steps(tau, LSB)
    coarse_time = fine_time[::50]
    coarse_wave = fine_wave[::50]
    changes = np.array([0.0, 2e-9])
    firings = changes + 1e-9
    finals = changes + 2e-9 - 20e-12
    fine, _ = sar.settling_margin(fine_time, fine_wave, changes, firings, LSB, finals)
    coarse, _ = sar.settling_margin(coarse_time, coarse_wave, changes, firings, LSB, finals)
    assert coarse == pytest.approx(fine, abs=5e-12)


# Offset by single decisions

def grid_comparator(centre, level, threshold):
    """A comparator that takes lpf as the higher when lpf minus the string exceeds threshold."""
    differences = {}

    def decide(index):
        differences[index] = level - sar.grid_voltage(centre, index)
        return differences[index] > threshold
    return decide, differences


@pytest.mark.parametrize("threshold", [3.1e-3, -5.3e-3, 0.05e-3, -0.25e-3])
def test_flip_bracket_known_answer(threshold):
    centre = level = 0.08
    decide, differences = grid_comparator(centre, level, threshold)
    low, high, decisions = sar.flip_indices(decide, 100)
    assert high == low + 1
    assert decisions[low] and not decisions[high]
    indices = sorted(decisions)
    bottom, top = sar.offset_bracket([differences[index] for index in indices],
                                     [decisions[index] for index in indices])
    assert top - bottom == pytest.approx(sar.GRID_STEP_V, abs=2e-6)
    assert (bottom + top) / 2 == pytest.approx(threshold, abs=sar.GRID_STEP_V / 2 + 1e-6)


def test_flip_bracket_starts_at_the_balance():
    # A flip between the two grid points either side of the balance takes two decisions
    decide, _ = grid_comparator(0.08, 0.08, 0.0)
    low, high, decisions = sar.flip_indices(decide, 100)
    assert (low, high) == (-1, 0)
    assert sorted(decisions) == [-1, 0]


def test_flip_bracket_takes_few_decisions():
    # 25 steps away needs the walk out to 31 and five bisections, not one decision a step
    decide, _ = grid_comparator(0.08, 0.08, -10.1e-3)
    low, high, decisions = sar.flip_indices(decide, 100)
    assert (low, high) == (24, 25)
    assert len(decisions) <= 12


@pytest.mark.parametrize("answer", [True, False])
def test_flip_bracket_fails_when_the_comparator_never_flips(answer):
    with pytest.raises(sar.BenchError):
        sar.flip_indices(lambda index: answer, 100)


def test_flip_bracket_fails_beyond_its_limit():
    decide, _ = grid_comparator(0.08, 0.08, -30e-3)
    with pytest.raises(sar.BenchError):
        sar.flip_indices(decide, 50)
    assert sar.flip_indices(decide, 100)[:2] == (74, 75)


def test_grid_voltage_is_the_staircase_grid():
    assert sar.grid_voltage(0.0819268, -1) == pytest.approx(0.081727, abs=1e-9)
    assert sar.grid_voltage(0.0819268, 0) == pytest.approx(0.082127, abs=1e-9)
    assert sar.grid_voltage(0.0819268, 2) == pytest.approx(0.082927, abs=1e-9)


VDD = 0.7


def decision_waves(decided=False, difference=-0.3e-3, firings=(70e-12,), flip=(120e-12, 130e-12),
                   stop=sar.DECISION_STOP):
    """A decision transient: a 60 ps clock pulse at each firing, and cmp falls unless decided."""
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    clock = np.zeros_like(time)
    for firing in firings:
        rise = np.clip((time - firing) / 20e-12 + 0.5, 0.0, 1.0)
        fall = np.clip((firing + 60e-12 - time) / 20e-12 + 0.5, 0.0, 1.0)
        clock = np.maximum(clock, np.minimum(rise, fall) * VDD)
    output = np.full_like(time, VDD)
    if not decided:
        output = np.interp(time, flip, [VDD, 0.0])
    sense = np.full_like(time, 0.08)
    return {"time": time, "v(sarclk)": clock, "v(cmp)": output,
            "v(xcmp.sense)": sense, "v(dacout)": sense - difference}


@pytest.mark.parametrize("decided, difference", [(False, -0.3e-3), (True, 0.45e-3)])
def test_read_decision_known_answer(decided, difference):
    found, measured = sar.read_decision(decision_waves(decided, difference), VDD)
    assert found == decided
    assert measured == pytest.approx(difference, abs=1e-9)


def test_read_decision_fails_unresolved():
    waves = decision_waves(flip=(200e-12, 400e-12))
    with pytest.raises(sar.BenchError):
        sar.read_decision(waves, VDD)


@pytest.mark.parametrize("firings", [(), (70e-12, 150e-12)])
def test_read_decision_needs_one_firing(firings):
    with pytest.raises(sar.BenchError):
        sar.read_decision(decision_waves(firings=firings), VDD)


def test_read_decision_fails_when_read_after_the_end():
    with pytest.raises(sar.BenchError):
        sar.read_decision(decision_waves(stop=200e-12), VDD)


class FakeSession:
    """Answers the commands of Decisions the way ngspice would, with chosen waveforms."""

    def __init__(self, waves=None, text=None, stops=0, flip=None):
        self.waves = waves
        self.text = text
        self.stops = stops
        self.flip = flip
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran") and self.stops:
            self.stops -= 1
            raise sar.spice.SimulationError("ngspice reported an error: Timestep too small")
        if text.startswith("wrdata"):
            path = Path(text.split()[1])
            if self.text is not None:
                path.write_text(self.text)
            else:
                names = ["v(xcmp.sense)", "v(dacout)", "v(sarclk)", "v(cmp)"]
                rows = np.column_stack([self.waves["time"]] + [self.waves[name] for name in names])
                np.savetxt(path, rows, header=" ".join(["time"] + names), comments="")
        return ""

    def values(self, expressions):
        if self.flip is None:
            raise sar.spice.SimulationError("ngspice reported an error: no such vector flip")
        return [self.flip]


def test_decision_from_a_session(tmp_path):
    session = FakeSession(decision_waves(True, 0.2e-3))
    decided, difference = sar.Decisions(session, tmp_path, VDD, 1).decide(0.0818)
    assert decided
    assert difference == pytest.approx(0.2e-3, abs=1e-9)
    assert session.commands[0] == "alter vstring dc=0.081800"


def test_decision_runs_again_by_gear_after_a_stop(tmp_path, capsys):
    session = FakeSession(decision_waves(False), stops=1)
    decided, _ = sar.Decisions(session, tmp_path, VDD, 4).decide(0.0818)
    assert not decided
    assert "option method=gear" in session.commands
    assert session.commands[-1] != "option method=gear"
    assert "stopped" in capsys.readouterr().err


def test_decision_fails_when_both_methods_stop(tmp_path):
    with pytest.raises(sar.spice.SimulationError):
        sar.Decisions(FakeSession(decision_waves(), stops=2), tmp_path, VDD, 4).decide(0.0818)


@pytest.mark.parametrize("text", ["", "time v(cmp)\n1e-12 0.7\n2e-12 garbled\n",
                                  "time v(xcmp.sense) v(dacout) v(sarclk)\n0 0.08 0.08 0\n3e-10 0.08 0.08 0\n"])
def test_decision_fails_on_garbled_output(tmp_path, text):
    with pytest.raises(sar.spice.SimulationError):
        sar.Decisions(FakeSession(text=text), tmp_path, VDD, 1).decide(0.0818)


def test_decision_fails_on_a_short_transient(tmp_path):
    session = FakeSession(decision_waves(stop=sar.DECISION_STOP - 50e-12))
    with pytest.raises(sar.spice.SimulationError):
        sar.Decisions(session, tmp_path, VDD, 1).decide(0.0818)


def test_balance_from_a_session(tmp_path):
    assert sar.Decisions(FakeSession(flip=0.0819268), tmp_path, VDD, 1).balance(0.0818) == 0.0819268
    with pytest.raises(sar.BenchError):
        sar.Decisions(FakeSession(), tmp_path, VDD, 1).balance(0.0818)


@pytest.mark.parametrize("slope, root", [(3.0, 0.0123), (-70.0, -0.007)])
def test_bisect_balance_known_answer_in_both_directions(slope, root):
    found, measured_slope, calls = sar.bisect_balance(lambda x: slope * (x - root), -0.04, 0.04, 10e-6)
    assert found == pytest.approx(root, abs=1e-9)
    assert measured_slope == pytest.approx(slope)
    assert calls <= 16


def test_bisect_balance_curved_function_within_tolerance():
    found, _, _ = sar.bisect_balance(lambda x: np.tanh(200 * (x - 2.5e-3)) + 0.1 * (x - 2.5e-3), -0.04, 0.04,
                                     10e-6)
    assert found == pytest.approx(2.5e-3, abs=10e-6)


@pytest.mark.parametrize("function, low, high", [(lambda x: x + 1.0, -0.04, 0.04),
                                                 (lambda x: float("nan"), -0.04, 0.04),
                                                 (lambda x: x, 0.04, -0.04)])
def test_bisect_balance_fails_without_a_crossing(function, low, high):
    with pytest.raises(sar.BenchError):
        sar.bisect_balance(function, low, high, 10e-6)


LATCH_DEVICES = ["ninp_0", "ninn_0", "ncross_p_down_3"]
LISTING = """\
    12 : n.xcmp.xfirst0.ninp_0 xcmp.first_n xcmp.sense xcmp.xfirst0.source vdd pmos_lvt nfin=1 delvtrand=   4.0e-03
    13 : n.xcmp.xlatch.ntail xcmp.xlatch.tail xcmp.clock_n vdd vdd pmos_lvt nfin=8
    14 : n.xcmp.xlatch.ninp_0 xcmp.xlatch.drain_p xcmp.third_n xcmp.xlatch.tail vdd pmos_lvt nfin=2 delvtrand=  -1.25e-02
    15 : n.xcmp.xlatch.ninn_0 xcmp.xlatch.drain_n xcmp.third_p xcmp.xlatch.tail vdd pmos_lvt nfin=2 delvtrand=   3.5e-03
    16 : n.xcmp.xlatch.ncross_p_down_3 xcmp.decide_p xcmp.decide_n 0 0 nmos_lvt nfin=1 delvtrand=  7.0e-04
    17 : r.xcmp.rfilter lpf xcmp.sense   5.0e+04
"""
LATCH = """\
.subckt sarcmp_latch inp inn clock_n decide_p decide_n vdd vss sigma=0
Ntail tail clock_n vdd vdd pmos_lvt nfin=8  $ tail switch
Ninp_0 drain_p inp tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ input
Ninn_0 drain_n inn tail vdd pmos_lvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ input
Ncross_p_down_3 decide_p decide_n vss vss nmos_lvt nfin=1 delvtrand={agauss(0, sigma, 1)}  $ cross
.ends sarcmp_latch
"""


def test_listed_draws_of_the_latch():
    draws = sar.listed_draws(LISTING, sar.LATCH_PATH)
    assert draws == {"ninp_0": -12.5e-3, "ninn_0": 3.5e-3, "ncross_p_down_3": 0.7e-3}


def test_listed_draws_fail_without_the_instance():
    with pytest.raises(sar.BenchError):
        sar.listed_draws(LISTING.replace("xcmp.xlatch.", "xcmp.xother."), sar.LATCH_PATH)


def test_drawn_latch_writes_each_draw():
    text = sar.drawn_latch(LATCH, sar.listed_draws(LISTING, sar.LATCH_PATH))
    assert text.startswith(".subckt sarcmp_latch_drawn inp inn")
    assert text.rstrip().endswith(".ends sarcmp_latch_drawn")
    assert "agauss" not in text
    assert "Ninp_0 drain_p inp tail vdd pmos_lvt nfin=2 delvtrand=-1.250000000e-02  $ input" in text
    assert "delvtrand=7.000000000e-04" in text
    assert "Ntail tail clock_n vdd vdd pmos_lvt nfin=8  $" in text


def test_drawn_latch_of_the_comparator_takes_every_matched_device():
    netlist = "\n" + (Path(__file__).resolve().parent.parent / "analog" / "sarcmp.sp").read_text()
    body = sar.spice.subckt_bodies(netlist)[0]["sarcmp_latch"]
    names = [line.split()[0].lower() for line in body.splitlines() if "agauss" in line]
    text = sar.drawn_latch(netlist, {name: 1e-3 * index for index, name in enumerate(names)})
    assert text.count("delvtrand=") == len(names) > 0
    assert text.startswith(".subckt sarcmp_latch_drawn ")


@pytest.mark.parametrize("draws", [{"ninp_0": 1e-3, "ninn_0": 2e-3},
                                   {"ninp_0": 1e-3, "ninn_0": 2e-3, "ncross_p_down_3": 0.0, "nextra": 1e-3}])
def test_drawn_latch_fails_on_a_missing_or_extra_draw(draws):
    with pytest.raises(sar.BenchError):
        sar.drawn_latch(LATCH, draws)


class BalanceSession:
    """Answers operating points of a preamplifier whose output falls by gain per volt of string."""

    def __init__(self, level, threshold, gain):
        self.level = level
        self.threshold = threshold
        self.gain = gain
        self.string = None

    def command(self, text):
        if text.startswith("listing"):
            return LISTING
        found = re.match(r"alter vstring dc=(\S+)", text)
        if found:
            self.string = float(found.group(1))
        return ""

    def values(self, expressions):
        assert expressions == ["preamp", "common", "difference"]
        return [self.gain * (self.threshold - self.string), 0.18, self.level - self.string]


@pytest.mark.parametrize("latch_v", [2e-3, -2e-3])
def test_dc_offset_refers_the_latch_back_through_the_gain(tmp_path, monkeypatch, latch_v):
    # Preamplifier balances with the string 3 mV above lpf; the latch needs latch_v at its input
    monkeypatch.setattr(sar, "latch_offset", lambda *arguments: (latch_v, 9))
    session = BalanceSession(0.08, 0.083, 50.0)
    difference, share, points = sar.Decisions(session, tmp_path, VDD, 1).dc_offset(0.08, "header", LATCH)
    assert share == pytest.approx(latch_v / 50.0, abs=1e-8)
    assert difference == pytest.approx(-3e-3 + latch_v / 50.0, abs=1e-6)
    assert points > 9
