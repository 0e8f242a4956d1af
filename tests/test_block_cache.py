"""Shared block run tests"""

import json

import pytest

from rxlane import blocks

CELLS = "".join(f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n" for name in blocks.BLOCKS + ["fetrim"])
DEMUX = ".subckt demux d q\nR1 d q 1k\n.ends demux\n"


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """A header with one model card, and block runs that only write their parameters and count."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    card = tmp_path / "card.pm"
    card.write_text(".model nmos_lvt nmos level=1\n")
    header = tmp_path / "header.sp"
    header.write_text(f"* tt\n.include {card}\n.param vdd=0.7\n")
    calls = []

    def simulate(header, netlist_text, folder, corner, vdd):
        if "fails" in netlist_text:
            raise blocks.BlockRunError("planted failure of the test")
        calls.append(netlist_text)
        path = folder / f"corner_parameters_{corner}.json"
        path.write_text(json.dumps({"corner": corner, "run": len(calls)}))
        return {}, path

    monkeypatch.setattr(blocks, "simulate", simulate)
    return header, card, calls


def test_unused_subcircuit_dropped():
    print("checking that the block netlist drops the demux and keeps every block")
    text = blocks.block_netlist(CELLS + DEMUX)
    assert "demux" not in text
    assert sorted(blocks.spice.subckt_names(text)) == sorted(blocks.BLOCKS + ["fetrim"])


def test_instantiated_subcircuit_kept():
    print("checking that a subcircuit that a block instantiates stays")
    inner = ".subckt unit a b\nR1 a b 1k\n.ends unit\n"
    text = CELLS.replace("R1 a b 1k\n.ends tia", "Xunit a\n+ b unit\n.ends tia") + inner + DEMUX
    assert "unit" in blocks.spice.subckt_names(blocks.block_netlist(text))


def test_same_text_whatever_the_order():
    print("checking that two netlists with the blocks in other orders give one text")
    parts = [f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n" for name in reversed(blocks.BLOCKS + ["fetrim"])]
    assert blocks.block_netlist(DEMUX + "".join(parts)) == blocks.block_netlist(CELLS)


def test_line_outside_subcircuits_fails():
    with pytest.raises(blocks.BlockRunError):
        blocks.block_netlist(CELLS + ".param cwire=1f\n")


def test_key_follows_every_input(inputs):
    print("checking that the key changes with netlist, card, header, corner and supply")
    header, card, _ = inputs
    first = blocks.run_key(header, CELLS, "tt", 0.7)
    assert blocks.run_key(header, CELLS, "tt", 0.7) == first
    assert blocks.run_key(header, CELLS.replace("1k", "2k", 1), "tt", 0.7) != first
    assert blocks.run_key(header, CELLS, "slow", 0.7) != first
    assert blocks.run_key(header, CELLS, "tt", 0.665) != first
    card.write_text(".model nmos_lvt nmos level=1 vth0=0.3\n")
    assert blocks.run_key(header, CELLS, "tt", 0.7) != first
    header.write_text(header.read_text() + ".param cwire=3e-16\n")
    assert blocks.run_key(header, CELLS, "tt", 0.7) != first


def test_missing_model_card_fails(inputs):
    header, card, _ = inputs
    card.unlink()
    with pytest.raises(OSError):
        blocks.run_key(header, CELLS, "tt", 0.7)


def test_shared_runs_made_once(inputs, tmp_path):
    print("checking that two benches share one block run and a changed netlist runs again")
    header, _, calls = inputs
    shared = tmp_path / "shared"
    lane, _ = blocks.run(header, CELLS + DEMUX, tmp_path / "lane", "tt", 0.7, shared)
    model, path = blocks.run(header, CELLS, tmp_path / "model", "tt", 0.7, shared)
    assert len(calls) == 1 and lane == model == {"corner": "tt", "run": 1}
    assert json.loads(path.read_text()) == model
    changed, _ = blocks.run(header, CELLS.replace("1k", "3k", 1), tmp_path / "fault", "tt", 0.7, shared)
    assert len(calls) == 2 and changed["run"] == 2


def test_failed_run_keeps_nothing(inputs, tmp_path):
    header, _, calls = inputs
    shared = tmp_path / "shared"
    broken = CELLS.replace("R1 a b 1k\n.ends tia", "* fails\n.ends tia")
    with pytest.raises(blocks.BlockRunError):
        blocks.run(header, broken, tmp_path / "first", "tt", 0.7, shared)
    assert not list(shared.glob("*.json"))


def test_garbled_kept_parameters_fail(inputs, tmp_path):
    header, _, calls = inputs
    shared = tmp_path / "shared"
    blocks.run(header, CELLS, tmp_path / "first", "tt", 0.7, shared)
    for kept in shared.glob("*.json"):
        kept.write_text('{"corner": "tt", "ru')
    with pytest.raises(ValueError):
        blocks.run(header, CELLS, tmp_path / "second", "tt", 0.7, shared)


def test_shared_folder_beside_the_run_folders(tmp_path):
    print("checking that the shared folder lies beside sign-off's run folders, and nowhere else")
    assert blocks.shared_folder(tmp_path / "out" / "spec" / "lane" / "tt") == tmp_path / "out" / "spec" / "block_runs"
    assert blocks.shared_folder(tmp_path / "lane" / "tt") is None
