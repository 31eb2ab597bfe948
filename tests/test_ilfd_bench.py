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
LIMIT = 0.10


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


EXTRACTED = (ROOT / "tests" / "cases" / "ilfd_extracted.spice").read_text()


def changed(before, after):
    return {(old, new) for old, new in zip(before.splitlines(), after.splitlines()) if old != new}


def test_injection_variant_takes_only_the_drive_of_the_tap_device():
    variant = ilfd.injection_variant(EXTRACTED, "a")
    assert changed(EXTRACTED, variant) == {
        ("X11 injp net_g4_7 sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25",
         "X11 vss net_g4_7 sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25"),
        ("Cw1 net_g4_7 injp 1.42881e-14", "Cw1 net_g4_7 vss 1.42881e-14")}


def test_injection_variant_takes_only_the_drive_of_the_tank_device():
    variant = ilfd.injection_variant(EXTRACTED, "b")
    assert changed(EXTRACTED, variant) == {
        ("X10 g3 injp sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25",
         "X10 g3 vss sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25"),
        ("Cw0 g3 injp 1.42609e-14", "Cw0 g3 vss 1.42609e-14")}


def test_injection_variant_of_the_schematic_keeps_gates_and_dummies():
    text = (ROOT / "cells" / "ilfd.spice").read_text()
    variant = ilfd.injection_variant(text, "a")
    assert [new.split()[:3] for _, new in changed(text, variant)] == [["XC4", "vss", "g4"]]
    assert "XM4 tapp g4 tapn ct" in variant
    assert "XR4 vinj g4 vss" in variant
    assert "XC4D injn g4d" in variant


def test_injection_variant_without_the_coupling_mim_fails():
    text = EXTRACTED.replace("X11 injp net_g4_7", "X11 injn net_g4_7")
    with pytest.raises(ilfd.BenchError):
        ilfd.injection_variant(text, "a")
    assert ilfd.injection_variant(text, "b")


def test_injection_variant_with_two_coupling_mims_fails():
    text = EXTRACTED.replace("X12 injn net_n0_885_n62_89", "X12 net_g4_7 injp")
    with pytest.raises(ilfd.BenchError):
        ilfd.injection_variant(text, "a")
    assert ilfd.injection_variant(text, "b")


# FIXED TANK MIM

def sizes(text, name):
    words = next(line.split() for line in text.splitlines() if line.split()[:1] == [name])
    found = dict(word.split("=") for word in words if "=" in word)
    return float(found["w"]), float(found["l"])


@pytest.mark.parametrize("scale", [0.98, 1.02, 0.5])
def test_fixed_caps_scale_in_area(scale):
    scaled = ilfd.scale_fixed_caps(EXTRACTED, scale)
    for name in ("X7", "X8"):
        w, length = sizes(scaled, name)
        assert w == pytest.approx(16.3 * np.sqrt(scale), rel=1e-5)
        assert w * length == pytest.approx(16.3 ** 2 * scale, rel=1e-5)
    assert {old.split()[0] for old, _ in changed(EXTRACTED, scaled)} == {"X7", "X8"}


def test_fixed_caps_of_the_schematic_are_the_two_halves():
    text = (ROOT / "cells" / "ilfd.spice").read_text()
    scaled = ilfd.scale_fixed_caps(text, 1.02)
    assert {old.split()[0] for old, _ in changed(text, scaled)} == {"XCF1", "XCF2"}
    assert sizes(scaled, "XCF2")[1] == pytest.approx(16.3 * np.sqrt(1.02), rel=1e-5)


def test_fixed_caps_missing_fail():
    text = EXTRACTED.replace("X7 outn outp", "X7 outn sp0").replace("X8 outp outn", "X8 outp sp0")
    with pytest.raises(ilfd.BenchError):
        ilfd.scale_fixed_caps(text, 0.98)
    with pytest.raises(ilfd.BenchError):
        ilfd.scale_fixed_caps(EXTRACTED, 0.0)


# JUDGE WITHOUT THE DIVIDER

def test_judge_without_the_divider_needs_no_div_q():
    t, nodes = record()
    del nodes["div_q"]
    result = ilfd.judge(t, nodes, VDD, LIMIT, divider=False)
    assert result["locked"]
    assert result["slips"] == 0
    assert "divider" not in result["edges"]
    assert len(result["edges"]["out"]) == pytest.approx(80, abs=2)


def test_judge_without_the_divider_still_catches_slips_and_swing():
    t, nodes = record(drift=lambda t: np.clip((t - 29e-9) / 8e-9, 0.0, 1.0), divider=False)
    result = ilfd.judge(t, nodes, VDD, LIMIT, divider=False)
    assert not result["locked"]
    assert result["slips"] >= 1
    assert not ilfd.judge(*record(swing=LIMIT * 0.8, divider=False), VDD, LIMIT, divider=False)["locked"]
    assert ilfd.judge(*record(swing=LIMIT * 1.2, divider=False), VDD, LIMIT, divider=False)["locked"]


def test_judge_without_the_divider_ignores_a_still_one():
    # the divider's verdict is what a still divider fails with the divider judged
    t, nodes = record(divider=False)
    assert not ilfd.judge(t, nodes, VDD, LIMIT)["locked"]
    assert ilfd.judge(t, nodes, VDD, LIMIT, divider=False)["locked"]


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
        return {"fin": self.fin, "locked": True, "swing": 0.2}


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


