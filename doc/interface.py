#!/usr/bin/env python3
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "escort_ctrl.sv"
TOP = ROOT / "cells" / "escort_top.spice"

# ANALOG TOP PINS
# Direction and meaning of each pin of escort_top; a bus is named without its bit number.
TOP_PINS = {
    "vdd": ("supply", "1.8 V supply of every block"),
    "vss": ("supply", "ground and substrate"),
    "ref": ("in", "125 MHz CMOS reference to the PFD"),
    "bias_en": ("in", "starts the bias core and with it every mirror, from the controller's bias_en"),
    "cp_en": ("in", "enables the pump; low parks both currents in its dummy branch"),
    "hold": ("in", "high connects cp_out to vmid through the filter's hold gate, from lpf_hold"),
    "holdb": ("in", "complement of hold"),
    "dcc_en": ("in", "releases the DCC's duty integrators; divclk runs without it"),
    "vb": ("in", "VCO bank code, from vco_band"),
    "ib": ("in", "ILFD bank code, from ilfd_band"),
    "clk2g": ("out", "2.0 GHz clock to the serializer, 100 fF of input and 50 fF of wire"),
    "clk2gb": ("out", "complement of clk2g, same load"),
    "fb": ("out", "125 MHz feedback clock from div4_static, to the PFD and the controller's fb_clk"),
    "win": ("out", "PFD flag, high for a reference cycle whose phase error exceeded about 400 ps"),
    "win_narrow": ("out", "PFD flag, high for a reference cycle whose phase error exceeded about 150 ps"),
    "vctl": ("analog", "VCO control voltage at the filter's output, for observation"),
}

# CONTROLLER PORTS
CTRL_PORTS = {
    "ref_clk": "reference, divided by 4 inside for clk_logic",
    "fb_clk": "fb from the divider chain",
    "win": "PFD wide-window flag, counted in the reference domain",
    "win_narrow": "PFD narrow-window flag, read by the ILFD trim and the lock detector",
    "rst_n": "asynchronous reset, released synchronously in each clock domain",
    "reg_addr": "register address, synchronous to clk_logic",
    "reg_wdata": "register write data",
    "reg_we": "register write enable",
    "reg_rdata": "register read data, combinational from reg_addr",
    "clk_logic": "reference divided by 4, for the host's register access",
    "vco_band": "VCO bank code to vb",
    "ilfd_band": "ILFD bank code to ib, vco_band plus the offset during band search, the walked code in the trim",
    "bias_en": "to bias_en; dcc_en rises with it",
    "cp_en": "to cp_en",
    "lpf_hold": "to hold (and through an inverter to holdb)",
    "dcc_en": "to dcc_en",
    "locked": "high once 64 reference cycles pass without a narrow flag after calibration",
    "lol": "loss of lock, sticky until cleared through register 0x0",
    "cal_done": "calibration finished, with or without lock",
    "cal_fail": "calibration failed, with the cause in register 0x0 (fail_reach, fail_fb or fail_ilfd)",
}

