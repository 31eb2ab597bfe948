#!/usr/bin/env python3
"""Draws the ILFD core (cell ilfd) and writes build/gds/ilfd.gds.

The devices come from the kit's own Magic generators; this script places them, draws
the wiring as rectangles and labels every port on metal in the top cell. The coils stay
pi models outside the cell: outp, tapp, ct, tapn and outn are labelled on met4 and met3
at the top edge, where the coil lands.

Floor plan, top to bottom, mirrored about x = 0 (outp and its half on the left, outn on
the right):
  coil pins
  top source XMP, two mirrored halves, ct in the middle
  cross-coupled pair M1 | M2
  injection devices M3, M4, M4D, M3D in one isolated p-well, stacked on the axis,
    C3, C4 and their resistors on the left (injp), C3D, C4D on the right (injn)
  fixed capacitor, two mirrored halves
  bank bits 3 to 0: CPk | MSk | CNk, pull-ups and pull-downs beside the switch
  vlow divider and its capacitor
Layers: met1 inside devices, met2 runs across, met3 runs down (ct, vlow and the bank
lines on the axis, the coil taps), met4 the tank (outp, outn) and the MIM top plates.
"""
import os
import pathlib
import subprocess
import sys

import gdstk

from wiring import MIM_F_PER_UM2, Piece, Tank, report

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
DEVICES_DIR = OUT / "ilfd_devices"

# GDS layers (layer, datatype)
NWELL, DNWELL = (64, 20), (64, 18)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4 = (71, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Each generated device: the kit generator and its parameters (Magic's w is one finger).
DEVICES = {
    "pmp": ("pfet_01v8", "w 8 l 0.5 nf 30"),    # half of XMP: 30 fingers of 8/0.5, two halves give 480/0.5
    "ncc": ("nfet_01v8", "w 6 l 0.15 nf 8"),    # M1, M2: 48/0.15
    "ninj": ("nfet_01v8", "w 7.4 l 0.15 nf 4"),  # M3, M4 and their dummies: 29.6/0.15
    "ns0": ("nfet_01v8", "w 9 l 0.15 nf 2"),    # bank switch bit 0: 18/0.15
    "ns1": ("nfet_01v8", "w 9 l 0.15 nf 4"),    # bit 1: 36/0.15
    "ns2": ("nfet_01v8", "w 9 l 0.15 nf 8"),    # bit 2: 72/0.15
    "ns3": ("nfet_01v8", "w 9 l 0.15 nf 16"),   # bit 3: 144/0.15
    "nmin": ("nfet_01v8", "w 0.42 l 0.15 nf 1"),  # bank pull-downs, minimum size
    "pup": ("pfet_01v8", "w 0.42 l 1 nf 1"),    # bank pull-ups, long and weak
    "cf": ("cap_mim_m3_1", "w 16.3 l 16.3"),    # half of the fixed MIM, plates swapped between halves
    "cinj": ("cap_mim_m3_1", "w 12.25 l 12.25"),  # injection coupling C3, C4 and copies
    "cl": ("cap_mim_m3_1", "w 10 l 10"),        # vlow decoupling
    "cb0": ("cap_mim_m3_1", "w 9.49 l 9.49"),   # bank unit, weight 1
    "cb1": ("cap_mim_m3_1", "w 13.42 l 13.42"),  # weight 2
    "cb2": ("cap_mim_m3_1", "w 18.97 l 18.97"),  # weight 4
    "cb3": ("cap_mim_m3_1", "w 26.83 l 26.83"),  # weight 8
    "rinj": ("res_high_po_0p35", "w 0.35 l 20"),  # injection gate bias, 20 um
    "rl2": ("res_high_po_0p35", "w 0.35 l 21"),   # vlow divider, lower leg
    "rl1": ("res_high_po_0p35", "w 0.35 l 30.73 nx 5 snake 1"),  # vlow divider, upper leg: five legs, 150 um as extracted across the bends
}
DNWELL_BOX = (11.0, 56.0)  # inner box of the deep n-well around the four injection devices


def snap(v):
    return round(v / 0.005) * 0.005


def generate_devices():
    """Writes one GDS a device with Magic and the kit's generators."""
    DEVICES_DIR.mkdir(parents=True, exist_ok=True)
    lines = ["proc mk {name type args} {",
             "  set cell [magic::gencell_makecell sky130::$type {*}$args]",
             "  load $cell", "  cellname rename $cell $name", "  gds write $name.gds", "}"]
    for name, (kind, params) in DEVICES.items():
        lines.append(f"mk {name} sky130_fd_pr__{kind} {params}")
    w, h = DNWELL_BOX
    lines += ["cellname create dnw", "load dnw", f"box 0 0 {w}um {h}um", "sky130::deep_nwell_draw",
              "gds write dnw.gds", "quit -noprompt"]
    (DEVICES_DIR / "devices.tcl").write_text("\n".join(lines) + "\n")
    rc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                         f"{_pdk()}/sky130A/libs.tech/magic/sky130A.magicrc", "devices.tcl"],
                        cwd=DEVICES_DIR, capture_output=True, text=True)
    missing = [n for n in list(DEVICES) + ["dnw"] if not (DEVICES_DIR / f"{n}.gds").exists()]
    if rc.returncode or missing:
        sys.exit(f"magic failed ({rc.returncode}), missing {missing}:\n{rc.stdout[-2000:]}\n{rc.stderr[-2000:]}")