# OUTSIDE THE RUN

def test_judge_keeps_the_edges_of_the_window():
    result = ilfd.judge(*record(), VDD, LIMIT)
    assert len(result["edges"]["vco"]) == pytest.approx(160, abs=2)
    assert len(result["edges"]["out"]) == pytest.approx(80, abs=2)
    assert len(result["edges"]["divider"]) == pytest.approx(40, abs=2)


def test_stopped_output_is_a_stop_with_no_rate():
    result = ilfd.judge(*record(swing=0.001, divider=False), VDD, LIMIT)
    found = ilfd.outside(result)
    assert found["word"] == "stops"
    assert found["slips_per_us"] is None
    assert found["swing"] == pytest.approx(0.001, rel=0.05)


def test_output_that_dies_inside_the_window_is_a_stop():
    # the swing falls from 200 mV to under 1 mV 4 ns into the window and the divider stops with it
    t, nodes = record()
    envelope = np.clip(np.exp(-(t - 21e-9) / 0.6e-9), 0.004, 1.0)
    for side, sign in (("ilfd_p", 1), ("ilfd_n", -1)):
        nodes[side] = 0.8 + sign * (nodes[side] - 0.8) * envelope
    nodes["div_q"] = np.where(t < 25e-9, nodes["div_q"], nodes["div_q"][np.searchsorted(t, 25e-9)])
    result = ilfd.judge(t, nodes, VDD, LIMIT)
    assert len(result["edges"]["divider"]) > 0
    assert result["swing"] < 0.001
    found = ilfd.outside(result)
    assert found["word"] == "stops"
    assert found["slips_per_us"] is None


def test_divider_that_stops_late_in_the_window_runs():
    t, nodes = record(swing=0.001)
    nodes["div_q"] = np.where(t < 50e-9, nodes["div_q"], nodes["div_q"][np.searchsorted(t, 50e-9)])
    found = ilfd.outside(ilfd.judge(t, nodes, VDD, LIMIT))
    assert found["word"] != "stops"
    assert found["divider_runs"]


def test_small_swing_with_a_running_divider_is_no_stop():
    result = ilfd.judge(*record(swing=0.001), VDD, LIMIT)
    found = ilfd.outside(result)
    assert found["word"] == "holds"
    assert found["slips_per_us"] == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_slip_rate_counts_input_periods_per_microsecond(sign):
    # 0.2 input period a ns is 8 periods over the 40 ns window, 200 slips per us, lagging or leading
    result = ilfd.judge(*record(drift=lambda t: sign * 0.2 * t / 1e-9), VDD, LIMIT)
    assert not result["locked"]
    found = ilfd.outside(result)
    assert found["word"] == "slips"
    assert found["slips_per_us"] == pytest.approx(200, abs=26)


def test_slow_beat_gives_a_low_rate():
    result = ilfd.judge(*record(drift=lambda t: 0.05 * t / 1e-9), VDD, LIMIT)
    assert ilfd.outside(result)["slips_per_us"] == pytest.approx(50, abs=26)


def test_swing_under_the_dcc_limit_without_slips_holds():
    found = ilfd.outside(ilfd.judge(*record(swing=0.03), VDD, LIMIT))
    assert found["word"] == "holds"
    assert found["divider_runs"]
    found = ilfd.outside(ilfd.judge(*record(swing=0.03, divider=False), VDD, LIMIT))
    assert found["word"] == "holds"
    assert not found["divider_runs"]
    assert found["swing"] == pytest.approx(0.03, rel=0.05)


def test_divider_that_clocks_twice_and_stops_holds_no_count():
    # an unlocked ILFD at 17 mV, free-running at 3.2 GHz of edges against the VCO's 8 GHz, clocks the
    # divider twice 0.8 ns apart, 19 ns before the end (ff with the passives high, code 10, 4.0 GHz)
    vco = 21e-9 + np.arange(160) * 125e-12
    out = 21e-9 + np.arange(128) * 312.5e-12
    edges = {"vco": vco, "out": out, "divider": np.array([41.84e-9, 42.65e-9])}
    found = ilfd.outside({"swing": 0.0, "edges": edges, "end": 61e-9})
    assert found["divider_runs"]
    assert found["word"] == "slips"
    assert found["slips_per_us"] == ilfd.measure.slip_count(vco, out, 2) / 40e-3


def test_output_with_swing_and_no_edges_fails():
    edges = {"vco": np.arange(100) * 250e-12, "out": np.array([]), "divider": np.array([])}
    with pytest.raises(ilfd.LockError):
        ilfd.outside({"swing": 0.05, "edges": edges, "end": 25e-9})


def test_outside_without_edges_fails():
    with pytest.raises(KeyError):
        ilfd.outside({"swing": 0.05})


class CodeRunner:
    """ILFD that locks on a set of codes and reports a fixed swing elsewhere."""

    def __init__(self, clean, swing=0.001):
        self.clean = set(clean)
        self.swing = swing
        self.codes = []

    def run(self, variant, vco_code, ilfd_code, vctl):
        self.codes.append(ilfd_code)
        locked = ilfd_code in self.clean
        t, nodes = record(swing=0.2 if locked else self.swing, divider=locked)
        return dict(ilfd.judge(t, nodes, VDD, LIMIT), locked=locked)


