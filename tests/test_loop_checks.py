import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import measure  # noqa: E402

VCO_PERIOD = 250e-12
CELLS = ["bias", "pfd", "cp", "lpf", "vco", "vco_coil", "ilfd", "ilfd_coil", "dcc", "div2_tspc", "div4_static"]


def divided(counts, start=0.1e-9):
    """VCO edges and fb edges that hold the given VCO edge counts, one count a feedback period."""
    vco = start + VCO_PERIOD * np.arange(sum(counts) + 40)
    fb = vco[10 + np.concatenate(([0], np.cumsum(counts)))] + 60e-12
    return vco, fb


def ramp_square(period, duty, periods=12, samples=400, delay=0.0):
    t = np.linspace(0.0, periods * period, periods * samples + 1)
    phase = ((t - delay) / period) % 1.0
    return t, np.where(phase < duty, 1.8, 0.0)


# COUNT_ERRORS

def test_count_errors_clean_division():
    vco, fb = divided([32] * 10)
    assert measure.count_errors(vco, fb, 32) == 0


def test_count_errors_known_miscount():
    vco, fb = divided([32, 32, 31, 33, 32, 32, 32, 30, 32, 32])
    assert measure.count_errors(vco, fb, 32) == 3


def test_count_errors_divide_matters():
    vco, fb = divided([32] * 10)
    assert measure.count_errors(vco, fb, 16) == 10
    assert measure.count_errors(vco, fb[::2], 64, least=4) == 0


def test_count_errors_edge_order_free():
    vco, fb = divided([32, 33] + [32] * 8)
    assert measure.count_errors(vco[::-1], fb[::-1], 32) == 1


def test_count_errors_too_few_periods():
    vco, fb = divided([32] * 7)
    with pytest.raises(ValueError):
        measure.count_errors(vco, fb, 32)


@pytest.mark.parametrize("cut", ["empty", "head", "tail"])
def test_count_errors_vco_record_must_cover(cut):
    vco, fb = divided([32] * 10)
    vco = {"empty": vco[:0], "head": vco[vco > fb[1]], "tail": vco[vco < fb[-2]]}[cut]
    with pytest.raises(ValueError):
        measure.count_errors(vco, fb, 32)


# CORRECTION_SIGN

@pytest.mark.parametrize("error, change, expected", [
    (100e-12, 5e6, 1),                                # fb lags, VCO sped up
    (-100e-12, -5e6, 1),                              # fb leads, VCO slowed down
    (100e-12, -5e6, -1),
    (-100e-12, 5e6, -1),
    (100e-12, 0.2e6, 0),
    (-100e-12, -0.2e6, 0),
])
def test_correction_sign(error, change, expected):
    assert measure.correction_sign(error, change) == expected


def test_correction_sign_least_change():
    assert measure.correction_sign(100e-12, 2e6, least=3e6) == 0
    assert measure.correction_sign(100e-12, 4e6, least=3e6) == 1


@pytest.mark.parametrize("error", [0.0, float("nan")])
def test_correction_sign_needs_an_error(error):
    with pytest.raises(ValueError):
        measure.correction_sign(error, 5e6)


# DUTY_CYCLE

@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
@pytest.mark.parametrize("delay", [0.0, 0.55])
def test_duty_cycle_known(duty, delay):
    # delay 0 starts the record high, 0.55 of a period starts it low
    period = 0.5e-9
    t, v = ramp_square(period, duty, delay=delay * period)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx(100 * duty, abs=0.3)


def test_duty_cycle_level():
    t = np.linspace(0.0, 8.0, 8001)
    v = np.sin(2 * np.pi * t)
    assert measure.duty_cycle(t, v, 0.0) == pytest.approx(50.0, abs=0.2)
    assert measure.duty_cycle(t, v, 0.5) == pytest.approx(100 / 3, abs=0.2)


def test_duty_cycle_too_few_edges():
    t, v = ramp_square(1e-9, 0.4, periods=2, delay=0.1e-9)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 0.9)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, np.full(t.shape, 1.8), 0.9)


# LOOP DECK STATE NODES

def test_state_nodes_follow_the_cells(tmp_path):
    from model import spice
    import loop as run

    cells = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells.replace(" n2 ", " n2x ").replace(" n2\n", " n2x\n"))
    corner = spice.Corner(header="", netlist=str(netlist), folder=tmp_path, vdd=1.8)
    line, missing = run.initial_conditions(corner, 0.8)
    assert set(missing) >= {"xdiv_a.n2", "xdiv_b.n2"}
    assert "x1.xdiv_a.n2)" not in line
    assert "v(x1.xdiv_a.n1)=1.8000" in line
    assert "v(vctl)=0.8000" in line and "v(fb)=0.0000" in line


