import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
import mim_alone  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LONE = CASES / "mim_alone_lone.spice"
CORE = CASES / "mim_alone_core.spice"


# NUMBERS

def test_spice_numbers():
    assert mim_alone.spice_number("1m") == pytest.approx(1e-3)
    assert mim_alone.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert mim_alone.spice_number("3meg") == pytest.approx(3e6)
    assert mim_alone.spice_number("6.18706e-14") == pytest.approx(6.18706e-14)
    assert mim_alone.spice_number("16.3") == pytest.approx(16.3)
    for garbled in ("6e-15x", "abc", "", "1e", "--1"):
        with pytest.raises(ValueError):
            mim_alone.spice_number(garbled)


# LONE CELL

def test_lone_cell_sums_both_orders_and_keeps_the_plates_apart():
    lone = mim_alone.lone_mim(mim_alone.read_netlist(LONE, "mim_alone"))
    assert (lone["w"], lone["l"]) == (10, 10)
    assert lone["across"] == pytest.approx(9e-15)
    assert lone["top_to_substrate"] == pytest.approx(1e-15)
    assert lone["bottom_to_substrate"] == pytest.approx(5e-15)
    assert lone["others"] == ["untied_substrate"]


def test_comparison_row():
    lone = mim_alone.lone_mim(mim_alone.read_netlist(LONE, "mim_alone"))
    row, = mim_alone.compare_rows({"mim_alone": 200e-15}, {"mim_alone": lone})
    assert row["extra"] == pytest.approx(9e-15)
    assert row["extra_pct"] == pytest.approx(4.5)
    assert row["per_area"] * 1e6 == pytest.approx(90.0)  # aF/um2
    assert row["top_substrate"] == pytest.approx(1e-15)
    assert row["bottom_substrate"] == pytest.approx(5e-15)


def test_swapped_plates_fail(tmp_path):
    path = tmp_path / "mim_alone.spice"
    path.write_text(LONE.read_text().replace("X0 top bottom", "X0 bottom top"))
    with pytest.raises(mim_alone.NetlistError):
        mim_alone.lone_mim(mim_alone.read_netlist(path, "mim_alone"))


def test_lone_cell_of_the_wrong_size_fails(tmp_path):
    for cell in mim_alone.CELLS:
        (tmp_path / f"{cell}.spice").write_text(LONE.read_text().replace("mim_alone", cell))
    with pytest.raises(mim_alone.NetlistError, match="drawn"):
        mim_alone.read_lone(tmp_path)


# MISSING AND GARBLED NETLISTS

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(mim_alone.NetlistError, match="does not exist"):
        mim_alone.read_netlist(tmp_path / "mim_alone.spice", "mim_alone")


def test_garbled_value_fails():
    with pytest.raises(mim_alone.NetlistError, match="not a number"):
        mim_alone.read_netlist(CASES / "mim_alone_garbled.spice", "mim_alone")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".ends mim_alone\n", ""),
    lambda text: text.replace("Cw1 top bottom 3f", "Cw1 top bottom"),
    lambda text: text.replace("Cw1 top bottom 3f", "L1 top bottom 1n"),
    lambda text: text.replace("l=10 w=10", "l=10"),
    lambda text: text.replace("Cw1 top bottom 3f", "Cw1 top bottom -3f"),
    lambda text: text + "Cw9 top bottom 1f\n",
    lambda text: text.replace(".subckt mim_alone", ".subckt other"),
    lambda text: "",
])
def test_garbled_netlist_fails(tmp_path, edit):
    path = tmp_path / "mim_alone.spice"
    path.write_text(edit(LONE.read_text()))
    with pytest.raises(mim_alone.NetlistError):
        mim_alone.lone_mim(mim_alone.read_netlist(path, "mim_alone"))


def test_two_mims_in_a_lone_cell_fail(tmp_path):
    path = tmp_path / "mim_alone.spice"
    path.write_text(LONE.read_text().replace("Cw0", "X1 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nCw0"))
    with pytest.raises(mim_alone.NetlistError, match="one MIM"):
        mim_alone.lone_mim(mim_alone.read_netlist(path, "mim_alone"))


# KIT MODEL AND NGSPICE OUTPUT

def test_capacitance_from_ac_current():
    current = -2 * math.pi * 2e9 * 1e-12
    assert mim_alone.capacitance(current, 2e9) == pytest.approx(1e-12)
    assert mim_alone.capacitance(current, 2e9, volts=0.5) == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        mim_alone.capacitance(-current, 2e9)
    with pytest.raises(ValueError):
        mim_alone.capacitance(float("nan"), 2e9)


def test_printed_values():
    log = "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\ni0 = -6.80098e-03\ni1 = -2.33558e-03\n"
    assert mim_alone.printed(log, ["i1", "i0"]) == [-2.33558e-03, -6.80098e-03]
    with pytest.raises(ValueError, match="i2"):
        mim_alone.printed(log, ["i0", "i2"])


def test_kit_header_writes_the_section_out(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "main.lib").write_text(".lib ff\n.param a=2\n.endl ff\n"
                                       ".lib tt\n.param a=1\n* comment\n.include sub/fet.spice\n"
                                       ".lib other.lib inner\n.endl tt\n")
    (tmp_path / "other.lib").write_text(".lib inner\n.include cap.spice\n.endl inner\n")
    assert mim_alone.kit_header(tmp_path / "main.lib", "tt").split("\n") == [
        ".param a=1", f".include {tmp_path / 'sub' / 'fet.spice'}", f".include {tmp_path / 'cap.spice'}", ""]
    with pytest.raises(ValueError):
        mim_alone.kit_header(tmp_path / "main.lib", "ss")
    with pytest.raises(ValueError):
        mim_alone.kit_header(tmp_path / "none.lib", "tt")


