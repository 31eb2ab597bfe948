import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from spur import cycle_drift, find_balance, mismatch_pct, spur_dbc, tone_amplitude  # noqa: E402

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


# STATIC OFFSET SEARCH

GAIN = -140e-6 / (29.5e-12 / FREF)


def pump(balance, curve=0.0):
    calls = []

    def drift_of(lead):
        calls.append(lead)
        error = balance - lead
        return -GAIN * (error + curve * error * abs(error) / 1e-11)
    return drift_of, calls


@pytest.mark.parametrize("balance", [-8.6e-12, 5.0e-12, 0.3e-12])
def test_search_finds_balance_of_either_sign(balance):
    drift_of, calls = pump(balance)
    assert find_balance(drift_of, GAIN, 0.25e-12, 1e-9, 6, 5e-12) == pytest.approx(balance, abs=0.05e-12)
    assert calls[0] == 0.0
    assert len(calls) <= 4


def test_search_converges_on_a_bent_curve():
    drift_of, calls = pump(-8.6e-12, curve=0.8)
    lead = find_balance(drift_of, GAIN, 0.25e-12, 1e-9, 6, 5e-12)
    assert lead == pytest.approx(-8.6e-12, abs=0.25e-12)
    assert len(calls) <= 7


@pytest.mark.parametrize("balance", [-8.6e-12, 12e-12])
def test_search_converges_across_a_kink(balance):
    def drift_of(lead):
        error = balance - lead
        return -GAIN * error * (3.0 if error > 0 else 1.0)
    assert find_balance(drift_of, GAIN, 0.25e-12, 1e-9, 6, 5e-12) == pytest.approx(balance, abs=0.25e-12)


def test_search_with_a_wrong_gain_guess_still_converges():
    drift_of, _ = pump(-8.6e-12)
    assert find_balance(drift_of, GAIN / 3, 0.25e-12, 1e-9, 6, 5e-12) == pytest.approx(-8.6e-12, abs=0.05e-12)


def test_search_without_a_balance_fails():
    with pytest.raises(ValueError):
        find_balance(lambda lead: 2e3 + 1e3 * np.tanh(lead / 1e-11), GAIN, 0.25e-12, 1e-9, 6, 5e-12)


def test_search_on_a_flat_drift_fails():
    with pytest.raises(ValueError):
        find_balance(lambda lead: 2e3, GAIN, 0.25e-12, 1e-9, 6, 5e-12)


def test_search_out_of_steps_fails():
    drift_of, calls = pump(-8.6e-12, curve=0.8)
    with pytest.raises(ValueError):
        find_balance(drift_of, GAIN, 0.25e-12, 1e-9, 1, 5e-12)
    assert len(calls) == 3


# DRIFT

def test_cycle_drift_ignores_the_ripple():
    t = np.linspace(0, 20 / FREF, 40001)
    v = 0.85 + 3e3 * t + 1e-3 * np.sin(2 * np.pi * FREF * t)
    assert cycle_drift(t, v, 2e-9, 1 / FREF, 4, 18) == pytest.approx(3e3, rel=1e-3)
    assert cycle_drift(t, 1.7 - v, 2e-9, 1 / FREF, 4, 18) == pytest.approx(-3e3, rel=1e-3)


def kicked(drift, kick, ratio, cycles=16):
    # one sample a cycle at the sampling phase, with a start-up kick that decays by ratio each cycle
    period = 1 / FREF
    steps = drift * period + kick * ratio ** np.arange(cycles)
    times = 2e-9 + np.arange(cycles + 1) * period - period / 2
    return times, 0.45 + np.concatenate([[0], np.cumsum(steps)])


@pytest.mark.parametrize("drift", [-1.4e3, 2.5e3])
def test_cycle_drift_removes_a_decaying_kick(drift):
    t, v = kicked(drift, 100e-6, 0.76)
    assert cycle_drift(t, v, 2e-9, 1 / FREF, 0, 16) == pytest.approx(drift, rel=1e-3)
    plain = np.polyfit(t[8:], v[8:], 1)[0]
    assert abs(plain - drift) > 0.3e3


def test_cycle_drift_without_a_decay_fails():
    t, v = kicked(1e3, 100e-6, 0.995)
    with pytest.raises(ValueError):
        cycle_drift(t, v, 2e-9, 1 / FREF, 0, 16)


def test_cycle_drift_outside_the_record_fails():
    t = np.linspace(0, 10 / FREF, 1001)
    with pytest.raises(ValueError):
        cycle_drift(t, np.zeros_like(t), 2e-9, 1 / FREF, 4, 12)