def test_past_ends_reuses_the_walk_and_runs_only_what_is_missing():
    runner = CodeRunner(range(4, 9))
    results = {}
    clean = ilfd.slip_free_codes(runner, 6, 0.85, 6, results)
    walked = list(runner.codes)
    found = ilfd.past_ends(runner, 6, 0.85, clean, results)
    assert runner.codes == walked
    assert (found["low"]["code"], found["high"]["code"]) == (3, 9)
    assert found["low"]["word"] == found["high"]["word"] == "stops"

    results = {code: value for code, value in results.items() if code != 9}
    found = ilfd.past_ends(runner, 6, 0.85, clean, results)
    assert runner.codes[len(walked):] == [9]


@pytest.mark.parametrize("clean, sides", [(range(0, 6), {"high"}), (range(10, 16), {"low"}), (range(0, 16), set())])
def test_past_ends_leaves_out_a_bank_end(clean, sides):
    runner = CodeRunner(clean)
    found = ilfd.past_ends(runner, 6, 0.85, list(clean), {})
    assert set(found) == sides


def test_past_end_that_locks_fails():
    runner = CodeRunner(range(3, 10))
    with pytest.raises(ilfd.BenchError):
        ilfd.past_ends(runner, 6, 0.85, [4, 5, 6], {})


def test_fill_codes_runs_the_end_pairs_and_the_chosen_code():
    runner = CodeRunner(range(3, 10))
    results = {}
    clean = ilfd.slip_free_codes(runner, 6, 0.85, 6, results)
    assert clean == list(range(3, 10))
    ilfd.fill_codes(runner, 6, 0.85, clean, results, 6)
    assert {3, 4, 6, 8, 9} <= set(results)
    assert len(runner.codes) == len(set(runner.codes))
    runner = CodeRunner([3, 5, 6, 7])
    with pytest.raises(ilfd.BenchError):
        ilfd.fill_codes(runner, 6, 0.85, [3, 4, 5, 6, 7], {}, 5)


def test_neighbour_steps_skip_codes_two_apart():
    assert ilfd.neighbour_steps([3, 4, 6, 8, 9], [0.0, 20.0, 30.0, 50.0, 85.0]) == [20.0, 35.0]
    assert ilfd.neighbour_steps([9, 10], [5.0, -15.0]) == [-20.0]
    assert ilfd.neighbour_steps([3, 5], [0.0, 10.0]) == []


# FB STEP

def test_unwrap_keeps_steps_within_half_a_period():
    assert ilfd.unwrap([10.0, 60.0, 110.0, 160.0, 210.0, 10.0], [250.0] * 6) == pytest.approx(
        [10, 60, 110, 160, 210, 260])
    assert ilfd.unwrap([10.0, 240.0, 200.0], [250.0] * 3) == pytest.approx([10, -10, -50])
    assert ilfd.unwrap([240.0, 5.0], [250.0, 250.0]) == pytest.approx([240, 255])


def test_unwrap_rejects_a_missing_period():
    with pytest.raises(ValueError):
        ilfd.unwrap([10.0, 20.0], [250.0])
    with pytest.raises(ValueError):
        ilfd.unwrap([], [])


def shifted(delay, parity=0):
    """Locked record with the output and divider delayed by delay seconds, on either VCO edge."""
    t, nodes = record(drift=lambda t: np.full_like(t, (delay * F_IN + parity) % 2))
    return dict(ilfd.judge(t, nodes, VDD, LIMIT), locked=True)


def test_code_phases_follow_a_known_shift_on_either_vco_edge():
    # the output moves 30 ps, then 20 ps the other way, and locks to the other VCO edge at code 5
    results = {3: shifted(40e-12), 4: shifted(70e-12), 5: shifted(50e-12, parity=1)}
    for train in ("out", "divider"):
        assert np.diff(ilfd.code_phases(results, [3, 4, 5], train)) == pytest.approx([30, -20], abs=1)


def test_code_phases_follow_the_divider_by_default():
    results = {3: shifted(40e-12), 4: shifted(70e-12)}
    results[4]["edges"] = dict(results[4]["edges"], divider=results[4]["edges"]["divider"] + 15e-12)
    assert np.diff(ilfd.code_phases(results, [3, 4])) == pytest.approx([45], abs=1)
    assert np.diff(ilfd.code_phases(results, [3, 4], "out")) == pytest.approx([30], abs=1)


def test_code_phases_with_a_stopped_output_fail():
    results = {3: shifted(40e-12), 4: dict(shifted(70e-12))}
    results[4]["edges"] = dict(results[4]["edges"], out=np.array([]), divider=np.array([]))
    for train in ("out", "divider"):
        with pytest.raises(ValueError):
            ilfd.code_phases(results, [3, 4], train)


# LOCK RANGE ENDS

def swing_at(fin):
    """ILFD swing that falls 1 V a GHz either side of 4.0 GHz."""
    return 0.3 - abs(fin - 4.0)