# CLOSED-LOOP RETRY

PARKED_CORNER = type("ParkedCorner", (), {"vdd": 1.8, "name": "tt"})()


def parked_preset(run, options):
    fb_edges = run.PRESET_TIME - 20e-9 + 8e-9 * np.arange(4)
    return run.Preset(band=6, ilfd_band=6, clean=[5, 6, 7], vctl=0.8, f_vco=4e9, f_loop=4e9, fb_edges=fb_edges,
                      options=options)


def scripted_transients(monkeypatch, run, outcomes):
    """loop_transient replaced by a list of outcomes: an exception to raise, or None for a run."""
    calls = []

    def fake(corner, name, deck, vectors, stop, minutes, attempts=run.ATTEMPTS):
        calls.append((deck, attempts))
        outcome = outcomes[len(calls) - 1]
        if outcome is not None:
            raise outcome
        t = np.linspace(0.0, stop, 20001)
        clock = np.where(((t - deck) / 8e-9) % 1.0 < 0.5, 1.8, 0.0) * (t >= deck)
        return attempts[0], t, {vector: clock for vector in vectors}

    monkeypatch.setattr(run, "loop_transient", fake)
    monkeypatch.setattr(run, "loop_deck", lambda corner, band, ilfd, vctl, first_ref, close: first_ref)
    return calls


def test_closed_loop_moves_the_reference_on_a_stall(monkeypatch):
    from model import spice
    import loop as run

    stall = spice.SimulationError("ngspice failed on loop.sp (Timestep too small)")
    calls = scripted_transients(monkeypatch, run, [stall, None])
    preset = parked_preset(run, run.RETRY_OPTIONS)
    run.closed_loop(PARKED_CORNER, preset, "loop", 800e-12, 40e-9, ["v(ref)", "v(fb)"], 1)
    (first, attempts_first), (second, attempts_second) = calls
    assert second - first == pytest.approx(1e-12)
    # the closed loop keeps the parked run's options and never falls back to another method
    assert attempts_first == attempts_second == (run.RETRY_OPTIONS,)


def test_closed_loop_other_failures_are_not_retried(monkeypatch):
    from model import spice
    import loop as run

    calls = scripted_transients(monkeypatch, run, [spice.SimulationError("ngspice ran over 1 minutes")])
    with pytest.raises(spice.SimulationError, match="ran over"):
        run.closed_loop(PARKED_CORNER, parked_preset(run, run.OPTIONS), "loop", 800e-12, 40e-9, ["v(ref)"], 1)
    assert len(calls) == 1


def test_closed_loop_fails_after_every_nudge(monkeypatch):
    from model import spice
    import loop as run

    stall = spice.SimulationError("Timestep too small")
    calls = scripted_transients(monkeypatch, run, [stall] * len(run.REFERENCE_NUDGES))
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        run.closed_loop(PARKED_CORNER, parked_preset(run, run.OPTIONS), "loop", 800e-12, 40e-9, ["v(ref)"], 1)
    assert len(calls) == len(run.REFERENCE_NUDGES)


def test_reference_edge_reaches_mid_rail_at_ref_midpoint(monkeypatch):
    import loop as run

    monkeypatch.setattr(run, "initial_conditions", lambda corner, vctl: ("", []))
    deck = run.loop_deck(PARKED_CORNER, 6, 6, 0.8, first_ref=50e-9, close=50.3e-9)
    words = next(line for line in deck.splitlines() if line.startswith("vref ")).split()
    rise = float(words[6].removesuffix("p")) * 1e-12
    assert run.REF_MIDPOINT == pytest.approx(rise / 2)


