import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import settle  # noqa: E402
from model import spice  # noqa: E402

CURVE = np.array([110e6, -18e6, 3.956e9])


# TUNING FIT

def test_fit_recovers_a_quadratic():
    vctls = [0.55, 0.62, 0.70, 0.78, 0.86]
    fit = settle.fit_tuning(vctls, np.polyval(CURVE, vctls))
    assert fit == pytest.approx(CURVE, rel=1e-6)


def test_fit_needs_three_points():
    with pytest.raises(ValueError):
        settle.fit_tuning([0.7, 0.8], [4.0e9, 4.01e9])


def test_vctl_at_takes_the_root_near_the_estimate():
    vctl = settle.vctl_at(CURVE, 4.0e9, 0.85)
    assert np.polyval(CURVE, vctl) == pytest.approx(4.0e9, abs=1)
    assert 0.6 < vctl < 0.8
    assert settle.vctl_at(CURVE, 4.0e9, -0.6) < 0


def test_vctl_at_fails_out_of_reach():
    with pytest.raises(ValueError):
        settle.vctl_at(np.array([100e6, 0, 4.1e9]), 4.0e9, 0.85)


def test_gain_is_the_local_slope():
    assert settle.gain(CURVE, 0.7) == pytest.approx(2 * 110e6 * 0.7 - 18e6)
    assert settle.gain(CURVE, 1.0) > settle.gain(CURVE, 0.5)


# SETTLING FIGURES

def test_overshoot_from_a_negative_start():
    assert settle.overshoot([-800e-12, -300e-12, 120e-12, 60e-12, -10e-12]) == pytest.approx(120e-12)


def test_overshoot_from_a_positive_start():
    assert settle.overshoot([800e-12, 300e-12, -40e-12, -90e-12, 10e-12]) == pytest.approx(90e-12)


def test_no_overshoot_reads_zero():
    assert settle.overshoot([-800e-12, -300e-12, -20e-12]) == 0


def test_overshoot_needs_a_start():
    with pytest.raises(ValueError):
        settle.overshoot([])


def test_settling_cycle():
    errors = [-800e-12, -200e-12, 60e-12, 20e-12, -49e-12, 5e-12]
    assert settle.settling_cycle(errors) == 3
    assert settle.settling_cycle(errors[::-1]) is None
    assert settle.settling_cycle([10e-12, -20e-12]) == 0


# DECK

def test_deck_parks_the_pump_without_a_reference():
    deck = settle.settle_deck(spice.Corner("h", "n", Path("."), 1.8), CURVE, 0.65e-12, 0.716)
    assert "vref ref_source 0 0" in deck and "vcp_en cp_en 0 0" in deck


def test_deck_closes_the_loop_after_the_first_reference_edge():
    deck = settle.settle_deck(spice.Corner("h", "n", Path("."), 1.62), CURVE, 0.65e-12, 0.716,
                              first_ref=17e-9, close=17.3e-9)
    assert "vref ref_source 0 pulse(0 1.62 1.700000e-08 100p 100p" in deck
    assert "rref ref_source ref 50" in deck
    assert "vcp_en cp_en 0 pwl(0 0 1.730000e-08 0 1.740000e-08 1.62)" in deck
    assert "xpfd vdd 0 ref fb up upb dn dnb win win_narrow pfd" in deck
    assert "xcp vdd 0 up upb dn dnb cp_en icp_ref cp_out cp" in deck
    assert "cvaractor vctl 0 6.50000e-13" in deck
    assert ".ic v(cp_out)=0.71600 v(vctl)=0.71600 v(xlpf.zero)=0.71600 v(deviation)=0" in deck
    deviation = re.search(r"bdeviation 0 deviation i=1e-9\*\((.*)\)$", deck, re.M).group(1)
    at = deviation.replace("v(vctl)", "0.8")
    assert eval(at) == pytest.approx(np.polyval(CURVE, 0.8) - 4.0e9, rel=1e-6)


def test_behavioural_edge_is_near_50_ps():
    t = np.linspace(-200e-12, 200e-12, 40001)
    count = 0.5 * (1 + np.tanh(settle.EDGE_GAIN * np.sin(2 * np.pi * settle.F_REF * t)))
    rise = t[np.argmax(count > 0.9)] - t[np.argmax(count > 0.1)]
    assert rise == pytest.approx(50e-12, rel=0.05)


# MODEL COMPARISON

def test_model_starts_with_fb_ahead_and_pulls_back():
    errors = settle.model_errors(140e6, 0.65e-12, 0.716, 0.1e-6)
    assert errors[0] == pytest.approx(-800e-12, abs=1e-12)
    assert errors[0] < errors[3] < 0
