import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.ilfd_code import RESET_OFFSET, RUN_WIDTH, choose_code, slip_free_run  # noqa: E402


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


# SLIP-FREE WALK

class Trials:
    def __init__(self, clean):
        self.clean = set(clean)
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return code in self.clean


RUNS = [(range(4, 11), 7), (range(4, 11), 4), (range(4, 11), 10), (range(0, 6), 3), (range(9, 16), 12),
        (range(5, 6), 5), (range(3, 7), 9), (range(0, 16), 7), (range(3, 12), 0), (range(0, 2), 15)]


@pytest.mark.parametrize("clean, start", RUNS)
def test_walk_finds_the_whole_run_inside_the_bank(clean, start):
    trials = Trials(clean)
    assert slip_free_run(trials, start) == list(clean)
    assert all(0 <= code <= 15 for code in trials.codes)


@pytest.mark.parametrize("clean, start", RUNS)
def test_walk_tries_the_code_past_each_end_inside_the_bank(clean, start):
    trials = Trials(clean)
    found = slip_free_run(trials, start)
    for past in (found[0] - 1, found[-1] + 1):
        assert past in trials.codes or not 0 <= past <= 15


def test_walk_with_no_clean_code_within_its_limit():
    assert slip_free_run(Trials([]), 7) == []
    trials = Trials([14])
    assert slip_free_run(trials, 3, limit=4) == []
    assert max(trials.codes) <= 6 and min(trials.codes) >= 0
    assert slip_free_run(Trials([14]), 3, limit=12) == [14]


def test_walk_on_a_smaller_bank():
    assert slip_free_run(Trials(range(2, 8)), 4, codes=8) == [2, 3, 4, 5, 6, 7]