def _pdk():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    return pdk


class Layout:
    def __init__(self):
        self.lib = gdstk.Library("ilfd", unit=1e-6, precision=1e-9)
        self.top = self.lib.new_cell("ilfd")
        self.cells = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def wire(self, layer, pts, w):
        """A Manhattan path of width w, each segment's ends squared out by w/2."""
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"diagonal segment {pts}")
            self.rect(layer, min(xa, xb) - w / 2, min(ya, yb) - w / 2, max(xa, xb) + w / 2, max(ya, yb) + w / 2)

    def via(self, kind, x, y):
        """One cut with its landing pads, sized for the kit's enclosure and area rules."""
        cut, lo, hi, pad_lo, pad_hi = {
            "mcon": (0.17, LI, MET1, 0.29, 0.29),
            "via1": (0.15, MET1, MET2, 0.32, 0.32),
            "via2": (0.20, MET2, MET3, 0.37, 0.50),
            "via3": (0.20, MET3, MET4, 0.50, 0.50),
        }[kind]
        layer = {"mcon": MCON, "via1": VIA1, "via2": VIA2, "via3": VIA3}[kind]
        x, y = snap(x), snap(y)
        self.rect(layer, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        self.rect(lo, x - pad_lo / 2, y - pad_lo / 2, x + pad_lo / 2, y + pad_lo / 2)
        self.rect(hi, x - pad_hi / 2, y - pad_hi / 2, x + pad_hi / 2, y + pad_hi / 2)

    def stack(self, x, y, lo, hi):
        """Vias from metal lo up to metal hi (0 li, 1 met1 ... 4 met4) at one point."""
        for k in range(lo, hi):
            self.via(["mcon", "via1", "via2", "via3"][k], x, y)

    def via_array(self, kind, x0, y0, x1, y1):
        """Cuts filling a rectangle that both metals already cover with enclosure."""
        cut, space = {"via1": (0.15, 0.17), "via2": (0.20, 0.20), "via3": (0.20, 0.20)}[kind]
        layer = {"via1": VIA1, "via2": VIA2, "via3": VIA3}[kind]
        pitch = cut + space + 0.03
        nx = max(1, int((x1 - x0 - cut) / pitch) + 1)
        ny = max(1, int((y1 - y0 - cut) / pitch) + 1)
        sx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
        sy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(sx + i * pitch), snap(sy + j * pitch)
                self.rect(layer, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        return nx * ny

    def label(self, layer, text, x, y):
        lay, dt = LABEL[layer]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dt))

    def cell(self, name):
        if name not in self.cells:
            lib = gdstk.read_gds(str(DEVICES_DIR / f"{name}.gds"))
            cell = next(c for c in lib.cells if c.name == name)
            self.lib.add(cell)
            self.cells[name] = cell
        return self.cells[name]

    def half(self, name):
        """Half the width and half the height of a generated device."""
        (x0, y0), (x1, y1) = self.cell(name).bounding_box()
        return (x1 - x0) / 2, (y1 - y0) / 2

    def place(self, name, x, y, mirror=False):
        cell = self.cell(name)
        ref = gdstk.Reference(cell, (snap(x), snap(y)), rotation=3.141592653589793 if mirror else 0,
                              x_reflection=mirror)
        self.top.add(ref)
        return cell


def shapes(cell, layer):
    return [tuple(v for pair in p.bounding_box() for v in pair) for p in cell.polygons
            if (p.layer, p.datatype) == layer]


