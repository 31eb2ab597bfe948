import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.ilfd_code import RESET_OFFSET, RUN_WIDTH, WALK_LIMIT, choose_code, slip_free_run, trim_walk  # noqa: E402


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


def test_ends_cut_by_the_walk_limit():
    # a low end cut at code 4 is placed 7 codes below the high edge at 10.5, so code 7 is in the middle
    assert choose_code([4, 5, 6, 7, 8, 9, 10], 7, low_open=True) == 7
    assert choose_code([6, 7, 8, 9, 10], 9, low_open=True) == 6
    assert choose_code([6, 7, 8, 9, 10], 9, high_open=True) == 10
    assert choose_code([2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14], 15, low_open=True, high_open=True) == 8


def test_flags_override_the_bank_ends():
    assert choose_code([0, 1, 2], 8, low_open=False) == 1
    assert choose_code([13, 14, 15], 8, high_open=False) == 14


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


# CONTROLLER'S WALK
def test_controller_walk_goes_down_then_jumps_up():
    trials = Trials(range(4, 13))
    assert trim_walk(trials, 8, 9) == (4, 12, False, False, [(7, True), (6, True), (5, True), (4, True), (3, False),
                                                           (11, True), (12, True), (13, False)])


def test_controller_walk_over_the_whole_bank_stops_at_its_limits():
    assert trim_walk(Trials(range(16)), 8, 15) == (2, 14, True, True, [(7, True), (6, True), (5, True), (4, True),
                                                                       (3, True), (2, True), (14, True)])
    low, high, low_open, high_open, trials = trim_walk(Trials(range(16)), 3, 7)
    assert (low, high, low_open, high_open) == (0, 9, True, True)
    assert trials == [(2, True), (1, True), (0, True), (5, True), (6, True), (7, True), (8, True), (9, True)]


def test_controller_walk_over_a_run_of_one_code():
    # the jump to code 13 lands past the run and becomes the ceiling's bound, and code 9 closes the run
    assert trim_walk(Trials([8]), 8, 7) == (8, 8, False, False, [(7, False), (13, False), (9, False)])


def test_a_failed_jump_bounds_the_run():
    # runs of seven and six codes against a width of nine: the jump to 11 lands past both, and the walk
    # from the start code closes the first at 10 without trying 11 again
    assert trim_walk(Trials(range(4, 11)), 6, 9) == (4, 10, False, False, [(5, True), (4, True), (3, False),
                                                                          (11, False), (7, True), (8, True),
                                                                          (9, True), (10, True)])
    assert trim_walk(Trials(range(4, 10)), 6, 9)[4][-2:] == [(9, True), (10, False)]


def test_a_run_past_the_bank_end_is_open():
    assert trim_walk(Trials(range(-2, 6)), 1, 7) == (0, 5, True, False, [(0, True), (5, True), (6, False)])
    assert trim_walk(Trials(range(10, 18)), 14, 7) == (10, 15, False, True, [(13, True), (12, True), (11, True),
                                                                             (10, True), (9, False), (15, True)])


@pytest.mark.parametrize("width", [1, 4, 7, 9, 12, 15])
def test_controller_walk_finds_the_run_within_its_limits(width):
    for low in range(16):
        for high in range(low, 16):
            for start in range(low, high + 1):
                trials = Trials(range(low, high + 1))
                found = trim_walk(trials, start, width)
                floor, ceiling = max(start - WALK_LIMIT, 0), min(start + WALK_LIMIT, 15)
                assert found[:4] == (max(low, floor), min(high, ceiling), low <= floor, high >= ceiling)
                assert start not in trials.codes and len(set(trials.codes)) == len(trials.codes)
                assert all(floor <= code <= ceiling for code in trials.codes)

                # at most one rejected trial more than a walk of one code a trial, and never more clean ones
                rejected = sum(not clean for _, clean in found[4])
                single = (low > floor) + (high < ceiling)
                assert rejected <= single + 1
                assert len(found[4]) - rejected <= (min(high, ceiling) - max(low, floor))
