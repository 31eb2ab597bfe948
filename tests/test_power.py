import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import power  # noqa: E402

TOP = """.subckt escort_top vdd vss ref
+ clk fb
* BIAS
xbias vdd vss en bias
xcoil a b vss coil
xdiv vdd vss clk fb div $ divider
.ends escort_top
"""


# SPLIT SUPPLIES

def test_every_block_on_vdd_gets_its_own_supply_port():
    subcircuit, blocks = power.split_top(TOP)
    assert blocks == ["bias", "div"]
    lines = subcircuit.splitlines()
    assert lines[0] == ".subckt escort_top_split vdd vss ref clk fb vdd_bias vdd_div"
    assert "xbias vdd_bias vss en bias" in lines and "xdiv vdd_div vss clk fb div" in lines
    assert "xcoil a b vss coil" in lines


def test_the_loop_deck_moves_onto_the_split_top_with_a_source_a_block():
    subcircuit, blocks = power.split_top(TOP)
    deck = "vdd vdd 0 1.8\nx1 vdd 0 ref clk fb escort_top\ncload clk 0 150f\n"
    split = power.split_deck(deck, subcircuit, blocks, 1.8)
    assert "x1 vdd 0 ref clk fb vdd_bias vdd_div escort_top_split" in split
    assert "vsupply_bias vdd_bias 0 1.8" in split and "vsupply_div vdd_div 0 1.8" in split
    assert "vdd vdd 0 1.8" in split


def test_a_deck_without_the_top_instance_fails():
    subcircuit, blocks = power.split_top(TOP)
    with pytest.raises(ValueError):
        power.split_deck("vdd vdd 0 1.8\n", subcircuit, blocks, 1.8)


def test_the_real_top_splits_into_every_supplied_block():
    _, blocks = power.split_top(power.TOP.read_text())
    assert blocks == ["bias", "pfd", "cp", "lpf", "vco", "ilfd", "dcc", "div_a", "div_b", "div_c"]


# PRESET AND POWER

def test_the_preset_is_read_from_the_loop_log_and_a_log_without_one_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("corner tt: VCO band 6, ILFD band 5 (slip-free [1, 2]), 4.0002 GHz on the oscillator bench and "
                   "4.0012 GHz in the parked loop (method=trap klu reltol=2e-3), vctl preset 0.8287 V\n")
    assert power.logged_preset(log) == ("tt", 6, 5, 0.8287)
    log.write_text("power_mw = 19.091\n")
    with pytest.raises(power.SimulationError):
        power.logged_preset(log)


def test_each_supply_is_averaged_over_the_last_cycles_only():
    t = np.linspace(0, 40e-9, 4001)
    late = t >= 40e-9 - 2 * power.loop_bench.PERIOD
    waves = {"i(vsupply_a)": np.where(late, -1e-3, -5e-3), "i(vsupply_b)": np.full(t.shape, -2e-3),
             "i(vdd)": np.zeros(t.shape)}
    found = power.block_power(t, waves, ["a", "b"], 1.8, 2)
    assert found["a"] == pytest.approx(1.8, rel=1e-3)
    assert found["b"] == pytest.approx(3.6, rel=1e-3)
    assert found["controller input loads"] == pytest.approx(0.0, abs=1e-9)
