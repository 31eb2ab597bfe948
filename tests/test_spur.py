import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from spur import mismatch_pct, spur_dbc, tone_amplitude  # noqa: E402

FREF = 125e6


def ripple(amplitude, drift=0.0, harmonic=0.0, cycles=16, points=20000):
    inner = np.random.default_rng(1).uniform(0, cycles / FREF, points)
    t = np.unique(np.concatenate([[0, cycles / FREF], inner]))
    v = (0.85 + drift * t + amplitude * np.sin(2 * np.pi * FREF * t + 0.3)
         + harmonic * np.sin(4 * np.pi * FREF * t))
    return t, v


# TONE AMPLITUDE

def test_known_tone():
    t, v = ripple(1e-3)
    assert tone_amplitude(t, v, FREF, 0, 16 / FREF) == pytest.approx(1e-3, rel=0.01)


def test_double_tone_reads_double():
    t, v = ripple(2e-3)
    assert tone_amplitude(t, v, FREF, 0, 16 / FREF) == pytest.approx(2e-3, rel=0.01)


def test_drift_and_harmonic_are_rejected():
    t, v = ripple(1e-4, drift=3e4, harmonic=1e-3, points=50000)
    assert tone_amplitude(t, v, FREF, 0, 16 / FREF) == pytest.approx(1e-4, rel=0.05)


def test_window_outside_record_fails():
    t, v = ripple(1e-3, cycles=4)
    with pytest.raises(ValueError):
        tone_amplitude(t, v, FREF, 0, 8 / FREF)


def test_garbled_record_fails():
    t, v = ripple(1e-3)
    v[100] = np.nan
    with pytest.raises(ValueError):
        tone_amplitude(t, v, FREF, 0, 16 / FREF)
    with pytest.raises(ValueError):
        tone_amplitude(t[::-1], v, FREF, 0, 16 / FREF)
    with pytest.raises(ValueError):
        tone_amplitude([], [], FREF, 0, 1e-9)


# SPUR

def test_spur_at_the_limit():
    # 16.7 mV at 150 MHz/V is a peak deviation of 2.5 MHz, beta 0.02, -40 dBc
    assert spur_dbc(150e6, 2.5e6 / 150e6, FREF) == pytest.approx(-40.0, abs=0.01)


def test_spur_scales_with_amplitude_and_ignores_gain_sign():
    base = spur_dbc(150e6, 1e-3, FREF)
    assert spur_dbc(150e6, 2e-3, FREF) - base == pytest.approx(6.02, abs=0.01)
    assert spur_dbc(-150e6, 1e-3, FREF) == pytest.approx(base)


def test_spur_without_signal_fails():
    with pytest.raises(ValueError):
        spur_dbc(150e6, 0.0, FREF)


# MISMATCH

def test_mismatch_sign_follows_order():
    assert mismatch_pct(141e-6, 139e-6) == pytest.approx(1.4286, abs=1e-3)
    assert mismatch_pct(139e-6, 141e-6) == pytest.approx(-1.4286, abs=1e-3)