# REGISTER FIELDS
# Name of each address and the meaning of each field the RTL reads or writes there.
REGISTERS = {
    0x0: ("STATUS", {
        "ref_lost": "the fb-domain watchdog saw clk_logic stop",
        "fail_ilfd": "no 64 quiet reference cycles within the wait limit, before a trial or before lock",
        "fail_fb": "a band count found fb missing",
        "fail_reach": "the kept band lies beyond half a step and one count from the target",
        "cal_fail": "calibration failed (the output of the same name)",
        "cal_done": "calibration finished",
        "lol": "loss of lock (the output of the same name)",
        "locked": "locked (the output of the same name)",
        "clear lol": "writing 1 clears lol",
    }),
    0x1: ("CONTROL", {
        "restart": "writing 1 starts band search again; clears itself",
        "manual": "band search and the ILFD trim are skipped, and the loop closes on vco_manual",
        "recal_enable": "a loss of lock in LOCKED starts band search again; set it where the temperature can "
                        "move across the range after calibration",
    }),
    0x2: ("VCO_BAND", {
        "vco_band": "VCO code in use",
        "vco_manual": "VCO code that band search takes when manual is set",
    }),
    0x3: ("ILFD_BAND", {"ilfd_band": "ILFD code in use"}),
    0x4: ("OFFSET", {"offset_read": "ILFD code minus VCO code in use, two's complement"}),
    0x5: ("OFFSET_START", {
        "start_read": "offset that the ILFD code follows in band search and the trim starts from",
        "offset_start": "the same offset, two's complement, 5 bits",
    }),
    0x6: ("BAND_COUNT_LOW", {"band_count": "fb edges counted over 256 reference cycles for the kept band"}),
    0x7: ("BAND_COUNT_HIGH", {"band_count": "the same count's upper bits"}),
    0x8: ("RUN_WIDTH", {"run_width": "slip-free codes assumed for a run cut by a bank end or the walk limit, and "
                                      "for the jump of the upward walk"}),
    0x9: ("RUN", {"run_high": "high end of the trim's slip-free run", "run_low": "low end of that run"}),
    0xA: ("RUN_OPEN", {"high_open": "the run's high end was cut by the bank or the walk limit",
                       "low_open": "the run's low end was cut likewise"}),
    0xB: ("WIN_COUNT", {"win_snap": "reference cycles with win, wrapping"}),
    0xC: ("NARROW_COUNT", {"narrow_snap": "reference cycles with win_narrow, wrapping"}),
    0xD: ("MISS_COUNT", {"miss_total": "logic cycles with a missing fb edge while the pump runs, wrapping"}),
}


@dataclass
class Field:
    name: str
    high: int                                       # register bits
    low: int
    source: str                                     # the signal's own bits where only some are mapped
    access: str                                     # r, w or rw


# SYSTEMVERILOG

def widths(text):
    """Width of every logic signal declared in the module, ports included."""
    found = {}
    identifier = r"[A-Za-z_]\w*"
    names = rf"({identifier}(?:[ \t]*,[ \t]*{identifier})*)"
    pattern = re.compile(r"\blogic[ \t]+(?:signed[ \t]+)?(?:\[(\d+):(\d+)\][ \t]*)?" + names)
    for match in pattern.finditer(text):
        width = int(match.group(1)) - int(match.group(2)) + 1 if match.group(1) else 1
        for name in re.split(r"\s*,\s*", match.group(3)):
            found.setdefault(name, width)
    return found


def ports(text):
    """(direction, width, name) of the module's ports, in order."""
    header = re.search(r"module\s+\w+\s*#\(.*?\)\s*\((.*?)\);", text, re.S)
    if header is None:
        raise ValueError("no module port list")
    found = []
    for line in header.group(1).splitlines():
        match = re.match(r"\s*(input|output)\s+logic\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)", line)
        if match:
            width = int(match.group(2)) - int(match.group(3)) + 1 if match.group(2) else 1
            found.append((match.group(1), width, match.group(4)))
    if not found:
        raise ValueError("no ports in the module's port list")
    return found


def case_block(text, anchor):
    """Body of the first case (reg_addr) after anchor."""
    start = text.find(anchor)
    if start < 0:
        raise ValueError(f"no {anchor!r} in the RTL")
    begin = text.find("case (reg_addr)", start)
    end = text.find("endcase", begin)
    if begin < 0 or end < 0:
        raise ValueError(f"no case (reg_addr) after {anchor!r}")
    return text[begin:end]


