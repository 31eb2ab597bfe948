import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

# the layout script under its own name, as the benches have an ilfd module too
SPEC = importlib.util.spec_from_file_location("ilfd_layout", ROOT / "layout" / "ilfd.py")
ilfd = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ilfd)


def test_wire_and_cut_resistance():
    assert wiring.Piece("w", ("met4",), 10.0, 1.0).ohm == pytest.approx(0.47)
    assert wiring.Piece("w", ("met3", "met4"), 10.0, 1.0).ohm == pytest.approx(0.235)
    assert wiring.Piece("w", ("met2",), 2.0, 4.0).ohm == pytest.approx(0.0625)
    assert wiring.Piece("v", kind="via2", cuts=10).ohm == pytest.approx(0.341)


def test_bad_pieces_fail():
    with pytest.raises(ValueError):
        wiring.Piece("v", kind="via2", cuts=0)
    with pytest.raises(ValueError):
        wiring.Piece("w", ("met4",), 0.0, 1.0)
    with pytest.raises(ValueError):
        wiring.Piece("w", (), 1.0, 1.0)
    with pytest.raises(KeyError):
        wiring.Piece("w", ("met9",), 1.0, 1.0).ohm


def test_current_density_against_the_limit():
    per, limit = wiring.Piece("w", ("met2",), 1.0, 2.0).load(4.0)
    assert (per, limit) == (pytest.approx(2.0), 2.8)
    per, limit = wiring.Piece("v", kind="via2", cuts=8).load(4.0)
    assert (per, limit) == (pytest.approx(0.5), 0.48)


def one_rung_tank(capacitance, pieces, y=-10.0, bit=None):
    tank = wiring.Tank(top=0.0)
    tank.rung("r", y, capacitance, pieces, bit=bit)
    tank.set_trunk(("met4",), 1.0, -20.0)
    return tank


def test_a_rung_adds_its_share_squared():
    # a rung holding half the tank at 10 um down a 1 um met4 trunk: 2 * 0.25 * 0.47 of trunk
    total = 1.0 / ((2 * 3.141592653589793 * wiring.OUTPUT_HZ) ** 2 * wiring.COIL_H)
    tank = one_rung_tank(total / 2, [wiring.Piece("p", ("met4",), 20.0, 1.0)])
    trunk = 2 * 0.25 * 0.47
    rung = 0.25 * 0.94
    assert tank.series_ohm(0) == pytest.approx(trunk + rung)


def test_an_open_bit_carries_nothing():
    total = 1.0 / ((2 * 3.141592653589793 * wiring.OUTPUT_HZ) ** 2 * wiring.COIL_H)
    tank = one_rung_tank(total / 4, [wiring.Piece("p", ("met4",), 20.0, 1.0)], bit=3)
    assert tank.series_ohm(0) == 0.0
    assert tank.series_ohm(8) > tank.series_ohm(7) == 0.0
    assert tank.worst()[1] >= 8


def test_rungs_larger_than_the_tank_fail():
    tank = one_rung_tank(1e-11, [wiring.Piece("p", ("met4",), 1.0, 1.0)])
    with pytest.raises(ValueError):
        tank.series_ohm(0)


# The drawn core needs the kit's device cells, which `make gds` writes before the unit tests

def test_the_coil_model_holds_the_computed_resistance():
    _, tank = ilfd.build()
    ohm, code = tank.worst()
    text = (ROOT / "cells" / "ilfd_coil.spice").read_text()
    values = {name: float(value) for name, value in re.findall(r"^(RW[AB]) \S+ \S+ (\S+)", text, re.M)}
    assert set(values) == {"RWA", "RWB"}
    assert values["RWA"] == values["RWB"] == pytest.approx(ohm / 2, abs=0.001)
    assert f"code {code}" in text


def test_every_current_within_the_kit_limits():
    _, tank = ilfd.build()
    rows = tank.current_table()
    nets = {row[0] for row in rows}
    assert {"tank", "ct", "vdd", "vss"} <= nets
    over = [row for row in rows if row[4] > row[5]]
    assert not over
