import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pfd_post import cycle_steps, gain_ratio, overlaps, pulses  # noqa: E402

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
