import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pfd_post  # noqa: E402
from pfd_post import (cycle_steps, gain_ratio, held_level, overlaps, pulses, steady_flag,  # noqa: E402
                      stop_cycles, stop_levels, worst_for_flag, worst_for_quiet)

PERIOD = 8e-9


def train(starts, width, high=True, stop=40e-9, points=40001):
    t = np.linspace(0, stop, points)
    v = np.zeros_like(t)
    for start in starts:
        v[(t >= start) & (t < start + width)] = 1.8
    return t, v if high else 1.8 - v


# PULSES

def test_pulse_edges_and_polarity():
    t, v = train([2e-9, 10e-9], 100e-12)
    found = pulses(t, v, 0.9, 0)
    assert found.shape == (2, 2)
    assert np.diff(found, axis=1).ravel() == pytest.approx([100e-12, 100e-12], abs=2e-12)
    t, low = train([2e-9, 10e-9], 100e-12, high=False)
    assert pulses(t, low, 0.9, 0, high=False) == pytest.approx(found, abs=2e-12)
    # the wrong polarity finds the gap between the pulses, and the open end after the last is dropped
    assert np.diff(pulses(t, low, 0.9, 0, high=True), axis=1).ravel() == pytest.approx([7.9e-9], abs=2e-12)


def test_overlap_of_shifted_pulses():
    t, up = train([2e-9, 10e-9], 150e-12)
    _, dn = train([2.05e-9, 10.05e-9], 150e-12)
    common = overlaps(pulses(t, up, 0.9, 0), pulses(t, dn, 0.9, 0))
    assert common == pytest.approx([100e-12, 100e-12], abs=2e-12)
    assert overlaps(pulses(t, dn, 0.9, 0), pulses(t, up, 0.9, 0)) == pytest.approx(common)


def test_no_overlap_when_apart():
    t, up = train([2e-9], 100e-12)
    _, dn = train([3e-9], 100e-12)
    assert len(overlaps(pulses(t, up, 0.9, 0), pulses(t, dn, 0.9, 0))) == 0


# PUMP CHARGE

def test_cycle_steps_of_a_staircase():
    t = np.linspace(0, 36e-9, 36001)
    out = 0.85 + 2e-3 * np.floor((t - 2e-9) / PERIOD + 1).clip(0)
    assert cycle_steps(t, out, 2e-9, PERIOD, 1.5e-9) == pytest.approx([2e-3] * 3, abs=1e-9)
    assert cycle_steps(t, 1.7 - out, 2e-9, PERIOD, 1.5e-9) == pytest.approx([-2e-3] * 3, abs=1e-9)


def test_cycle_steps_of_a_short_record_fail():
    t = np.linspace(0, 9e-9, 901)
    with pytest.raises(ValueError):
        cycle_steps(t, np.zeros_like(t), 2e-9, PERIOD, 1.5e-9)


def test_gain_ratio_linear_pump_is_one():
    steps = {offset: 1e-3 + 2.8e-5 * offset for offset in (-100, -20, 0, 20, 100)}
    assert gain_ratio(steps, 20, 100) == pytest.approx(1.0)


def test_gain_ratio_sees_a_dead_zone_on_either_side():
    steps = {-100: -2.6e-3, -20: 0.0, 0: 0.0, 20: 5.6e-4, 100: 2.8e-3}
    assert gain_ratio(steps, 20, 100) == pytest.approx(0.0)
    mirrored = {-offset: -value for offset, value in steps.items()}
    assert gain_ratio(mirrored, 20, 100) == pytest.approx(0.0)
    steps[-20] = -2.8e-4
    assert gain_ratio(steps, 20, 100) == pytest.approx(1.4e-5 / 2.7e-5)


def test_gain_ratio_with_the_sign_swapped_fails():
    steps = {offset: -2.8e-5 * offset for offset in (-100, -20, 0, 20, 100)}
    with pytest.raises(ValueError):
        gain_ratio(steps, 20, 100)


