"""Corner parameters and training results tests"""

import copy
import json
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb" / "logic"))

import lane_model  # noqa: E402
import training  # noqa: E402
from model import apd  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "corner_parameters_tt.json"


def write_parameters(tmp_path, data):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def typical():
    return json.loads(TYPICAL.read_text())


def test_typical_loads(typical):
    parameters = lane_model.load_parameters(TYPICAL)
    assert parameters["corner"] == "tt"
    assert len(parameters["front"]["sink_offset_ua"]) == 128


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lane_model.load_parameters(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text('{"corner": "tt", "sar": ')
    with pytest.raises(ValueError):
        lane_model.load_parameters(path)


@pytest.mark.parametrize("keys", [("sar", "lsb_v"), ("front", "sink_offset_ua"), ("input_noise_a",),
                                  ("loop", "tau_s")])
def test_missing_key_fails(tmp_path, typical, keys):
    data = copy.deepcopy(typical)
    holder = data
    for key in keys[:-1]:
        holder = holder[key]
    del holder[keys[-1]]
    with pytest.raises(ValueError):
        lane_model.load_parameters(write_parameters(tmp_path, data))


def test_short_table_fails(tmp_path, typical):
    data = copy.deepcopy(typical)
    data["dcoc"]["trim_mv"] = data["dcoc"]["trim_mv"][:63]
    with pytest.raises(ValueError):
        lane_model.load_parameters(write_parameters(tmp_path, data))


def test_falling_transfer_fails(tmp_path, typical):
    data = copy.deepcopy(typical)
    data["dcoc_transfer"]["sink_ua"] = list(reversed(data["dcoc_transfer"]["sink_ua"]))
    with pytest.raises(ValueError):
        lane_model.load_parameters(write_parameters(tmp_path, data))


# A linear transfer of 1 mV/uA with a 4 mV LSB reads 1 quarter LSB per uA
def linear(offset_ua=0.0, sar_offset_v=0.0):
    return {
        "sar": {"lsb_v": 4e-3, "offset_v": sar_offset_v, "noise_v": 0.0},
        "dcoc_transfer": {"sink_ua": [0.0, 1000.0], "lpf_v": [0.0, 1.0]},
        "front": {"sink_offset_ua": [offset_ua * code for code in range(-64, 64)]},
    }


def test_reading_known_answer():
    power = apd.dbm_to_watts(-20.0)
    photo_ua = 1e6 * apd.photocurrent(200, power)
    assert lane_model.model_reading(linear(), 200, power) == pytest.approx(photo_ua, rel=1e-9)


def test_reading_follows_trim_sign():
    power = apd.dbm_to_watts(-20.0)
    base = lane_model.model_reading(linear(2.0), 200, power)
    assert lane_model.model_reading(linear(2.0), 200, power, front_trim=3) == pytest.approx(base + 6.0)
    assert lane_model.model_reading(linear(2.0), 200, power, front_trim=-3) == pytest.approx(base - 6.0)


def test_reading_adds_sar_offset():
    power = apd.dbm_to_watts(-20.0)
    base = lane_model.model_reading(linear(), 200, power)
    assert lane_model.model_reading(linear(sar_offset_v=2e-3), 200, power) == pytest.approx(base + 2.0)


def test_sink_never_negative():
    power = apd.dbm_to_watts(-30.0)
    assert lane_model.model_reading(linear(10.0), 0, power, front_trim=-64) == 0.0


def test_ripple_span():
    ripple = lane_model.prbs7_ripple(0.1)
    assert len(ripple) == 127
    assert ripple.max() - ripple.min() == pytest.approx(0.1)
    assert ripple.max() == pytest.approx(-ripple.min())


def result(seed, finished=True):
    return {"seed": seed, "finished": finished, "stop_code": 254, "search_time_us": 220.0,
            "trims": {}, "ctle_code": 1, "ctle_errors": [64, 64, 64, 64], "flags": {}, "train_state": 5,
            "states": [], "trace": []}


def test_results_read(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"seeds": [result(1), result(2)]}))
    assert [r["seed"] for r in training.read_results(path, [1, 2])] == [1, 2]


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        training.read_results(tmp_path / "results.json", [1])


def test_results_garbled_fails(tmp_path):
    path = tmp_path / "results.json"
    path.write_text('{"seeds": [')
    with pytest.raises(RuntimeError):
        training.read_results(path, [1])


def test_results_missing_seed_fails(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"seeds": [result(1)]}))
    with pytest.raises(RuntimeError):
        training.read_results(path, [1, 2])


def test_results_unfinished_seed_fails(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"seeds": [result(1), result(2, finished=False)]}))
    with pytest.raises(RuntimeError):
        training.read_results(path, [1, 2])


def test_results_missing_key_fails(tmp_path):
    broken = result(1)
    del broken["trace"]
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"seeds": [broken]}))
    with pytest.raises(RuntimeError):
        training.read_results(path, [1])


# CTLE step fields of STATUS and CTLE_ERRORS

def test_code_errors_known_answer():
    import logic_bus
    assert logic_bus.code_errors(0x40_1A_00_2F) == [0x2F, 0x00, 0x1A, 0x40]
    assert logic_bus.code_errors(0x2F_00_1A_40) == [0x40, 0x1A, 0x00, 0x2F]


def test_status_ctle_state_and_flag():
    import logic_bus
    ctle = logic_bus.flags(1 << 12 | 1 << 13)
    assert ctle["train_state"] == 8 and ctle["timeout_ctle"] == 1 and ctle["timeout_front"] == 0
    front = logic_bus.flags(7 << 8 | 1 << 11)
    assert front["train_state"] == 7 and front["timeout_front"] == 1 and front["timeout_ctle"] == 0


def test_transfer_matches_numpy_interp(typical):
    sink = typical["dcoc_transfer"]["sink_ua"]
    lpf = typical["dcoc_transfer"]["lpf_v"]
    transfer = lane_model.Transfer(sink, lpf)

    # Check the ends, every table point and points between them
    points = [sink[0] - 10.0, sink[-1] + 10.0, *sink]
    points += [low + (high - low) * share for low, high in zip(sink, sink[1:]) for share in (0.1, 0.5, 0.93)]
    for point in points:
        assert transfer(point) == float(numpy.interp(point, sink, lpf))


def test_transfer_known_answer():
    transfer = lane_model.Transfer([0.0, 10.0, 20.0], [1.0, 3.0, 2.0])
    assert transfer(5.0) == 2.0
    assert transfer(15.0) == 2.5
    assert transfer(-1.0) == 1.0
    assert transfer(25.0) == 2.0
