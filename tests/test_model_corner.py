"""Corner parameters and block run reading tests."""

import json

import numpy
import pytest

from model import apd, ber, corner, pulse
from rxlane import blocks

UI = pulse.UI
STEP = UI / 64


def synthetic_parameters():
    """Parameters of a lane whose chain is one pole, written here for the tests."""
    time = STEP * numpy.arange(16 * 64)
    shape = pulse.single_pole_pulse(time, UI / 3)
    codes = numpy.arange(-32, 32)
    return {
        "corner": "tt",
        "sar": {"lsb_v": 0.5 / 128, "offset_v": 0.0, "noise_v": 1e-3},
        "dcoc_transfer": {"sink_ua": [0.0, 400.0], "lpf_v": [0.01, 0.5]},
        "front": {"sink_offset_ua": list(4.0 * numpy.arange(-64, 64))},
        "dcoc": {"offset_mv": 4.0, "trim_mv": list(2.9 * codes), "drift_lsb_per_us_per_mv": 1.0},
        "slicer": {"offset_mv": [10.0, -7.0], "trim_mv": list(2.8 * codes), "noise_mv": 1.0},
        "loop": {"tau_s": 0.2e-6},
        "supply": {"tau_s": 0.43e-6},
        "input_noise_a": 1.5e-6,
        "model": {
            "pulse_step_s": STEP,
            "chain_mid_ohm": 5000.0,
            "chain_input_noise_a": 2.0e-6,
            "ctle_pulse_large_v_per_a": list(2000.0 * shape),
            "ctle_pulse_small_v_per_a": list(500.0 * shape),
            "la_pulse_small_v_per_a": list(5000.0 * shape),
            "la_in_v": [-0.3, -0.03, 0.03, 0.3],
            "la_out_v": [-0.3, -0.3, 0.3, 0.3],
            "large_swing_a": 50e-6,
            "slicer_integration_s": 12e-12,
            "noise_by_code": [{"input_noise_a": 2e-6, "chain_mid_ohm": 5000.0, "shot_bandwidth_hz": 8e9}] * 4,
        },
    }


def test_trim_residual_known():
    table = 2.8 * numpy.arange(-32, 32)
    residual, code = corner.trimmed_residual_mv(10.0, table)
    assert code in (-4, -3)
    assert abs(residual) <= 2.8
    residual, code = corner.trimmed_residual_mv(-10.0, table)
    assert code in (3, 4)


def test_threshold_offset_takes_worst_slicer_in_both_orders():
    parameters = synthetic_parameters()
    first = corner.threshold_offset_mv(parameters)
    parameters["slicer"]["offset_mv"] = parameters["slicer"]["offset_mv"][::-1]
    assert corner.threshold_offset_mv(parameters) == pytest.approx(first)
    assert 0.0 < first <= 2.8 + 2.9


def test_figures_of_synthetic_lane():
    parameters = synthetic_parameters()
    code = corner.optimum_code(parameters)[1]
    result = corner.figures(parameters, code)
    # The LA clips at 0.3 V a side of zero, so the eye cannot pass 0.6 V
    assert 0.45 < result["model_eye_height_mv"] * 1e-3 <= 0.6
    assert -30.0 < result["sensitivity_dbm"] < -15.0
    assert 0.0 < result["timing_margin_ui"] < 1.0
    assert result["ber_noise_a"] == pytest.approx(2.0e-6)


def test_figures_of_a_lane_that_cannot_be_received():
    parameters = synthetic_parameters()
    for entry in parameters["model"]["noise_by_code"]:
        entry["input_noise_a"] = 1e-3
    parameters["model"]["chain_input_noise_a"] = 1e-3
    result = corner.figures(parameters, corner.optimum_code(parameters)[1])
    assert result["sensitivity_dbm"] == ber.POWER_RANGE_DBM[1]
    assert result["timing_margin_ui"] == 0.0


def test_sensitivity_worsens_with_noise():
    parameters = synthetic_parameters()
    code = corner.optimum_code(parameters)[1]
    base = corner.link(parameters, code).sensitivity_dbm()
    parameters["model"]["chain_input_noise_a"] = 4.0e-6
    # Shot noise at M near 30 takes part of the budget, so the step is under 3 dB
    assert corner.link(parameters, code).sensitivity_dbm() > base + 1.0


def test_optimum_code_of_known_noise():
    parameters = synthetic_parameters()
    parameters["input_noise_a"] = 1.2e-6
    real, nearest = corner.optimum_code(parameters)
    assert real == pytest.approx(248.1, abs=0.1)
    assert nearest == 248


def test_missing_parameters_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        corner.load(tmp_path / "absent.json")


def test_garbled_parameters_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "sar": ')
    with pytest.raises(ValueError):
        corner.load(path)


@pytest.mark.parametrize("breakage", ["drop_noise", "drop_pulse", "short_trim", "nan_noise", "one_slicer"])
def test_broken_parameters_fail(tmp_path, breakage):
    parameters = synthetic_parameters()
    if breakage == "drop_noise":
        del parameters["input_noise_a"]
    elif breakage == "drop_pulse":
        del parameters["model"]["la_pulse_small_v_per_a"]
    elif breakage == "short_trim":
        parameters["slicer"]["trim_mv"] = parameters["slicer"]["trim_mv"][:63]
    elif breakage == "nan_noise":
        parameters["input_noise_a"] = float("nan")
    else:
        parameters["slicer"]["offset_mv"] = [1.0]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ValueError):
        corner.load(path)


