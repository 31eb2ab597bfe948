import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import measure  # noqa: E402
from model.params import Fit  # noqa: E402

F_REF = 125e6
PERIOD = 1 / F_REF
F_VCO = 4.0e9
KVCO = 140e6


def uneven_times(periods, step=5e-12, seed=3):
    """Time points of a simulator record, at most step apart and shorter now and then."""
    rng = np.random.default_rng(seed)
    steps = np.where(rng.random(int(periods * PERIOD / step * 1.2)) < 0.15, rng.uniform(0.05, 1.0), 1.0) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= periods * PERIOD]


def vctl_wave(t, amplitude, phase, length):
    """vctl with a reference tone, a drift over the record and the tank's 8 GHz common mode."""
    x = t / length
    drift = 0.8 + 4e-3 * x - 3e-3 * x ** 2 + 1.5e-3 * x ** 3
    tone = amplitude * np.cos(2 * np.pi * F_REF * t + phase)
    tank = 40e-3 * np.cos(2 * np.pi * 64 * F_REF * t + 0.3)
    return drift + tone + tank


def vctl_record(amplitude=300e-6, phase=0.7, periods=24):
    t = uneven_times(periods)
    return t, vctl_wave(t, amplitude, phase, t[-1])


def vco_phase(t, tone, drift=0.0):
    """Cycles of a VCO at F_VCO frequency-modulated by the vctl tone Re(tone exp(j w t)), plus a drift in cycles."""
    w = 2 * np.pi * F_REF
    return F_VCO * t + (KVCO * tone * np.exp(1j * w * t) / (1j * w)).real + drift


def divided_edges(tone, periods=24, divide=2, drift=lambda t: 0.0):
    """Times at which the VCO's phase crosses each multiple of divide cycles, by Newton steps."""
    count = int(periods * PERIOD * F_VCO / divide)
    edges = (np.arange(1, count) * divide) / F_VCO
    for _ in range(6):
        edges -= (vco_phase(edges, tone, drift(edges)) - np.arange(1, count) * divide) / F_VCO
    return edges


# REFERENCE_TONE

def test_reference_tone_amplitude_and_phase():
    t, v = vctl_record()
    stop = t[-1]
    tone = measure.reference_tone(t, v, F_REF, stop - 20 * PERIOD, stop)
    assert abs(tone) == pytest.approx(300e-6, rel=0.01)
    assert np.angle(tone) == pytest.approx(0.7, abs=0.01)


def test_reference_tone_holds_above_the_drift_order():
    t, v = vctl_record(amplitude=200e-6)
    stop = t[-1]
    found = [abs(measure.reference_tone(t, v, F_REF, stop - 20 * PERIOD, stop, order=order)) for order in (3, 4, 6)]
    assert found == pytest.approx([200e-6] * 3, rel=0.02)


def test_reference_tone_drift_that_a_detrend_leaks():
    # a quadratic detrend before the transform leaves the cubic's ends, which leak into the tone
    t, v = vctl_record(amplitude=0.0)
    v = v + 20e-3 * (t / t[-1]) ** 3
    stop = t[-1]
    start = stop - 20 * PERIOD
    grid = np.linspace(start, stop, 8000, endpoint=False)
    samples = np.interp(grid, t, v)
    samples = samples - np.polyval(np.polyfit(grid - start, samples, 2), grid - start)
    detrended = 2 * abs(np.mean(samples * np.exp(-2j * np.pi * F_REF * grid)))
    assert detrended > 10e-6
    assert abs(measure.reference_tone(t, v, F_REF, start, stop)) < 3e-6


@pytest.mark.parametrize("start, stop", [(-1e-9, 100e-9), (100e-9, 250e-9), (100e-9, 110e-9), (50e-9, 50e-9)])
def test_reference_tone_window_checks(start, stop):
    t, v = vctl_record(periods=24)
    with pytest.raises(ValueError):
        measure.reference_tone(t, v, F_REF, start, stop)


def test_reference_tone_rejects_bad_records():
    t, v = vctl_record()
    with pytest.raises(ValueError):
        measure.reference_tone(t[::-1], v, F_REF, 10e-9, 100e-9)
    v[5] = np.nan
    with pytest.raises(ValueError):
        measure.reference_tone(t, v, F_REF, 10e-9, 100e-9)