class LinearVco:
    """VCO of 4.0 GHz at band 7 and vmid, 70 MHz a band and 150 MHz/V, ILFD locked from low to high."""

    def __init__(self, low, high):
        self.low = low
        self.high = high
        self.count = 0

    def run(self, variant, vco_code, ilfd_code, vctl):
        self.count += 1
        fin = 4.0 - 0.070 * (vco_code - 7) + 0.15 * (vctl - 0.85)
        return {"fin": fin, "locked": self.low <= fin <= self.high, "swing": swing_at(fin)}


def range_of(low, high):
    runner = LinearVco(low, high)
    tuning = ilfd.Tuning()
    centre = runner.run("both", 7, 7, 0.85)
    tuning.add(7, 0.85, centre["fin"])
    return ilfd.lock_range(runner, tuning, "both", 7, centre, ilfd.SPAN_GHZ, ilfd.OUTWARD_GHZ,
                           ilfd.RESOLUTION_GHZ)


def test_lock_range_inside_the_search_gives_two_edges():
    (low, low_edge, low_swing), (high, high_edge, high_swing) = range_of(3.782, 4.236)
    assert low_edge and high_edge
    assert 3.782 <= low <= 3.782 + ilfd.RESOLUTION_GHZ
    assert 4.236 - ilfd.RESOLUTION_GHZ <= high <= 4.236
    assert low_swing == pytest.approx(swing_at(low), abs=1e-9)
    assert high_swing == pytest.approx(swing_at(high), abs=1e-9)


@pytest.mark.parametrize("low, high", [(3.70, 4.25), (3.85, 4.39)])
def test_lock_range_swings_are_those_of_each_end(low, high):
    (found_low, _, low_swing), (found_high, _, high_swing) = range_of(low, high)
    assert low_swing == pytest.approx(0.3 - (4.0 - found_low), abs=1e-9)
    assert high_swing == pytest.approx(0.3 - (found_high - 4.0), abs=1e-9)
    assert low_swing != pytest.approx(high_swing, abs=0.02)


def test_lock_range_past_the_search_gives_its_bounds():
    (low, low_edge, _), (high, high_edge, _) = range_of(3.0, 5.0)
    assert not low_edge and not high_edge
    assert low == pytest.approx(ilfd.SEARCH_GHZ[0], abs=ilfd.TOLERANCE_GHZ)
    assert high == pytest.approx(ilfd.SEARCH_GHZ[1], abs=ilfd.TOLERANCE_GHZ)


def test_lock_range_mixes_an_edge_and_a_bound_either_way():
    (_, low_edge, _), (_, high_edge, _) = range_of(3.0, 4.21)
    assert (low_edge, high_edge) == (False, True)
    (_, low_edge, _), (_, high_edge, _) = range_of(3.80, 5.0)
    assert (low_edge, high_edge) == (True, False)


def test_lock_range_stops_at_the_search_it_is_given():
    runner = LinearVco(3.0, 5.0)
    tuning = ilfd.Tuning()
    centre = runner.run("both", 7, 7, 0.85)
    tuning.add(7, 0.85, centre["fin"])
    (low, low_edge, _), (high, high_edge, _) = ilfd.lock_range(runner, tuning, "a", 7, centre, (3.9, 4.1), 0.1,
                                                               0.1, ilfd.SINGLE_SEARCH_GHZ)
    assert not low_edge and not high_edge
    assert low == pytest.approx(ilfd.SINGLE_SEARCH_GHZ[0], abs=ilfd.TOLERANCE_GHZ)
    assert high == pytest.approx(ilfd.SINGLE_SEARCH_GHZ[1], abs=ilfd.TOLERANCE_GHZ)


def test_lock_range_of_an_unlocked_centre_is_none():
    runner = LinearVco(4.1, 4.3)
    tuning = ilfd.Tuning()
    centre = runner.run("both", 7, 7, 0.85)
    tuning.add(7, 0.85, centre["fin"])
    assert ilfd.lock_range(runner, tuning, "both", 7, centre, ilfd.SPAN_GHZ, 0.05, 0.025) is None


def test_lock_range_short_of_the_span_is_an_edge_inside_it():
    _, (high, high_edge, _) = range_of(3.0, 4.12)
    assert high_edge
    assert 4.12 - ilfd.RESOLUTION_GHZ <= high <= 4.12


class ShortVco(LinearVco):
    """VCO that tops out at top GHz."""

    def __init__(self, top):
        super().__init__(3.0, 5.0)
        self.top = top

    def run(self, variant, vco_code, ilfd_code, vctl):
        result = super().run(variant, vco_code, ilfd_code, vctl)
        fin = min(result["fin"], self.top)
        return dict(result, fin=fin, swing=swing_at(fin))


def end_with(top):
    runner = ShortVco(top)
    tuning = ilfd.Tuning()
    centre = runner.run("both", 7, 7, 0.85)
    tuning.add(7, 0.85, centre["fin"])
    return ilfd.lock_end(runner, tuning, "both", 7, centre, 1, ilfd.SPAN_GHZ[1], ilfd.OUTWARD_GHZ,
                         ilfd.RESOLUTION_GHZ)


def test_lock_end_past_the_vco_reach_is_a_bound():
    high, is_edge, swing = end_with(4.2)
    assert not is_edge
    assert high == pytest.approx(4.2, abs=1e-9)
    assert swing == pytest.approx(swing_at(4.2), abs=1e-9)


