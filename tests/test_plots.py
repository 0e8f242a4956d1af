"""Plot script tests"""

import importlib.util
import json
import shutil
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


channel = script("plot_channel")
eye = script("plot_eye")
model_eye = script("plot_model")
bathtub = script("plot_bathtub")
training = script("plot_training")
layout = script("plot_layout")
sweep = script("plot_sweep")
noise = script("plot_noise")


def write_table(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    Path(path).write_text(" ".join(names) + "\n" + rows + "\n")


# Channel
def test_channel_bandwidth_of_one_pole():
    print("finding the 3 dB point of a 3.5 GHz pole")
    frequency = numpy.logspace(8, 11, 121)
    transfer = 0.8 / (1 + 1j * frequency / 3.5e9)
    assert channel.bandwidth(frequency, transfer) == pytest.approx(3.5e9, rel=0.005)
    assert channel.bandwidth(frequency, 2 * transfer) == pytest.approx(3.5e9, rel=0.005)
    assert channel.bandwidth(frequency, 1 / (1 + 1j * frequency / 7e9)) == pytest.approx(7e9, rel=0.005)


def test_channel_bandwidth_that_never_falls_fails():
    frequency = numpy.logspace(8, 11, 31)
    with pytest.raises(channel.ChannelError):
        channel.bandwidth(frequency, numpy.ones(31))
    with pytest.raises(channel.ChannelError):
        channel.bandwidth(frequency[::-1], 1 / (1 + 1j * frequency / 3.5e9))


def test_channel_deck_drives_the_photocurrent_alone(monkeypatch):
    print("writing the channel deck")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = channel.channel_deck("header.spice", "cells.sp", 1e-15, "channel.dat")
    assert "Iphoto 0 photo DC {ibase} AC 1" in text
    assert "Itest 0 pad DC 0\n" in text and "Itest 0 pad DC 0 AC" not in text
    assert "Vtia_input pad tia_input 0\nXtia tia_input tia_out vdd 0 tia size=1" in text
    assert "wrdata channel.dat tia_re tia_im pole_re pole_im" in text


def test_channel_deck_without_the_tia_line_fails():
    with pytest.raises(channel.ChannelError):
        channel.replace_once("Xtia in out vdd 0 tia size=1\n", channel.TIA_INSTANCE, "")


def test_channel_run_without_inputs_fails(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.read_run(tmp_path)
    shutil.copy(CASES / "corner_parameters_tt.json", tmp_path / "corner_parameters_tt.json")
    with pytest.raises(channel.ChannelError):
        channel.read_run(tmp_path)
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "blocks_netlist.sp").write_text("* Block cells\n")
    found = channel.read_run(tmp_path)
    assert found["corner"] == "tt" and 0 < found["load_f"] < 100e-15
    (tmp_path / "corner_parameters_tt.json").write_text('{"corner": "tt", "model": {}}')
    with pytest.raises(channel.ChannelError):
        channel.read_run(tmp_path)


def test_channel_table_known_and_garbled(tmp_path):
    print("reading a channel table of a 3.5 GHz pole")
    frequency = numpy.logspace(8, 11, 121)
    pole = 1 / (1 + 1j * frequency / 3.5e9)
    table = tmp_path / "channel.dat"
    write_table(table, ["frequency", "tia_re", "tia_im", "pole_re", "pole_im"],
                [frequency, (0.5 * pole).real, (0.5 * pole).imag, pole.real, pole.imag])
    read_frequency, transfer, read_pole = channel.read_transfer(table)
    assert abs(transfer[0]) == pytest.approx(0.5, rel=1e-3)
    assert channel.bandwidth(read_frequency, read_pole) == pytest.approx(3.5e9, rel=0.005)
    table.write_text(table.read_text().replace("e", "x", 40))
    with pytest.raises(channel.ChannelError):
        channel.read_transfer(table)
    with pytest.raises(channel.ChannelError):
        channel.read_transfer(tmp_path / "none.dat")


def test_channel_table_short_of_the_band_fails(tmp_path):
    frequency = numpy.logspace(8, 10, 81)
    table = tmp_path / "channel.dat"
    write_table(table, ["frequency", "tia_re", "tia_im", "pole_re", "pole_im"],
                [frequency] + [numpy.ones(81)] * 4)
    with pytest.raises(channel.ChannelError):
        channel.read_transfer(table)


# Transistor eye
def lane_log(path, **changes):
    figures = {"bit_errors": 0, "eye_width_ui": 0.712, "eye_height_mv": 317.0, "bits_compared": 128,
               "pattern_prbs": 7, "ctle_code": 1, "bias_code": 250}
    figures.update(changes)
    lines = ["model: corner slow"] + [f"{name} = {value}" for name, value in figures.items() if value is not None]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def test_eye_figures_read(tmp_path):
    figures = eye.read_figures(lane_log(tmp_path / "command.log"))
    assert figures["eye_height_mv"] == 317.0 and figures["ctle_code"] == 1


def test_eye_figures_missing_or_garbled_fail(tmp_path):
    with pytest.raises(eye.EyeError):
        eye.read_figures(tmp_path / "command.log")
    with pytest.raises(eye.EyeError):
        eye.read_figures(lane_log(tmp_path / "command.log", eye_height_mv=None))
    with pytest.raises(eye.EyeError):
        eye.read_figures(lane_log(tmp_path / "command.log", eye_height_mv="3l7.0"))
    with pytest.raises(eye.EyeError):
        eye.read_figures(lane_log(tmp_path / "command.log", eye_height_mv="nan"))
    with pytest.raises(eye.EyeError):
        eye.read_figures(lane_log(tmp_path / "command.log", pattern_prbs=31))


def test_eye_agreement_with_the_bench():
    print("comparing an eye with the bench's print")
    figures = {"eye_height_mv": 317.0, "eye_width_ui": 0.712}
    eye.check_agreement({"height": 0.31702, "width": 0.712}, figures)
    with pytest.raises(eye.EyeError):
        eye.check_agreement({"height": 0.1585, "width": 0.712}, figures)
    with pytest.raises(eye.EyeError):
        eye.check_agreement({"height": -0.317, "width": 0.712}, figures)
    with pytest.raises(eye.EyeError):
        eye.check_agreement({"height": 0.317, "width": 0.356}, figures)


def test_eye_fold_known_answer():
    print("folding a four-bit wave")
    ui = 62.5e-12
    time = numpy.arange(0, 6 * ui, ui / 10)
    wave = numpy.floor(time / ui)
    traces = eye.fold(time, wave, ui, 4, ui)
    assert len(traces) == 2
    assert traces[0][1][0] == 1 and traces[1][1][0] == 3
    assert traces[0][0][-1] == pytest.approx(2 * ui)
    with pytest.raises(eye.EyeError):
        eye.fold(time, wave, ui, 8, ui)


# Model eye
def model_run(folder, results):
    shutil.copy(CASES / "corner_parameters_tt.json", folder / "corner_parameters_tt.json")
    (folder / "model_results.json").write_text(results)
    return folder


def test_model_run_read(tmp_path):
    parameters, code = model_eye.read_run(model_run(tmp_path, '{"ctle_code": 2}'))
    assert code == 2 and "model" in parameters


def test_model_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model_eye.ModelRunError):
        model_eye.read_run(tmp_path)
    for text in ('{"ctle_code": 7}', '{"ctle": 1}', '{"ctle_code": 1'):
        with pytest.raises(model_eye.ModelRunError):
            model_eye.read_run(model_run(tmp_path, text))
    (tmp_path / "corner_parameters_tt.json").write_text('{"corner": "tt"}')
    (tmp_path / "model_results.json").write_text('{"ctle_code": 1}')
    with pytest.raises(model_eye.ModelRunError):
        model_eye.read_run(tmp_path)