# WINDOW FLAGS

def test_steady_flag_reads_a_level_after_the_start():
    t = np.linspace(0, 36e-9, 3601)
    rising = np.where(t > 5e-9, 1.8, 0.0)
    assert steady_flag(t, rising, 0.9, 12e-9) == 1
    assert steady_flag(t, 1.8 - rising, 0.9, 12e-9) == 0


def test_steady_flag_with_a_change_inside_the_judged_cycles_fails():
    t = np.linspace(0, 36e-9, 3601)
    late = np.where(t > 20e-9, 1.8, 0.0)
    with pytest.raises(ValueError):
        steady_flag(t, late, 0.9, 12e-9)
    with pytest.raises(ValueError):
        steady_flag(t, 1.8 - late, 0.9, 12e-9)
    with pytest.raises(ValueError):
        steady_flag(t, np.full_like(t, 0.9), 0.9, 12e-9)
    with pytest.raises(ValueError):
        steady_flag(t, late, 0.9, 40e-9)


def test_worst_flag_of_each_side_in_either_order():
    assert worst_for_quiet({100: 1, -100: 0}, 100) == 1
    assert worst_for_quiet({100: 0, -100: 1}, 100) == 1
    assert worst_for_quiet({100: 0, -100: 0}, 100) == 0
    assert worst_for_flag({200: 1, -200: 0}, 200) == 0
    assert worst_for_flag({200: 0, -200: 1}, 200) == 0
    assert worst_for_flag({200: 1, -200: 1}, 200) == 1


def test_worst_flag_with_a_side_missing_fails():
    with pytest.raises(ValueError):
        worst_for_quiet({100: 0}, 100)
    with pytest.raises(ValueError):
        worst_for_flag({-200: 1}, 200)


def test_held_level_reads_only_between_start_and_stop():
    t = np.linspace(0, 36e-9, 3601)
    rising = np.where(t > 20e-9, 1.8, 0.0)
    assert held_level(t, rising, 0.9, 22e-9, 30e-9) == 1
    assert held_level(t, rising, 0.9, 2e-9, 18e-9) == 0
    assert held_level(t, 1.8 - rising, 0.9, 2e-9, 18e-9) == 1


def test_held_level_with_a_change_or_a_short_record_fails():
    t = np.linspace(0, 36e-9, 3601)
    rising = np.where(t > 20e-9, 1.8, 0.0)
    with pytest.raises(ValueError):
        held_level(t, rising, 0.9, 12e-9, 30e-9)
    with pytest.raises(ValueError):
        held_level(t, 1.8 - rising, 0.9, 12e-9, 30e-9)
    with pytest.raises(ValueError):
        held_level(t, rising, 0.9, 22e-9, 40e-9)
    with pytest.raises(ValueError):
        held_level(t[t > 5e-9], rising[t > 5e-9], 0.9, 2e-9, 18e-9)


# FB STOPS

def stop_waves(offset_ps, pulses=3, stop=67e-9, fb_high_after=None):
    """Square ref from 2 ns, fb with pulses edges at offset_ps, up held high once fb is gone."""
    t = np.arange(0, stop + 1e-13, 1e-12)
    ref_edges = np.arange(2e-9, stop, PERIOD)
    fb_edges = ref_edges[:pulses] + offset_ps * 1e-12
    ref = np.where((t % PERIOD) >= 2e-9, 1.8, 0.0)
    fb = np.zeros_like(t)
    up = np.zeros_like(t)
    for edge in fb_edges:
        fb[(t >= edge) & (t < edge + 3.95e-9)] = 1.8
    for ref_edge, fb_edge in zip(ref_edges, fb_edges):
        up[(t >= ref_edge) & (t < max(ref_edge, fb_edge) + 80e-12)] = 1.8
    if pulses < len(ref_edges):
        up[t >= ref_edges[pulses]] = 1.8
    if fb_high_after is not None:
        fb[t >= fb_high_after] = 1.8
    return t, ref, fb, up


