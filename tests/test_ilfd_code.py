import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.ilfd_code import RESET_OFFSET, RUN_WIDTH, choose_code  # noqa: E402


def test_run_in_the_middle():
    assert choose_code([4, 5, 6, 7, 8, 9, 10], 7) == 7
    assert choose_code([9, 10, 11, 12], 7) == 10


def test_even_run_takes_the_lower_middle():
    assert choose_code([5, 6, 7, 8], 7) == 6


def test_run_cut_at_zero_is_open_below():
    # edges at -2.5 and 4.5 with width 7, so code 1 is in the middle
    assert choose_code([0, 1, 2, 3, 4], 7) == 1
    # a short run at the bank end keeps code 0 rather than its own middle
    assert choose_code([0, 1, 2], 8) == 0


def test_run_cut_at_the_top_is_open_above():
    assert choose_code([11, 12, 13, 14, 15], 7) == 14
    assert choose_code([13, 14, 15], 8) == 15
    assert choose_code([9, 10, 11, 12, 13, 14, 15], 7, codes=16) == 12


def test_cut_run_longer_than_width_uses_its_own_middle():
    assert choose_code([0, 1, 2, 3, 4, 5, 6, 7, 8], 4) == 4
    assert choose_code([7, 8, 9, 10, 11, 12, 13, 14, 15], 4) == 11


def test_run_cut_at_both_ends():
    assert choose_code(list(range(16)), 7) == 7


def test_smaller_bank():
    assert choose_code([5, 6, 7], 7, codes=8) == 7


def test_empty_run_raises():
    with pytest.raises(ValueError):
        choose_code([], 7)


def test_run_with_a_hole_raises():
    with pytest.raises(ValueError):
        choose_code([3, 4, 6, 7], 7)


def test_unsorted_run_raises():
    with pytest.raises(ValueError):
        choose_code([5, 4, 3], 7)


def test_code_outside_the_bank_raises():
    with pytest.raises(ValueError):
        choose_code([14, 15, 16], 7)


def test_constants():
    assert 1 <= RUN_WIDTH <= 16
    assert -15 <= RESET_OFFSET <= 15
