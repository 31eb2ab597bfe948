import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spur  # noqa: E402
from model import spice  # noqa: E402
from spur import (cycle_drift, find_balance, lock_run, mismatch_pct, resolved_spur, settled_spur,  # noqa: E402
                  spur_dbc, tone_amplitude, window_spur)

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
SEARCH = dict(tolerance=0.5e-12, limit=1e-9, steps=6, least_step=5e-12, near=3e-12)


def pump(balance, curve=0.0):
    calls = []

    def drift_of(advance, final):
        calls.append((advance, final))
        error = balance - advance
        return -GAIN * (error + curve * error * abs(error) / 1e-11)
    return drift_of, calls


@pytest.mark.parametrize("balance", [-8.6e-12, 5.0e-12, 0.3e-12])
def test_search_finds_balance_of_either_sign(balance):
    drift_of, calls = pump(balance)
    advance, slope = find_balance(drift_of, GAIN, **SEARCH)
    assert advance == pytest.approx(balance, abs=0.05e-12)
    assert slope == pytest.approx(GAIN, rel=1e-6)
    assert calls[0] == (0.0, False)
    assert len(calls) <= 3


def test_search_converges_on_a_bent_curve():
    drift_of, calls = pump(-8.6e-12, curve=0.8)
    advance, _ = find_balance(drift_of, GAIN, **SEARCH)
    assert advance == pytest.approx(-8.6e-12, abs=0.5e-12)
    assert len(calls) <= 6


@pytest.mark.parametrize("balance", [-8.6e-12, 12e-12])
def test_search_converges_across_a_kink(balance):
    def drift_of(advance, final):
        error = balance - advance
        return -GAIN * error * (3.0 if error > 0 else 1.0)
    advance, _ = find_balance(drift_of, GAIN, **SEARCH)
    assert advance == pytest.approx(balance, abs=0.5e-12)


@pytest.mark.parametrize("scale", [1 / 3, 3.0])
def test_search_with_a_wrong_gain_guess_still_converges(scale):
    drift_of, _ = pump(-8.6e-12)
    advance, slope = find_balance(drift_of, GAIN * scale, **SEARCH)
    assert advance == pytest.approx(-8.6e-12, abs=0.05e-12)
    assert slope == pytest.approx(GAIN, rel=1e-6)


def test_only_a_short_step_asks_for_the_long_run():
    # the guess is 25% steep, so the first step stops short and the second is 1.7 ps
    drift_of, calls = pump(-8.6e-12)
    advance, _ = find_balance(drift_of, GAIN * 1.25, **SEARCH)
    assert [final for _, final in calls] == [False, False, True]
    assert calls[1][0] == pytest.approx(-6.88e-12, abs=0.01e-12)
    assert advance == calls[-1][0] == pytest.approx(-8.6e-12, abs=0.01e-12)


def test_search_without_a_balance_fails():
    with pytest.raises(ValueError):
        find_balance(lambda advance, final: 2e3 + 1e3 * np.tanh(advance / 1e-11), GAIN, **SEARCH)


def test_search_on_a_flat_drift_fails():
    with pytest.raises(ValueError):
        find_balance(lambda advance, final: 2e3, GAIN, **SEARCH)


def test_search_out_of_steps_fails():
    drift_of, calls = pump(-8.6e-12, curve=2.0)
    with pytest.raises(ValueError):
        find_balance(drift_of, GAIN, **{**SEARCH, "steps": 1})
    assert len(calls) == 3


# WINDOWS AND TOLERANCE

@pytest.mark.parametrize("early, late", [(-100.0, -100.6), (-100.6, -100.0)])
def test_windows_that_agree_give_the_late_figure(early, late):
    assert settled_spur(early, late, 1.0) == late


@pytest.mark.parametrize("early, late", [(-100.0, -101.5), (-101.5, -100.0), (-45.0, -43.5)])
def test_windows_that_differ_fail_at_any_level(early, late):
    with pytest.raises(ValueError):
        settled_spur(early, late, 1.0)


def test_unknown_window_figure_fails():
    with pytest.raises(ValueError):
        settled_spur(np.nan, -100.0, 1.0)
    with pytest.raises(ValueError):
        settled_spur(-100.0, np.inf, 1.0)


@pytest.mark.parametrize("loose, tight", [(-97.4, -98.9), (-98.9, -97.4)])
def test_figures_within_two_db_are_resolved(loose, tight):
    assert resolved_spur(loose, tight, 2.0) == (-97.4, True)


@pytest.mark.parametrize("loose, tight", [(-97.4, -100.0), (-100.0, -97.4), (-60.0, -75.0)])
def test_figures_beyond_two_db_give_the_worse_as_a_bound(loose, tight):
    assert resolved_spur(loose, tight, 2.0) == (max(loose, tight), False)


