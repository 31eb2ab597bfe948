import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import area  # noqa: E402

CELL = """.subckt tank vdd vss a b
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.5 as=3
+ pd=20 ps=30 m=2 $ two copies
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1 as=1 mult=5 m=5
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=20
XR1 a vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XD1 vss a sky130_fd_pr__model__parasitic__diode_pd2nw area=77 perim=35
CW a vss 30f $ wire
.ends tank
"""


# DEVICE AREAS

def test_each_kind_counts_its_own_area_times_its_multiplier():
    found = area.subcircuit_areas(CELL)["tank"]
    assert found["mos"] == pytest.approx(2 * (10 * 0.15 + 1.5 + 3) + 5 * (4 * 2 + 1 + 1))
    assert found["mim"] == pytest.approx(200.0)
    assert found["res"] == pytest.approx(35.0)


def test_diodes_and_wire_loads_add_nothing():
    assert area.device_area("XD1 vss a sky130_fd_pr__model__parasitic__diode_pd2nw area=77 perim=35".split()) is None
    assert area.device_area("CW a vss 30f".split()) is None


def test_a_device_without_its_size_fails():
    with pytest.raises(ValueError):
        area.device_area("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10".split())


def test_factors_weigh_mims_apart_from_the_rest():
    devices = {"mos": 10.0, "mim": 100.0, "res": 5.0}
    assert area.estimated(devices) == pytest.approx(area.MIM_FACTOR * 100 + area.DEVICE_FACTOR * 15)
    assert area.estimated(devices, 3.0) == pytest.approx(345.0)


# BLOCKS

def test_top_instances_are_counted_by_cell():
    text = ".subckt escort_top vdd vss\nxa vdd vss d div2\nxb vdd vss d div2\nxc vdd vss d div4\n.ends escort_top\n"
    assert area.instances(text) == {"div2": 2, "div4": 1}


def test_coil_size_comes_from_its_comment():
    assert area.coil_across_um("* The coil, about 320 um across, sits 20 um above") == 320.0
    assert area.coil_across_um("* pi model") is None


def test_blocks_of_the_netlists_are_drawn_flowed_or_estimated():
    rows = area.block_rows(drawn_area=30000.0, flow_area=20000.0)
    sources = {row.block.split()[0]: row.source for row in rows}
    assert sources["ilfd"] == "drawn" and sources["escort_ctrl"] == "flow"
    assert {sources[block] for block in ("bias", "pfd", "cp", "lpf", "vco", "dcc", "div2_tspc")} == {"estimated"}
    assert all(row.area_um2 > 0 for row in rows)
    coil = next(row for row in rows if row.block == "ilfd_coil")
    assert coil.area_um2 == pytest.approx(320.0 ** 2)
    # the VCO takes the drawn core's ratio of drawn to device area
    devices = area.subcircuit_areas((area.CELLS / "ilfd.spice").read_text())["ilfd"]
    vco = area.subcircuit_areas((area.CELLS / "vco.spice").read_text())["vco"]
    ratio = 30000.0 / sum(devices.values())
    assert next(row for row in rows if row.block == "vco").area_um2 == pytest.approx(ratio * sum(vco.values()))


def test_a_cell_missing_from_the_netlists_fails(tmp_path):
    (tmp_path / "escort_top.spice").write_text(".subckt escort_top vdd vss\nxa vdd vss ghost\n.ends escort_top\n")
    with pytest.raises(ValueError):
        area.block_rows(cells=tmp_path)


# RUN FOLDERS

def test_drawn_and_flow_areas_are_read_and_a_missing_one_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"ilfd.area_um2": 32749.1}}))
    assert area.drawn_ilfd_area(tmp_path) == pytest.approx(32749.1)
    log = tmp_path / "spec" / "flow" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("cells = 2278\narea_um2 = 23442.4800\n")
    assert area.flow_area(tmp_path) == pytest.approx(23442.48)
    log.write_text("cells = 2278\n")
    with pytest.raises(ValueError):
        area.flow_area(tmp_path)
    (tmp_path / "report.json").write_text(json.dumps({"figures": {}}))
    with pytest.raises(ValueError):
        area.drawn_ilfd_area(tmp_path)


def test_the_die_comes_from_the_final_def_and_a_missing_one_fails(tmp_path):
    base = tmp_path / "spec" / "flow" / "tt" / "flow" / "results" / "sky130hd" / "escort_ctrl" / "base"
    base.mkdir(parents=True)
    with pytest.raises(ValueError):
        area.flow_die_um(tmp_path)
    (base / "6_final.def").write_text("UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 247850 120000 ) ;\n")
    assert area.flow_die_um(tmp_path) == pytest.approx((247.85, 120.0))