@pytest.mark.parametrize("offset_ps", [0, 600, -600])
def test_stop_cycles_start_at_the_first_lone_reference_edge(offset_ps):
    t, ref, fb, _ = stop_waves(offset_ps)
    previous, start, end = stop_cycles(t, ref, fb, 0.9, 5, PERIOD)
    assert previous == pytest.approx(10e-9 + offset_ps * 1e-12, abs=2e-12)
    assert start == pytest.approx(26e-9, abs=2e-12)
    assert end == pytest.approx(66e-9, abs=2e-12)


def test_stop_cycles_after_two_edges():
    t, ref, fb, _ = stop_waves(600, pulses=2, stop=60e-9)
    previous, start, end = stop_cycles(t, ref, fb, 0.9, 5, PERIOD)
    assert (previous, start, end) == pytest.approx((2.6e-9, 18e-9, 58e-9), abs=2e-12)


def test_stop_cycles_with_a_short_record_fails():
    t, ref, fb, _ = stop_waves(600, stop=60e-9)
    with pytest.raises(ValueError):
        stop_cycles(t, ref, fb, 0.9, 5, PERIOD)


def test_stop_cycles_without_a_stop_fails():
    t, ref, fb, _ = stop_waves(600, pulses=9)
    with pytest.raises(ValueError):
        stop_cycles(t, ref, fb, 0.9, 5, PERIOD)
    t, ref, fb, _ = stop_waves(600, fb_high_after=40e-9)
    with pytest.raises(ValueError):
        stop_cycles(t, ref, fb, 0.9, 5, PERIOD)
    t, ref, fb, _ = stop_waves(600, pulses=1)
    with pytest.raises(ValueError):
        stop_cycles(t, ref, fb, 0.9, 5, PERIOD)


@pytest.mark.parametrize("win, win_narrow", [(0, 1), (1, 0)])
def test_stop_levels_read_each_flag_and_up(win, win_narrow):
    t, ref, fb, up = stop_waves(600)
    levels = stop_levels(t, ref, fb, up, np.full_like(t, 1.8 * win), np.full_like(t, 1.8 * win_narrow), 0.9)
    assert levels == {"win": win, "win_narrow": win_narrow, "up": 1}


def test_stop_levels_with_a_flag_set_by_the_last_reset_fails():
    t, ref, fb, up = stop_waves(600)
    late = np.where(t > 18.8e-9, 1.8, 0.0)
    with pytest.raises(ValueError):
        stop_levels(t, ref, fb, up, late, np.zeros_like(t), 0.9)
    with pytest.raises(ValueError):
        stop_levels(t, ref, fb, up, np.zeros_like(t), 1.8 - late, 0.9)


def test_stop_levels_with_up_falling_fails():
    t, ref, fb, up = stop_waves(0)
    up[t > 50e-9] = 0.0
    with pytest.raises(ValueError):
        stop_levels(t, ref, fb, up, np.zeros_like(t), np.zeros_like(t), 0.9)


# WHOLE SCRIPT ON SYNTHETIC RECORDS

OFFSETS_PS = pfd_post.OFFSETS_PS
VDD = 1.8
RESET = 80e-12
CHARGE = 2.8e-5                                           # volts a ps of net pump pulse