def test_lock_end_with_nothing_locked_past_the_centre_keeps_its_swing():
    runner = LinearVco(3.99, 4.001)
    tuning = ilfd.Tuning()
    centre = dict(runner.run("both", 7, 7, 0.85), swing=0.123)
    tuning.add(7, 0.85, centre["fin"])
    high, is_edge, swing = ilfd.lock_end(runner, tuning, "both", 7, centre, 1, ilfd.SPAN_GHZ[1], ilfd.OUTWARD_GHZ,
                                         ilfd.RESOLUTION_GHZ)
    assert is_edge
    assert high == pytest.approx(4.0, abs=1e-9)
    assert swing == 0.123


def test_lock_end_keeps_the_last_locked_run_when_a_bisection_step_cannot_be_set(capsys):
    runs = []

    def run(target):
        runs.append(target)
        return {"fin": target, "locked": target <= 4.2, "swing": 0.1}

    def probe(target):
        if 4.17 < target < 4.4:
            raise ilfd.BenchError("no band reaches it")
        return run(target)

    centre = {"fin": 4.0, "locked": True, "swing": 0.2}
    high, is_edge, swing = ilfd.end_search(run, probe, 7, centre, 1, ilfd.SPAN_GHZ[1], ilfd.RESOLUTION_GHZ,
                                           ilfd.SEARCH_GHZ)
    assert runs == [ilfd.SPAN_GHZ[1], ilfd.SEARCH_GHZ[1]]
    assert (high, is_edge, swing) == (ilfd.SPAN_GHZ[1], True, 0.1)
    assert "sets no band to 4.300 GHz, so the end stays at the last locked input, 4.1500 GHz" in capsys.readouterr().err


def test_vco_short_of_the_span_fails():
    with pytest.raises(ilfd.BenchError):
        end_with(4.12)


# DCC'S LEAST INPUT

from model import ilfd_lock  # noqa: E402


def divclk(low=0.0, high=VDD, skip=None, periods=20):
    """2 GHz clock between low and high, held high through period skip."""
    t = np.arange(0.0, periods * 0.5e-9 + 1e-15, 5e-12)
    v = np.where((t / 0.5e-9) % 1.0 < 0.5, high, low)
    if skip is not None:
        v[(t >= skip * 0.5e-9) & (t < (skip + 1) * 0.5e-9)] = high
    return t, v


def test_full_toggles_of_a_rail_to_rail_clock():
    assert ilfd_lock.full_toggles(*divclk(), VDD, 0.5e-9)


@pytest.mark.parametrize("low, high", [(0.2, VDD), (0.0, 1.6), (0.5, 1.3)])
def test_clock_short_of_either_rail_fails(low, high):
    assert not ilfd_lock.full_toggles(*divclk(low, high), VDD, 0.5e-9)


@pytest.mark.parametrize("skip", [0, 9, 19])
def test_one_missed_toggle_fails(skip):
    assert not ilfd_lock.full_toggles(*divclk(skip=skip), VDD, 0.5e-9)


def test_clock_at_half_the_rate_fails():
    t, v = divclk()
    slow = np.where((t / 1e-9) % 1.0 < 0.5, VDD, 0.0)
    assert ilfd_lock.full_toggles(t, slow, VDD, 1e-9)
    assert not ilfd_lock.full_toggles(t, slow, VDD, 0.5e-9)


def test_garbled_divclk_fails():
    t, v = divclk()
    with pytest.raises(ValueError):
        ilfd_lock.full_toggles(t[:50], v[:50], VDD, 0.5e-9)
    with pytest.raises(ValueError):
        ilfd_lock.full_toggles(t, v[:-1], VDD, 0.5e-9)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(ValueError):
        ilfd_lock.full_toggles(t, v, VDD, 0.5e-9)


class Threshold:
    """dcc that toggles from a given amplitude up."""

    def __init__(self, least):
        self.least = least
        self.amplitudes = []

    def __call__(self, amplitude):
        self.amplitudes.append(amplitude)
        return amplitude >= self.least


@pytest.mark.parametrize("least", [0.003, 0.0625, 0.1, 0.26, 0.3199])
def test_bisection_finds_the_least_input_to_10_mv_in_six_runs(least):
    dcc = Threshold(least)
    found = ilfd_lock.least_swing(None, toggles=dcc)
    assert least <= found <= least + 0.010
    assert len(dcc.amplitudes) == 1 + ilfd_lock.SWING_STEPS
    assert dcc.amplitudes[0] == ilfd_lock.SWING_HIGH_V
    assert ilfd_lock.SWING_HIGH_V / 2 ** ilfd_lock.SWING_STEPS <= 0.010


def test_bisection_of_a_dcc_that_never_toggles_fails():
    with pytest.raises(ilfd_lock.LockError):
        ilfd_lock.least_swing(None, toggles=Threshold(0.5))


def test_bisection_stops_on_a_run_that_fails():
    def broken(amplitude):
        if amplitude < 0.2:
            raise ilfd.spice.SimulationError("ngspice failed")
        return True

    with pytest.raises(ilfd.spice.SimulationError):
        ilfd_lock.least_swing(None, toggles=broken)


