"""Lane model tests"""

import copy
import json
from pathlib import Path

import numpy
import pytest

from model import lane

TYPICAL = Path(__file__).resolve().parent / "cases" / "corner_parameters_tt.json"


def write_parameters(tmp_path, data):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def typical():
    return json.loads(TYPICAL.read_text())


def test_typical_loads(typical):
    parameters = lane.load_parameters(TYPICAL)
    assert parameters["corner"] == "tt"
    assert len(parameters["front"]["sink_offset_ua"]) == 128


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lane.load_parameters(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text('{"corner": "tt", "sar": ')
    with pytest.raises(ValueError):
        lane.load_parameters(path)


@pytest.mark.parametrize("keys", [("sar", "lsb_v"), ("front", "sink_offset_ua"), ("input_noise_a",),
                                  ("loop", "tau_s")])
def test_missing_key_fails(tmp_path, typical, keys):
    data = copy.deepcopy(typical)
    holder = data
    for key in keys[:-1]:
        holder = holder[key]
    del holder[keys[-1]]
    with pytest.raises(ValueError):
        lane.load_parameters(write_parameters(tmp_path, data))


def test_short_table_fails(tmp_path, typical):
    data = copy.deepcopy(typical)
    data["dcoc"]["trim_mv"] = data["dcoc"]["trim_mv"][:63]
    with pytest.raises(ValueError):
        lane.load_parameters(write_parameters(tmp_path, data))


def test_falling_transfer_fails(tmp_path, typical):
    data = copy.deepcopy(typical)
    data["dcoc_transfer"]["sink_ua"] = list(reversed(data["dcoc_transfer"]["sink_ua"]))
    with pytest.raises(ValueError):
        lane.load_parameters(write_parameters(tmp_path, data))


def test_ripple_span():
    ripple = lane.prbs7_ripple(0.1)
    assert len(ripple) == 127
    assert ripple.max() - ripple.min() == pytest.approx(0.1)
    assert ripple.max() == pytest.approx(-ripple.min())


def test_transfer_matches_numpy_interp(typical):
    sink = typical["dcoc_transfer"]["sink_ua"]
    lpf = typical["dcoc_transfer"]["lpf_v"]
    transfer = lane.Transfer(sink, lpf)

    # Check the ends, every table point and points between them
    points = [sink[0] - 10.0, sink[-1] + 10.0, *sink]
    points += [low + (high - low) * share for low, high in zip(sink, sink[1:]) for share in (0.1, 0.5, 0.93)]
    for point in points:
        assert transfer(point) == float(numpy.interp(point, sink, lpf))


def test_transfer_known_answer():
    transfer = lane.Transfer([0.0, 10.0, 20.0], [1.0, 3.0, 2.0])
    assert transfer(5.0) == 2.0
    assert transfer(15.0) == 2.5
    assert transfer(-1.0) == 1.0
    assert transfer(25.0) == 2.0