class Mos:
    """A generated MOSFET placed at (x, y), mirrored left to right if asked.

    Even diffusion stripes leave on the device's own left (world right when mirrored),
    odd stripes on its right. The gate pads above and below are strapped on met1 and
    joined by a met1 bar outside the guard ring on the device's left; the bar runs
    from `gate_lo` to `gate_hi` so that a net can land on it above or below the device.
    """

    def __init__(self, lay, name, x, y, mirror=False, gate_lo=None, gate_hi=None, exit_width=0.5):
        x, y = snap(x), snap(y)
        self.lay, self.x, self.y, self.m = lay, x, y, -1 if mirror else 1
        cell = lay.place(name, x, y, mirror)
        m1 = shapes(cell, MET1)
        self.stripes = sorted((s for s in m1 if s[1] < 0 < s[3]), key=lambda s: s[0])
        top = [s for s in m1 if s[1] > 0]
        bot = [s for s in m1 if s[3] < 0]
        li = shapes(cell, LI)
        self.ring = (min(s[0] for s in li), min(s[1] for s in li), max(s[2] for s in li), max(s[3] for s in li))
        rx0, ry0, rx1, ry1 = self.ring
        half = max(s[3] for s in self.stripes)  # half the finger width
        # gate
        xg = rx0 - 0.45
        ylo, yhi = min(s[1] for s in bot), max(s[3] for s in top)
        for pads in (top, bot):
            bx0, by0 = min(s[0] for s in pads), min(s[1] for s in pads)
            bx1, by1 = max(s[2] for s in pads), max(s[3] for s in pads)
            self.rect(MET1, xg - 0.15, by0, bx1, by1)
            self.rect(MET1, bx0, by0, bx1, by1)
        self.gate_x = xg
        y_lo = ylo if gate_lo is None else gate_lo - y
        y_hi = yhi if gate_hi is None else gate_hi - y
        self.rect(MET1, xg - 0.15, min(ylo, y_lo - 0.15), xg + 0.15, max(yhi, y_hi + 0.15))
        # source and drain rails on met2
        nf = len(self.stripes) - 1
        if nf == 1:
            rails = {0: [0.0], 1: [0.0]}
            width = 0.32
        elif half < 2.5:
            rails = {0: [half / 2], 1: [-half / 2]}
            width = 0.5
        else:
            rails = {0: [0.75 * half, -0.25 * half], 1: [0.25 * half, -0.75 * half]}
            width = 0.8
        self.exit_x = {0: rx0 - 1.0, 1: rx1 + 1.0}
        self.rails = rails
        for parity in (0, 1):
            mine = self.stripes[parity::2]
            xs = [(s[0] + s[2]) / 2 for s in mine]
            for ry in rails[parity]:
                if nf == 1:
                    x_far = xs[0]
                else:
                    x_far = max(xs) + 0.16 if parity == 0 else min(xs) - 0.16
                self.rect(MET2, x_far, ry - width / 2, self.exit_x[parity], ry + width / 2)
                for xc in xs:
                    n = 2 if width >= 0.8 else 1
                    span = (n - 1) / 2 * 0.34
                    self.rect(MET1, xc - 0.13, ry - span - 0.16, xc + 0.13, ry + span + 0.16)
                    self.rect(MET2, xc - 0.13, ry - span - 0.16, xc + 0.13, ry + span + 0.16)
                    for k in range(n):
                        yv = ry + (k - (n - 1) / 2) * 0.34
                        self.rect(VIA1, xc - 0.075, yv - 0.075, xc + 0.075, yv + 0.075)
            # a wide exit bar grows away from the device
            ys = rails[parity]
            grow = exit_width - 0.5
            x0 = self.exit_x[parity] - 0.25 - (grow if parity == 0 else 0.0)
            x1 = self.exit_x[parity] + 0.25 + (grow if parity == 1 else 0.0)
            self.rect(MET2, x0, min(ys) - width / 2, x1, max(ys) + width / 2)
        self.exit_width = exit_width

    def w(self, lx, ly):
        """World point of a local point."""
        return self.x + self.m * lx, self.y + ly

    def rect(self, layer, x0, y0, x1, y1):
        (a, b), (c, d) = self.w(x0, y0), self.w(x1, y1)
        self.lay.rect(layer, a, b, c, d)

    def gate(self, y=0.0):
        """World point on the gate bar (met1) at world height y."""
        return self.w(self.gate_x, 0)[0], y

    def term(self, parity):
        """World point of a source/drain exit bar (met2), at the middle of its rails."""
        ys = self.rails[parity]
        return self.w(self.exit_x[parity], 0)[0], self.y + sum(ys) / len(ys)

    def term_span(self, parity):
        ys = self.rails[parity]
        return self.y + min(ys), self.y + max(ys)

    def body(self):
        """Lifts the guard ring to met2 on the device's right, between its top rail and the ring's
        top side; returns that met2 point."""
        rx0, ry0, rx1, ry1 = self.ring
        top_rail = max(self.rails[1]) + 0.4
        x, y = self.w(rx1 - 0.085, snap((top_rail + ry1 - 0.17) / 2))
        self.lay.via("mcon", x, y)
        self.lay.via("via1", x, y)
        return x, y

    def body_to_rail(self, parity):
        """Ties the guard ring to the rails of one parity where they cross it."""
        rx0, ry0, rx1, ry1 = self.ring
        lx = rx0 + 0.085 if parity == 0 else rx1 - 0.085
        for ry in self.rails[parity]:
            x, y = self.w(lx, ry)
            self.lay.via("mcon", x, y)
            self.lay.via("via1", x, y)


class Mim:
    """A generated MIM: top plate on met4 over capm, bottom plate on met3 with its met4 strip
    on the device's right (world left when mirrored)."""

    def __init__(self, lay, name, x, y, mirror=False):
        x, y = snap(x), snap(y)
        self.lay, self.x, self.y, self.m = lay, x, y, -1 if mirror else 1
        cell = lay.place(name, x, y, mirror)
        m3 = shapes(cell, MET3)[0]
        m4 = sorted(shapes(cell, MET4), key=lambda s: (s[2] - s[0]) * (s[3] - s[1]))
        self.plate = m3
        self.topm4 = m4[-1]
        self.strip = m4[0]

    def bbox(self, s):
        xa, xb = self.x + self.m * s[0], self.x + self.m * s[2]
        return min(xa, xb), self.y + s[1], max(xa, xb), self.y + s[3]

    @property
    def outer(self):
        return self.bbox(self.plate)

    def top_edge_x(self, side):
        """World x of the top plate's met4 edge on the given side (-1 left, +1 right)."""
        x0, _, x1, _ = self.bbox(self.topm4)
        return x0 if side < 0 else x1

    def bottom_to_met2(self, y0, y1):
        """Drops the bottom plate to met2 with a via2 array in its strip zone, between y0 and y1.
        Returns the met2 rectangle's world x range."""
        sx0, _, sx1, _ = self.bbox(self.strip)
        xa, xb = sx0 + 0.05, sx1 - 0.05
        self.lay.rect(MET2, xa - 0.05, y0, xb + 0.05, y1)
        self.lay.via_array("via2", xa + 0.05, y0 + 0.09, xb - 0.05, y1 - 0.09)
        return xa - 0.05, xb + 0.05


