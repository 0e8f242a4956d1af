"""Run-folder figures, budget checks, wire doubling, supply meters and LA levels"""

import json
import re
from pathlib import Path

import numpy as np
import pytest

from rxlane import levels, tables, wiring
from rxlane.measure import MeasurementError
from model.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12


# Figures of a run

def test_figures_keep_every_value_in_order():
    text = "gain = 3.2\nnoise\nf3db_ghz = 28.8\npower_mw = 1e-1\nratio_db   =  1.38e+01\ngain = -2.5\n"
    figures = tables.parse_figures(text)
    assert figures == {"gain": [3.2, -2.5], "f3db_ghz": [28.8], "power_mw": [0.1], "ratio_db": [13.8]}


def test_garbled_figure_lines_are_not_read():
    figures = tables.parse_figures("gain = 3.2.1\npower_mw = abc\nbit_errors = 0 of 128\n")
    assert figures == {}


def write_run(folder, log_text, **record):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stdout.log").write_text(log_text)
    body = {"command": "run", "exit_code": 0, "commit": "abc", "cpu_s": 1.0, "logs": ["stdout.log"]}
    body.update(record)
    (folder / "run.json").write_text(json.dumps(body))


def test_run_folder_gives_record_and_figures(tmp_path):
    write_run(tmp_path / "run", "eye_height_mv = 284.2\n", exit_code=1)
    record, figures = tables.read_run(tmp_path / "run")
    assert record["exit_code"] == 1
    assert figures["eye_height_mv"] == [284.2]


def test_run_folder_without_record_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(tables.RunError):
        tables.read_run(tmp_path / "run")


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path / "run", "")
    (tmp_path / "run" / "run.json").write_text("{not json")
    with pytest.raises(tables.RunError):
        tables.read_run(tmp_path / "run")


def test_record_naming_a_missing_log_fails(tmp_path):
    write_run(tmp_path / "run", "", logs=["gone.log"])
    with pytest.raises(tables.RunError):
        tables.read_run(tmp_path / "run")


# Budgets

@pytest.mark.parametrize("values", [[20.0, 35.0], [35.0, 20.0]])
def test_worst_under_a_floor_is_the_least(values):
    assert tables.worst(values, low=25) == 20.0


@pytest.mark.parametrize("values", [[42.1, 30.0], [30.0, 42.1]])
def test_worst_under_a_ceiling_is_the_greatest(values):
    assert tables.worst(values, high=40) == 42.1


@pytest.mark.parametrize("values", [[0.46, 0.56], [0.56, 0.46]])
def test_worst_in_a_window_is_furthest_outside(values):
    assert tables.worst(values, low=0.45, high=0.55) == 0.56


def test_worst_needs_values_and_a_bound():
    with pytest.raises(tables.RunError):
        tables.worst([], low=1)
    with pytest.raises(tables.RunError):
        tables.worst([1.0])


def test_budget_edges():
    assert tables.meets(0.55, low=0.55)
    assert not tables.meets(0.549, low=0.55)
    assert tables.meets(0, high=0)
    assert not tables.meets(1, high=0)


# Cost of doubling the wire load

def test_change_is_relative_to_the_first_load():
    assert tables.change_pct(200.0, 180.0) == pytest.approx(-10.0)
    assert tables.change_pct(180.0, 200.0) == pytest.approx(100 * 20 / 180)


def test_falling_eye_costs_and_rising_eye_does_not():
    assert tables.costs("eye_height_mv", 300.0, 260.0)
    assert not tables.costs("eye_height_mv", 260.0, 300.0)
    assert not tables.costs("eye_width_ui", 0.9, 0.85)
    assert tables.costs("eye_width_ui", 0.9, 0.7)


def test_added_errors_and_lost_bits_cost():
    assert tables.costs("bit_errors", 0, 1)
    assert not tables.costs("bit_errors", 1, 0)
    assert tables.costs("bits_compared", 128, 127)
    assert tables.costs("model_eye_error_pct", 1.0, 12.0)
    assert not tables.costs("model_eye_error_pct", 12.0, 1.0)


def test_unknown_cost_figure_fails():
    with pytest.raises(tables.RunError):
        tables.costs("latency_min_ps", 1.0, 2.0)


# Wire load doubling

NETLIST = """.subckt tia in out vdd vss size=1
Cw_a a vss {cwire}
.ends tia
.subckt la inp inn zero outp outn ibias vdd vss
Cw_b b vss {cwire}
.ends la
"""


def test_subckt_doubling_touches_only_the_listed_block():
    text = wiring.double_subckt_wire(NETLIST, ["la"])
    assert "Cw_a a vss {cwire}" in text
    assert "Cw_b b vss {2*cwire}" in text


def test_subckt_doubling_of_a_missing_block_fails():
    with pytest.raises(ValueError):
        wiring.double_subckt_wire(NETLIST, ["ctle"])


def test_subckt_doubling_follows_the_instances_of_a_block():
    print("checking that the latches of the demux carry the demux's doubled wire load")
    text = (ROOT / "analog" / "demux.sp").read_text() + NETLIST
    doubled = wiring.double_subckt_wire(text, ["demux"])
    assert doubled.count("{2*cwire}") == text.count("{cwire}") - 2
    assert "Cw_a a vss {cwire}" in doubled and "Cw_b b vss {cwire}" in doubled
    assert wiring.double_subckt_wire(text, ["la"]).count("{2*cwire}") == 1


