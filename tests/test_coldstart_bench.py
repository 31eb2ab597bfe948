import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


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