def test_dcc_deck_holds_the_corrector_and_loads_divclk():
    deck = ilfd_lock.dcc_deck(1.71, 0.0625)
    assert "VEN en 0 0" in deck
    assert "SIN(0.8 0.062500 2.000000e+09 0 0 0)" in deck
    assert "SIN(0.8 0.062500 2.000000e+09 0 0 180)" in deck
    assert "RSP srcp inp 200" in deck and "RSN srcn inn 200" in deck
    assert "XDIV vdd 0 divclk div_q div_qb div2_tspc" in deck
    assert "VDD vdd 0 1.71" in deck


def test_old_swing_table_is_gone():
    assert not hasattr(ilfd_lock, "MIN_SWING_V")
    assert not hasattr(ilfd_lock, "min_swing")


# WHOLE BENCH ON A FAKE CIRCUIT

CENTRE_SWING = {"both": 0.2, "a": 0.25, "b": 0.15}
NETLISTS = []


def fake_run(self, variant, vco_code, ilfd_code, vctl):
    self.count += 1
    NETLISTS.append(self.netlists[variant])
    fin = 4.0 - 0.07 * (vco_code - 7) + 0.15 * (vctl - 0.85)
    low, high = (3.67, 4.39) if variant == "both" else (3.9, 4.2)
    locked = 3 <= ilfd_code <= 11 and low <= fin <= high
    # the output moves 12 ps a code, so the largest step is 12 ps and the span 96 ps
    swing = CENTRE_SWING[variant] - 0.1 * abs(fin - 4.0) if locked else 0.001
    t, nodes = record(drift=lambda t: np.full_like(t, 12e-12 * ilfd_code * F_IN), swing=swing, divider=locked)
    result = ilfd.judge(t, nodes, VDD, LIMIT)
    result.update(fin=fin, locked=locked, stress=1.7 + 0.01 * ilfd_code, stress_at=f"code {ilfd_code}")
    return result


@pytest.fixture
def bench(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "ilfd.spice").read_text() + (ROOT / "cells" / "vco.spice").read_text())

    def run(name, mode="full", *arguments):
        corner = ilfd.spice.Corner(header="", netlist=str(netlist), folder=tmp_path, vdd=VDD, name=name)
        monkeypatch.setattr(ilfd.spice, "corner_from_environment", lambda: corner)
        monkeypatch.setattr(ilfd, "least_swing", lambda corner: 0.06)
        monkeypatch.setattr(ilfd.Runner, "run", fake_run)
        NETLISTS.clear()
        ilfd.main(mode, *arguments)
    return run


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_bench_prints_every_figure_at_tt(bench, capsys):
    bench("tt")
    out, err = capsys.readouterr()
    figures = printed(out)
    assert figures["least_swing_v"] == 0.06
    assert (figures["code_low"], figures["code_high"]) == (3, 11)
    assert (figures["beyond_low_code"], figures["beyond_high_code"]) == (2, 12)
    assert figures["beyond_low_stops"] == figures["beyond_high_stops"] == 1
    assert "beyond_low_slips_per_us" not in figures
    for name in ("code", "ilfd"):
        assert figures[f"{name}_step_ps"] == pytest.approx(12, abs=1)
    for name in ("phase", "ilfd"):
        assert figures[f"{name}_span_ps"] == pytest.approx(96, abs=2)
    assert 3.67 <= figures["lock_low_ghz"] <= 3.70 and figures["lock_low_edge"] == 1
    assert 4.36 <= figures["lock_high_ghz"] <= 4.39 and figures["lock_high_edge"] == 1
    assert figures["max_terminal_v"] == pytest.approx(1.81)
    assert "stops" in err


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_full_bench_leaves_each_injection_alone_to_the_core_mode(bench, capsys, corner):
    bench(corner)
    figures = printed(capsys.readouterr()[0])
    assert not [name for name in figures if name.startswith(("lock_low_a", "lock_low_b", "swing_a", "swing_b"))]
    assert figures["swing_v"] == pytest.approx(CENTRE_SWING["both"], abs=0.01)
    assert {Path(path).name for path in NETLISTS} == {"cells.spice"}


def test_bench_prints_the_swing_at_each_end_of_the_range(bench, capsys):
    bench("ss")
    figures = printed(capsys.readouterr()[0])
    for side in ("low", "high"):
        expected = CENTRE_SWING["both"] - 0.1 * abs(figures[f"lock_{side}_ghz"] - 4.0)
        assert figures[f"lock_{side}_swing_v"] == pytest.approx(expected, rel=0.03)
    assert figures["lock_high_swing_v"] < figures["lock_low_swing_v"] < figures["swing_v"]


def test_corner_swing_is_measured_once_for_each_corner(monkeypatch, tmp_path):
    from model import ilfd_lock, spice

    calls = []
    monkeypatch.setattr(ilfd_lock, "_LEAST_SWING", {})
    monkeypatch.setattr(ilfd_lock, "least_swing", lambda corner: calls.append(corner.name) or 0.06 * len(calls))
    tt = spice.Corner(header="h", netlist="n", folder=tmp_path / "tt", vdd=1.8, name="tt")
    ss = spice.Corner(header="h", netlist="n", folder=tmp_path / "ss", vdd=1.71, name="ss")
    assert ilfd_lock.corner_swing(tt) == pytest.approx(0.06)
    assert ilfd_lock.corner_swing(ss) == pytest.approx(0.12)
    assert ilfd_lock.corner_swing(tt) == pytest.approx(0.06)
    assert calls == ["tt", "ss"]