# EDGE_MODULATION

def test_edge_modulation_known_displacement():
    rng = np.random.default_rng(5)
    edges = 0.3e-9 + np.arange(400) / 2e9
    x = np.linspace(-1, 1, len(edges))
    # picoseconds of settling drift against femtoseconds of tone
    edges = edges + 4e-12 * x ** 3 - 2e-12 * x ** 2 + 3e-12 * x
    moved = 15e-15 * np.exp(0.7j)
    edges = edges + (moved * np.exp(2j * np.pi * F_REF * edges)).real + rng.normal(0, 0.3e-15, len(edges))
    found = measure.edge_modulation(edges, F_REF, edges[40] - 1e-12, edges[40] - 1e-12 + 20 * PERIOD)
    assert abs(found - moved) < 0.5e-15


def test_edge_modulation_needs_edges():
    edges = np.arange(30) / 2e9
    with pytest.raises(ValueError):
        measure.edge_modulation(edges, F_REF, 0.0, 2 * PERIOD)
    with pytest.raises(ValueError):
        measure.edge_modulation(np.arange(400) / 2e9, F_REF, 0.0, PERIOD)


# FM AND PM SPURS

def test_fm_spur_known():
    # 140 MHz/V and 0.37 mV give beta 4.14e-4
    assert measure.fm_spur_dbc(KVCO, 0.37e-3, F_REF) == pytest.approx(-73.67, abs=0.01)
    assert measure.fm_spur_dbc(-KVCO, 0.37e-3, F_REF) == pytest.approx(-73.67, abs=0.01)


def test_pm_spur_known():
    beta = 2 * np.pi * 2e9 * 17.4e-15
    assert measure.pm_spur_dbc(17.4e-15 * np.exp(1j), 2e9) == pytest.approx(20 * np.log10(beta / 2))


@pytest.mark.parametrize("spur, args", [(measure.fm_spur_dbc, (0.0, 1e-3, F_REF)),
                                        (measure.fm_spur_dbc, (KVCO, 0.0, F_REF)),
                                        (measure.pm_spur_dbc, (0.0, 2e9))])
def test_spurs_need_a_tone(spur, args):
    with pytest.raises(ValueError):
        spur(*args)


def test_vctl_tone_and_divided_edges_agree():
    tone = 400e-6 * np.exp(-0.4j)
    edges = divided_edges(tone, drift=lambda t: 0.02 * (t / (24 * PERIOD)) ** 2)
    stop = edges[-1]
    moved = measure.edge_modulation(edges, F_REF, stop - 20 * PERIOD, stop)
    implied = measure.fm_displacement(KVCO, tone, F_REF, F_VCO)
    assert abs(moved - implied) < 0.02 * abs(implied)
    assert measure.pm_spur_dbc(moved, F_VCO / 2) == pytest.approx(
        measure.fm_spur_dbc(KVCO, abs(tone), F_REF) - 20 * np.log10(2), abs=0.2)


# LOOP BENCH FIGURES

def test_loop_bench_prints_the_spur_figures(capsys):
    import loop

    tone = 350e-6 * np.exp(0.5j)
    t = np.arange(0, 24 * PERIOD, 1e-12)
    v = vctl_wave(t, abs(tone), np.angle(tone), t[-1])
    vdd = 1.8
    clk2g = 0.5 * vdd * (1 + np.sin(np.pi * vco_phase(t, tone)))
    fit = Fit(vctl_grid=[0.6, 1.0], bands=[[F_VCO - 0.2 * KVCO, F_VCO + 0.2 * KVCO]] * 16)
    run = SimpleNamespace(t=t, waves={"v(vctl)": v, "v(clk2g)": clk2g})
    loop.spur_figures(SimpleNamespace(vdd=vdd), run, fit, 0)

    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["vctl_ref_uv"]) == pytest.approx(350, rel=0.01)
    assert float(figures["kvco_loop_mhz_per_v"]) == pytest.approx(140, rel=0.001)
    assert float(figures["loop_spur_dbc"]) == pytest.approx(measure.fm_spur_dbc(KVCO, 350e-6, F_REF), abs=0.1)
    assert float(figures["clk2g_spur_dbc"]) == pytest.approx(float(figures["loop_spur_dbc"]) - 6.02, abs=0.3)