def test_model_fold_known_answer():
    print("folding a periodic four-bit wave")
    wave = numpy.repeat(numpy.arange(4.0), 4)
    span, traces = model_eye.fold(wave, 4, 2)
    assert list(span) == list(range(-4, 5))
    assert traces.shape == (4, 9)
    assert list(traces[0]) == [3, 3, 0, 0, 0, 0, 1, 1, 1]
    assert list(traces[3][4:6]) == [3, 3]
    with pytest.raises(model_eye.ModelRunError):
        model_eye.fold(wave[:-1], 4, 2)


# Bathtub
def tub(half_width, depth=1e-20, centre=0.0):
    positions = numpy.arange(-64, 65) / 64
    rates = numpy.where(numpy.abs(positions - centre) <= half_width + 1e-9, depth, 1e-3)
    return positions, rates


def test_bathtub_opening_known_answer():
    print("measuring bathtubs of known width")
    assert bathtub.opening(*tub(0.25)) == pytest.approx(33 / 64)
    assert bathtub.opening(*tub(0.125)) == pytest.approx(17 / 64)
    positions, rates = tub(0.25)
    assert bathtub.opening(positions, numpy.full(positions.size, 1e-6)) == 0.0


def test_bathtub_opening_takes_the_deepest_valley_in_either_order():
    print("measuring a bathtub with two valleys, both ways round")
    positions = numpy.arange(-64, 65) / 64
    wide = numpy.abs(positions + 0.5) <= 0.25
    narrow = numpy.abs(positions - 0.5) <= 0.125
    rates = numpy.where(wide, 1e-14, numpy.where(narrow, 1e-20, 1e-3))
    assert bathtub.opening(positions, rates) == pytest.approx(17 / 64)
    assert bathtub.opening(positions, rates[::-1]) == pytest.approx(17 / 64)