# Check the reading of block run output
def test_figures_read():
    output = "noise: starting\nchain_mid_ohm = 8484.7\npad_v = 0.337\n"
    assert blocks.read_figures(output, ["chain_mid_ohm", "pad_v"], "deck") == {
        "chain_mid_ohm": 8484.7, "pad_v": 0.337}


@pytest.mark.parametrize("output", ["pad_v = 0.337\n", "chain_mid_ohm = \npad_v = 0.3\n",
                                    "chain_mid_ohm = nan\npad_v = 0.3\n"])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(blocks.BlockRunError):
        blocks.read_figures(output, ["chain_mid_ohm", "pad_v"], "deck")


def test_missing_block_table_fails(tmp_path):
    with pytest.raises(blocks.BlockRunError):
        blocks.read_table(tmp_path / "absent.dat", ["la_in_v", "la_out_v"])


def test_garbled_block_table_fails(tmp_path):
    path = tmp_path / "la.dat"
    path.write_text("la_in_v la_out_v\n-0.3 -0.3\n0.0 oops\n0.3 0.3\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.read_table(path, ["la_in_v", "la_out_v"])


def test_netlist_without_blocks_fails(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    with pytest.raises(blocks.BlockRunError):
        blocks.run(header, ".subckt tia in out vdd vss\n.ends tia\n", tmp_path, "tt", 0.7)


# Check that the bench refuses to run without the training harness
def load_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_missing_training_harness_fails(tmp_path):
    bench = load_bench()
    bench.ROOT = tmp_path
    with pytest.raises(bench.LogicHarnessMissing):
        bench.run_logic(tmp_path / "parameters.json", -20.0, [1], tmp_path)


def test_unfinished_search_fails(tmp_path):
    bench = load_bench()

    class Training:
        @staticmethod
        def run_training(work_dir, params_path, seeds, power_dbm, jobs=1):
            return [{"seed": 1, "stop_code": 250, "search_time_us": None, "trims": {},
                     "flags": {"locked": 0}, "train_state": 6}]

    bench.load_training = lambda: Training
    with pytest.raises(RuntimeError):
        bench.run_logic(tmp_path / "parameters.json", -20.0, [1], tmp_path)


def test_worst_seed_in_both_orders():
    bench = load_bench()
    results = [{"seed": 1, "stop_code": 252, "search_time_us": 230.0},
               {"seed": 2, "stop_code": 255, "search_time_us": 210.0},
               {"seed": 3, "stop_code": 254, "search_time_us": 190.0}]
    assert bench.worst_seed(results, 254) == (252, 2, 230.0)
    assert bench.worst_seed(results[::-1], 254) == (252, 2, 230.0)
    # Equally far either side, the higher code is taken
    results[0]["stop_code"] = 253
    assert bench.worst_seed(results, 254)[:2] == (255, 1)
    assert bench.worst_seed(results[::-1], 254)[:2] == (255, 1)
    with pytest.raises(RuntimeError):
        bench.worst_seed([], 254)


# Check the front-end trim table and the noise at the operating current
def test_front_table_known():
    figures = {"fe_s2d_dc_ohm": 1000.0, "fe_la_dc_ohm": 8000.0, "fe_s2d_zero_v": 0.0,
               "fe_la_zero_v": 0.008, "fe_null_v": 0.0, "fe_excess_ua": 0.5}
    for code in blocks.FRONT_TABLE_CODES:
        figures[f"fe_s2d_{code + 64}_v"] = 0.002 * code
    table = blocks.front_table(figures)
    # 2 uA a code, 1 uA from the LA standing off its null, 0.5 uA of loop excess
    assert len(table) == 128
    assert table[64] == pytest.approx(1.5)
    assert table[0] == pytest.approx(-126.5)
    assert table[127] == pytest.approx(127.5)


def test_front_table_without_gain_fails():
    figures = {"fe_s2d_dc_ohm": 0.0, "fe_la_dc_ohm": 8000.0, "fe_s2d_zero_v": 0.0,
               "fe_la_zero_v": 0.0, "fe_null_v": 0.0, "fe_excess_ua": 0.0}
    with pytest.raises(blocks.BlockRunError):
        blocks.front_table(figures)


def test_operating_noise_flat():
    # With 1.2 uA at every current, M_opt is 24.13 and the sink carries 96.5 uA at -20 dBm
    noise, sink = blocks.operating_noise([50.0, 300.0], [1.2, 1.2])
    assert noise == pytest.approx(1.2e-6)
    assert sink == pytest.approx(24.13 * 0.4 * 10.0, rel=2e-3)


def test_operating_noise_agrees_with_itself():
    sinks, values = [50.0, 125.0, 200.0, 300.0], [2.1, 2.8, 3.2, 3.6]
    noise, sink = blocks.operating_noise(sinks, values)
    assert noise == pytest.approx(numpy.interp(sink, sinks, values) * 1e-6, rel=1e-5)
    assert sink == pytest.approx(1e6 * apd.optimum_gain(1e-5, noise) * 0.4 * 1e-5,
                                 rel=1e-5)


@pytest.mark.parametrize("sinks, values", [([50.0], [1.0]), ([100.0, 50.0], [1.0, 2.0]),
                                           ([50.0, 100.0], [1.0, 0.0])])
def test_operating_noise_garbled_fails(sinks, values):
    with pytest.raises(blocks.BlockRunError):
        blocks.operating_noise(sinks, values)