def test_cycles_runs_start_cycles_error_either_side_at_mid_rail(monkeypatch):
    """The error is read where the reference crosses mid-rail, REF_MIDPOINT after its edge starts."""
    import loop as run

    aimed = []

    def closed_loop(corner, preset, name, preset_error, settle_time, vectors, minutes):
        aimed.append(-(preset_error + run.REF_MIDPOINT))
        t = np.arange(0.0, 140e-9, 12.5e-12)
        vco = np.sin(2 * np.pi * 4e9 * t + 0.1)
        fb = measure.edge_times(t, vco, 0.0)[::32]
        close = 50e-9
        ref = fb[fb > close][:10]
        return run.ClosedLoop(t, {"v(x1.vco_p)": vco / 2, "v(x1.vco_n)": -vco / 2}, close, ref, fb,
                              np.full(10, aimed[-1]))

    monkeypatch.setattr(run, "presets", lambda corner, from_reset: parked_preset(run, run.OPTIONS))
    monkeypatch.setattr(run, "describe", lambda corner, preset: None)
    monkeypatch.setattr(run, "closed_loop", closed_loop)
    run.cycles_figures(PARKED_CORNER)
    assert aimed == pytest.approx([-run.CYCLES_ERROR, run.CYCLES_ERROR])


# ILFD CODE OF THE PRESETS

def verdicts(locked_codes, calls):
    """band_with_ilfd stand-in that locks the given codes, with the VCO at 4.0 GHz plus 1 MHz a code."""
    def band_with_ilfd(corner, band, vctl, ilfd_band, minutes=10):
        calls.append((band, vctl, ilfd_band))
        return 4.0e9 + 1e6 * ilfd_band, {"locked": ilfd_band in locked_codes}
    return band_with_ilfd


def test_presets_and_ilfd_bench_share_the_rule():
    import ilfd
    import loop as run
    from model import characterise, ilfd_code, ilfd_lock

    assert ilfd.judge is ilfd_lock.judge
    assert ilfd.slip_free_run is run.ilfd_code.slip_free_run is ilfd_code.slip_free_run
    assert ilfd.choose_code is run.ilfd_code.choose_code
    assert ilfd.RUN_WIDTH == ilfd_code.RUN_WIDTH and ilfd.RESET_OFFSET == ilfd_code.RESET_OFFSET
    assert run.characterise is characterise
    assert characterise.ilfd_lock is ilfd_lock
    assert not hasattr(run, "ilfd_locked")
    assert not hasattr(run, "MIN_ILFD_SWING") and not hasattr(run, "MAX_ILFD_DRIFT")


def test_band_runs_are_judged_by_the_shared_judge(tmp_path, monkeypatch):
    from model import characterise, ilfd_lock

    judged = []

    def judge(t, nodes, vdd, min_swing):
        judged.append((sorted(nodes), vdd, min_swing, t[-1] - t[0]))
        return {"fin": 4.01, "locked": True}

    def transient(corner, name, body, vectors, stop, step, start, minutes, options):
        t = np.arange(start, stop, 5e-12)
        return t, [np.zeros_like(t) for _ in vectors]

    monkeypatch.setattr(ilfd_lock, "judge", judge)
    monkeypatch.setattr(characterise.spice, "transient", transient)
    monkeypatch.setattr(ilfd_lock, "least_swing", lambda corner: 0.1)
    corner = type("Corner", (), {"vdd": 1.71, "name": "ss", "folder": tmp_path, "header": "h", "netlist": "n"})()
    f_vco, result = characterise.band_with_ilfd(corner, 4, 0.85, 4)
    assert f_vco == pytest.approx(4.01e9) and result["locked"]
    (nodes, vdd, swing, span), = judged
    assert nodes == ["div_q", "ilfd_n", "ilfd_p", "vco_n", "vco_p"]
    assert vdd == 1.71 and swing == 0.1
    assert span > ilfd_lock.WINDOW_NS * 1e-9


def test_band_runs_start_both_tanks_as_the_ilfd_bench(tmp_path, monkeypatch):
    """Band search and the trim step the codes of running tanks, so a band run starts from the
    ilfd bench's 200 mV, not from rest, and names the nets of the oscillator copy."""
    import re

    import ilfd
    from model import characterise, ilfd_lock

    bodies = []

    def transient(corner, name, body, vectors, stop, step, start, minutes, options):
        bodies.append(body)
        t = np.arange(start, stop, 5e-12)
        return t, [np.zeros_like(t) for _ in vectors]

    monkeypatch.setattr(ilfd_lock, "judge", lambda t, nodes, vdd, min_swing: {"fin": 4.0, "locked": True})
    monkeypatch.setattr(characterise.spice, "transient", transient)
    monkeypatch.setattr(ilfd_lock, "least_swing", lambda corner: 0.1)
    corner = type("Corner", (), {"vdd": 1.8, "name": "tt", "folder": tmp_path, "header": "h", "netlist": "n"})()
    characterise.band_with_ilfd(corner, 6, 0.85, 6)
    body, = bodies

    def starts(text):
        line, = [line for line in text.splitlines() if line.startswith(".ic")]
        return dict(re.findall(r"v\(([\w.]+)\)=([-\d.]+)", line))

    band = starts(body)
    bench = starts(ilfd.deck(1.8, 6, 6, 0.85, True))
    renamed = {"div_q": "div_a"}
    assert band == {f"xpoint.{renamed.get(net, net)}": level for net, level in bench.items()}
    assert "xpoint vctl oscillator" in body and body.index(".ic") > body.index("xpoint vctl oscillator")


