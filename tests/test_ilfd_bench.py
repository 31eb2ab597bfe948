import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import ilfd  # noqa: E402

VDD = 1.8
F_IN = 4.0e9
LIMIT = ilfd.MIN_SWING_V["ss"]


def record(drift=lambda t: 0.0 * t, swing=0.2, stop=61e-9, divider=True):
    """VCO at F_IN, ILFD at half of it with drift(t) input periods of lag, and the first divider."""
    t = np.arange(0.0, stop, 2e-12)
    lag = drift(t)
    vco = 0.4 * np.sin(2 * np.pi * F_IN * t)
    phase = np.pi * F_IN * t - np.pi * lag
    out = swing * np.sin(phase)
    cycles = np.floor(phase / (2 * np.pi) + 0.25)
    div_q = VDD * (cycles % 2) if divider else np.zeros_like(t)
    return t, {"vco_p": 0.9 + vco, "vco_n": 0.9 - vco, "ilfd_p": 0.8 + out, "ilfd_n": 0.8 - out,
               "div_q": div_q, "i(vddi)": np.full_like(t, -3e-3)}


def old_window_drift(t, nodes):
    keep = t >= t[-1] - 10e-9
    vco = ilfd.measure.edge_times(t[keep], (nodes["vco_p"] - nodes["vco_n"])[keep], 0.0)
    out = ilfd.measure.edge_times(t[keep], (nodes["ilfd_p"] - nodes["ilfd_n"])[keep], 0.0)
    return ilfd.measure.phase_drift(vco, out, 2)


def test_clean_lock_passes():
    result = ilfd.judge(*record(), VDD, LIMIT)
    assert result["locked"]
    assert result["slips"] == 0
    assert result["drift"] < 0.002
    assert result["fin"] == pytest.approx(4.0, abs=1e-3)
    assert result["swing"] == pytest.approx(0.2, rel=0.02)


def test_slow_drift_inside_the_old_window_is_caught():
    # 0.06 input period in 10 ns passed the old 0.1 limit, and 0.24 over 40 ns does not pass
    t, nodes = record(drift=lambda t: 0.06 * t / 10e-9)
    assert old_window_drift(t, nodes) < 0.1
    result = ilfd.judge(t, nodes, VDD, LIMIT)
    assert not result["locked"]
    assert result["drift"] == pytest.approx(0.24, abs=0.02)


def test_slip_before_the_old_window_is_caught():
    # one input period slipped between 29 and 37 ns, steady before and after
    t, nodes = record(drift=lambda t: np.clip((t - 29e-9) / 8e-9, 0.0, 1.0))
    assert old_window_drift(t, nodes) < 0.01
    result = ilfd.judge(t, nodes, VDD, LIMIT)
    assert not result["locked"]
    assert result["slips"] >= 1


def test_small_swing_fails():
    result = ilfd.judge(*record(swing=LIMIT * 0.8), VDD, LIMIT)
    assert result["slips"] == 0
    assert not result["locked"]


def test_swing_just_above_the_limit_passes():
    assert ilfd.judge(*record(swing=LIMIT * 1.2), VDD, LIMIT)["locked"]


def test_stopped_divider_fails():
    result = ilfd.judge(*record(divider=False), VDD, LIMIT)
    assert not result["locked"]


def test_missing_node_raises():
    t, nodes = record()
    del nodes["div_q"]
    with pytest.raises(KeyError):
        ilfd.judge(t, nodes, VDD, LIMIT)


def test_stopped_vco_raises():
    t, nodes = record()
    nodes["vco_p"] = np.full_like(t, 0.9)
    nodes["vco_n"] = np.full_like(t, 0.9)
    with pytest.raises(ilfd.LockError):
        ilfd.judge(t, nodes, VDD, LIMIT)