class Res:
    """A generated high-resistance poly resistor, vertical, with its two ends lifted to met2."""

    def __init__(self, lay, name, x, y):
        x, y = snap(x), snap(y)
        self.lay, self.x, self.y = lay, x, y
        cell = lay.place(name, x, y)
        m1 = shapes(cell, MET1)
        # the straight resistor ends on met1; the snake leaves its ends on li1
        ends = m1 or [s for s in shapes(cell, LI) if (s[2] - s[0]) < 0.5 and (s[3] - s[1]) < 3]
        self.ends = []
        for s in sorted(ends, key=lambda s: s[1]):
            xc, yc = x + (s[0] + s[2]) / 2, y + (s[1] + s[3]) / 2
            if m1:
                lay.rect(MET1, xc - 0.16, y + s[1], xc + 0.16, y + s[3])
            else:
                lay.via("mcon", xc, yc)
            lay.via("via1", xc, yc)
            self.ends.append((xc, yc))

    @property
    def low(self):
        return self.ends[0]

    @property
    def high(self):
        return self.ends[1]


# Floor plan constants (um)
X_TRUNK = 43.0    # inner edge of the outp and outn trunks on met4
TRUNK_W = 16.0
TRUNK_M3 = 0.9    # the trunks' met3 starts this far outside, 1.34 um clear of every MIM (capm.11)
X_TAP = 62.5      # tapp and tapn on met3, outside the trunks
TAP_W = 2.0
X_CT = 6.2        # ct on met3, one each side of the axis
X_VLOW = 7.4      # vlow on met3, one each side
X_VDD = -8.5      # vdd on met3 from the deep n-well's ring to the top source
X_VSS = 10.9      # vss on met3, one each side, from the pair to the vlow divider
X_VINJ = 35.3     # vinj on met3, one each side
X_B = {3: -1.8, 2: -0.6, 1: 0.6, 0: 1.8}  # bank bits on met3, on the axis
X_CAP = 13.5      # inner edge of the bank's and injection capacitors
RUNG = 2.0        # half height of a bank rung, between its pull-up and pull-down
PULL = 2.5        # pull-up and pull-down centres above and below the rung
SUPPLY_EXIT = 1.6  # exit bars of the top source and the pair, for 2.35 mA each on met2


def trunk_via(lay, side, y, cuts=2):
    """A met2 run's end at the trunk: via2 cuts onto the trunk's met3."""
    x = side * (X_TRUNK + 2.0)
    lay.rect(MET2, x - 0.6, y - 0.25, x + 0.6, y + 0.25)
    lay.rect(MET3, x - 0.6, y - 0.25, x + 0.6, y + 0.25)
    return lay.via_array("via2", x - 0.5, y - 0.15, x + 0.5, y + 0.15) if cuts > 1 else lay.via("via2", x, y)


