import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pfd_post import (cycle_steps, gain_ratio, overlaps, pulses, steady_flag,  # noqa: E402
                      worst_for_flag, worst_for_quiet)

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


# WHOLE SCRIPT ON SYNTHETIC RECORDS

OFFSETS_PS = [-600, -300, -200, -100, -20, 0, 20, 100, 200, 300, 600]
VDD = 1.8
RESET = 80e-12
CHARGE = 2.8e-5                                           # volts a ps of net pump pulse


def write_record(folder, offset, win, win_narrow):
    """A PFD with an 80 ps reset, a linear pump and steady flags, in the deck's wrdata layout."""
    t = np.arange(0, 36e-9 + 1e-13, 10e-12)
    ref_edges = 2e-9 + PERIOD * np.arange(5)
    fb_edges = ref_edges + offset * 1e-12
    ends = np.maximum(ref_edges, fb_edges) + RESET
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    out = np.full_like(t, 0.85)
    for ref_edge, fb_edge, end in zip(ref_edges, fb_edges, ends):
        up[(t >= ref_edge) & (t < end)] = VDD
        dn[(t >= fb_edge) & (t < end)] = VDD
        out[t >= end + 1e-9] += CHARGE * 1e12 * (fb_edge - ref_edge)
    ref = np.where((t % PERIOD) >= 2e-9, VDD, 0.0)
    columns = [ref, ref, up, VDD - up, dn, VDD - dn, np.full_like(t, VDD * win),
               np.full_like(t, VDD * win_narrow), out, np.full_like(t, -1e-3)]
    names = ["ref", "fb", "up", "upb", "dn", "dnb", "win", "win_narrow", "out", "i(vpfd)"]
    table = np.column_stack([part for column in columns for part in (t, column)])
    header = " ".join(f"time {name}" for name in names)
    np.savetxt(folder / f"pfd_{offset}", table, header=header, comments="", fmt="%.6e")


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


def synthetic_folder(folder, narrow_flagged):
    for offset in OFFSETS_PS:
        write_record(folder, offset, int(abs(offset) >= 600), int(offset in narrow_flagged))
    return folder


def test_script_prints_known_figures(tmp_path):
    code, figures = run_post(synthetic_folder(tmp_path, {-600, -300, -200, 200, 300, 600}))
    assert code == 0
    assert figures["reset_pulse_ps"] == pytest.approx(80, abs=3)
    assert figures["pump_offset_ps"] == pytest.approx(0, abs=1)
    assert figures["gain_small_pct"] == pytest.approx(100, abs=2)
    assert figures["pfd_up_ps"] == pytest.approx(380, abs=3)
    assert figures["pfd_dn_ps"] == pytest.approx(380, abs=3)
    assert (figures["win_300"], figures["win_600"]) == (0, 1)
    assert (figures["win_narrow_100"], figures["win_narrow_200"]) == (0, 1)
    assert figures["win_narrow_m200"] == 1 and figures["win_narrow_p100"] == 0


@pytest.mark.parametrize("flagged, quiet, flags", [
    ({100, -200, 200}, 1, 1),
    ({-100, 200}, 1, 0),
    ({-200}, 0, 0),
])
def test_script_takes_the_worse_side_of_the_narrow_window(tmp_path, flagged, quiet, flags):
    code, figures = run_post(synthetic_folder(tmp_path, flagged))
    assert code == 0
    assert (figures["win_narrow_100"], figures["win_narrow_200"]) == (quiet, flags)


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
