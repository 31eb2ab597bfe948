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