def test_subckt_doubling_of_a_shared_or_missing_subcircuit_fails():
    unit = ".subckt unit a b\nCw_u a b {cwire}\n.ends unit\n"
    shared = NETLIST.replace("Cw_a a", "Xunit a b unit size=1\nCw_a a") + unit
    with pytest.raises(ValueError, match="unit"):
        wiring.double_subckt_wire(shared.replace("Cw_b b", "Xunit b a unit\nCw_b b"), ["la"])
    with pytest.raises(ValueError, match="unit"):
        wiring.double_subckt_wire(shared.replace(".subckt unit", ".subckt other"), ["tia"])
    assert wiring.double_subckt_wire(shared, ["tia"]).count("{2*cwire}") == 2


def test_every_lane_wire_line_has_an_owner_and_all_blocks_double_all():
    lane = (ROOT / "analog" / "lane.sp").read_text()
    lines = [line for line in lane.splitlines() if line.startswith("Cw_")]
    assert lines
    doubled = wiring.double_lane_wire(lane, wiring.WIRE_BLOCKS)
    assert doubled.count("{2*cwire}") == len(lines)
    assert wiring.double_lane_wire(lane, []).count("{2*cwire}") == 0


def test_lane_doubling_follows_the_owner():
    lane = (ROOT / "analog" / "lane.sp").read_text()
    doubled = wiring.double_lane_wire(lane, ["la"])
    assert re.search(r"^Cw_la_p la_p vss \{2\*cwire\}", doubled, re.M)
    assert re.search(r"^Cw_ctle_p ctle_p vss \{cwire\}", doubled, re.M)


def test_unowned_lane_wire_net_fails():
    with pytest.raises(ValueError):
        wiring.double_lane_wire("Cw_mystery mystery vss {cwire}\n", ["la"])


def test_unknown_wire_block_fails():
    with pytest.raises(ValueError):
        wiring.parse_blocks("la,pll")
    assert wiring.parse_blocks("all") == wiring.WIRE_BLOCKS
    assert wiring.parse_blocks("") == []


# Supply meters

def test_every_lane_instance_gets_its_own_meter():
    lane = (ROOT / "analog" / "lane.sp").read_text()
    metered, meters = wiring.meter_supplies(lane)
    instances = re.findall(r"^X(\S+)", lane, re.M)
    assert sorted(meters) == sorted(name.lower() for name in instances)
    assert meters["fetrim"] == "vdd_tia" and meters["replica"] == "vdd_tia"
    assert meters["clk_sar"] == "vdd_sar"
    for name, supply in meters.items():
        assert re.search(rf"^Vmeter_{name} {supply} {supply}_{name} 0$", metered, re.M)
    # The ports of the lane keep their names
    assert metered.splitlines()[2] == lane.splitlines()[2]


def test_instance_on_two_supplies_fails():
    with pytest.raises(ValueError):
        wiring.meter_supplies("Xodd a b vdd_tia vdd_la vss tia\n")


# LA output levels

def pair(bits, high, low, shift=0.0, edge=10e-12):
    """Return a pair that swings between high and low, positive side high for a one."""
    sent_times = 100e-12 + UI * np.arange(bits.size)
    time = np.arange(0.0, sent_times[-1] + 2 * UI, 1e-12)
    index = np.clip(((time - 100e-12) // UI).astype(int), 0, bits.size - 1)
    positive = np.where(bits[index] == 1, high, low) + shift
    negative = np.where(bits[index] == 1, low, high)
    return time, positive, negative, sent_times


def test_levels_of_a_known_pair():
    bits = prbs7(160)
    time, positive, negative, sent_times = pair(bits, 0.55, 0.38, shift=0.004)
    result = levels.pair_levels(time, positive, negative, bits, sent_times, 16, 128, UI / 2)
    assert result["p_high"] == pytest.approx(0.554)
    assert result["p_low"] == pytest.approx(0.384)
    assert result["n_high"] == pytest.approx(0.55)
    assert result["n_low"] == pytest.approx(0.38)
    assert result["p_swing"] == pytest.approx(0.17)
    assert result["common_mode"] == pytest.approx(0.467)
    assert result["high_difference"] == pytest.approx(0.004)
    assert result["low_difference"] == pytest.approx(0.004)
    assert result["offset"] == pytest.approx(0.004)


def test_swapped_sides_turn_the_differences_round():
    bits = prbs7(160)
    time, positive, negative, sent_times = pair(bits, 0.55, 0.38, shift=0.004)
    result = levels.pair_levels(time, negative, positive, 1 - bits, sent_times, 16, 128, UI / 2)
    assert result["high_difference"] == pytest.approx(-0.004)
    assert result["offset"] == pytest.approx(-0.004)


def test_levels_need_both_bit_values_and_a_full_window():
    bits = prbs7(160)
    time, positive, negative, sent_times = pair(bits, 0.55, 0.38)
    with pytest.raises(MeasurementError):
        levels.pair_levels(time, positive, negative, np.ones(160, int), sent_times, 16, 128, UI / 2)
    with pytest.raises(MeasurementError):
        levels.pair_levels(time, positive, negative, bits, sent_times, 16, 128, 20 * UI)
    with pytest.raises(MeasurementError):
        levels.pair_levels(time, positive[:-1], negative, bits, sent_times, 16, 128, UI / 2)
    with pytest.raises(MeasurementError):
        levels.pair_levels(time, positive, negative, bits, sent_times, 100, 128, UI / 2)