# TANK

OVERLAP = {16.3: 24e-15, 9.49: 8.5e-15, 10: 5e-15}


def test_tank_capacitance_of_the_ilfd_coil():
    assert mim_alone.tank_capacitance(2.0e9, 3.0e-9) == pytest.approx(2.11086e-12, rel=1e-5)


def test_shift_of_a_known_step():
    moved = mim_alone.shift(21.1086e-15, 2.11086e-12, frequency=2.0e9, per_code=85e6)
    assert moved["relative"] == pytest.approx(0.005)
    assert moved["tank_hz"] == pytest.approx(10e6)
    assert moved["input_hz"] == pytest.approx(20e6)
    assert moved["codes"] == pytest.approx(20 / 85)
    assert mim_alone.shift(-21.1086e-15, 2.11086e-12)["input_hz"] == pytest.approx(-20e6)


def test_shifts_at_each_code():
    small_signal = {15: (3.0e-12, 2.85e-12), 0: (1.0e-12, 0.95e-12), 7: (2.0e-12, 1.9e-12)}
    rows = mim_alone.tank_shifts(small_signal, 7, tank_c=2.0e-12)
    assert [row["code"] for row in rows] == [0, 7, 15]
    low, centre, high = rows
    assert low["delta"] == pytest.approx(0.05e-12)
    assert low["centre"]["relative"] == pytest.approx(0.0125)
    assert low["own_c"] == pytest.approx(1.0e-12)
    assert low["own_frequency"] == pytest.approx(2e9 * math.sqrt(2))
    assert low["own"]["relative"] == pytest.approx(0.025)
    assert low["own"]["input_hz"] == pytest.approx(2 * 2e9 * math.sqrt(2) * 0.025)
    assert centre["own"]["input_hz"] == pytest.approx(centre["centre"]["input_hz"])
    assert high["own_c"] == pytest.approx(3.0e-12)
    assert high["own_frequency"] == pytest.approx(2e9 * math.sqrt(2 / 3))
    assert high["centre"]["relative"] == pytest.approx(0.15 / 4)
    with pytest.raises(ValueError, match="centre"):
        mim_alone.tank_shifts({0: small_signal[0]}, 7)


def test_tank_overlap_by_plate_pair():
    pairs = mim_alone.tank_overlap(mim_alone.read_netlist(CORE, "ilfd"), OVERLAP)
    assert pairs == {frozenset(("outp", "outn")): pytest.approx(48e-15),
                     frozenset(("outp", "sp0")): pytest.approx(8.5e-15),
                     frozenset(("outn", "sn0")): pytest.approx(8.5e-15)}


def test_tank_overlap_checks(tmp_path):
    netlist = mim_alone.read_netlist(CORE, "ilfd")
    with pytest.raises(mim_alone.NetlistError, match="no lone cell"):
        mim_alone.tank_overlap(netlist, {16.3: 24e-15})
    with pytest.raises(mim_alone.NetlistError, match="less than"):
        mim_alone.tank_overlap(netlist, {16.3: 31e-15, 9.49: 8.5e-15})
    path = tmp_path / "ilfd.spice"
    path.write_text(CORE.read_text().replace("X0 outp outn", "X0 outp sp0").replace("X1 outn outp", "X1 outn sn0"))
    with pytest.raises(mim_alone.NetlistError, match="outp and outn"):
        mim_alone.tank_overlap(mim_alone.read_netlist(path, "ilfd"), OVERLAP)


def test_overlap_taken_off_the_core(tmp_path):
    pairs = mim_alone.tank_overlap(mim_alone.read_netlist(CORE, "ilfd"), OVERLAP)
    path = tmp_path / "ilfd_bare.spice"
    path.write_text(mim_alone.without_overlap(CORE.read_text(), pairs))
    bare = mim_alone.read_netlist(path, "ilfd_bare")
    assert mim_alone.between(bare, "outp", "outn") == pytest.approx(12e-15)
    assert mim_alone.between(bare, "outp", "sp0") == pytest.approx(0.5e-15)
    assert mim_alone.between(bare, "outn", "sn0") == pytest.approx(0.5e-15)
    assert mim_alone.between(bare, "outp", "vss") == pytest.approx(50e-15)
    assert mim_alone.between(bare, "vlow", "vss") == pytest.approx(20e-15)
    with pytest.raises(mim_alone.NetlistError, match="no capacitor"):
        mim_alone.without_overlap(CORE.read_text(), {frozenset(("outp", "tapp")): 1e-15})


def test_tank_deck_drives_the_ports_in_order():
    deck = mim_alone.tank_deck("c5", "ilfd", 5)
    instance = next(line for line in deck.split("\n") if line.startswith("x_c5"))
    assert len(instance.split()) == 1 + len(mim_alone.ILFD_PORTS) + 1
    assert instance.split()[11:13] == ["p_c5", "n_c5"]
    levels = {line.split()[0]: float(line.split()[3]) for line in deck.split("\n") if re.match(r"vb\d_", line)}
    assert levels == {"vb0_c5": 1.8, "vb1_c5": 0.0, "vb2_c5": 1.8, "vb3_c5": 0.0}
    assert "vn_c5 n_c5 0 dc 0.8 ac 0.5 180" in deck