def write_record(folder, run, offset, win, win_narrow, stop=36e-9, pulses=None):
    """A PFD with an 80 ps reset, a linear pump and steady flags, in the deck's wrdata layout.

    With pulses set, fb stops after that many edges and up stays high from the next reference edge.
    """
    t = np.arange(0, stop + 1e-13, 10e-12)
    ref_edges = np.arange(2e-9, stop, PERIOD)
    fb_edges = (ref_edges + offset * 1e-12)[:pulses]
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    fb = np.zeros_like(t)
    out = np.full_like(t, 0.85)
    for ref_edge, fb_edge in zip(ref_edges, fb_edges):
        end = max(ref_edge, fb_edge) + RESET
        up[(t >= ref_edge) & (t < end)] = VDD
        dn[(t >= fb_edge) & (t < end)] = VDD
        fb[(t >= fb_edge) & (t < fb_edge + 3.95e-9)] = VDD
        out[t >= end + 1e-9] += CHARGE * 1e12 * (fb_edge - ref_edge)
    if len(fb_edges) < len(ref_edges):
        up[t >= ref_edges[len(fb_edges)]] = VDD
    ref = np.where((t % PERIOD) >= 2e-9, VDD, 0.0)
    columns = [ref, fb, up, VDD - up, dn, VDD - dn, np.full_like(t, VDD * win),
               np.full_like(t, VDD * win_narrow), out, np.full_like(t, -1e-3)]
    names = ["ref", "fb", "up", "upb", "dn", "dnb", "win", "win_narrow", "out", "i(vpfd)"]
    table = np.column_stack([part for column in columns for part in (t, column)])
    header = " ".join(f"time {name}" for name in names)
    np.savetxt(folder / f"pfd_{run}", table, header=header, comments="", fmt="%.6e")


def write_stops(folder, quiet=(0, 0), flagged=(1, 1), stop=67e-9):
    write_record(folder, "stop_quiet", 0, *quiet, stop=stop, pulses=3)
    write_record(folder, "stop_flagged", 600, *flagged, stop=stop, pulses=3)


def run_post(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pfd_post.py")], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)},
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures


def synthetic_folder(folder, narrow_flagged, win_flagged=(-600, 600)):
    for offset in OFFSETS_PS:
        write_record(folder, offset, offset, int(offset in win_flagged), int(offset in narrow_flagged))
    write_stops(folder)
    return folder


def set_column(path, column, after, value):
    table = np.loadtxt(path, skiprows=1)
    table[table[:, 0] > after, column] = value
    np.savetxt(path, table, fmt="%.6e")


def test_script_prints_known_figures(tmp_path):
    code, figures = run_post(synthetic_folder(tmp_path, {-600, -300, -250, -200, 200, 250, 300, 600}))
    assert code == 0
    assert figures["reset_pulse_ps"] == pytest.approx(80, abs=3)
    assert figures["pump_offset_ps"] == pytest.approx(0, abs=1)
    assert figures["gain_small_pct"] == pytest.approx(100, abs=2)
    for span in (10, 20, 50):
        assert figures[f"slope_ratio_{span}"] == pytest.approx(1, abs=0.02)
    assert figures["pfd_up_ps"] == pytest.approx(380, abs=3)
    assert figures["pfd_dn_ps"] == pytest.approx(380, abs=3)
    assert (figures["win_300"], figures["win_600"]) == (0, 1)
    assert (figures["win_narrow_100"], figures["win_narrow_200"]) == (0, 1)
    assert figures["win_narrow_m200"] == 1 and figures["win_narrow_p100"] == 0
    assert (figures["win_250"], figures["win_narrow_250"]) == (0, 1)
    assert figures["win_narrow_p250"] == 1 and figures["win_p250"] == 0
    assert (figures["win_stop_quiet"], figures["win_narrow_stop_quiet"], figures["up_stop_quiet"]) == (0, 0, 1)
    assert (figures["win_stop_flagged"], figures["win_narrow_stop_flagged"], figures["up_stop_flagged"]) == (1, 1, 1)


@pytest.mark.parametrize("flagged, quiet, flags, slip", [
    ({100, -200, 200, -250, 250}, 1, 1, 1),
    ({-100, 200, 250}, 1, 0, 0),
    ({-200, -250}, 0, 0, 0),
])
def test_script_takes_the_worse_side_of_the_narrow_window(tmp_path, flagged, quiet, flags, slip):
    code, figures = run_post(synthetic_folder(tmp_path, flagged))
    assert code == 0
    assert (figures["win_narrow_100"], figures["win_narrow_200"], figures["win_narrow_250"]) == (quiet, flags, slip)


@pytest.mark.parametrize("flagged, window", [({-600, 600, 250}, 1), ({-600, 600, -250}, 1), ({-600, 600}, 0)])
def test_script_takes_the_worse_side_of_the_window_at_one_slip(tmp_path, flagged, window):
    code, figures = run_post(synthetic_folder(tmp_path, {200, -200}, win_flagged=flagged))
    assert code == 0
    assert figures["win_250"] == window


def test_script_prints_flags_held_either_way_after_the_stop(tmp_path):
    synthetic_folder(tmp_path, {200, -200})
    write_stops(tmp_path, quiet=(1, 0), flagged=(0, 1))
    code, figures = run_post(tmp_path)
    assert code == 0
    assert (figures["win_stop_quiet"], figures["win_narrow_stop_quiet"]) == (1, 0)
    assert (figures["win_stop_flagged"], figures["win_narrow_stop_flagged"]) == (0, 1)
    assert (figures["up_stop_quiet"], figures["up_stop_flagged"]) == (1, 1)


@pytest.mark.parametrize("run, column, after, value", [
    ("stop_flagged", 13, 40e-9, 0.0),                     # win drops while fb is stopped
    ("stop_quiet", 15, 50e-9, VDD),                       # win_narrow rises while fb is stopped
    ("stop_quiet", 5, 60e-9, 0.0),                        # up falls while fb is stopped
])
def test_script_with_a_level_changing_after_the_stop_fails(tmp_path, run, column, after, value):
    synthetic_folder(tmp_path, {200, -200})
    set_column(tmp_path / f"pfd_{run}", column, after, value)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "win_stop_quiet" not in figures


def test_script_with_a_stop_record_too_short_fails(tmp_path):
    synthetic_folder(tmp_path, {200, -200})
    write_stops(tmp_path, stop=60e-9)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "win_stop_flagged" not in figures


def test_script_with_a_stop_record_missing_fails(tmp_path):
    synthetic_folder(tmp_path, {200, -200})
    (tmp_path / "pfd_stop_flagged").unlink()
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "win_stop_flagged" not in figures


def test_script_with_a_toggling_narrow_flag_fails(tmp_path):
    synthetic_folder(tmp_path, {200, -200})
    path = tmp_path / "pfd_200"
    lines = path.read_text().splitlines()
    row = lines[len(lines) - 200].split()
    row[15] = "0.000000e+00"
    lines[len(lines) - 200] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "win_narrow_200" not in figures


def test_script_with_a_garbled_record_fails(tmp_path):
    synthetic_folder(tmp_path, {200, -200})
    path = tmp_path / "pfd_-200"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 3)[0]
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "win_narrow_200" not in figures


