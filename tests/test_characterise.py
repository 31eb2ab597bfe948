import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import characterise, measure, spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def corner(folder):
    return spice.Corner(header="header.spice", netlist="cells.spice", folder=Path(folder), vdd=1.8, name="tt")


def tuning(vctl):
    return 4.0e9 + 150e6 * (vctl - 0.85) + 40e6 * (vctl - 0.85) ** 2


def fake_runner(decks, write=True):
    """Stands in for ngspice: writes a differential tank at tuning(vctl) for the deck's vctl."""
    def run_deck(corner, name, body, control, minutes, top=False, options=""):
        decks.append((body, control))
        vctl = float(re.search(r"^vtune tune 0 (\S+)$", body, re.M).group(1))
        for line in control:
            if line.startswith("wrdata") and write:
                t = np.arange(characterise.TUNING_FROM, characterise.TUNING_STOP, 2e-12)
                swing = 0.5 * np.sin(2 * np.pi * tuning(vctl) * t + 0.4)
                np.savetxt(line.split()[1], np.column_stack([t, 0.9 + swing, t, 0.9 - swing]))
        return ""
    return run_deck


# TUNING CURVE

def test_tuning_reads_each_vctl_in_order(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run_deck", fake_runner(decks))
    vctls = [1.25, 0.45, 0.85]
    found = characterise.vco_tuning(corner(tmp_path), 6, vctls)
    assert found == pytest.approx([tuning(v) for v in vctls], abs=0.2e6)
    assert found[0] > found[2] > found[1]
    assert len(decks) == 3


def test_tuning_drives_vctl_through_the_filter_network(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run_deck", fake_runner(decks))
    characterise.vco_tuning(corner(tmp_path), 5, [0.7], ilfd_band=9)
    body, control = decks[0]
    assert "vtune tune 0 0.7" in body
    assert "XR3 tune vctl 0 sky130_fd_pr__res_high_po w=1.41 l=20.50" in body
    assert "XC3 vctl 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85" in body
    assert "xpoint vctl oscillator" in body
    assert "xvco vdd 0 vctl vdd 0 vdd 0 ivco_ref " in body
    assert "xilfd vdd 0 vco_p vco_n vdd 0 0 vdd vinj " in body
    assert "save v(xpoint.vco_p) v(xpoint.vco_n)" in control


def test_bank_code_out_of_range_fails():
    with pytest.raises(ValueError):
        characterise.code_bits(16)


def test_tuning_without_data_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_deck", fake_runner([], write=False))
    with pytest.raises(spice.SimulationError):
        characterise.vco_tuning(corner(tmp_path), 6, [0.85])


def test_tuning_needs_a_vctl(tmp_path):
    with pytest.raises(ValueError):
        characterise.vco_tuning(corner(tmp_path), 6, [])


# NEAREST BAND

@pytest.mark.parametrize("offset, expected", [(0.0, 8), (25e6, 9), (-30e6, 7)])
def test_nearest_band(tmp_path, monkeypatch, offset, expected):
    asked = []

    def vco_tuning(corner, band, vctls, ilfd_band=None):
        asked.append(tuple(vctls))
        return [4.38e9 - 47e6 * band + offset for _ in vctls]

    monkeypatch.setattr(characterise, "vco_tuning", vco_tuning)
    assert characterise.nearest_band(corner(tmp_path)) == expected
    assert set(asked) == {(characterise.VMID,)}
    assert len(asked) <= 6


# CAPACITANCE AT VCTL

def tank_phase(t, frequency, step_at, shift):
    return np.where(t < step_at, frequency * t, frequency * step_at + (frequency + shift) * (t - step_at))


def charge_record(capacitance, step=0.02, step_at=20e-9):
    t = np.arange(0, 60e-9, 1e-12)
    ramp = np.clip((t - step_at) / 100e-12, 0, 1)
    start_up = 3e-6 * np.exp(-t / 15e-9)
    records = []
    for shift in (3e6, 0.0):
        cycles = tank_phase(t, 4.0e9, step_at, shift if step else 0.0)
        tank = np.sin(2 * np.pi * cycles)
        ripple = 3e-3 * np.sin(4 * np.pi * cycles + 0.2) + 0.4e-3 * np.sin(np.pi * cycles)
        records += [start_up + ripple, tank]
    step_current = capacitance * np.gradient(step * ramp, t)
    records[0] = records[0] + step_current
    return t, records, step_at


@pytest.mark.parametrize("capacitance", [0.6e-12, 1.2e-12])
def test_step_capacitance_known(capacitance):
    t, (current, tank, flat_current, flat_tank), step_at = charge_record(capacitance)
    found = characterise.step_capacitance((t, current, tank), (t, flat_current, flat_tank), step_at, 0.02)
    assert found == pytest.approx(capacitance, rel=0.02)


def test_step_capacitance_swapped_copies_read_negative():
    t, (current, tank, flat_current, flat_tank), step_at = charge_record(0.6e-12)
    found = characterise.step_capacitance((t, flat_current, flat_tank), (t, current, tank), step_at, 0.02)
    assert found == pytest.approx(-0.6e-12, rel=0.02)


def test_step_capacitance_needs_an_oscillating_tank():
    t, (current, tank, flat_current, flat_tank), step_at = charge_record(0.6e-12)
    with pytest.raises(ValueError):
        characterise.step_capacitance((t, current, np.zeros_like(t)), (t, flat_current, flat_tank), step_at, 0.02)


def test_step_capacitance_needs_time_after_the_step():
    t, (current, tank, flat_current, flat_tank), step_at = charge_record(0.6e-12)
    with pytest.raises(ValueError):
        characterise.step_capacitance((t, current, tank), (t, flat_current, flat_tank), 50e-9, 0.02)


def test_step_capacitance_through_ngspice(tmp_path):
    shutil.copy(CASES / "charge_step.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "charge_step.sp"], cwd=tmp_path, check=True, capture_output=True)
    t, (i_step, tank, i_flat, flat_tank) = measure.read_wrdata(tmp_path / "charge_step.txt")
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, i_step, tank, i_flat = t[keep], i_step[keep], tank[keep], i_flat[keep]
    found = characterise.step_capacitance((t, -i_step, tank - 0.9), (t, -i_flat, tank - 0.9), 20e-9, 0.02)
    # 0.5 pF to ground and 0.2 pF to the tank, which is a ground at DC
    assert found == pytest.approx(0.7e-12, rel=0.02)


def test_step_capacitance_on_separate_time_grids():
    t, (current, tank, flat_current, flat_tank), step_at = charge_record(0.6e-12)
    coarse = slice(None, None, 3)
    found = characterise.step_capacitance((t, current, tank), (t[coarse], flat_current[coarse], flat_tank[coarse]),
                                          step_at, 0.02)
    assert found == pytest.approx(0.6e-12, rel=0.02)


# START FROM BIAS_EN

def test_start_up_steps_the_enables_and_reads_every_wave(tmp_path, monkeypatch):
    decks = []

    def run_deck(corner, name, body, control, minutes, top=False, options=""):
        decks.append((body, control))
        path = next(line.split()[1] for line in control if line.startswith("wrdata"))
        t = np.arange(0, 50e-9, 5e-12)
        np.savetxt(path, np.column_stack([t, 0.9 + 0 * t, t, 0.8 + 0 * t, t, 0.7 + 0 * t, t, 0.6 + 0 * t,
                                          t, 0.5 + 0 * t]))
        return ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    t, waves, enabled_at = characterise.start_up(corner(tmp_path), 8, 9, 0.85)
    body, control = decks[0]
    assert ".subckt oscillator vctl en" in body
    assert "xbias vdd 0 en icp_ref " in body and "xdcc vdd 0 ilfd_p ilfd_n en clk2g " in body
    assert "xpoint vctl en oscillator" in body
    assert re.search(r"^ven en 0 pwl\(0 0 1.0000e-09 0 1.1000e-09 1.8\)$", body, re.M)
    assert [float(waves[name][0]) for name in ("vco_p", "vco_n", "ilfd_p", "ilfd_n", "div_q")] == \
        pytest.approx([0.9, 0.8, 0.7, 0.6, 0.5])
    assert enabled_at == characterise.START_AT


def test_oscillator_keeps_its_enables_on_the_rail_by_default(tmp_path):
    body = characterise.oscillator(corner(tmp_path), 8, 8)
    assert ".subckt oscillator vctl\n" in body
    assert "xbias vdd 0 vdd icp_ref " in body


def test_start_up_without_data_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    with pytest.raises(ValueError):
        characterise.start_up(corner(tmp_path), 8, 8, 0.85)