def test_lock_mode_prints_the_chosen_code_and_its_range_only(bench, capsys):
    bench("ss", "lock")
    figures = printed(capsys.readouterr()[0])
    assert (figures["code_low"], figures["code_high"]) == (3, 11)
    assert 3 <= figures["code_chosen"] <= 11
    assert 3.67 <= figures["lock_low_ghz"] <= 3.70 and figures["lock_low_edge"] == 1
    assert 4.36 <= figures["lock_high_ghz"] <= 4.39 and figures["lock_high_edge"] == 1
    assert 0.16 <= figures["lock_low_swing_v"] <= 0.17
    assert not [name for name in figures if name.startswith(("beyond_", "lock_low_a", "max_terminal", "swing_"))]
    assert "fixed_cap_scale" not in figures
    assert {Path(path).name for path in NETLISTS} == {"cells.spice"}


@pytest.mark.parametrize("scale", ["0.98", "1.02"])
def test_lock_mode_with_a_scale_runs_the_scaled_netlist(bench, capsys, tmp_path, scale):
    bench("tt", "lock", scale)
    figures = printed(capsys.readouterr()[0])
    assert figures["fixed_cap_scale"] == float(scale)
    assert "code_chosen" in figures and "lock_high_ghz" in figures
    assert {Path(path).name for path in NETLISTS} == {"netlist_scaled.spice"}
    scaled = (tmp_path / "netlist_scaled.spice").read_text()
    w, length = sizes(scaled, "XCF1")
    assert w * length == pytest.approx(16.3 ** 2 * float(scale), rel=1e-5)
    assert "XCP3 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83" in scaled


def test_bad_scale_fails(bench):
    with pytest.raises(ValueError):
        bench("tt", "lock", "low")
    with pytest.raises(ilfd.BenchError):
        bench("tt", "lock", "-1")


def test_lock_mode_runs_fewer_circuits_than_the_full_bench(bench, capsys):
    bench("ss")
    full = printed(capsys.readouterr()[0])["runs"]
    bench("ss", "lock")
    assert printed(capsys.readouterr()[0])["runs"] < full


def test_unknown_mode_fails(bench):
    with pytest.raises(ilfd.BenchError):
        bench("tt", "fast")


# CORE ALONE

def test_core_deck_holds_the_core_its_coil_sources_and_loads_only():
    deck = ilfd.core_deck(1.71, 5, 3.85, (0.385, 0.895), 1.443)
    lines = deck.splitlines()
    assert "VINP injp 0 SIN(0.895 0.385 3.850000e+09 0 0 0)" in lines
    assert "VINN injn 0 SIN(0.895 0.385 3.850000e+09 0 0 180)" in lines
    assert "XILFD vddi 0 injp injn ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd" in lines
    assert "XILFDCOIL ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil" in lines
    assert "IBP vbp 0 4e-05" in lines
    assert "XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58" in lines
    assert "VINJ vinj 0 1.4430" in lines
    assert ["vib0 ib0 0 1.71", "vib1 ib1 0 0", "vib2 ib2 0 1.71", "vib3 ib3 0 0"] == [
        line for line in lines if line.startswith("vib")]
    assert "CDCCP ilfd_p 0 3.200e-14" in lines and "CDCCN ilfd_n 0 3.200e-14" in lines
    assert ".ic v(ilfd_p)=0.9 v(ilfd_n)=0.7" in lines
    instances = [line.split()[-1] for line in lines if line[:1].upper() == "X"]
    assert instances == ["ps=8.58", "ilfd", "ilfd_coil"]


def test_bias_diode_is_the_bias_cell_diode():
    words = next(line.split() for line in (ROOT / "cells" / "bias.spice").read_text().splitlines()
                 if line.startswith("XM8 "))
    assert words[1:5] == ["vbp", "vbp", "vdd", "vdd"]
    assert " ".join(words[5:11]) == ilfd.BIAS_DIODE.split(" ps=")[0]


def test_core_constants_cover_every_corner_of_the_core_configuration():
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "escort_ilfd.limits.toml").read_text())
    corners = {corner["name"] for corner in limits["corner"]}
    assert corners == set(ilfd.CORE_DRIVE_V) == set(ilfd.CORE_LEAST_SWING_V) == set(ilfd.CORE_VINJ_V)
    assert ilfd.CORE_LEAST_SWING_V == {"tt": 0.060, "ss": 0.100, "ff": 0.030}
    assert all(1.3 < vinj < 1.6 for vinj in ilfd.CORE_VINJ_V.values())
    for peak, middle in ilfd.CORE_DRIVE_V.values():
        assert 0.3 < peak < 0.8 and 0.8 < middle < 1.0


CORE_NETLISTS = []


def fake_core_run(self, ilfd_code, fin_ghz, variant="both"):
    self.count += 1
    CORE_NETLISTS.append(self.netlists[variant])
    low, high = (3.72, 4.40) if variant == "both" else (3.85, 4.15)
    locked = 4 <= ilfd_code <= 11 and low <= fin_ghz <= high
    centre = CENTRE_SWING[variant] + 0.05
    return {"fin": fin_ghz, "locked": locked, "swing": centre - 0.5 * abs(fin_ghz - 4.0) if locked else 0.0}


