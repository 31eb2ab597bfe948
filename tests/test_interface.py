import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import interface  # noqa: E402

SIZES = {"count": 12, "flag": 1, "code": 4, "offset": 5}


# READ EXPRESSIONS

def test_a_concatenation_maps_from_bit_7_down():
    fields = interface.read_fields("{2'd0, flag, code, flag}", SIZES)
    assert [(field.name, field.high, field.low) for field in fields] == [("flag", 5, 5), ("code", 4, 1), ("flag", 0, 0)]


def test_a_cast_with_a_shift_takes_the_upper_bits_under_zero_padding():
    low = interface.read_fields("8'(count)", SIZES)
    high = interface.read_fields("8'(count >> 8)", SIZES)
    assert [(field.high, field.low, field.source) for field in low] == [(7, 0, "count[7:0]")]
    assert [(field.high, field.low, field.source) for field in high] == [(3, 0, "count[11:8]")]


def test_an_expression_not_8_bits_or_not_read_fails():
    with pytest.raises(ValueError):
        interface.read_fields("{code, flag}", SIZES)
    with pytest.raises(ValueError):
        interface.read_fields("code + 1", SIZES)
    with pytest.raises(ValueError):
        interface.read_fields("{4'd0, ghost}", SIZES)


def test_widths_cover_ports_and_lists():
    found = interface.widths("input logic [3:0] reg_addr,\n  logic signed [4:0] a, b;\n  logic c;\n")
    assert found == {"reg_addr": 4, "a": 5, "b": 5, "c": 1}


# THE CONTROLLER

def test_the_register_map_of_the_rtl_has_a_description_for_every_field():
    registers = interface.register_map(interface.RTL.read_text())
    assert set(registers) == set(interface.REGISTERS)
    status = {field.name: (field.high, field.access) for field in registers[0x0]}
    assert status["locked"] == (0, "r") and status["ref_lost"] == (7, "r") and status["clear lol"] == (1, "w")
    control = {field.name: (field.high, field.access) for field in registers[0x1]}
    assert control == {"restart": (2, "w"), "manual": (1, "rw"), "recal_enable": (0, "rw")}


def test_reset_values_come_from_the_rtl_under_reset():
    reads, signals = interface.reset_values(names=("vco_manual", "offset_start"))
    assert reads[0x2] == 8 and reads[0x3] == 8 and reads[0x8] == 7 and reads[0x0] == 0
    assert signals == {"vco_manual": 8, "offset_start": 0}


def test_the_register_table_lists_every_address():
    text = interface.register_table()
    for address in interface.REGISTERS:
        assert f"| 0x{address:X} |" in text


def test_a_register_the_table_does_not_know_fails():
    extra = "4'hE: reg_rdata = win_snap;\n      default: reg_rdata = 8'd0;"
    text = interface.RTL.read_text().replace("default: reg_rdata = 8'd0;", extra)
    with pytest.raises(ValueError):
        interface.register_table(text)


# PINS

def test_numbered_bank_pins_join_into_buses():
    assert interface.pin_groups(["vdd", "vb0", "vb1", "vb2", "vb3", "ib0", "ib1", "fb"]) == \
        [("vdd", 1), ("vb", 4), ("ib", 2), ("fb", 1)]


def test_every_top_pin_and_controller_port_is_described():
    assert "| vb0 to vb3 | in | 4 |" in interface.pin_table()
    assert "| reg_rdata | out | 8 |" in interface.port_table()


def test_a_pin_without_a_description_fails():
    text = interface.TOP.read_text().replace("win_narrow vctl", "win_narrow vctl spare")
    with pytest.raises(ValueError):
        interface.pin_table(text)
