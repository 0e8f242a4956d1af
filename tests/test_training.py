"""Training results and logic bus tests"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb" / "logic"))

import training  # noqa: E402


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
