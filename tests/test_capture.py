import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import capture  # noqa: E402
from model.params import Fit  # noqa: E402


def fit(offset, window):
    return Fit(vctl_grid=[0.3, 1.4], bands=[[4e9 + offset, 4.2e9 + offset], [3.9e9 + offset, 4.1e9 + offset]],
               ilfd_windows=[window, None])


# FITS

def test_blend_moves_curves_and_windows_by_the_fraction():
    moved = capture.blend(fit(0, (3.8e9, 4.2e9)), fit(-100e6, (3.7e9, 4.0e9)), 0.25)
    assert moved.bands[0] == pytest.approx([3.975e9, 4.175e9])
    assert moved.ilfd_windows[0] == pytest.approx((3.775e9, 4.15e9))
    assert moved.ilfd_windows[1] is None


def test_fits_on_different_grids_do_not_blend():
    other = fit(0, (3.8e9, 4.2e9))
    other.vctl_grid = [0.3, 1.25]
    with pytest.raises(ValueError):
        capture.blend(fit(0, (3.8e9, 4.2e9)), other, 0.5)


def test_corner_temperatures_come_from_the_limits():
    assert capture.corner_temperatures() == {"tt": 27.0, "ss": 125.0, "ff": -40.0}


# CAPTURE EDGES

def test_edges_are_scanned_then_bisected_in_both_directions():
    def acquired(f_ref):
        return 112.3e6 <= f_ref <= 136.8e6

    low, below = capture.capture_edge(acquired, -1)
    high, above = capture.capture_edge(acquired, 1)
    assert 112.3e6 <= low < 112.3e6 + capture.RESOLUTION and below < 112.3e6
    assert 136.8e6 - capture.RESOLUTION < high <= 136.8e6 and above > 136.8e6


def test_an_edge_beyond_the_scan_limits_has_no_miss():
    assert capture.capture_edge(lambda f_ref: True, 1) == (150e6, None)


def test_a_start_not_acquired_fails():
    with pytest.raises(ValueError):
        capture.capture_edge(lambda f_ref: False, 1)


# HOLD

def test_hold_reads_where_lock_and_the_pump_range_ran_out():
    steps = [(0.01, 0.9, False), (0.5, 1.2, False), (0.6, 1.3, False), (0.7, 1.5, True)]
    summary = {"locked": True, "cal_fail": False, "vco_band": 6, "ilfd_band": 6, "vctl": 0.8, "drift": steps}
    hold = capture.hold_range(summary, 27.0, 125.0)
    assert hold["pump_range_left_at"] == 0.6 and hold["pump_range_left_at_c"] == pytest.approx(85.8)
    assert hold["lost_at"] == 0.7 and hold["lost_at_c"] == pytest.approx(95.6)
    held = capture.hold_range(dict(summary, drift=steps[:2]), 27.0, -40.0)
    assert held["lost_at"] is None and held["pump_range_left_at"] is None


def test_hold_after_a_cold_start_without_lock_fails():
    with pytest.raises(RuntimeError):
        capture.hold_range({"locked": False, "cal_fail": True, "drift": []}, 27.0, 125.0)


def test_failure_flags_are_named_from_the_status_register():
    assert capture.failure(0b0001_0000) == ["fail_reach"]
    assert capture.failure(0b0110_0000) == ["fail_ilfd", "fail_fb"]
    assert capture.failure(0b0000_0001) == ["none"]


# TEMPERATURE SHIFTS

def test_band_shifts_move_the_fit_on_the_bench_points_and_flat_beyond(tmp_path):
    base, moved = tmp_path / "base.txt", tmp_path / "moved.txt"
    base.write_text(" 0 4.0000 4.1000 4.2000\n 1 3.9000 4.0000 4.1000\n")
    moved.write_text(" 0 4.0100 4.1200 4.2300\n 1 3.8900 3.9900 4.0900\n")
    shifts = capture.band_shifts(base, moved)
    assert shifts[0] == pytest.approx([10e6, 20e6, 30e6])
    assert shifts[1] == pytest.approx([-10e6, -10e6, -10e6])
    start = Fit(vctl_grid=[0.3, 0.45, 0.65, 1.4], bands=[[4e9] * 4, [3.9e9] * 4])
    shifted = capture.shifted_fit(start, shifts, capture.VCO_BENCH_VCTL)
    assert shifted.bands[0] == pytest.approx([4.01e9, 4.01e9, 4.015e9, 4.03e9])
    assert shifted.bands[1] == pytest.approx([3.89e9] * 4)


def test_bench_tables_of_different_bands_fail(tmp_path):
    base, moved = tmp_path / "base.txt", tmp_path / "moved.txt"
    base.write_text(" 0 4.0000 4.1000 4.2000\n 1 3.9000 4.0000 4.1000\n")
    moved.write_text(" 0 4.0100 4.1200 4.2300\n")
    with pytest.raises(ValueError):
        capture.band_shifts(base, moved)