def read_fields(expression, sizes):
    """Fields of a read expression, from bit 7 down: a concatenation, a cast or a signal."""
    expression = expression.strip()
    items = ([item.strip() for item in expression[1:-1].split(",")]
             if expression.startswith("{") and expression.endswith("}") else [expression])
    parts = []
    for item in items:
        padding = re.fullmatch(r"(\d+)'d0", item)
        cast = re.fullmatch(r"(\d+)'\((\w+)(?:\s*>>\s*(\d+))?\)", item)
        if padding:
            parts.append((None, int(padding.group(1)), ""))
        elif cast:
            name, shift = cast.group(2), int(cast.group(3) or 0)
            if name not in sizes:
                raise ValueError(f"no declaration of {name}")
            width = min(int(cast.group(1)), sizes[name] - shift)
            if int(cast.group(1)) > width:
                parts.append((None, int(cast.group(1)) - width, ""))
            whole = shift == 0 and width == sizes[name]
            parts.append((name, width, "" if whole else f"{name}[{shift + width - 1}:{shift}]"))
        elif re.fullmatch(r"\w+", item):
            if item not in sizes:
                raise ValueError(f"no declaration of {item}")
            parts.append((item, sizes[item], ""))
        else:
            raise ValueError(f"unread register expression {item!r}")
    total = sum(width for _, width, _ in parts)
    if total != 8:
        raise ValueError(f"register expression {expression!r} is {total} bits, not 8")
    fields, bit = [], total
    for name, width, source in parts:
        bit -= width
        if name is not None:
            fields.append(Field(name, bit + width - 1, bit, source, "r"))
    return fields


def register_map(text):
    """address -> fields, read and written, from the RTL's register block."""
    sizes = widths(text)
    found = {}
    for match in re.finditer(r"4'h([0-9A-Fa-f]):\s*reg_rdata\s*=\s*(.+?);", case_block(text, "always_comb\n    case")):
        found[int(match.group(1), 16)] = read_fields(match.group(2), sizes)
    for match in re.finditer(r"4'h([0-9A-Fa-f]):\s*(\{[^}]*\}|\w+)\s*<=\s*reg_wdata\[(\d+):(\d+)\];",
                             case_block(text, "REGISTER BLOCK")):
        address, target, high = int(match.group(1), 16), match.group(2), int(match.group(3))
        names = [name.strip() for name in target.strip("{}").split(",")]
        for name in names:
            width = sizes[name]
            existing = next((field for field in found.get(address, []) if field.name == name), None)
            if existing:
                existing.access = "rw"
            else:
                found.setdefault(address, []).append(Field(name, high, high - width + 1, "", "w"))
            high -= width
    for match in re.finditer(r"reg_we && reg_addr == 4'h([0-9A-Fa-f]) && reg_wdata\[(\d+)\]\)\s*\n\s*(\w+) <= 1'b0",
                             text):
        bit = int(match.group(2))
        if match.group(3) != "lol_state":
            raise ValueError(f"register bit clears {match.group(3)}, which has no description")
        found.setdefault(int(match.group(1), 16), []).append(Field("clear lol", bit, bit, "", "w"))
    if not found:
        raise ValueError("no registers in the RTL")
    return found