def test_presets_walk_as_the_ilfd_bench(monkeypatch):
    import ilfd
    import loop as run
    from model import characterise

    locked_codes = set(range(3, 12))
    calls = []
    monkeypatch.setattr(characterise, "band_with_ilfd", verdicts(locked_codes, calls))
    chosen, clean, f_vmid = run.ilfd_walk(PARKED_CORNER, 6)

    class Runner:
        def __init__(self):
            self.codes = []

        def run(self, variant, code, ilfd_code, vctl):
            self.codes.append(ilfd_code)
            return {"locked": ilfd_code in locked_codes}

    runner = Runner()
    bench_clean = ilfd.slip_free_codes(runner, 6, 0.85, 6 + ilfd.RESET_OFFSET, {})
    assert clean == bench_clean == list(range(3, 12))
    walked = [code for _, _, code in calls]
    assert walked[:len(runner.codes)] == runner.codes
    assert chosen == ilfd.choose_code(bench_clean, ilfd.RUN_WIDTH) == 7
    # the chosen code lies between the walk's probes, so it gets its own run, at vmid in the chosen band
    assert walked[-1] == 7 and len(set(walked)) == len(walked)
    assert {(band, vctl) for band, vctl, _ in calls} == {(6, run.VMID)}
    assert f_vmid == pytest.approx(4.007e9)


def test_presets_walk_starts_at_the_reset_offset(monkeypatch):
    import loop as run
    from model import characterise, ilfd_code

    calls = []
    monkeypatch.setattr(characterise, "band_with_ilfd", verdicts({0, 1, 2}, calls))
    chosen, clean, _ = run.ilfd_walk(PARKED_CORNER, 1)
    assert calls[0][2] == 1 + ilfd_code.RESET_OFFSET
    # a run cut by the bank end is open at that end
    assert clean == [0, 1, 2] and chosen == 0


@pytest.mark.parametrize("locked_codes, expected", [({5, 6, 7}, 6), ({3, 4, 5}, None)])
def test_reset_code_is_kept_only_where_it_locks(monkeypatch, locked_codes, expected):
    import loop as run
    from model import characterise, ilfd_code

    calls = []
    monkeypatch.setattr(characterise, "band_with_ilfd", verdicts(locked_codes, calls))
    found = run.reset_code(PARKED_CORNER, 6 - ilfd_code.RESET_OFFSET)
    assert [code for _, _, code in calls] == [6]
    assert (found is None) == (expected is None)
    if expected is not None:
        assert found == (6, pytest.approx(4.006e9))


@pytest.mark.parametrize("locked_codes, message", [(set(), "no ILFD code locks"),
                                                    ({3, 4, 5, 6, 8, 9, 10, 11}, "does not lock")])
def test_presets_walk_failures(monkeypatch, locked_codes, message):
    import loop as run
    from model import characterise

    monkeypatch.setattr(characterise, "band_with_ilfd", verdicts(locked_codes, []))
    with pytest.raises(run.SimulationError, match=message):
        run.ilfd_walk(PARKED_CORNER, 6)


# VCTL SEARCH

def curve(slope, at=0.822):
    return lambda vctl: run_module().F_TARGET + slope * (vctl - at) + 60e6 * (vctl - at) ** 2


def run_module():
    import loop as run
    return run


@pytest.mark.parametrize("slope", [150e6, -150e6])
def test_find_vctl_reaches_the_target(monkeypatch, slope):
    run = run_module()
    tuning = curve(slope)
    probes = []

    def vco_frequency(corner, band, ilfd_band, vctl):
        probes.append(vctl)
        return tuning(vctl)

    monkeypatch.setattr(run, "vco_frequency", vco_frequency)
    vctl, f_vco, found_slope = run.find_vctl(PARKED_CORNER, 6, 6, tuning(run.VMID))
    assert abs(f_vco - run.F_TARGET) < 1e6 and f_vco == tuning(vctl)
    assert vctl == pytest.approx(0.822, abs=0.007)
    assert found_slope == pytest.approx(slope, rel=0.1)
    # the point at vmid comes from the code's lock run, not from another run
    assert run.VMID not in probes and len(probes) <= 4