def test_unknown_tolerance_figure_fails():
    with pytest.raises(ValueError):
        resolved_spur(-97.4, np.nan, 2.0)
    with pytest.raises(ValueError):
        resolved_spur(np.nan, -97.4, 2.0)


def lock_record(early, late, points=60000, stop=None):
    end = spur.FIRST_EDGE + spur.CYCLES * spur.PERIOD
    start = end - spur.WINDOW * spur.PERIOD
    # the deck prints its stop time to seven digits, as ngspice then ends the record
    t = np.linspace(0, float(f"{end:.6e}") if stop is None else stop, points)
    amplitude = np.where(t < start, early, late)
    return t, 0.85 + 1e3 * t + amplitude * np.sin(2 * np.pi * FREF * t + 0.3)


def test_window_spur_reads_the_last_window():
    t, v = lock_record(24e-6, 26e-6)
    figure, early, ripple = window_spur(t, v, 140e6)
    assert ripple == pytest.approx(26e-6, rel=0.01)
    assert figure == pytest.approx(spur_dbc(140e6, 26e-6, FREF), abs=0.05)
    assert early == pytest.approx(spur_dbc(140e6, 24e-6, FREF), abs=0.05)


def test_window_spur_fails_on_a_short_record():
    t, v = lock_record(26e-6, 26e-6, stop=spur.FIRST_EDGE + (spur.CYCLES - 1) * spur.PERIOD)
    with pytest.raises(ValueError):
        window_spur(t, v, 140e6)


@pytest.mark.parametrize("early, late", [(13e-6, 26e-6), (26e-6, 13e-6)])
def test_window_spur_fails_on_a_tone_that_moves(early, late):
    t, v = lock_record(early, late)
    with pytest.raises(ValueError):
        window_spur(t, v, 140e6)


# LOCK RECORDS

@pytest.fixture
def corner(tmp_path):
    return spice.Corner(header="header.spice", netlist="cells.spice", folder=tmp_path, vdd=1.8)


def fake_run(corner, monkeypatch, write):
    decks = []

    def run_deck(corner_, name, body, control, minutes, top=False, options=""):
        decks.append((name, options, minutes))
        write(corner.folder / f"{name}.txt")
        return ""
    monkeypatch.setattr(spice, "run_deck", run_deck)
    return decks


def pulses(path, cycles=spur.CYCLES, stop_early=False):
    t = np.linspace(0, spur.FIRST_EDGE + cycles / FREF, 20000)
    if stop_early:
        t = t[: len(t) // 2]
    phase = ((t - spur.FIRST_EDGE) * FREF) % 1
    pulse = np.where(phase < 0.02, 1.8, 0.0)
    columns = [0.85 + 0 * t, 0.85 + 0 * t, pulse, pulse, -1e-4 + 0 * t]
    np.savetxt(path, np.column_stack([value for column in columns for value in (t, column)]))


def test_lock_run_passes_the_tight_tolerance(corner, monkeypatch):
    decks = fake_run(corner, monkeypatch, pulses)
    lock_run(corner, "tight_lock", 6, 0.83, 1.9e-12, spur.CYCLES, spur.TIGHT_RELTOL, spur.TIGHT_MINUTES)
    lock_run(corner, "lock_lock", 6, 0.83, 1.9e-12, spur.CYCLES)
    assert decks[0][1] == "method=trap reltol=0.0001"
    assert decks[1][1] == "method=trap reltol=0.001"
    assert spur.RELTOL == pytest.approx(10 * spur.TIGHT_RELTOL)


def test_missing_lock_record_fails(corner, monkeypatch):
    fake_run(corner, monkeypatch, lambda path: None)
    with pytest.raises(spice.SimulationError):
        lock_run(corner, "tight_lock", 6, 0.83, 1.9e-12, spur.CYCLES, spur.TIGHT_RELTOL)


def test_garbled_lock_record_fails(corner, monkeypatch):
    def garbled(path):
        pulses(path)
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    fake_run(corner, monkeypatch, garbled)
    with pytest.raises(ValueError):
        lock_run(corner, "tight_lock", 6, 0.83, 1.9e-12, spur.CYCLES, spur.TIGHT_RELTOL)


def test_short_lock_record_fails(corner, monkeypatch):
    fake_run(corner, monkeypatch, lambda path: pulses(path, stop_early=True))
    with pytest.raises(spice.SimulationError):
        lock_run(corner, "tight_lock", 6, 0.83, 1.9e-12, spur.CYCLES, spur.TIGHT_RELTOL)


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
