"""Dice: each lane instance its own fixed threshold draws"""

import re
from pathlib import Path

import numpy as np
import pytest

from rxlane import die

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["tia", "fetrim", "s2d", "ctle", "la", "dcoc", "slicer", "demux", "sar_dac", "sarcmp", "clkbuf", "bias"]


def blocks_text():
    return "\n".join((ROOT / "analog" / f"{block}.sp").read_text() for block in BLOCKS)


def lane_text():
    return (ROOT / "analog" / "lane.sp").read_text()


def copy_of(netlist, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", netlist, re.MULTILINE | re.DOTALL)
    assert match, name
    return match.group(0)


def shifts(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_draws_repeat_and_differ_by_instance_and_seed():
    first = die.draws(3, "xslice_a", 500)
    assert np.array_equal(first, die.draws(3, "XSLICE_A", 500))
    assert not np.allclose(first, die.draws(3, "xslice_b", 500))
    assert not np.allclose(first, die.draws(4, "xslice_a", 500))


def test_draws_have_the_threshold_sigma():
    values = die.draws(1, "xdcoc", 20000)
    assert np.std(values) == pytest.approx(0.015, rel=0.03)
    assert abs(np.mean(values)) < 0.0005


def test_a_seed_must_be_positive():
    with pytest.raises(die.DieError):
        die.draws(0, "xtia", 4)


def test_a_copy_replaces_any_draw_the_block_holds():
    body = (".subckt pair a b vdd vss\n"
            "Nleft a b vss vss nmos_rvt nfin=2 delvtrand={agauss(0, sigma, 1)}  $ input\n"
            "Rload a vdd 1k\n"
            "Nright b a vss vss nmos_rvt nfin=2\n"
            ".ends pair\n")
    copy = die.block_copy(body, "pair", "xpair", 5)
    assert copy.startswith(".subckt pair_die_xpair a b vdd vss")
    assert "agauss" not in copy
    assert copy.count("delvtrand=") == 2
    assert shifts(copy) == pytest.approx(list(die.draws(5, "xpair", 2)), rel=1e-6)
    assert "$ input" in copy


def test_a_block_without_transistors_or_its_header_fails():
    with pytest.raises(die.DieError):
        die.block_copy(".subckt load a\nRload a 0 1k\n.ends load\n", "load", "xload", 1)
    with pytest.raises(die.DieError):
        die.block_copy(".subckt other a\nNone a a 0 0 nmos_rvt\n.ends other\n", "pair", "xpair", 1)


def test_the_lane_of_a_die_places_its_own_copies():
    netlist, lane = die.die_netlist(blocks_text(), lane_text(), 2)
    instances = die.lane_instances(lane_text())
    assert len(instances) == 21
    placed = die.lane_instances(lane)
    for instance, block in instances.items():
        assert placed[instance] == die.copy_name(block, instance)
        copy = copy_of(netlist, die.copy_name(block, instance))
        original = copy_of(netlist, block)
        assert copy.count("delvtrand=") == len(re.findall(r"^N", original, re.MULTILINE))
        assert "agauss" not in copy
    assert shifts(copy_of(netlist, "slicer_die_xslice_a")) != shifts(copy_of(netlist, "slicer_die_xslice_b"))
    # The originals stay for decks that place a block without mismatch
    assert "\n.subckt slicer " in "\n" + netlist


def test_a_block_deck_holds_the_same_transistors_as_the_lane():
    whole, _ = die.die_netlist(blocks_text(), lane_text(), 6)
    part, _ = die.die_netlist(blocks_text(), lane_text(), 6, wanted=["xslice_b", "xclk8b"])
    for name in ("slicer_die_xslice_b", "clkbuf_die_xclk8b"):
        assert copy_of(part, name) == copy_of(whole, name)
    assert "slicer_die_xslice_a" not in part


def test_a_missing_block_or_instance_fails():
    with pytest.raises(die.DieError):
        die.die_netlist((ROOT / "analog" / "slicer.sp").read_text(), lane_text(), 1)
    with pytest.raises(die.DieError):
        die.die_netlist(blocks_text(), lane_text(), 1, wanted=["xnothing"])
    with pytest.raises(die.DieError):
        die.lane_instances("* nothing here\nR1 a b 1k\n")
