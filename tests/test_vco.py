import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from vco import (cycle_mean, harmonic_amplitude, least_drive, max_terminal_voltage, step_capacitance,  # noqa: E402
                 subckt_devices, terminal_nets)

F0 = 4e9

NETLIST = """.subckt other a b
R1 a b 1k
.ends other
.subckt vco vdd vss outp outn
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=20 $ pair
XR1 g bias vdd sky130_fd_pr__res_high_po w=0.35 l=10
XC1 outp g sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XD1 vss g sky130_fd_pr__model__parasitic__diode_pd2nw area=77 perim=35
* a comment
CW outn vss 30f
.ends vco
"""


def tank_record(stop=40e-9, points=40000):
    t = np.linspace(0, stop, points)
    return t, np.sin(2 * np.pi * F0 * t)


# NETLIST

def test_devices_and_terminals():
    ports, devices = subckt_devices(NETLIST, "vco")
    assert ports == ["vdd", "vss", "outp", "outn"]
    assert [(name, nodes) for name, _, nodes in devices] == [
        ("XM1", ["outp", "outn", "tail", "vss"]), ("XR1", ["g", "bias", "vdd"]), ("XC1", ["outp", "g"]),
        ("XD1", ["vss", "g"]), ("CW", ["outn", "vss"])]


