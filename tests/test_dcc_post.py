import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dcc_post  # noqa: E402

PERIOD = 0.5e-9


def two_duties(first, second, change=20e-9, stop=40e-9, points=160001):
    t = np.linspace(0.0, stop, points)
    phase = (t / PERIOD) % 1.0
    duty = np.where(t < change, first, second)
    return t, np.where(phase < duty, 1.8, 0.0)


# WINDOWED DUTY

def test_duty_follows_the_window():
    t, v = two_duties(0.44, 0.52)
    assert dcc_post.duty_pct(t, v, 0.9, 2e-9, 18e-9) == pytest.approx(44.0, abs=0.2)
    assert dcc_post.duty_pct(t, v, 0.9, 22e-9, 38e-9) == pytest.approx(52.0, abs=0.2)


def test_duty_of_an_empty_window_fails():
    t, v = two_duties(0.44, 0.52)
    with pytest.raises(ValueError):
        dcc_post.duty_pct(t, v, 0.9, 18e-9, 2e-9)
    with pytest.raises(ValueError):
        dcc_post.duty_pct(t, np.full(t.shape, 1.8), 0.9, 2e-9, 18e-9)


# DRIFT BETWEEN THE LAST TWO WINDOWS

def test_drift_is_the_change_between_the_last_two_windows():
    t, v = two_duties(0.44, 0.52)
    assert dcc_post.duty_drift(t, [v], 0.9, 40e-9, 20e-9) == pytest.approx(8.0, abs=0.3)
    assert dcc_post.duty_drift(t, [v], 0.9, 40e-9, 10e-9) == pytest.approx(0.0, abs=0.3)


def test_drift_is_the_larger_of_the_waves():
    t, settled = two_duties(0.5, 0.5)
    _, moving = two_duties(0.47, 0.5)
    assert dcc_post.duty_drift(t, [settled, moving], 0.9, 40e-9, 20e-9) == pytest.approx(3.0, abs=0.3)


# WORSE OF TWO

@pytest.mark.parametrize("values, expected", [((48.5, 50.9), 48.5), ((50.9, 48.5), 48.5),
                                              ((51.2, 49.6), 51.2), ((49.6, 51.2), 51.2)])
def test_worse_is_farthest_from_half(values, expected):
    assert dcc_post.worse(values) == expected


# FILES

def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        dcc_post.main()