def build():
    lay = Layout()
    L = lay
    y = 0.0  # top edge; rows go down
    tank = Tank(top=y)

    # TOP SOURCE XMP: two halves of 25 fingers, ct (even stripes) inside, vdd outside
    y_xmp = y - 9.0
    x_xmp = lay.half("pmp")[0] + 1.79
    xmp = [Mos(L, "pmp", -x_xmp, y_xmp, mirror=True, gate_hi=y_xmp + 5.7, exit_width=SUPPLY_EXIT),
           Mos(L, "pmp", x_xmp, y_xmp, gate_hi=y_xmp + 5.7, exit_width=SUPPLY_EXIT)]
    for d in xmp:
        d.body_to_rail(1)
    gl, gr = xmp[0].gate()[0], xmp[1].gate()[0]
    L.wire(MET1, [(gl, y_xmp + 5.7), (gr, y_xmp + 5.7)], 0.3)
    L.label(MET1, "vbp", 0, y_xmp + 5.7)
    ct_l, ct_r = xmp[0].term(0)[0], xmp[1].term(0)[0]
    for ry in xmp[0].rails[0]:
        L.wire(MET2, [(ct_l, y_xmp + ry), (ct_r, y_xmp + ry)], 0.8)
    vdd_l, vdd_r = xmp[0].term(1)[0], xmp[1].term(1)[0]
    y_vdd = y_xmp + 6.6
    for x in (vdd_l, vdd_r):
        L.wire(MET2, [(x, xmp[0].term_span(1)[1]), (x, y_vdd)], 2.4)
    L.wire(MET2, [(vdd_l, y_vdd), (vdd_r, y_vdd)], 2.4)
    L.label(MET2, "vdd", vdd_l, y_vdd)
    rail_length = abs(xmp[0].term(1)[0] - xmp[0].term(0)[0])
    tank.supply_piece("vdd", Piece("top source risers and bar, met2", ("met2",), 10.0, 2.4))
    tank.supply_piece("vdd", Piece("top source exit bar, met2", ("met2",), 4.0, SUPPLY_EXIT), 0.5)
    tank.supply_piece("vdd", Piece("top source rails, two of 0.8 um, met2", ("met2",), rail_length, 1.6), 0.5)
    tank.supply_piece("ct", Piece("top source exit bar, met2", ("met2",), 4.0, SUPPLY_EXIT), 0.5)
    # ct: a via2 array between the two halves, a wide line to the coil pin, and the ct bar
    lo, hi = xmp[0].term_span(0)
    ct_x = 0.5 * (xmp[0].exit_width + 0.5)
    L.rect(MET2, -ct_x, lo - 0.4, ct_x, hi + 0.4)
    L.rect(MET3, -ct_x, lo - 0.4, ct_x, hi + 0.4)
    cuts = L.via_array("via2", -ct_x + 0.1, lo - 0.3, ct_x - 0.1, hi + 0.3)
    tank.supply_piece("ct", Piece("top source to ct line", kind="via2", cuts=cuts))
    y_ctbar = y_xmp - 1.0
    L.wire(MET3, [(-X_CT, y_ctbar), (X_CT, y_ctbar)], 0.8)
    L.wire(MET3, [(0, lo), (0, y)], 2.0)
    tank.supply_piece("ct", Piece("ct line to the coil, met3", ("met3",), abs(y_xmp), 2.0))
    L.label(MET3, "ct", 0, y - 0.3)

    # CROSS-COUPLED PAIR: vss (even) inside, drains outside, gates inside
    y_m = y_xmp - 14.0
    m1 = Mos(L, "ncc", -5.5, y_m, mirror=True, gate_lo=y_m - 4.8, exit_width=SUPPLY_EXIT)
    m2 = Mos(L, "ncc", 5.5, y_m, gate_hi=y_m + 4.8, exit_width=SUPPLY_EXIT)
    for d in (m1, m2):
        d.body_to_rail(0)
    for ry in m1.rails[0]:
        L.wire(MET2, [(m1.term(0)[0], y_m + ry), (m2.term(0)[0], y_m + ry)], 0.8)
    L.label(MET2, "vss", 0, y_m + m1.rails[0][0])
    tank.supply_piece("vss", Piece("pair exit bar, met2", ("met2",), 4.0, SUPPLY_EXIT), 0.5)
    tank.supply_piece("vss", Piece("pair source rails to the vss pin between the devices, two of 0.8 um, met2",
                                   ("met2",), 3.6, 1.6), 0.5)
    # the upper vss rail runs on outward to the vss lines
    y_vss = y_m + max(m1.rails[0])
    for d, side in ((m1, -1), (m2, 1)):
        L.wire(MET2, [(d.x + side * 2.0, y_vss), (side * (X_VSS + 0.3), y_vss)], 0.8)
        L.via("via2", side * X_VSS, y_vss)
    # drains to the trunks, met2 then met3
    for d, side in ((m1, -1), (m2, 1)):
        x, _ = d.term(1)
        lo, hi = d.term_span(1)
        y0, y1 = lo - 0.4, hi + 0.4
        L.rect(MET2, x, y0, side * 16.0, y1)
        L.rect(MET3, side * 14.0, y0, side * (X_TRUNK + 1.0), y1)
        cuts = L.via_array("via2", min(side * 14.1, side * 15.9), y0 + 0.1, max(side * 14.1, side * 15.9), y1 - 0.1)
        tank.supply_piece("pair drain", Piece("via2 onto the drain bar", kind="via2", cuts=cuts), 0.5)
        tank.supply_piece("pair drain", Piece("drain bar, met3", ("met3",), X_TRUNK - 14.0, y1 - y0), 0.5)
    tank.supply_piece("pair drain", Piece("pair exit bar, met2", ("met2",), 4.0, SUPPLY_EXIT), 0.5)
    # cross-coupling: outp above to M2's gate, outn below to M1's gate
    L.wire(MET2, [(-X_TRUNK - 2.0, y_m + 4.8), (m2.gate()[0], y_m + 4.8)], 0.5)
    L.via("via1", m2.gate()[0], y_m + 4.8)
    trunk_via(L, -1, y_m + 4.8)
    L.wire(MET2, [(X_TRUNK + 2.0, y_m - 4.8), (m1.gate()[0], y_m - 4.8)], 0.5)
    L.via("via1", m1.gate()[0], y_m - 4.8)
    trunk_via(L, 1, y_m - 4.8)

    # FIXED CAPACITOR: two halves, each node on one top and one bottom plate. Each half's top
    # plate meets its own trunk, and a met4 bar as tall as the plate crosses the cell from its
    # bottom plate to the other trunk, so the halves sit in rows of their own.
    wf, hf = lay.half("cf")
    yc = y_m - 5.8 - hf - 0.2
    for side in (-1, 1):
        xc = side * (X_TRUNK - 0.5 - wf)
        c = Mim(L, "cf", xc, yc, mirror=side > 0)
        x0, y0, x1, y1 = c.bbox(c.topm4)
        edge = x0 if side < 0 else x1
        L.rect(MET4, side * X_TRUNK, y0, edge - side * 0.3, y1)
        sx0, sy0, sx1, sy1 = c.bbox(c.strip)
        inner = sx0 if side < 0 else sx1  # the strip's edge towards the plate
        far = -side * (X_TRUNK + 0.5)
        L.rect(MET4, inner, sy0, far, sy1)
        ox0, _, ox1, _ = c.outer
        cell_edge = ox1 if side < 0 else ox0
        L.rect(MET3, cell_edge, sy0 + 0.3, cell_edge - side * 2.0, sy1 - 0.3)
        cuts = L.via_array("via3", min(cell_edge, cell_edge - side * 1.9), sy0 + 0.4,
                           max(cell_edge, cell_edge - side * 1.9), sy1 - 0.4)
        strip_cuts = int((sy1 - sy0) / 0.4)
        capacitance = MIM_F_PER_UM2 * 16.3 ** 2
        tank.rung(f"fixed half {'left' if side < 0 else 'right'}", yc, capacitance, [
            Piece("top plate to trunk, met4", ("met4",), abs(edge - side * X_TRUNK), y1 - y0),
            Piece("bottom plate via3", kind="via3", cuts=cuts + strip_cuts),
            Piece("bottom plate bar, met4", ("met4",), abs(far - inner), sy1 - sy0),
        ])
        yc -= 2 * hf + 1.2

    # CAPACITOR BANK, bit 3 at the top
    bank_top = yc + hf - 0.5
    y_row = bank_top
    bank_bottom = None
    for bit in (3, 2, 1, 0):
        cap = f"cb{bit}"
        ww, hh = lay.half(cap)
        hs = lay.half(f"ns{bit}")[1]
        half = max(hh, hs + 1.5)
        yk = y_row - half
        sw = Mos(L, f"ns{bit}", 0, yk, gate_lo=yk - hs - 0.8, gate_hi=yk + hs + 0.8)
        cp = Mim(L, cap, -(X_CAP + ww), yk)
        cn = Mim(L, cap, X_CAP + ww, yk, mirror=True)
        pieces = []
        for c, side, parity in ((cp, -1, 0), (cn, 1, 1)):
            # top plate to the trunk, as tall as the plate
            x0, y0, x1, y1 = c.bbox(c.topm4)
            edge = x0 if side < 0 else x1
            L.rect(MET4, side * X_TRUNK, y0, edge - side * 0.3, y1)
            pieces.append(Piece("top plate to trunk, met4", ("met4",), abs(side * X_TRUNK - edge), y1 - y0))
            # bottom plate down to a met2 rung into the switch
            ox0, _, ox1, _ = c.outer
            cell_edge = ox1 if side < 0 else ox0
            xs = sw.term(parity)[0]
            L.rect(MET3, cell_edge + side * 0.4, yk - RUNG, side * (X_CAP - 1.9), yk + RUNG)
            L.rect(MET2, cell_edge + side * 0.4, yk - RUNG, xs, yk + RUNG)
            xa, xb = sorted((side * (X_CAP - 1.8), cell_edge + side * 0.3))
            cuts = L.via_array("via2", xa, yk - RUNG + 0.1, xb, yk + RUNG - 0.1)
            pieces.append(Piece("bottom plate via2", kind="via2", cuts=cuts))
            pieces.append(Piece("rung to the switch, met2", ("met2",), abs(cell_edge - xs), 2 * RUNG))
            rails = sw.rails[parity]
            stripes = len(sw.stripes[parity::2])
            pieces.append(Piece("switch exit bar and rails, met2", ("met2",),
                                abs(sw.stripes[-1][2] - sw.stripes[0][0]) / 3, 0.8 * len(rails)))
            pieces.append(Piece("switch via1", kind="via1", cuts=2 * stripes * len(rails)))
            # pull-up above the rung, pull-down below, mirrored on the right
            xcol = side * 9.0
            up = Mos(L, "pup", xcol, yk + PULL, mirror=side > 0, gate_hi=yk + hs + 0.8)
            dn = Mos(L, "nmin", xcol, yk - PULL, mirror=side > 0, gate_lo=yk - hs - 0.8)
            for d, net_x in ((up, side * X_CT), (dn, side * X_VLOW)):
                x_in, y_in = d.term(0)  # outer exit: the switch node
                L.wire(MET2, [(x_in, y_in), (x_in, yk)], 0.5)
                x_out, y_out = d.term(1)  # inner exit: ct or vlow
                L.wire(MET2, [(x_out, y_out), (net_x, y_out)], 0.32)
                L.via("via2", net_x, y_out)
            up.body_to_rail(1)
            # the pull-down's ring to vss from its bottom side
            xr, yr = dn.w(0.0, dn.ring[1] + 0.085)
            L.via("mcon", xr, yr)
            L.via("via1", xr, yr)
            L.wire(MET2, [(xr, yr), (side * X_VSS, yr)], 0.32)
            L.via("via2", side * X_VSS, yr)
            for yy in (yk + hs + 0.8, yk - hs - 0.8):
                L.via("via1", (up if yy > yk else dn).gate()[0], yy)
        # the switch's ring to the right vss line
        bx, by = sw.body()
        L.wire(MET2, [(bx, by), (X_VSS, by)], 0.32)
        L.via("via2", X_VSS, by)
        for yy in (yk + hs + 0.8, yk - hs - 0.8):
            L.wire(MET2, [(-9.0 - 1.9, yy), (9.0 + 1.9, yy)], 0.4)
            L.via("via1", sw.gate()[0], yy)
            L.via("via2", X_B[bit], yy)
        unit = MIM_F_PER_UM2 * float(DEVICES[cap][1].split()[1]) ** 2
        tank.rung(f"bank bit {bit}", yk, unit / 2, pieces, bit=bit)
        bank_bottom = yk - half
        y_row = bank_bottom - 1.5

    # INJECTION: M3, M4, M4D, M3D on the axis in one isolated p-well, 14 um apart
    pitch = 14.0
    land = 4.6  # gate nets land this far above each device
    y_inj = bank_bottom - 4.0 - land - 1.9 - 4.0
    ys = [y_inj - k * pitch for k in range(4)]
    m3 = Mos(L, "ninj", 0, ys[0], gate_hi=ys[0] + land)
    m4 = Mos(L, "ninj", 0, ys[1], gate_hi=ys[1] + land)
    m4d = Mos(L, "ninj", 0, ys[2], mirror=True, gate_hi=ys[2] + land)
    m3d = Mos(L, "ninj", 0, ys[3], mirror=True, gate_hi=ys[3] + land)
    w_dn, h_dn = DNWELL_BOX
    dn_top = ys[0] + land + 1.9
    dn_y0 = dn_top - h_dn
    lay.place("dnw", -w_dn / 2, dn_y0)
    # the deep n-well's ring to vdd
    L.via("mcon", -w_dn / 2 + 2.0, dn_top - 0.03)
    L.wire(MET1, [(-w_dn / 2 + 2.0, dn_top - 0.03), (X_VDD, dn_top - 0.03)], 0.3)
    L.stack(X_VDD, dn_top - 0.03, 1, 3)
    L.wire(MET3, [(X_VDD, dn_top - 0.03), (X_VDD, y_vdd)], 0.6)
    L.via("via2", X_VDD, y_vdd)
    # tank and tap devices
    y_low = None
    for d, reach in ((m3, X_TRUNK + 2.0), (m4, X_TAP)):
        for parity, side in ((0, -1), (1, 1)):
            x, yy = d.term(parity)
            L.wire(MET2, [(x, yy), (side * reach, yy)], 0.5)
            if d is m3:
                trunk_via(L, side, yy)
                y_low = yy if y_low is None else min(y_low, yy)
            else:
                L.via("via2", side * X_TAP, yy)
        bx, by = d.body()
        L.wire(MET2, [(bx, by), (X_CT, by)], 0.32)
        L.via("via2", X_CT, by)
    # dummies: every terminal on ct
    for d in (m4d, m3d):
        d.body_to_rail(1)
        for parity in (0, 1):
            x, yy = d.term(parity)
            xe = X_CT if x > 0 else -X_CT
            L.wire(MET2, [(x, yy), (xe, yy)], 0.5)
            L.via("via2", xe, yy)
    # coupling capacitors and gate resistors: injp on the left, injn on the right
    inj_caps, vinj_ends = [], []
    for d, side, x_res in ((m3, -1, 30.0), (m4, -1, 33.0), (m4d, 1, 33.0), (m3d, 1, 30.0)):
        yg = d.y + land
        c = Mim(L, "cinj", side * (X_CAP + lay.half("cinj")[0]), yg - 3.0, mirror=side > 0)
        c.bottom_to_met2(yg - 0.25, yg + 0.25)
        r = Res(L, "rinj", side * x_res, yg - 11.0)
        xr, yr = r.high
        L.wire(MET2, [(xr, yg), (d.gate()[0], yg)], 0.4)
        L.wire(MET2, [(xr, yr), (xr, yg)], 0.32)
        L.via("via1", d.gate()[0], yg)
        xl, yl = r.low
        L.wire(MET2, [(xl, yl), (side * X_VINJ, yl)], 0.32)
        L.via("via2", side * X_VINJ, yl)
        inj_caps.append(c)
        vinj_ends.append((xl, yl))
    y_vinj = min(min(c.outer[1] for c in inj_caps), min(r[1] for r in vinj_ends)) - 2.0
    for side in (-1, 1):
        L.wire(MET3, [(side * X_VINJ, y_vinj), (side * X_VINJ, max(c.outer[3] for c in inj_caps))], 0.6)
        L.via("via2", side * X_VINJ, y_vinj)
    L.wire(MET2, [(-X_VINJ, y_vinj), (X_VINJ, y_vinj)], 0.5)
    L.label(MET2, "vinj", 0, y_vinj)
    # injp joins C3 and C4 on met4 outside them; injn C3D and C4D
    for pair, side, name in ((inj_caps[:2], -1, "injp"), (inj_caps[2:], 1, "injn")):
        xe = pair[0].top_edge_x(side)
        yc = [(c.outer[1] + c.outer[3]) / 2 for c in pair]
        L.rect(MET4, xe - side * 0.3, min(yc), xe + side * 1.0, max(yc))
        L.label(MET4, name, xe + side * 0.5, yc[0])

    # TANK TRUNKS AND TAP LINES from the top edge, where the coil lands
    y_end = y_low - 1.0
    for side in (-1, 1):
        x0, x1 = sorted((side * X_TRUNK, side * (X_TRUNK + TRUNK_W)))
        L.rect(MET4, x0, y_end, x1, y)
        x0, x1 = sorted((side * (X_TRUNK + TRUNK_M3), side * (X_TRUNK + TRUNK_W)))
        L.rect(MET3, x0, y_end, x1, y)
        L.via_array("via3", x0 + 0.2, y_end + 0.2, x1 - 0.2, y - 0.2)
        L.wire(MET3, [(side * X_TAP, min(m4.term(0)[1], m4.term(1)[1]) - 0.5), (side * X_TAP, y)], TAP_W)
    tank.set_trunk(("met3", "met4"), TRUNK_W - TRUNK_M3, y_end)
    L.label(MET4, "outp", -(X_TRUNK + TRUNK_W / 2), y - 0.5)
    L.label(MET4, "outn", X_TRUNK + TRUNK_W / 2, y - 0.5)
    L.label(MET3, "tapp", -X_TAP, y - 0.5)
    L.label(MET3, "tapn", X_TAP, y - 0.5)

    # VLOW DIVIDER AND ITS CAPACITOR
    y_v = y_vinj - 19.0
    rl1 = Res(L, "rl1", -3.0, y_v)
    rl2 = Res(L, "rl2", -12.0, y_v)
    cl = Mim(L, "cl", 16.0, y_v + 8.0)
    # ct to the snake's top, the snake's bottom to vlow
    xt, yt = rl1.high
    L.wire(MET2, [(xt, yt), (X_CT, yt)], 0.32)
    L.via("via2", X_CT, yt)
    xb_, yb_ = rl1.low
    L.wire(MET2, [(xb_, yb_), (-X_VLOW, yb_)], 0.32)
    L.via("via2", -X_VLOW, yb_)
    xh, yh = rl2.high
    L.wire(MET2, [(xh, yh), (-X_VLOW, yh)], 0.32)
    L.via("via2", -X_VLOW, yh)
    # rl2's low end and cl's bottom plate to vss, tied to rl2's guard ring
    xl, yl = rl2.low
    L.wire(MET1, [(xl, yl), (xl - 0.74, yl)], 0.3)
    L.via("mcon", xl - 0.74, yl)
    ya = cl.outer[1] + 1.0
    xa, xb = cl.bottom_to_met2(ya - 0.4, ya + 0.4)
    L.wire(MET2, [(xl, yl), (xl, ya), (xb, ya)], 0.4)
    L.label(MET2, "vss", xl, ya)
    # the right line ends on cl's bottom plate, which is vss
    L.via("via2", -X_VSS, ya)
    for side in (-1, 1):
        L.wire(MET3, [(side * X_VSS, y_vss), (side * X_VSS, ya)], 0.6)
    # cl's top plate to vlow through met4 and a via3 onto the right vlow line
    ytop = (cl.outer[1] + cl.outer[3]) / 2
    L.rect(MET4, X_VLOW - 0.3, ytop - 1.0, cl.top_edge_x(-1) + 0.3, ytop + 1.0)
    L.via("via3", X_VLOW, ytop)
    y_join = bank_bottom - 1.0
    L.wire(MET2, [(-X_VLOW, y_join), (X_VLOW, y_join)], 0.5)
    for side in (-1, 1):
        L.via("via2", side * X_VLOW, y_join)
        L.wire(MET3, [(side * X_CT, y_ctbar), (side * X_CT, yt)], 0.6)
        L.wire(MET3, [(side * X_VLOW, bank_top), (side * X_VLOW, min(yb_, yh, ytop, y_join))], 0.6)
    # bank bits down to the bottom edge
    y_bottom = min(rl1.low[1], rl2.low[1], cl.outer[1]) - 3.0
    for bit, xb_line in X_B.items():
        L.wire(MET3, [(xb_line, y_bottom), (xb_line, bank_top)], 0.6)
        L.label(MET3, f"b{bit}", xb_line, y_bottom + 0.3)
    return lay, tank


def main(mode="gds"):
    if mode not in ("gds", "wiring"):
        sys.exit(f"unknown mode {mode!r}, expected gds or wiring")
    generate_devices()
    lay, tank = build()
    if mode == "wiring":
        print(report(tank))
        return
    OUT.mkdir(parents=True, exist_ok=True)
    lay.lib.write_gds(str(OUT / "ilfd.gds"))
    print(f"wrote {OUT / 'ilfd.gds'}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
