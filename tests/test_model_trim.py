"""Trim search tests"""

import pytest

from model.trim import binary_trim


# Land next to a threshold in both directions
@pytest.mark.parametrize("threshold", [-32, -17, -1, 0, 5, 30, 31])
def test_finds_largest_code_below(threshold):
    code = binary_trim(lambda trial: trial > threshold)
    assert code == threshold


def test_ends_of_range():
    assert binary_trim(lambda trial: True) == -32
    assert binary_trim(lambda trial: False) == 31
    assert binary_trim(lambda trial: True, bits=7) == -64
    assert binary_trim(lambda trial: False, bits=7) == 63


def test_trial_order():
    trials = []
    binary_trim(lambda trial: trials.append(trial) or trial > 9)
    assert trials == [0, 16, 8, 12, 10, 9]


def test_no_bits_fails():
    with pytest.raises(ValueError):
        binary_trim(lambda trial: False, bits=0)