def test_unknown_model_fails():
    with pytest.raises(ValueError):
        subckt_devices(NETLIST.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_var_lvt"), "vco")


def test_wrong_node_count_fails():
    with pytest.raises(ValueError):
        subckt_devices(NETLIST.replace("XM1 outp outn tail vss", "XM1 outp outn tail"), "vco")


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        subckt_devices(NETLIST, "ilfd")


def test_nets_map_ports_by_position():
    ports, devices = subckt_devices(NETLIST, "vco")
    nets = terminal_nets(ports, devices, ["vddv", "0", "p", "n"], "xdut")
    assert nets["vdd"] == "vddv" and nets["vss"] == "0" and nets["outn"] == "n"
    assert nets["tail"] == "xdut.tail" and nets["g"] == "xdut.g"
    with pytest.raises(ValueError):
        terminal_nets(ports, devices, ["vddv", "0", "p"], "xdut")


# TERMINAL VOLTAGES

def test_largest_pair_in_either_order():
    t = np.linspace(0, 1e-9, 101)
    waves = {"a": 1.2 * np.sin(2e10 * t), "b": 0 * t, "c": 0.3 + 0 * t, "d": 1.8 + 0 * t, "e": 0.2 + 0.1 * t / t[-1]}
    devices = [("XA", "m", ["a", "b"]), ("XB", "m", ["c", "d", "e"])]
    assert max_terminal_voltage(devices, waves.get) == (pytest.approx(1.6), "XB", "d", "e")
    assert max_terminal_voltage(devices[::-1], waves.get)[:2] == (pytest.approx(1.6), "XB")
    waves["a"] = -2.0 + 0 * t
    assert max_terminal_voltage(devices, waves.get) == (pytest.approx(2.0), "XA", "a", "b")


def test_shorted_device_fails_alone():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        max_terminal_voltage([("XV", "m", ["x", "x"])], lambda node: t)


# RIPPLE

def test_harmonic_amplitudes():
    t, tank = tank_record(stop=5e-9, points=20000)
    v = 0.85 + 0.03 * np.sin(4 * np.pi * F0 * t + 0.4) + 0.01 * np.sin(2 * np.pi * F0 * t)
    assert harmonic_amplitude(t, v, tank, 2) == pytest.approx(0.03, rel=0.01)
    assert harmonic_amplitude(t, v, tank, 1) == pytest.approx(0.01, rel=0.02)
    assert harmonic_amplitude(t, 2 * v, tank, 2) == pytest.approx(0.06, rel=0.01)


def test_harmonic_needs_cycles():
    t, tank = tank_record(stop=0.5e-9, points=2000)
    with pytest.raises(ValueError):
        harmonic_amplitude(t, tank, tank, 2)


# CHARGE

def test_cycle_mean_removes_ripple():
    t, tank = tank_record()
    v = 0.7 + 0.2 * np.sin(4 * np.pi * F0 * t)
    assert cycle_mean(t, v, tank, 10e-9, 20e-9) == pytest.approx(0.7, abs=1e-4)


def capacitance_records(capacitance, step, at=6e-9):
    t, tank = tank_record(stop=13e-9, points=26000)
    ripple = 2e-4 * np.sin(4 * np.pi * F0 * t)
    drift = 5e-6 * np.exp(-t / 10e-9)
    ramp = np.clip((t - at) / 100e-12, 0, 1)
    settle = capacitance * step * np.gradient(ramp, t)
    return (t, ripple + drift + settle, tank), (t, ripple + drift, tank)


BEFORE = (2e-9, 6e-9)
AFTER = (8e-9, 13e-9)


def test_step_capacitance_known():
    stepped, flat = capacitance_records(350e-15, 0.04)
    assert step_capacitance(stepped, flat, 0.04, BEFORE, AFTER) == pytest.approx(350e-15, rel=0.02)
    stepped, flat = capacitance_records(700e-15, 0.04)
    assert step_capacitance(stepped, flat, 0.04, BEFORE, AFTER) == pytest.approx(700e-15, rel=0.02)


def test_step_capacitance_swapped_runs_read_negative():
    stepped, flat = capacitance_records(350e-15, 0.04)
    assert step_capacitance(flat, stepped, 0.04, BEFORE, AFTER) == pytest.approx(-350e-15, rel=0.02)


def test_step_capacitance_rejects_bad_input():
    stepped, flat = capacitance_records(350e-15, 0.04)
    with pytest.raises(ValueError):
        step_capacitance(stepped, flat, 0.0, BEFORE, AFTER)
    with pytest.raises(ValueError):
        step_capacitance(stepped, flat, 0.04, AFTER, BEFORE)
    with pytest.raises(ValueError):
        step_capacitance(stepped, flat, 0.04, BEFORE, (8e-9, 20e-9))


# LEAST DRIVE FOR THE ILFD

def tank_run(frequency, peak, middle=0.9, stop=3e-9):
    t = np.arange(0.0, stop, 2e-12)
    side = peak * np.sin(2 * np.pi * frequency * t)
    return t, {"v(outp)": middle + side, "v(outn)": middle - side}


def test_least_drive_of_a_known_sine():
    swing, middle, fin, label = least_drive({"7_0.850": tank_run(4.0e9, 0.62, 0.91)})
    assert swing == pytest.approx(0.62, rel=0.01)
    assert middle == pytest.approx(0.91, abs=1e-3)
    assert fin == pytest.approx(4.0, abs=1e-3)
    assert label == "7_0.850"


@pytest.mark.parametrize("order", [1, -1])
def test_least_drive_takes_the_smallest_in_either_order(order):
    runs = dict(list({"2_0.450": tank_run(4.3e9, 0.78, 0.90), "14_0.850": tank_run(3.6e9, 0.43, 0.88),
                      "9_1.250": tank_run(3.9e9, 0.70, 0.92)}.items())[::order])
    swing, middle, fin, label = least_drive(runs, band=(3.55, 4.45))
    assert label == "14_0.850"
    assert swing == pytest.approx(0.43, rel=0.01)
    assert middle == pytest.approx(0.88, abs=1e-3)
    assert fin == pytest.approx(3.6, abs=1e-3)


def test_least_drive_leaves_out_runs_outside_the_band():
    runs = {"15_0.450": tank_run(3.5e9, 0.30), "0_1.250": tank_run(4.5e9, 0.35), "8_0.850": tank_run(4.0e9, 0.65)}
    swing, _, _, label = least_drive(runs, band=(3.55, 4.45))
    assert label == "8_0.850"
    assert swing == pytest.approx(0.65, rel=0.01)


def test_least_drive_sees_a_swing_that_falls_within_the_run():
    t, v = tank_run(4.0e9, 0.6, stop=5e-9)
    envelope = np.where(t < 2e-9, 1.0, 0.5)
    v = {name: 0.9 + (wave - 0.9) * envelope for name, wave in v.items()}
    assert least_drive({"6_0.850": (t, v)})[0] == pytest.approx(0.3, rel=0.02)


def test_least_drive_with_no_run_in_the_band_fails():
    with pytest.raises(ValueError):
        least_drive({"15_0.450": tank_run(3.4e9, 0.5)}, band=(3.55, 4.45))
    with pytest.raises(ValueError):
        least_drive({"15_0.450": (np.linspace(0, 3e-9, 100), {"v(outp)": np.full(100, 0.9),
                                                              "v(outn)": np.full(100, 0.9)})})
    with pytest.raises(KeyError):
        least_drive({"15_0.450": (np.linspace(0, 3e-9, 100), {"v(outp)": np.full(100, 0.9)})})