def reset_values(rtl=RTL, names=()):
    """Register reads at every address, and the named signals, with rst_n held low, from Icarus.

    The controller's parameters keep their defaults. Returns ({address: value}, {name: value}).
    rst_n falls at 1 ns, because the resets are asynchronous on its falling edge and a level held
    low from time zero never triggers them. Any x or z read fails.
    """
    lines = ["`timescale 1ns/1ps", "module reset_tb;", "  logic [7:0] rdata;", "  logic [3:0] addr;",
             "  logic rst_n = 1'b1;",
             "  escort_ctrl dut (.ref_clk(1'b0), .fb_clk(1'b0), .win(1'b0), .win_narrow(1'b0), .rst_n(rst_n),",
             "    .reg_addr(addr), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(rdata));",
             "  initial begin", "    #1 rst_n = 1'b0;", "    #1;",
             "    for (int a = 0; a < 16; a++) begin addr = a; #1; $display(\"read %0d %0d\", a, rdata); end"]
    lines += [f"    $display(\"signal {name} %0d\", dut.{name});" for name in names]
    lines += ["    $finish;", "  end", "endmodule", ""]
    with tempfile.TemporaryDirectory() as folder:
        bench = Path(folder) / "reset_tb.sv"
        image = Path(folder) / "reset.vvp"
        bench.write_text("\n".join(lines))
        subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(rtl), str(bench)], check=True,
                       capture_output=True, text=True)
        output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    reads, signals = {}, {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and not words[2].isdigit():
            raise ValueError(f"the reset run read {line.strip()}")
        if words[:1] == ["read"] and len(words) == 3:
            reads[int(words[1])] = int(words[2])
        elif words[:1] == ["signal"] and len(words) == 3:
            signals[words[1]] = int(words[2])
    if len(reads) != 16 or set(signals) != set(names):
        raise ValueError(f"the reset run printed {len(reads)} reads and {sorted(signals)}")
    return reads, signals


# NETLIST

def top_ports(text, top="escort_top"):
    words, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt") and line.split()[1] == top:
            words, inside = line.split()[2:], True
        elif inside and line.startswith("+"):
            words += line[1:].split()
        elif inside:
            break
    if not words:
        raise ValueError(f"no subcircuit {top}")
    return words


def pin_groups(names):
    """(group, width) in port order, with numbered pins such as vb0 to vb3 joined into one bus."""
    groups = []
    for name in names:
        match = re.fullmatch(r"([a-z_]+?)(\d+)", name)
        base = match.group(1) if match and match.group(1) in ("vb", "ib") else name
        if groups and groups[-1][0] == base and base != name:
            groups[-1][1] += 1
        else:
            groups.append([base, 1])
    return [(group, width) for group, width in groups]


# TABLES

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def pin_table(text=None):
    groups = pin_groups(top_ports(text or TOP.read_text()))
    names = [group for group, _ in groups]
    if set(names) != set(TOP_PINS):
        raise ValueError(f"escort_top pins without a description: {sorted(set(names) - set(TOP_PINS))}, "
                         f"descriptions without a pin: {sorted(set(TOP_PINS) - set(names))}")
    rows = []
    for group, width in groups:
        pin = f"{group}0 to {group}{width - 1}" if width > 1 else group
        direction, meaning = TOP_PINS[group]
        rows.append([pin, direction, str(width), meaning])
    return table(["pin", "direction", "width", "what it is"], rows)


def port_table(text=None):
    found = ports(text or RTL.read_text())
    names = [name for _, _, name in found]
    if set(names) != set(CTRL_PORTS):
        raise ValueError(f"escort_ctrl ports without a description: {sorted(set(names) - set(CTRL_PORTS))}, "
                         f"descriptions without a port: {sorted(set(CTRL_PORTS) - set(names))}")
    return table(["port", "direction", "width", "what it is"],
                 [[name, direction[:-3] if direction == "output" else direction[:2], str(width), CTRL_PORTS[name]]
                  for direction, width, name in found])


def bits(field):
    return f"{field.high}" if field.high == field.low else f"{field.high}:{field.low}"


def register_table(text=None, rtl=RTL):
    text = text or rtl.read_text()
    registers = register_map(text)
    if set(registers) != set(REGISTERS):
        raise ValueError(f"register addresses in the RTL {sorted(registers)} against the table {sorted(REGISTERS)}")
    written = sorted({field.name for fields in registers.values() for field in fields
                      if field.access == "w" and field.name != "clear lol"})
    reads, signals = reset_values(rtl, written)
    rows = []
    for address in sorted(registers):
        name, meanings = REGISTERS[address]
        fields = registers[address]
        missing = {field.name for field in fields} ^ set(meanings)
        if missing:
            raise ValueError(f"register 0x{address:X} fields and descriptions differ: {sorted(missing)}")
        first = True
        for field in sorted(fields, key=lambda field: (-field.high, field.access)):
            if field.access == "w":
                reset = "" if field.name == "clear lol" else str(signals[field.name])
            else:
                reset = str(reads[address] >> field.low & (1 << field.high - field.low + 1) - 1)
            label = field.source or field.name
            rows.append([f"0x{address:X}" if first else "", name if first else "", bits(field), label,
                         field.access, reset, meanings[field.name]])
            first = False
    return table(["address", "register", "bits", "field", "access", "reset", "what it does"], rows)


def main():
    print("escort_top pins\n\n" + pin_table() + "\n\nescort_ctrl ports\n\n" + port_table()
          + "\n\nregisters\n\n" + register_table())
    return 0


if __name__ == "__main__":
    sys.exit(main())
