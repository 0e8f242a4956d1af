"""PRBS generator tests"""

import numpy as np
import pytest

from rxlane.prbs import prbs7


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
