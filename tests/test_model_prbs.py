"""PRBS generator tests"""

import numpy as np
import pytest

from model.prbs import longest_run, prbs7, prbs31, prbs31_long_runs


def test_first_bits_from_all_ones():
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert list(prbs7(14)) == expected


def test_recurrence_holds():
    bits = prbs7(400)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_period_is_127():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_balance_and_runs():
    bits = prbs7(127)
    assert bits.sum() == 64
    text = "".join(map(str, bits)) * 2
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_prbs31_from_all_ones_gives_31_ones_then_28_zeros():
    bits = prbs31(63)
    assert list(bits[:31]) == [1] * 31
    assert list(bits[31:59]) == [0] * 28
    assert list(bits[59:63]) == [1, 1, 1, 0]


def test_prbs31_recurrence_holds():
    bits = prbs31(500)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])


def test_prbs31_zero_or_garbled_window_fails():
    with pytest.raises(ValueError):
        prbs31(40, window=np.zeros(31))
    with pytest.raises(ValueError):
        prbs31(40, window=[1] * 30)
    with pytest.raises(ValueError):
        prbs31(40, window=[2] + [1] * 30)


def test_long_runs_segment_is_one_stretch_of_the_sequence():
    lead = 40
    bits = prbs31_long_runs(200, lead)
    assert list(bits[lead:lead + 31]) == [1] * 31
    assert bits[lead - 1] == 0
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert np.array_equal(bits[lead:], prbs31(200 - lead))


def test_long_runs_segment_must_fit():
    with pytest.raises(ValueError):
        prbs31_long_runs(50, 30)


def test_longest_run_known_answers():
    assert longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert longest_run([0, 0, 0, 0, 1, 1]) == 4
    assert longest_run([1, 1, 0, 0, 0, 0]) == 4
    assert longest_run([1]) == 1
    assert longest_run(prbs31(100)) == 31
    assert longest_run(prbs7(127 * 2)) == 7


def test_longest_run_of_nothing_or_garbage_fails():
    with pytest.raises(ValueError):
        longest_run([])
    with pytest.raises(ValueError):
        longest_run([0, 1, 3])