def test_find_vctl_at_vmid_probes_only_the_slope(monkeypatch):
    run = run_module()
    tuning = curve(150e6, at=run.VMID)
    probes = []
    monkeypatch.setattr(run, "vco_frequency", lambda corner, band, ilfd_band, vctl: probes.append(vctl) or tuning(vctl))
    vctl, f_vco, slope = run.find_vctl(PARKED_CORNER, 6, 6, tuning(run.VMID))
    assert vctl == run.VMID and probes == [pytest.approx(run.VMID + 0.05)]
    assert slope == pytest.approx(153e6, rel=0.01)


@pytest.mark.parametrize("tuning", [lambda vctl: 3.9e9, lambda vctl: 3.0e9 + 0.5e9 * np.sin(40 * vctl)])
def test_find_vctl_fails_without_convergence(monkeypatch, tuning):
    run = run_module()
    monkeypatch.setattr(run, "vco_frequency", lambda corner, band, ilfd_band, vctl: tuning(vctl))
    with pytest.raises(run.SimulationError):
        run.find_vctl(PARKED_CORNER, 6, 6, tuning(run.VMID))


# LENGTH OF THE LOOP RUN

def test_loop_run_covers_settling_and_the_judged_cycles():
    run = run_module()
    for name, settle in run.SETTLE_CYCLES.items():
        corner = type("Corner", (), {"name": name})()
        assert run.loop_cycles(corner) == settle + run.MARGIN_CYCLES + run.JUDGED_CYCLES
    assert run.MARGIN_CYCLES > 0 and run.JUDGED_CYCLES == 16
    # each corner's settling as measured (settled_cycle 121, 93 and 123 at tt, ss and ff) lies inside
    assert all(run.SETTLE_CYCLES[name] >= measured for name, measured in (("tt", 121), ("ss", 93), ("ff", 123)))
    crossing = type("Corner", (), {"name": "slow_cold"})()
    assert run.loop_cycles(crossing) == max(run.SETTLE_CYCLES.values()) + run.MARGIN_CYCLES + run.JUDGED_CYCLES


@pytest.mark.parametrize("missing", [0, 1])
def test_loop_run_must_hold_every_cycle(monkeypatch, missing):
    run = run_module()
    asked = []

    cycles = run.loop_cycles(PARKED_CORNER)

    def closed_loop(corner, preset, name, preset_error, settle_time, vectors, minutes):
        asked.append(settle_time)
        count = cycles - missing
        edges = np.arange(count) * run.PERIOD
        return run.ClosedLoop(np.zeros(2), {}, 0.0, edges, edges, np.full(count, 5e-12))

    monkeypatch.setattr(run, "closed_loop", closed_loop)
    if missing:
        with pytest.raises(run.SimulationError, match="reference cycles"):
            run.transistor_lock(PARKED_CORNER, None)
    else:
        assert len(run.transistor_lock(PARKED_CORNER, None).errors) == cycles
    assert asked == [pytest.approx(cycles * run.PERIOD)]


# SETTLING CYCLE

def test_settled_from_known_cycle():
    run = run_module()
    errors = np.array([800, -300, 120, -40, 30, -26, 20, -10, 5, 3]) * 1e-12
    assert run.settled_from(errors, 25e-12) == 6
    assert run.settled_from(errors, 50e-12) == 3
    assert run.settled_from(-errors, 25e-12) == 6
    assert run.settled_from(errors[::-1], 25e-12) == 10


def test_settled_from_edges():
    run = run_module()
    assert run.settled_from(np.full(5, 1e-12), 25e-12) == 0
    assert run.settled_from(np.array([1e-12, 1e-12, 40e-12]), 25e-12) == 3
    for garbled in (np.array([]), np.array([1e-12, np.nan, 1e-12])):
        with pytest.raises(ValueError):
            run.settled_from(garbled, 25e-12)


# OPERATING POINT OF SWEEPS

@pytest.mark.parametrize("control, sweep", [(["dc vout 0.3 1.4 0.01", "wrdata out.txt i(vout)"], True),
                                            (["tran 5p 60n 0 5p", "wrdata out.txt v(fb)"], False),
                                            (["op", "print all"], False)])
