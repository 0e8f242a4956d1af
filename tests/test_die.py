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


NESTED = (".subckt inner a b vdd vss gain=1\n"
          "Nup a b vdd vdd pmos_lvt nfin={gain}  $ pullup\n"
          "Ndown a b vss vss nmos_lvt nfin=1\n"
          "Cw_a a vss {cwire}\n"
          ".ends inner\n"
          ".subckt outer in out vdd vss\n"
          "Nclock mid in vss vss nmos_lvt nfin=2\n"
          "Xfirst in mid vdd vss inner gain=2  $ first stage\n"
          "Xsecond mid\n"
          "+ out vdd vss inner gain = {3*1}\n"
          ".ends outer\n")
NESTED_LANE = ".subckt lane in out vdd vss\nXleft in mid vdd vss outer\nXright mid out vdd vss outer\n.ends lane\n"


def test_a_flat_block_keeps_its_draws():
    print("checking a flat block's copy against known draws of die 9")
    assert list(die.draws(9, "xslice_a", 3)) == pytest.approx([4.651804374e-03, -9.264387803e-03, 1.613522731e-02],
                                                             rel=1e-8)
    body = (".subckt pair a b vdd vss\n"
            "Nleft a b vss vss nmos_rvt nfin=2\n"
            "Nright b a vss vss nmos_rvt nfin=2\n"
            ".ends pair\n")
    assert die.block_copy(body, "pair", "xpair", 9) == (".subckt pair_die_xpair a b vdd vss\n"
                                                        "Nleft a b vss vss nmos_rvt nfin=2 delvtrand=-1.977109e-02\n"
                                                        "Nright b a vss vss nmos_rvt nfin=2 delvtrand=2.413549e-02\n"
                                                        ".ends pair\n")


def test_a_nested_block_draws_for_its_inner_transistors():
    print("checking that the subcircuits a block places are copied with their own draws")
    netlist, lane = die.die_netlist(NESTED, NESTED_LANE, 4)
    outer = copy_of(netlist, "outer_die_xleft")
    assert shifts(outer) == pytest.approx(list(die.draws(4, "xleft", 1)), rel=1e-6)
    assert "Xfirst in mid vdd vss inner_die_xleft_xfirst gain=2  $ first stage\n" in outer
    assert "Xsecond mid\n+ out vdd vss inner_die_xleft_xsecond gain = {3*1}\n" in outer
    for path in ("xleft/xfirst", "xleft/xsecond", "xright/xfirst", "xright/xsecond"):
        inner = copy_of(netlist, die.copy_name("inner", path))
        assert inner.startswith(f".subckt inner_die_{path.replace('/', '_')} a b vdd vss gain=1\n")
        assert "nfin={gain} delvtrand=" in inner
        assert shifts(inner) == pytest.approx(list(die.draws(4, path, 2)), rel=1e-6)
    assert die.lane_instances(lane) == {"xleft": "outer_die_xleft", "xright": "outer_die_xright"}
    assert "\n.subckt inner a b vdd vss gain=1\n" in "\n" + netlist


def test_two_instances_of_one_subcircuit_draw_apart():
    print("checking that every instance path of a shared subcircuit has its own draws")
    netlist, _ = die.die_netlist(NESTED, NESTED_LANE, 4)
    paths = ["xleft/xfirst", "xleft/xsecond", "xright/xfirst", "xright/xsecond"]
    values = [tuple(shifts(copy_of(netlist, die.copy_name("inner", path)))) for path in paths]
    assert len(set(values)) == len(paths)
    assert all(abs(value) < 0.1 for pair in values for value in pair)


def test_the_demux_latches_carry_the_draws_of_both_demuxes():
    print("checking that every transistor of both demuxes gets a draw of its own")
    netlist, _ = die.die_netlist(blocks_text(), lane_text(), 9)
    for instance in ("xdemux_a", "xdemux_b"):
        copies = re.findall(rf"^\.subckt \S+_die_{instance}(?:_\S+)? .*?^\.ends", netlist, re.MULTILINE | re.DOTALL)
        assert len(copies) == 16
        assert sum(copy.count("delvtrand=") for copy in copies) == 154
        demux = copy_of(netlist, f"demux_die_{instance}")
        assert f"demux_latch_die_{instance}_xeven_master\n" in demux
        assert not re.search(r" demux_latch(_out)?\s*$", demux, re.MULTILINE)
    first = shifts(copy_of(netlist, "demux_latch_die_xdemux_a_xeven_master"))
    assert first != shifts(copy_of(netlist, "demux_latch_die_xdemux_b_xeven_master"))
    assert first != shifts(copy_of(netlist, "demux_latch_die_xdemux_a_xeven_slave"))


def test_an_undefined_or_recursive_subcircuit_fails():
    print("checking that an instance of an unknown or enclosing subcircuit stops the die")
    with pytest.raises(die.DieError, match="missing"):
        die.die_netlist(NESTED.replace("vss inner gain=2", "vss missing gain=2"), NESTED_LANE, 1)
    with pytest.raises(die.DieError):
        die.block_copy(NESTED.split(".ends inner\n")[1], "outer", "xouter", 1)
    looped = NESTED.replace("Ndown a b vss vss nmos_lvt nfin=1", "Xloop a b vdd vss outer")
    with pytest.raises(die.DieError, match="inside itself"):
        die.die_netlist(looped, NESTED_LANE, 1)
    with pytest.raises(die.DieError):
        die.die_netlist(".subckt outer a\nXonly a\n.ends outer\n", NESTED_LANE, 1)
