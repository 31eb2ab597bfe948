"""Drawing on the kit's generated devices: layers, vias, placed MOSFETs, MIMs and poly resistors.

A block's layout script names its devices (kit generator and parameters), makes them with
make_devices and places and wires them through Layout, Mos, Mim and resistor.
"""
import math
import os
import subprocess

import gdstk

# LAYERS
# met1 inside the devices, met2 runs across, met3 runs down, met4 the tank and the MIM top plates
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4 = (71, 20)
# cut, lower metal and its pad, upper metal and its pad, for the kit's enclosure and area rules
VIAS = {MCON: (0.17, LI, 0.29, MET1, 0.29), VIA1: (0.15, MET1, 0.32, MET2, 0.32),
        VIA2: (0.20, MET2, 0.37, MET3, 0.50), VIA3: (0.20, MET3, 0.50, MET4, 0.50)}


def make_devices(devices, dnwell_box, folder):
    """Writes each device, {name: (kit generator, Magic parameters)}, and a deep n-well of
    dnwell_box (um) as name.gds in folder, from the kit's Magic generators; raises on a failure."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["proc mk {name type args} {",
             "  set cell [magic::gencell_makecell sky130::$type {*}$args]",
             "  load $cell", "  cellname rename $cell $name", "  gds write $name.gds", "}"]
    lines += [f"mk {name} sky130_fd_pr__{kind} {params}" for name, (kind, params) in devices.items()]
    lines += ["cellname create dnw", "load dnw", f"box 0 0 {dnwell_box[0]}um {dnwell_box[1]}um",
              "sky130::deep_nwell_draw", "gds write dnw.gds", "quit -noprompt"]
    (folder / "devices.tcl").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc",
                           "devices.tcl"], cwd=folder, capture_output=True, text=True)
    missing = [name for name in [*devices, "dnw"] if not (folder / f"{name}.gds").exists()]
    if done.returncode or missing:
        raise RuntimeError(f"magic failed ({done.returncode}), missing {missing}:\n{done.stdout[-2000:]}\n"
                           f"{done.stderr[-2000:]}")


def snap(value):
    return round(value / 0.005) * 0.005


def shapes(cell, layer):
    return [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in
            (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer)]


class Layout:
    def __init__(self, name, devices, folder):
        self.lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.lib.new_cell(name)
        self.cells = {}
        for device in devices:
            self.cells[device] = next(c for c in gdstk.read_gds(str(folder / f"{device}.gds")).cells
                                      if c.name == device)
            self.lib.add(self.cells[device])

    def half(self, name):
        (x0, y0), (x1, y1) = self.cells[name].bounding_box()
        return (x1 - x0) / 2, (y1 - y0) / 2

    def place(self, name, x, y, mirror=False):
        self.top.add(gdstk.Reference(self.cells[name], (snap(x), snap(y)), rotation=math.pi if mirror else 0,
                                     x_reflection=mirror))
        return self.cells[name]

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def wire(self, layer, points, width):
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - width / 2, min(ya, yb) - width / 2,
                      max(xa, xb) + width / 2, max(ya, yb) + width / 2)

    def via(self, x, y, *cuts):
        x, y = snap(x), snap(y)
        for cut in cuts:
            size, lower, lower_pad, upper, upper_pad = VIAS[cut]
            for layer, side in ((cut, size), (lower, lower_pad), (upper, upper_pad)):
                self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via_array(self, cut, x0, y0, x1, y1):
        """Fills a box that both metals already cover with via2 or via3 cuts, and returns their count."""
        size, space = 0.2, 0.2
        pitch = size + space + 0.03
        nx = max(1, int((x1 - x0 - size) / pitch) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch) + 1)
        sx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
        sy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(sx + i * pitch), snap(sy + j * pitch)
                self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return nx * ny

    def to_line(self, x, y, line_x, width=0.32):
        self.wire(MET2, [(x, y), (line_x, y)], width)
        self.via(line_x, y, VIA2)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=5))


class Mos:
    """A generated MOSFET. Even diffusion stripes leave on the device's own left (world right when
    mirrored), odd ones on its right. The gate pads above and below are strapped on met1 and joined by
    a met1 bar outside the guard ring on the device's left, which reaches gate_lo and gate_hi so that
    a net can land on it above or below the device."""

    def __init__(self, core, name, x, y, mirror=False, gate_lo=None, gate_hi=None, exit_width=0.5):
        self.core, self.x, self.y, self.m = core, snap(x), snap(y), -1 if mirror else 1
        cell = core.place(name, self.x, self.y, mirror)
        met1 = shapes(cell, MET1)
        self.stripes = sorted((s for s in met1 if s[1] < 0 < s[3]), key=lambda s: s[0])
        top = [s for s in met1 if s[1] > 0]
        bottom = [s for s in met1 if s[3] < 0]
        li = shapes(cell, LI)
        self.ring = (min(s[0] for s in li), min(s[1] for s in li), max(s[2] for s in li), max(s[3] for s in li))
        rx0, _, rx1, _ = self.ring

        # gate
        xg = rx0 - 0.45
        for pads in (top, bottom):
            self.rect(MET1, xg - 0.15, min(s[1] for s in pads), max(s[2] for s in pads), max(s[3] for s in pads))
        ylo, yhi = min(s[1] for s in bottom), max(s[3] for s in top)
        y_lo = ylo if gate_lo is None else gate_lo - self.y
        y_hi = yhi if gate_hi is None else gate_hi - self.y
        self.rect(MET1, xg - 0.15, min(ylo, y_lo - 0.15), xg + 0.15, max(yhi, y_hi + 0.15))
        self.gate = self.x + self.m * xg

        # source and drain rails on met2
        half = max(s[3] for s in self.stripes)  # half the finger width
        if len(self.stripes) == 2:
            self.rails, width, cuts = {0: [0.0], 1: [0.0]}, 0.32, 1
        else:
            self.rails, width, cuts = {0: [0.75 * half, -0.25 * half], 1: [0.25 * half, -0.75 * half]}, 0.8, 2
        exit_x = {0: rx0 - 1.0, 1: rx1 + 1.0}
        self.exit_x = {parity: self.x + self.m * exit_x[parity] for parity in (0, 1)}
        span = (cuts - 1) / 2 * 0.34
        for parity in (0, 1):
            xs = [(s[0] + s[2]) / 2 for s in self.stripes[parity::2]]
            if cuts == 1:
                x_far = xs[0]
            else:
                x_far = max(xs) + 0.16 if parity == 0 else min(xs) - 0.16
            for ry in self.rails[parity]:
                self.rect(MET2, x_far, ry - width / 2, exit_x[parity], ry + width / 2)
                for xc in xs:
                    self.rect(MET1, xc - 0.13, ry - span - 0.16, xc + 0.13, ry + span + 0.16)
                    self.rect(MET2, xc - 0.13, ry - span - 0.16, xc + 0.13, ry + span + 0.16)
                    for k in range(cuts):
                        yv = ry + (k - (cuts - 1) / 2) * 0.34
                        self.rect(VIA1, xc - 0.075, yv - 0.075, xc + 0.075, yv + 0.075)
            # a wide exit bar grows away from the device
            ys = self.rails[parity]
            grow = exit_width - 0.5
            x0 = exit_x[parity] - 0.25 - (grow if parity == 0 else 0.0)
            x1 = exit_x[parity] + 0.25 + (grow if parity == 1 else 0.0)
            self.rect(MET2, x0, min(ys) - width / 2, x1, max(ys) + width / 2)

    def rect(self, layer, x0, y0, x1, y1):
        self.core.rect(layer, self.x + self.m * x0, self.y + y0, self.x + self.m * x1, self.y + y1)

    def term(self, parity):
        """The middle of a source or drain exit bar on met2."""
        ys = self.rails[parity]
        return self.exit_x[parity], self.y + sum(ys) / len(ys)

    def span(self, parity):
        ys = self.rails[parity]
        return self.y + min(ys), self.y + max(ys)

    def body(self):
        """Lifts the guard ring to met2 on the device's right, between its top rail and the ring's top
        side, and returns that point."""
        _, _, rx1, ry1 = self.ring
        top_rail = max(self.rails[1]) + 0.4
        x, y = self.x + self.m * (rx1 - 0.085), self.y + snap((top_rail + ry1 - 0.17) / 2)
        self.core.via(x, y, MCON, VIA1)
        return x, y

    def body_to_rail(self, parity):
        rx0, _, rx1, _ = self.ring
        x = self.x + self.m * (rx0 + 0.085 if parity == 0 else rx1 - 0.085)
        for ry in self.rails[parity]:
            self.core.via(x, self.y + ry, MCON, VIA1)


class Mim:
    """A generated MIM in world coordinates. The top plate is the large met4 over capm, and the bottom
    plate the met3 with a met4 strip on the device's right (world left when mirrored)."""

    def __init__(self, core, name, x, y, mirror=False):
        x, y, m = snap(x), snap(y), -1 if mirror else 1
        self.core = core
        cell = core.place(name, x, y, mirror)

        def world(s):
            xa, xb = x + m * s[0], x + m * s[2]
            return min(xa, xb), y + s[1], max(xa, xb), y + s[3]

        met4 = sorted(shapes(cell, MET4), key=lambda s: (s[2] - s[0]) * (s[3] - s[1]))
        self.outer = world(shapes(cell, MET3)[0])
        self.plate = world(met4[-1])
        self.strip = world(met4[0])

    def plate_edge(self, side):
        return self.plate[0] if side < 0 else self.plate[2]

    def bottom_to_met2(self, y0, y1):
        """Drops the bottom plate to met2 with via2 cuts under its strip, and returns the met2's x range."""
        xa, xb = self.strip[0] + 0.05, self.strip[2] - 0.05
        self.core.rect(MET2, xa - 0.05, y0, xb + 0.05, y1)
        self.core.via_array(VIA2, xa + 0.05, y0 + 0.09, xb - 0.05, y1 - 0.09)
        return xa - 0.05, xb + 0.05


def resistor(core, name, x, y):
    """Places a vertical poly resistor with both ends lifted to met2, and returns them low end first."""
    x, y = snap(x), snap(y)
    cell = core.place(name, x, y)
    met1 = shapes(cell, MET1)
    # the straight resistor ends on met1, the snake on li1
    ends = met1 or [s for s in shapes(cell, LI) if (s[2] - s[0]) < 0.5 and (s[3] - s[1]) < 3]
    points = []
    for s in sorted(ends, key=lambda s: s[1]):
        xc, yc = x + (s[0] + s[2]) / 2, y + (s[1] + s[3]) / 2
        if met1:
            core.rect(MET1, xc - 0.16, y + s[1], xc + 0.16, y + s[3])
            core.via(xc, yc, VIA1)
        else:
            core.via(xc, yc, MCON, VIA1)
        points.append((xc, yc))
    return points