def test_bathtub_open_across_its_window_fails():
    positions = numpy.arange(-64, 65) / 64
    with pytest.raises(bathtub.BathtubError):
        bathtub.opening(positions, numpy.full(positions.size, 1e-20))


def test_bathtub_margin_against_the_bench():
    positions, rates = tub(0.25)
    entry = {"corner": "slow", "positions": positions, "rates": rates, "margin": 33 / 64}
    assert bathtub.check_margin(entry) == pytest.approx(33 / 64)
    with pytest.raises(bathtub.BathtubError):
        bathtub.check_margin(dict(entry, margin=33 / 128))


def test_bathtub_run_missing_or_garbled_fails(tmp_path):
    positions, rates = tub(0.25)
    results = {"corner": "slow", "bathtub_ui": list(positions), "bathtub_ber": list(rates),
               "timing_margin_ui": 33 / 64, "margin_code": 249, "margin_ctle_code": 1}
    with pytest.raises(bathtub.BathtubError):
        bathtub.read_run(tmp_path)
    (tmp_path / "model_results.json").write_text(json.dumps(results))
    assert bathtub.read_run(tmp_path)["code"] == 249
    for change in ({"bathtub_ber": list(rates[:-1])}, {"margin_code": None}, {"bathtub_ui": list(positions[::-1])},
                   {"bathtub_ber": list(rates * 1e4)}):
        broken = {key: value for key, value in dict(results, **change).items() if value is not None}
        (tmp_path / "model_results.json").write_text(json.dumps(broken))
        with pytest.raises(bathtub.BathtubError):
            bathtub.read_run(tmp_path)
    (tmp_path / "model_results.json").write_text(json.dumps(results)[:-10])
    with pytest.raises(bathtub.BathtubError):
        bathtub.read_run(tmp_path)


# Training
def training_results(folder, trace, lsb_v=0.005, parameters=True):
    path = folder / "corner_parameters_tt.json"
    if parameters:
        path.write_text(json.dumps({"sar": {"lsb_v": lsb_v}}))
    seed = {"seed": 1, "trace": trace, "states": [[0.0, 1], [10.0, 7], [20.0, 4], [40.0, 8], [50.0, 5]],
            "stop_code": 250, "ctle_code": 1, "search_time_us": 20.0}
    results = folder / "training_results.json"
    results.write_text(json.dumps({"parameters": str(path), "seeds": [seed]}))
    return results


def test_training_trace_known_answer(tmp_path):
    print("reading a two-point training trace")
    result, lsb_v = training.read_seed(training_results(tmp_path, [[0.5, 10, 8], [1.5, 11, 12]]), 1)
    times, codes, readings = training.trace_arrays(result)
    assert lsb_v == 0.005
    assert list(times) == [0.5, 1.5] and list(codes) == [10, 11]
    assert list(readings) == [2.0, 3.0]


def test_training_states_in_order():
    times, positions = training.state_steps([[0.0, 1], [10.0, 7], [20.0, 2], [21.0, 3], [22.0, 4]], 30.0)
    assert list(times) == [0.0, 10.0, 20.0, 21.0, 22.0, 30.0]
    assert list(positions) == [0, 1, 2, 3, 4, 4]
    with pytest.raises(training.TrainingError):
        training.state_steps([[0.0, 1], [5.0, 9]], 10.0)