@pytest.fixture
def core_bench(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    monkeypatch.setattr(ilfd, "least_swing", None)
    monkeypatch.setattr(ilfd.CoreRunner, "run", fake_core_run)
    CORE_NETLISTS.clear()

    def run(name, *arguments, mode="core"):
        corner = ilfd.spice.Corner(header="", netlist=str(netlist), folder=tmp_path, vdd=VDD, name=name)
        monkeypatch.setattr(ilfd.spice, "corner_from_environment", lambda: corner)
        return ilfd.main(mode, *arguments)
    return run


def test_core_mode_finds_the_calibrated_code_and_its_range(core_bench, capsys, tmp_path):
    assert core_bench("ss") == 0
    out, err = capsys.readouterr()
    figures = printed(out)
    assert (figures["code_low"], figures["code_high"], figures["code_chosen"]) == (4, 11, 7)
    assert 3.72 <= figures["lock_low_ghz"] <= 3.72 + ilfd.RESOLUTION_GHZ and figures["lock_low_edge"] == 1
    assert 4.40 - ilfd.RESOLUTION_GHZ <= figures["lock_high_ghz"] <= 4.40 and figures["lock_high_edge"] == 1
    for side in ("low", "high"):
        expected = 0.25 - 0.5 * abs(figures[f"lock_{side}_ghz"] - 4.0)
        assert figures[f"lock_{side}_swing_v"] == pytest.approx(expected, abs=1e-4)
    assert figures["swing_v"] == pytest.approx(0.25)
    assert figures["runs"] <= 40
    assert not [name for name in figures if name.startswith(("lock_low_a", "lock_low_b", "swing_a", "swing_b"))]
    assert f"{ilfd.CORE_DRIVE_V['ss'][0]:.3f} V peak" in err and "0.100 V" in err


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_single_mode_runs_each_injection_alone_at_every_corner(core_bench, capsys, tmp_path, corner):
    core_bench(corner, mode="single")
    figures = printed(capsys.readouterr()[0])
    for keep in ("a", "b"):
        assert 3.80 <= figures[f"lock_low_{keep}_ghz"] <= 3.90 and figures[f"lock_low_{keep}_edge"] == 1
        assert 4.10 <= figures[f"lock_high_{keep}_ghz"] <= 4.20 and figures[f"lock_high_{keep}_edge"] == 1
        assert figures[f"swing_{keep}_v"] == pytest.approx(CENTRE_SWING[keep] + 0.05)
    assert {Path(path).name for path in CORE_NETLISTS} == {"cells.spice", "netlist_a.spice", "netlist_b.spice"}
    for keep in ("a", "b"):
        variant = (tmp_path / f"netlist_{keep}.spice").read_text()
        assert variant == ilfd.injection_variant(EXTRACTED, keep)


def test_single_injection_that_does_not_lock_prints_its_swing_only(core_bench, capsys, monkeypatch):
    def run(self, ilfd_code, fin_ghz, variant="both"):
        if variant != "b":
            return fake_core_run(self, ilfd_code, fin_ghz, variant)
        self.count += 1
        return {"fin": fin_ghz, "locked": False, "swing": 0.04}

    monkeypatch.setattr(ilfd.CoreRunner, "run", run)
    core_bench("ss", mode="single")
    out, err = capsys.readouterr()
    figures = printed(out)
    assert figures["swing_b_v"] == pytest.approx(0.04, abs=0.002)
    assert "lock_low_b_ghz" not in figures and "lock_low_a_ghz" in figures
    assert "injection b alone does not lock" in err


def test_core_mode_reaches_the_search_bounds(core_bench, capsys, monkeypatch):
    def wide(self, ilfd_code, fin_ghz, variant="both"):
        self.count += 1
        return {"fin": fin_ghz, "locked": 4 <= ilfd_code <= 11, "swing": 0.2}

    monkeypatch.setattr(ilfd.CoreRunner, "run", wide)
    core_bench("ff")
    figures = printed(capsys.readouterr()[0])
    assert (figures["lock_low_ghz"], figures["lock_high_ghz"]) == ilfd.SEARCH_GHZ
    assert figures["lock_low_edge"] == figures["lock_high_edge"] == 0


def test_core_mode_with_no_clean_code_fails(core_bench, monkeypatch):
    monkeypatch.setattr(ilfd.CoreRunner, "run", lambda self, code, fin, variant="both": {"fin": fin, "locked": False, "swing": 0.0})
    with pytest.raises(ilfd.BenchError):
        core_bench("tt")


def test_core_mode_at_an_unknown_corner_fails(core_bench):
    with pytest.raises(ilfd.BenchError):
        core_bench("slow_cold")


def test_core_mode_scales_the_fixed_mim(core_bench, capsys, tmp_path):
    core_bench("tt", "1.02")
    assert printed(capsys.readouterr()[0])["fixed_cap_scale"] == 1.02
    assert sizes((tmp_path / "netlist_scaled.spice").read_text(), "X7")[0] == pytest.approx(
        16.3 * np.sqrt(1.02), rel=1e-5)
