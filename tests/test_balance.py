"""Front-end balance figure tests"""

import math

import pytest

from rxlane import balance


def trained(**changes):
    record = {"seed": 1, "converged": True, "fe_code": 5, "dcoc_code": -3,
              "low_sink_at_end": False, "high_sink_at_end": False,
              "low_lpf_v": 0.024, "lsb_v": 0.004, "low_la_mv": 1.5, "high_la_mv": -2.5}
    record.update(changes)
    return record


# Read lpf in quarter LSB
def test_reading_known_answer():
    assert balance.reading(0.024, 0.004) == 24
    assert balance.reading(0.0239, 0.004) == 23
    assert balance.reading(0.012, 0.004) == 12


def test_reading_of_garbled_input_fails():
    with pytest.raises(balance.BalanceError):
        balance.reading(math.nan, 0.004)
    with pytest.raises(balance.BalanceError):
        balance.reading(0.02, 0.0)


# Judge a trained seed
def test_balanced_seed_has_no_fault():
    assert balance.faults(trained()) == []


def test_each_fault_is_found():
    assert balance.faults(trained(converged=False)) == ["no operating point"]
    assert len(balance.faults(trained(fe_code=63))) == 1
    assert len(balance.faults(trained(fe_code=-64))) == 1
    assert len(balance.faults(trained(dcoc_code=-32))) == 1
    assert len(balance.faults(trained(dcoc_code=31))) == 1
    assert len(balance.faults(trained(high_sink_at_end=True))) == 1
    assert len(balance.faults(trained(low_lpf_v=0.0159))) == 1
    assert balance.faults(trained(fe_code=62, dcoc_code=-31, low_lpf_v=0.016)) == []


def test_missing_value_fails():
    record = trained()
    del record["low_lpf_v"]
    with pytest.raises(balance.BalanceError):
        balance.faults(record)
    record = trained()
    del record["high_sink_at_end"]
    with pytest.raises(balance.BalanceError):
        balance.faults(record)
    with pytest.raises(balance.BalanceError):
        balance.faults(trained(fe_code="garbled"))


# Pick the worst LA offset in both orders
def test_worst_offset_in_both_orders():
    first = trained(low_la_mv=1.0, high_la_mv=-7.5)
    second = trained(low_la_mv=3.0, high_la_mv=2.0)
    assert balance.worst_la_offset_mv([first, second]) == 7.5
    assert balance.worst_la_offset_mv([second, first]) == 7.5


def test_worst_offset_skips_seeds_without_a_point():
    assert balance.worst_la_offset_mv([trained(converged=False, low_la_mv=99.0), trained()]) == 2.5


def test_worst_offset_without_any_point_fails():
    with pytest.raises(balance.BalanceError):
        balance.worst_la_offset_mv([trained(converged=False)])
    with pytest.raises(balance.BalanceError):
        balance.worst_la_offset_mv([])