def test_training_missing_or_garbled_fails(tmp_path):
    with pytest.raises(training.TrainingError):
        training.read_seed(tmp_path / "training_results.json", 1)
    with pytest.raises(training.TrainingError):
        training.read_seed(training_results(tmp_path, [[0.5, 10, 8]]), 2)
    with pytest.raises(training.TrainingError):
        training.read_seed(training_results(tmp_path, []), 1)
    with pytest.raises(training.TrainingError):
        training.read_seed(training_results(tmp_path, [[0.5, 10, 8]], lsb_v=0.0), 1)
    (tmp_path / "corner_parameters_tt.json").unlink()
    with pytest.raises(training.TrainingError):
        training.read_seed(training_results(tmp_path, [[0.5, 10, 8]], parameters=False), 1)
    path = training_results(tmp_path, [[0.5, 10, 8]])
    path.write_text(path.read_text()[:-5])
    with pytest.raises(training.TrainingError):
        training.read_seed(path, 1)
    for trace in ([[0.5, 10]], [[0.5, 10, "x"]], [[1.5, 10, 8], [0.5, 10, 8]]):
        with pytest.raises(training.TrainingError):
            training.trace_arrays({"trace": trace})


# Sweep and noise
def test_sweep_and_noise_runs_missing_or_garbled_fail(tmp_path):
    with pytest.raises(SystemExit):
        sweep.read_run(tmp_path)
    with pytest.raises(SystemExit):
        noise.read_run(tmp_path)
    (tmp_path / "model_results.json").write_text(json.dumps(
        {"corner": "tt", "sweep_codes": [248, 249], "sweep_sensitivity_dbm": [-21.0], "searched_code": 248,
         "best_code": 249, "ctle_code": 1}))
    with pytest.raises(SystemExit):
        sweep.read_run(tmp_path)
    shutil.copy(CASES / "corner_parameters_tt.json", tmp_path / "corner_parameters_tt.json")
    (tmp_path / "model_results.json").write_text('{"ctle_code": 1')
    with pytest.raises(SystemExit):
        noise.read_run(tmp_path)


def test_noise_referred_known_answer():
    print("referring two blocks' noise to the pad")
    entry = {"blocks_v": {"la": 2e-3, "tia": 5e-3}, "chain_mid_ohm": 10e3}
    blocks, values = noise.referred(entry)
    assert blocks == ["tia", "la"]
    assert values == pytest.approx([0.5, 0.2])
    with pytest.raises(SystemExit):
        noise.referred(dict(entry, chain_mid_ohm=-10e3))


# Layout
def test_layout_routed_database_found_once(tmp_path):
    with pytest.raises(layout.LayoutError):
        layout.find_routed(tmp_path)
    routed = tmp_path / "spec" / "flow" / "results" / "5_route.odb"
    routed.parent.mkdir(parents=True)
    routed.write_bytes(b"")
    assert layout.find_routed(tmp_path) == routed
    second = tmp_path / "old" / "results" / "5_route.odb"
    second.parent.mkdir(parents=True)
    second.write_bytes(b"")
    with pytest.raises(layout.LayoutError):
        layout.find_routed(tmp_path)


def test_layout_logic_cells_known_answer():
    print("counting logic cells among fill, decap and tap cells")
    macros = {"DFFHQNx1": 844, "INVx1": 920, "FILLERxp5": 2758, "DECAPx10": 1228, "TAPCELL": 421}
    assert layout.logic_cells(macros) == (1764, 6171)


def test_layout_account_known_and_garbled(tmp_path):
    print("reading klayout's account of a drawing")
    account = tmp_path / "klayout.json"
    shapes = {"M1": 10, "M2": 400, "M3": 300, "M4": 20, "M5": 2, "OUTLINE": 900}
    macros = {"DFFHQNx1": 844, "FILLER": 100}
    account.write_text(json.dumps({"die_um": [60.5, 59.8], "macros": macros, "shapes": shapes}))
    drawing = layout.read_drawing(account)
    assert drawing["die_um"] == (60.5, 59.8) and drawing["shapes"]["M3"] == 300
    assert (drawing["logic"], drawing["placed"]) == (844, 944)
    for change in ({"shapes": dict(shapes, M4=0)}, {"die_um": [60.5, 0.0]}, {"die_um": [60.5]},
                   {"macros": {"FILLER": 100}}, {"macros": [844]}):
        account.write_text(json.dumps(dict({"die_um": [60.5, 59.8], "macros": macros, "shapes": shapes}, **change)))
        with pytest.raises(layout.LayoutError):
            layout.read_drawing(account)
    with pytest.raises(layout.LayoutError):
        layout.read_drawing(tmp_path / "none.json")
