"""Block netlist tests"""

from pathlib import Path

import pytest

from rxlane import blocks

CELLS = "".join(f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n" for name in blocks.BLOCKS + ["fetrim"])
DEMUX = ".subckt demux d q\nR1 d q 1k\n.ends demux\n"


def test_unused_subcircuit_dropped():
    print("checking that the block netlist drops the demux and keeps every block")
    text = blocks.block_netlist(CELLS + DEMUX)
    assert "demux" not in text
    assert sorted(blocks.spice.subckt_names(text)) == sorted(blocks.BLOCKS + ["fetrim"])


def test_demux_latches_dropped_with_the_demux():
    print("checking that the demux's latches leave the block netlist along with the demux")
    demux = (Path(__file__).resolve().parent.parent / "analog" / "demux.sp").read_text()
    names = blocks.spice.subckt_names(blocks.block_netlist(CELLS + demux))
    assert sorted(names) == sorted(blocks.BLOCKS + ["fetrim"])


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