def test_script_with_a_record_missing_fails(tmp_path):
    synthetic_folder(tmp_path, {200, -200})
    (tmp_path / "pfd_200").unlink()
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "win_narrow_200" not in figures


def test_script_with_the_narrow_column_missing_fails(tmp_path):
    synthetic_folder(tmp_path, {200, -200})
    path = tmp_path / "pfd_100"
    table = np.loadtxt(path, skiprows=1)
    np.savetxt(path, np.delete(table, [14, 15], axis=1), fmt="%.6e")
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "win_narrow_100" not in figures


# SLOPE NEAR ZERO

def test_slope_ratios_find_a_steep_centre():
    # 2.4 times the far slope within 20 ps of zero, then the far slope
    def charge(error):
        inner = 2.4 * np.clip(error, -20, 20)
        return 1e-5 * (inner + (error - np.clip(error, -20, 20)))
    steps = {error: charge(error) for error in (-600, -20, -10, 0, 10, 20, 600)}
    large = (charge(600) - charge(-600)) / 1200 / 1e-5
    above, below = pfd_post.slope_ratios(steps, 10, 600)
    assert above == pytest.approx(2.4 / large)
    assert below == pytest.approx(2.4 / large)
    assert pfd_post.furthest_from_one((0.7, 1.2)) == 0.7
    assert pfd_post.furthest_from_one((0.9, 1.2)) == 1.2