def test_terminal_stress_finds_the_worst_pair_in_either_order():
    t = np.linspace(0.0, 61e-9, 1001)
    nodes = {"a": np.full_like(t, 1.8), "b": -0.1 * np.abs(np.sin(1e9 * t)), "c": np.full_like(t, 0.9)}
    value, where = ilfd.terminal_stress(t, nodes, [("m1", ["c", "a"]), ("m2", ["a", "b", "c"])])
    assert value == pytest.approx(1.9, abs=1e-3)
    assert where == "m2 a-b"
    value, where = ilfd.terminal_stress(t, nodes, [("m2", ["b", "c", "a"]), ("m1", ["c", "a"])])
    assert value == pytest.approx(1.9, abs=1e-3)
    assert where == "m2 b-a"


NETLIST = """.subckt ilfd vdd vss injp injn b0 b1 b2 b3 vinj vbp outp outn tapp tapn ct
XM3 outp g3 outn ct sky130_fd_pr__nfet_01v8 w=16 l=0.15
XM4 tapp g4 tapn ct sky130_fd_pr__nfet_01v8 w=16 l=0.15
XC3 injp g3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XD1 ct vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=280 perim=68
.ends
.subckt vco vdd vss vctl b0 b1 b2 b3 ibias outp outn
XMN1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=70 l=0.15
.ends
"""


def test_device_terminals_map_ports_and_skip_capacitors():
    devices = dict(ilfd.device_terminals(NETLIST, "ilfd"))
    assert devices["ilfd XM3"] == ["ilfd_p", "xilfd.g3", "ilfd_n", "ct"]
    assert devices["ilfd XD1"] == ["ct", "vddi"]
    assert "ilfd XC3" not in devices
    assert dict(ilfd.device_terminals(NETLIST, "vco"))["vco XMN1"] == ["vco_p", "vco_n", "xvco.tail", "0"]


def test_injection_variant_grounds_the_other_gate():
    variant = ilfd.injection_variant(NETLIST, "a")
    assert "XM4 tapp vss tapn ct" in variant
    assert "XM3 outp g3 outn ct" in variant


class FakeRunner:
    def __init__(self, clean):
        self.clean = set(clean)
        self.codes = []

    def run(self, variant, vco_code, ilfd_code, vctl):
        self.codes.append(ilfd_code)
        return {"locked": ilfd_code in self.clean}


@pytest.mark.parametrize("clean, start", [
    (range(4, 11), 7), (range(4, 11), 4), (range(4, 11), 10), (range(0, 6), 3), (range(9, 16), 12),
    (range(5, 6), 5), (range(3, 7), 9), (range(0, 16), 7),
])
def test_walk_finds_the_whole_run(clean, start):
    runner = FakeRunner(clean)
    assert ilfd.slip_free_codes(runner, 6, 0.85, start, {}) == list(clean)
    assert len(runner.codes) == len(set(runner.codes))
    assert len(runner.codes) <= 10


def test_walk_reuses_runs_and_fails_with_no_clean_code():
    runner = FakeRunner([])
    with pytest.raises(ilfd.BenchError):
        ilfd.slip_free_codes(runner, 6, 0.85, 7, {})
    runner = FakeRunner(range(5, 9))
    ilfd.slip_free_codes(runner, 6, 0.85, 7, {7: {"locked": True}})
    assert 7 not in runner.codes


class StuckRunner:
    """VCO that stays at one frequency whatever the setting."""

    def __init__(self, fin):
        self.fin = fin

    def run(self, variant, vco_code, ilfd_code, vctl):
        return {"fin": self.fin, "locked": True}


def test_drive_takes_an_overshoot_only_when_allowed():
    def tuning():
        found = ilfd.Tuning(step_ghz=-0.05, gain_ghz_per_v=0.5)
        found.add(7, 0.85, 4.0)
        return found

    with pytest.raises(ilfd.BenchError):
        ilfd.drive(StuckRunner(4.13), tuning(), "both", 7, 4.1, 0.01)
    assert ilfd.drive(StuckRunner(4.13), tuning(), "both", 7, 4.1, 0.01, beyond=0.05)["fin"] == 4.13
    with pytest.raises(ilfd.BenchError):
        ilfd.drive(StuckRunner(4.13), tuning(), "both", 7, 4.1, 0.01, beyond=-0.05)
    with pytest.raises(ilfd.BenchError):
        ilfd.drive(StuckRunner(4.07), tuning(), "both", 7, 4.1, 0.01, beyond=0.05)