def test_only_sweeps_skip_gmin_stepping(tmp_path, monkeypatch, control, sweep):
    from model import spice

    def ngspice(command, stdout, stderr, cwd, timeout):
        stdout.write(f"Note: {spice.SPICEINIT_READ}\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    corner = spice.Corner(header="header.spice", netlist="cells.spice", folder=tmp_path, vdd=1.8)
    spice.run_deck(corner, "deck", "vdd vdd 0 1.8", control, 1)
    lines = (tmp_path / "deck.sp").read_text().splitlines()
    assert (spice.SWEEP_OPTRAN in lines) == sweep and (spice.OPTRAN in lines) != sweep
    assert lines.index(spice.SWEEP_OPTRAN if sweep else spice.OPTRAN) < lines.index(control[0])
    assert spice.SWEEP_OPTRAN.split()[:4] == ["optran", "1", "0", "1"]
    assert spice.SWEEP_OPTRAN.split()[4:] == spice.OPTRAN.split()[4:]


# ILFD CODE STEP

REF_PERIOD = 8e-9


def test_stepped_code_sources_drive_only_changed_bits():
    run = run_module()
    from model import spice

    lines = run.stepped_code_sources("ib", 11, 12, 68.2e-9, 1.8).splitlines()
    # 11 to 12 changes bits 0, 1 and 2; bit 3 stays high
    assert lines[-1] == spice.code_sources("ib", 11, 1.8).splitlines()[3]
    assert "vib0 ib0_source 0 pwl(0 1.8 6.820000e-08 1.8 6.830000e-08 0)" in lines
    assert "vib2 ib2_source 0 pwl(0 0 6.820000e-08 0 6.830000e-08 1.8)" in lines
    assert [line for line in lines if line.startswith("r")] == [f"rib{bit} ib{bit}_source ib{bit} 50"
                                                                for bit in range(3)]


@pytest.mark.parametrize("start, end", [(11, 11), (15, 16), (-1, 0)])
def test_stepped_code_sources_needs_a_step(start, end):
    run = run_module()
    with pytest.raises(ValueError):
        run.stepped_code_sources("ib", start, end, 1e-9, 1.8)


def test_loop_deck_steps_the_ilfd_code_after_the_first_reference_edge(tmp_path):
    run = run_module()
    from model import spice

    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    corner = spice.Corner(header="", netlist=str(netlist), folder=tmp_path, vdd=1.8)
    steady = run.loop_deck(corner, 6, 11, 0.8, 60e-9, 60.3e-9)
    stepped = run.loop_deck(corner, 6, 11, 0.8, 60e-9, 60.3e-9, ilfd_step=(12, 8.2e-9))
    assert spice.code_sources("ib", 11, 1.8) in steady and "ib0_source" not in steady
    assert run.stepped_code_sources("ib", 11, 12, 68.2e-9, 1.8) in stepped
    assert steady.replace(spice.code_sources("ib", 11, 1.8), "") == \
        stepped.replace(run.stepped_code_sources("ib", 11, 12, 68.2e-9, 1.8), "")


def test_closed_loop_keeps_the_code_step_on_the_moved_reference(monkeypatch):
    from model import spice
    run = run_module()

    decks = []

    def loop_transient(corner, name, deck, vectors, stop, minutes, attempts=run.ATTEMPTS):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SimulationError("Timestep too small")
        t = np.linspace(0.0, stop, 20001)
        clock = np.where(((t - deck[0]) / 8e-9) % 1.0 < 0.5, 1.8, 0.0) * (t >= deck[0])
        return attempts[0], t, {vector: clock for vector in vectors}

    def loop_deck(corner, band, ilfd, vctl, first_ref, close, ilfd_step=None):
        return first_ref, ilfd_step

    monkeypatch.setattr(run, "loop_transient", loop_transient)
    monkeypatch.setattr(run, "loop_deck", loop_deck)
    run.closed_loop(PARKED_CORNER, parked_preset(run, run.OPTIONS), "stop", 0.0, 40e-9, ["v(ref)", "v(fb)"], 1,
                    ilfd_step=(12, 8.2e-9))
    (first, step_first), (second, step_second) = decks
    assert second - first == pytest.approx(1e-12)
    assert step_first == step_second == (12, 8.2e-9)


@pytest.mark.parametrize("start, expected, walked", [(11, 11, [11, 12]), (10, 11, [10, 11, 12]),
                                                    (12, 11, [12, 11, 12])])
def test_run_end_known(start, expected, walked):
    run = run_module()
    calls = []

    def locked(code):
        calls.append(code)
        return 3 <= code <= 11

    assert run.run_end(locked, start) == expected
    assert calls == walked


@pytest.mark.parametrize("locked_codes, message", [(set(range(3, 16)), "bank's high end"),
                                                    (set(), "no ILFD code")])
def test_run_end_failures(locked_codes, message):
    run = run_module()
    with pytest.raises(run.SimulationError, match=message):
        run.run_end(lambda code: code in locked_codes, 11)


class BenchRunner:
    """ilfd bench Runner stand-in: the VCO at 4.0 GHz plus 150 MHz/V from 0.80 V, codes 3 to 11 locked."""

    runs = []

    def __init__(self, corner, netlists, terminals, min_swing, vco_coil=True):
        self.min_swing = min_swing

    def run(self, variant, vco_code, ilfd_code, vctl):
        self.runs.append((variant, vco_code, ilfd_code, round(vctl, 4)))
        fin = 4.0 + 0.15 * (vctl - 0.80)
        return {"fin": fin, "locked": 3 <= ilfd_code <= 11, "swing": 0.0004, "slips": -1,
                "edges": {"vco": np.arange(160) * 0.25e-9, "out": np.array([]), "divider": np.array([])},
                "end": 40e-9}


@pytest.mark.parametrize("vctl, settled", [(0.80, 0.80), (0.90, 0.80)])
def test_bench_verdict_holds_the_vco_at_the_target(tmp_path, monkeypatch, vctl, settled):
    run = run_module()

    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    corner = type("Corner", (), {"netlist": str(netlist), "vdd": 1.8})()
    BenchRunner.runs = []
    monkeypatch.setattr(run.ilfd_bench, "Runner", BenchRunner)
    monkeypatch.setattr(run.ilfd_lock, "corner_swing", lambda corner: 0.06)
    locked = run.bench_verdict(corner, 6, vctl, 150e6)
    assert run.run_end(locked, 10) == 11
    # 15 MHz off at 0.90 V is outside the bench's 10 MHz, so the first code runs again at the corrected vctl
    codes = [code for _, _, code, _ in BenchRunner.runs]
    assert codes == ([10, 11, 12] if vctl == settled else [10, 10, 11, 12])
    assert BenchRunner.runs[-1] == ("both", 6, 12, settled)


def test_bench_verdict_fails_off_target(tmp_path, monkeypatch):
    run = run_module()

    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    corner = type("Corner", (), {"netlist": str(netlist), "vdd": 1.8})()
    monkeypatch.setattr(run.ilfd_bench, "Runner", BenchRunner)
    monkeypatch.setattr(run.ilfd_lock, "corner_swing", lambda corner: 0.06)
    # a slope of the wrong sign walks the VCO away from the target
    locked = run.bench_verdict(corner, 6, 0.90, -150e6)
    with pytest.raises(run.SimulationError, match="missed"):
        locked(10)


def test_fb_offsets_known():
    run = run_module()
    ref = 5e-9 + REF_PERIOD * np.arange(5)
    # fb 30 ps late, 20 ps early, missing, 260 ps late with a far edge in the same window, 3.9 ns late
    fb = np.array([ref[0] + 30e-12, ref[1] - 20e-12, ref[3] + 260e-12, ref[3] + 3.5e-9, ref[4] + 3.9e-9])
    offsets = run.fb_offsets(ref, fb[::-1])
    assert offsets[:2] * 1e12 == pytest.approx([30, -20])
    assert np.isnan(offsets[2])
    assert offsets[3:] * 1e12 == pytest.approx([260, 3900])


@pytest.mark.parametrize("ref, fb", [([5e-9], [5e-9]), ([5e-9, 4e-9], [5e-9]), ([5e-9, 13e-9], [np.nan])])
def test_fb_offsets_garbled(ref, fb):
    run = run_module()
    with pytest.raises(ValueError):
        run.fb_offsets(ref, fb)


def ilfd_output(amplitudes, piece=2e-9, step=5e-12):
    """A 2 GHz differential output whose peak each side is amplitudes[k] over the k-th piece."""
    t = np.linspace(0.0, len(amplitudes) * piece, int(round(len(amplitudes) * piece / step)) + 1)
    index = np.minimum((t // piece).astype(int), len(amplitudes) - 1)
    return t, 2 * np.asarray(amplitudes)[index] * np.sin(2 * np.pi * 2e9 * t + 0.3)


def test_cycle_swings_known():
    run = run_module()
    # two 8 ns cycles: 0.25 V throughout, then 0.2 V falling to 0.05 V in its last 2 ns
    t, out = ilfd_output([0.25] * 4 + [0.2, 0.2, 0.2, 0.05])
    swings = run.cycle_swings(t, out, [0.0, 8e-9, 16e-9])
    assert swings == pytest.approx([0.25, 0.05], abs=0.002)


@pytest.mark.parametrize("case", ["outside", "falling", "nan", "sparse"])
def test_cycle_swings_garbled(case):
    run = run_module()
    t, out = ilfd_output([0.25] * 8)
    bounds = [0.0, 8e-9, 16e-9]
    if case == "outside":
        bounds = [0.0, 8e-9, 17e-9]
    elif case == "falling":
        bounds = [8e-9, 0.0]
    elif case == "nan":
        out[100] = np.nan
    else:
        t, out = t[::100], out[::100]
    with pytest.raises(ValueError):
        run.cycle_swings(t, out, bounds)


def test_logic_levels_known():
    run = run_module()
    t, v = ramp_square(8e-9, 0.25)
    levels = run.logic_levels(t, v, [1e-9, 3e-9, 9e-9, 15e-9], 1.8)
    assert levels.tolist() == [True, False, True, False]


@pytest.mark.parametrize("times", [[1e-9, 2e-9 + 1e-15], [1e-9, 200e-9], []])
def test_logic_levels_garbled(times):
    run = run_module()
    t = np.linspace(0.0, 96e-9, 9601)
    v = np.where(t < 2e-9, 1.8, 0.0)
    v[200] = 0.9                                      # mid-rail at exactly 2 ns
    with pytest.raises(ValueError):
        run.logic_levels(t, v, times, 1.8)


@pytest.mark.parametrize("offsets, slips", [
    ([0, 5, 255, 240, 730, 710], 3),                  # one slip, then two in one cycle
    ([0, -250, -245, -500], 0),                       # early steps are not slips
    ([0, np.nan, 250, 255], 0),                       # no pair across a missing edge
    ([3900, -3850, -3600], 2),                        # a step past half a reference period wraps
    ([0, 120, 240], 0),                               # the loop's own steps stay under half a VCO period
])
def test_late_slips_known(offsets, slips):
    run = run_module()
    assert run.late_slips(np.array(offsets, dtype=float) * 1e-12, VCO_PERIOD, REF_PERIOD) == slips


@pytest.mark.parametrize("offsets, vco_period", [([np.nan, 0, np.nan], VCO_PERIOD), ([0.0], VCO_PERIOD),
                                                 ([0, np.inf], VCO_PERIOD), ([0, 250e-12], 0.0),
                                                 ([0, 250e-12], REF_PERIOD)])
def test_late_slips_garbled(offsets, vco_period):
    run = run_module()
    with pytest.raises(ValueError):
        run.late_slips(offsets, vco_period, REF_PERIOD)


# NGSPICE START-UP FILE

def test_spiceinit_is_written_once_and_replaced_whole(tmp_path):
    from model import spice

    spice.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    assert path.read_text() == spice.SPICEINIT
    inode = path.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert path.stat().st_ino == inode
    path.write_text("set ngbehavior=ps\n")
    spice.write_spiceinit(tmp_path)
    assert path.read_text() == spice.SPICEINIT
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]


def test_a_run_that_read_no_spiceinit_fails(tmp_path, monkeypatch):
    from model import spice

    def ngspice(command, stdout, stderr, cwd, timeout):
        stdout.write("Note: No compatibility mode selected!\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    corner = spice.Corner(header="header.spice", netlist="cells.spice", folder=tmp_path, vdd=1.8)
    with pytest.raises(spice.SimulationError, match="did not read"):
        spice.run_deck(corner, "deck", "vdd vdd 0 1.8", ["op"], 1)


def test_ngspice_reads_the_spiceinit(tmp_path):
    from model import spice

    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    corner = spice.Corner(header=str(tmp_path / "header.spice"), netlist=str(tmp_path / "cells.spice"),
                          folder=tmp_path, vdd=1.8)
    assert spice.SPICEINIT_READ in spice.run_deck(corner, "deck", "v1 a 0 1\nr1 a 0 1k", ["op", "print all"], 1)
