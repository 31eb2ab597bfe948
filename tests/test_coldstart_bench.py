import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import coldstart  # noqa: E402


def load_bench():
    spec = importlib.util.spec_from_file_location("coldstart_bench", ROOT / "benches" / "coldstart.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = load_bench()
LOCKED = dict(locked=True, cal_fail=False, slips=2, run_low=4, run_high=10, ilfd_band=7)


# SLOW SLIPS
def test_a_code_left_out_of_the_run_is_rejected():
    assert BENCH.slow_slip_rejected(LOCKED, 11) == 1
    assert BENCH.slow_slip_rejected(dict(LOCKED, run_low=5, run_high=11), 4) == 1


@pytest.mark.parametrize("change", [dict(run_high=11), dict(run_low=11, run_high=14, ilfd_band=12),
                                    dict(ilfd_band=11, run_high=9), dict(slips=0), dict(locked=False),
                                    dict(cal_fail=True)])
def test_a_code_kept_or_a_run_that_did_not_test_it_is_not_rejected(change):
    assert BENCH.slow_slip_rejected(dict(LOCKED, **change), 11) == 0


def test_a_result_without_its_run_fails():
    result = dict(LOCKED)
    del result["run_high"]
    with pytest.raises(KeyError):
        BENCH.slow_slip_rejected(result, 11)


# SINGLE SLIP
def test_one_slip_that_set_lol_is_seen():
    assert BENCH.single_slip_seen(dict(locked=True, slips=1, lol_us=0.18)) == 1


@pytest.mark.parametrize("change", [dict(lol_us=None), dict(slips=0), dict(slips=2)])
def test_no_lol_or_another_slip_count_is_not_seen(change):
    assert BENCH.single_slip_seen(dict(dict(locked=True, slips=1, lol_us=0.18), **change)) == 0


def test_a_run_that_never_locked_fails():
    with pytest.raises(RuntimeError):
        BENCH.single_slip_seen(dict(locked=False, slips=0, lol_us=None))


# STOPS
STOPPED = dict(LOCKED, cycles_on_code=8, fb_edges=0, win=0, win_narrow=0, misses=1)
STOPPED_IN_LOCK = dict(locked=True, lol_us=0.06, locked_after=0, cycles=6, fb_edges=0, win=0, win_narrow=0)


def test_a_stopping_code_left_out_of_the_run_is_rejected():
    assert BENCH.stop_rejected(STOPPED, 11) == 1


@pytest.mark.parametrize("change", [dict(run_high=11), dict(fb_edges=3), dict(win=1), dict(win_narrow=2),
                                    dict(misses=0), dict(cycles_on_code=0), dict(locked=False),
                                    dict(cal_fail=True)])
def test_a_stop_kept_or_not_tested_is_not_rejected(change):
    assert BENCH.stop_rejected(dict(STOPPED, **change), 11) == 0


def test_a_stop_in_lock_that_set_lol_is_seen():
    assert BENCH.stop_lol(STOPPED_IN_LOCK) == 1


@pytest.mark.parametrize("change", [dict(lol_us=None), dict(locked_after=1), dict(fb_edges=1), dict(win=1),
                                    dict(cycles=0)])
def test_a_stop_in_lock_without_lol_or_not_stopped_is_not_seen(change):
    assert BENCH.stop_lol(dict(STOPPED_IN_LOCK, **change)) == 0


def test_a_stop_in_lock_run_that_never_locked_fails():
    with pytest.raises(RuntimeError):
        BENCH.stop_lol(dict(STOPPED_IN_LOCK, locked=False))
    with pytest.raises(KeyError):
        BENCH.stop_lol(dict(locked=True))


# COLD START SPLIT
NAMES = coldstart.state_names()
STATE = {name: NAMES.index(name) for name in NAMES}


def test_the_state_names_follow_the_rtl_enum():
    assert NAMES[0] == "START" and NAMES[-1] == "FAILED"
    assert {"SEARCH", "CLOSE", "CLEAR", "TRIAL", "HOLD", "CENTRE", "LOCK_WAIT", "LOCKED"} <= set(NAMES)


def test_the_split_runs_from_release_to_each_first_entry():
    states = [(0.0, 0, STATE["START"]), (1.44, 11, STATE["SEARCH"]), (1.5, 12, STATE["MEASURE"]),
              (11.0, 90, STATE["CLOSE"]), (12.0, 98, STATE["CLEAR"]), (12.1, 99, STATE["TRIAL"]),
              (20.0, 160, STATE["CENTRE"]), (20.03, 161, STATE["LOCK_WAIT"]), (21.0, 169, STATE["LOCKED"]),
              (22.0, 177, STATE["SEARCH"]), (23.0, 185, STATE["CLOSE"])]
    split = coldstart.split(states, 0.1)
    assert split == pytest.approx({"start_us": 1.34, "band_us": 9.56, "trim_us": 9.0, "lock_wait_us": 1.0})


def test_a_phase_that_never_ended_and_those_after_it_are_none():
    states = [(0.0, 0, STATE["START"]), (1.44, 11, STATE["SEARCH"]), (11.0, 90, STATE["CLOSE"]),
              (30.0, 240, STATE["FAILED"])]
    split = coldstart.split(states, 0.1)
    assert split["band_us"] == pytest.approx(9.56)
    assert split["trim_us"] is None and split["lock_wait_us"] is None
    assert coldstart.split([(0.0, 0, None), (0.2, 1, STATE["START"])], 0.1)["start_us"] is None


def rows(codes, closed=True):
    """History rows for consecutive reference cycles: (cycle, vco_band, ilfd_band, cp_en, lpf_hold, ...)."""
    return [(0, 8, code, closed, not closed, False, False, 1) for code in codes]


def test_trials_are_the_closed_loop_codes_after_clear_with_a_hold_marking_a_rejected_one():
    history = (rows([9] * 4) + rows([8] * 6) + rows([7] * 8) + rows([6] * 3) + rows([6, 7, 7, 8, 8], closed=False)
               + rows([8] * 6) + rows([11] * 8) + rows([12] * 2) + rows([12] * 2, closed=False) + rows([9] * 4))
    history = [(cycle,) + row[1:] for cycle, row in enumerate(history)]
    states = [(0.0, 0, STATE["CLOSE"]), (0.1, 4, STATE["CLEAR"]), (0.2, 10, STATE["TRIAL"]),
              (0.3, 21, STATE["HOLD"]), (0.4, 26, STATE["CLEAR"]), (0.5, 32, STATE["TRIAL"]),
              (0.6, 42, STATE["HOLD"]), (0.7, 44, STATE["CENTRE"])]
    assert coldstart.trials(history, states) == [[7, True], [6, False], [11, True], [12, False]]


def test_no_trials_before_the_trim():
    states = [(0.0, 0, STATE["START"]), (1.0, 8, STATE["SEARCH"])]
    assert coldstart.trials(rows([8] * 10), states) == []


# SPLIT FIGURES
SPLIT_RESULT = dict(start_us=1.369, band_us=13.224, trim_us=10.351, lock_wait_us=2.09,
                    trials=[[7, True], [6, True], [3, False], [11, True], [13, False]])


def test_the_split_figures_name_their_reference():
    assert BENCH.split_lines(SPLIT_RESULT, 122.5e6) == [
        "start_us_122p5 = 1.37", "band_us_122p5 = 13.22", "trim_us_122p5 = 10.35", "lock_wait_us_122p5 = 2.09",
        "trials_clean_122p5 = 3", "trials_rejected_122p5 = 2"]
    assert BENCH.split_lines(SPLIT_RESULT, 125e6)[0] == "start_us_125p0 = 1.37"


def test_a_locked_start_without_its_split_fails():
    with pytest.raises(RuntimeError):
        BENCH.split_lines(dict(SPLIT_RESULT, trim_us=None), 127.5e6)
