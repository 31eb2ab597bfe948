#!/usr/bin/env python3
import pathlib
import sys

from kit import MCON, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, Layout, Mim, Mos, make_devices, resistor
from wiring import MIM_F_PER_UM2, Piece, Tank, report

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
DEVICES_DIR = OUT / "ilfd_devices"

# DEVICES
# Kit generator and parameters. Magic's w is one finger.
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

# FLOOR PLAN (um)
# The top edge is y = 0 and the rows go down. The core is mirrored about x = 0 with outp's half on the left.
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


def trunk_via(core, side, y):
    x = side * (X_TRUNK + 2.0)
    core.rect(MET2, x - 0.6, y - 0.25, x + 0.6, y + 0.25)
    core.rect(MET3, x - 0.6, y - 0.25, x + 0.6, y + 0.25)
    core.via_array(VIA2, x - 0.5, y - 0.15, x + 0.5, y + 0.15)


def plate_to_trunk(core, mim, side):
    """Straps a top plate to its own trunk on met4 as tall as the plate."""
    edge = mim.plate_edge(side)
    _, y0, _, y1 = mim.plate
    core.rect(MET4, side * X_TRUNK, y0, edge - side * 0.3, y1)
    return Piece("top plate to trunk, met4", ("met4",), abs(edge - side * X_TRUNK), y1 - y0)


def build():
    core = Layout("ilfd", [*DEVICES, "dnw"], DEVICES_DIR)
    tank = Tank(top=0.0)

    # TOP SOURCE XMP: two halves, ct (even stripes) inside, vdd outside
    y_xmp = -9.0
    x_xmp = core.half("pmp")[0] + 1.79
    xmp = [Mos(core, "pmp", side * x_xmp, y_xmp, mirror=side < 0, gate_hi=y_xmp + 5.7, exit_width=SUPPLY_EXIT)
           for side in (-1, 1)]
    for d in xmp:
        d.body_to_rail(1)
    core.wire(MET1, [(xmp[0].gate, y_xmp + 5.7), (xmp[1].gate, y_xmp + 5.7)], 0.3)
    core.label(MET1, "vbp", 0, y_xmp + 5.7)
    for ry in xmp[0].rails[0]:
        core.wire(MET2, [(xmp[0].exit_x[0], y_xmp + ry), (xmp[1].exit_x[0], y_xmp + ry)], 0.8)
    vdd_l, vdd_r = xmp[0].exit_x[1], xmp[1].exit_x[1]
    y_vdd = y_xmp + 6.6
    for x in (vdd_l, vdd_r):
        core.wire(MET2, [(x, xmp[0].span(1)[1]), (x, y_vdd)], 2.4)
    core.wire(MET2, [(vdd_l, y_vdd), (vdd_r, y_vdd)], 2.4)
    core.label(MET2, "vdd", vdd_l, y_vdd)
    rail_length = abs(xmp[0].exit_x[1] - xmp[0].exit_x[0])
    tank.supply_piece("vdd", Piece("top source risers and bar, met2", ("met2",), 10.0, 2.4))
    tank.supply_piece("vdd", Piece("top source exit bar, met2", ("met2",), 4.0, SUPPLY_EXIT), 0.5)
    tank.supply_piece("vdd", Piece("top source rails, two of 0.8 um, met2", ("met2",), rail_length, 1.6), 0.5)
    tank.supply_piece("ct", Piece("top source exit bar, met2", ("met2",), 4.0, SUPPLY_EXIT), 0.5)

    # ct: a via2 array between the two halves, a wide line to the coil pin, and the ct bar
    lo, hi = xmp[0].span(0)
    ct_x = 0.5 * (SUPPLY_EXIT + 0.5)
    core.rect(MET2, -ct_x, lo - 0.4, ct_x, hi + 0.4)
    core.rect(MET3, -ct_x, lo - 0.4, ct_x, hi + 0.4)
    cuts = core.via_array(VIA2, -ct_x + 0.1, lo - 0.3, ct_x - 0.1, hi + 0.3)
    tank.supply_piece("ct", Piece("top source to ct line", kind="via2", cuts=cuts))
    y_ctbar = y_xmp - 1.0
    core.wire(MET3, [(-X_CT, y_ctbar), (X_CT, y_ctbar)], 0.8)
    core.wire(MET3, [(0, lo), (0, 0.0)], 2.0)
    tank.supply_piece("ct", Piece("ct line to the coil, met3", ("met3",), abs(y_xmp), 2.0))
    core.label(MET3, "ct", 0, -0.3)

    # CROSS-COUPLED PAIR: vss (even) inside, drains outside, gates inside
    y_m = y_xmp - 14.0
    m1 = Mos(core, "ncc", -5.5, y_m, mirror=True, gate_lo=y_m - 4.8, exit_width=SUPPLY_EXIT)
    m2 = Mos(core, "ncc", 5.5, y_m, gate_hi=y_m + 4.8, exit_width=SUPPLY_EXIT)
    for ry in m1.rails[0]:
        core.wire(MET2, [(m1.exit_x[0], y_m + ry), (m2.exit_x[0], y_m + ry)], 0.8)
    core.label(MET2, "vss", 0, y_m + m1.rails[0][0])
    tank.supply_piece("vss", Piece("pair exit bar, met2", ("met2",), 4.0, SUPPLY_EXIT), 0.5)
    tank.supply_piece("vss", Piece("pair source rails to the vss pin between the devices, two of 0.8 um, met2",
                                   ("met2",), 3.6, 1.6), 0.5)
    y_vss = y_m + max(m1.rails[0])
    for d, side in ((m1, -1), (m2, 1)):
        d.body_to_rail(0)

        # the upper vss rail runs on outward to the vss lines
        core.wire(MET2, [(d.x + side * 2.0, y_vss), (side * (X_VSS + 0.3), y_vss)], 0.8)
        core.via(side * X_VSS, y_vss, VIA2)

        # drains to the trunks, met2 then met3
        lo, hi = d.span(1)
        y0, y1 = lo - 0.4, hi + 0.4
        core.rect(MET2, d.exit_x[1], y0, side * 16.0, y1)
        core.rect(MET3, side * 14.0, y0, side * (X_TRUNK + 1.0), y1)
        cuts = core.via_array(VIA2, min(side * 14.1, side * 15.9), y0 + 0.1, max(side * 14.1, side * 15.9), y1 - 0.1)
        tank.supply_piece("pair drain", Piece("via2 onto the drain bar", kind="via2", cuts=cuts), 0.5)
        tank.supply_piece("pair drain", Piece("drain bar, met3", ("met3",), X_TRUNK - 14.0, y1 - y0), 0.5)
    tank.supply_piece("pair drain", Piece("pair exit bar, met2", ("met2",), 4.0, SUPPLY_EXIT), 0.5)

    # cross-coupling: outp above to M2's gate, outn below to M1's gate
    for side, d, y_cross in ((-1, m2, y_m + 4.8), (1, m1, y_m - 4.8)):
        core.wire(MET2, [(side * (X_TRUNK + 2.0), y_cross), (d.gate, y_cross)], 0.5)
        core.via(d.gate, y_cross, VIA1)
        trunk_via(core, side, y_cross)

    # FIXED CAPACITOR: two halves, each node on one top and one bottom plate. Each half's top
    # plate meets its own trunk, and a met4 bar as tall as the plate crosses the cell from its
    # bottom plate to the other trunk, so the halves sit in rows of their own.
    wf, hf = core.half("cf")
    yc = y_m - 5.8 - hf - 0.2
    for side in (-1, 1):
        c = Mim(core, "cf", side * (X_TRUNK - 0.5 - wf), yc, mirror=side > 0)
        strap = plate_to_trunk(core, c, side)
        sx0, sy0, sx1, sy1 = c.strip
        inner = sx0 if side < 0 else sx1  # the strip's edge towards the plate
        far = -side * (X_TRUNK + 0.5)
        core.rect(MET4, inner, sy0, far, sy1)
        edge = c.outer[2] if side < 0 else c.outer[0]
        core.rect(MET3, edge, sy0 + 0.3, edge - side * 2.0, sy1 - 0.3)
        cuts = core.via_array(VIA3, min(edge, edge - side * 1.9), sy0 + 0.4, max(edge, edge - side * 1.9), sy1 - 0.4)
        strip_cuts = int((sy1 - sy0) / 0.4)
        tank.rung(f"fixed half {'left' if side < 0 else 'right'}", yc, MIM_F_PER_UM2 * 16.3 ** 2, [
            strap,
            Piece("bottom plate via3", kind="via3", cuts=cuts + strip_cuts),
            Piece("bottom plate bar, met4", ("met4",), abs(far - inner), sy1 - sy0),
        ])
        yc -= 2 * hf + 1.2

    # CAPACITOR BANK, bit 3 at the top
    bank_top = yc + hf - 0.5
    y_row = bank_top
    for bit in (3, 2, 1, 0):
        cap = f"cb{bit}"
        ww, hh = core.half(cap)
        hs = core.half(f"ns{bit}")[1]
        half = max(hh, hs + 1.5)
        yk = y_row - half
        y_up, y_down = yk + hs + 0.8, yk - hs - 0.8
        sw = Mos(core, f"ns{bit}", 0, yk, gate_lo=y_down, gate_hi=y_up)
        pieces = []
        for side, parity in ((-1, 0), (1, 1)):
            c = Mim(core, cap, side * (X_CAP + ww), yk, mirror=side > 0)
            pieces.append(plate_to_trunk(core, c, side))

            # bottom plate down to a met2 rung into the switch
            edge = c.outer[2] if side < 0 else c.outer[0]
            xs = sw.exit_x[parity]
            core.rect(MET3, edge + side * 0.4, yk - RUNG, side * (X_CAP - 1.9), yk + RUNG)
            core.rect(MET2, edge + side * 0.4, yk - RUNG, xs, yk + RUNG)
            xa, xb = sorted((side * (X_CAP - 1.8), edge + side * 0.3))
            cuts = core.via_array(VIA2, xa, yk - RUNG + 0.1, xb, yk + RUNG - 0.1)
            rails = sw.rails[parity]
            pieces += [
                Piece("bottom plate via2", kind="via2", cuts=cuts),
                Piece("rung to the switch, met2", ("met2",), abs(edge - xs), 2 * RUNG),
                Piece("switch exit bar and rails, met2", ("met2",),
                      abs(sw.stripes[-1][2] - sw.stripes[0][0]) / 3, 0.8 * len(rails)),
                Piece("switch via1", kind="via1", cuts=2 * len(sw.stripes[parity::2]) * len(rails)),
            ]

            # pull-up above the rung, pull-down below, mirrored on the right
            up = Mos(core, "pup", side * 9.0, yk + PULL, mirror=side > 0, gate_hi=y_up)
            down = Mos(core, "nmin", side * 9.0, yk - PULL, mirror=side > 0, gate_lo=y_down)
            for d, line_x in ((up, side * X_CT), (down, side * X_VLOW)):
                x_in, y_in = d.term(0)  # outer exit: the switch node
                core.wire(MET2, [(x_in, y_in), (x_in, yk)], 0.5)
                core.to_line(*d.term(1), line_x)  # inner exit: ct or vlow
            up.body_to_rail(1)
            core.via(up.gate, y_up, VIA1)
            core.via(down.gate, y_down, VIA1)

            # the pull-down's ring to vss from its bottom side
            y_ring = down.y + down.ring[1] + 0.085
            core.via(down.x, y_ring, MCON, VIA1)
            core.to_line(down.x, y_ring, side * X_VSS)

        # the switch's ring to the right vss line
        core.to_line(*sw.body(), X_VSS)
        for y_gate in (y_up, y_down):
            core.wire(MET2, [(-9.0 - 1.9, y_gate), (9.0 + 1.9, y_gate)], 0.4)
            core.via(sw.gate, y_gate, VIA1)
            core.via(X_B[bit], y_gate, VIA2)
        unit = MIM_F_PER_UM2 * float(DEVICES[cap][1].split()[1]) ** 2
        tank.rung(f"bank bit {bit}", yk, unit / 2, pieces, bit=bit)
        bank_bottom = yk - half
        y_row = bank_bottom - 1.5

    # INJECTION: M3, M4, M4D, M3D on the axis in one isolated p-well, 14 um apart
    land = 4.6  # gate nets land this far above each device
    y_inj = bank_bottom - 4.0 - land - 1.9 - 4.0
    ys = [y_inj - k * 14.0 for k in range(4)]
    m3, m4, m4d, m3d = (Mos(core, "ninj", 0, y, mirror=k >= 2, gate_hi=y + land) for k, y in enumerate(ys))
    dn_width, dn_height = DNWELL_BOX
    dn_top = ys[0] + land + 1.9
    core.place("dnw", -dn_width / 2, dn_top - dn_height)

    # the deep n-well's ring to vdd
    y_ring = dn_top - 0.03
    core.via(-dn_width / 2 + 2.0, y_ring, MCON)
    core.wire(MET1, [(-dn_width / 2 + 2.0, y_ring), (X_VDD, y_ring)], 0.3)
    core.via(X_VDD, y_ring, VIA1, VIA2)
    core.wire(MET3, [(X_VDD, y_ring), (X_VDD, y_vdd)], 0.6)
    core.via(X_VDD, y_vdd, VIA2)

    # tank and tap devices
    for parity, side in ((0, -1), (1, 1)):
        x, y = m3.term(parity)
        core.wire(MET2, [(x, y), (side * (X_TRUNK + 2.0), y)], 0.5)
        trunk_via(core, side, y)
        core.to_line(*m4.term(parity), side * X_TAP, 0.5)
    for d in (m3, m4):
        core.to_line(*d.body(), X_CT)
    y_low = min(m3.term(0)[1], m3.term(1)[1])

    # dummies: every terminal on ct
    for d in (m4d, m3d):
        d.body_to_rail(1)
        for parity in (0, 1):
            x, y = d.term(parity)
            core.to_line(x, y, X_CT if x > 0 else -X_CT, 0.5)

    # coupling capacitors and gate resistors: injp on the left, injn on the right
    inj_caps, vinj_ends = [], []
    for d, side, x_res in ((m3, -1, 30.0), (m4, -1, 33.0), (m4d, 1, 33.0), (m3d, 1, 30.0)):
        yg = d.y + land
        c = Mim(core, "cinj", side * (X_CAP + core.half("cinj")[0]), yg - 3.0, mirror=side > 0)
        c.bottom_to_met2(yg - 0.25, yg + 0.25)
        low, (xr, yr) = resistor(core, "rinj", side * x_res, yg - 11.0)
        core.wire(MET2, [(xr, yg), (d.gate, yg)], 0.4)
        core.wire(MET2, [(xr, yr), (xr, yg)], 0.32)
        core.via(d.gate, yg, VIA1)
        core.to_line(*low, side * X_VINJ)
        inj_caps.append(c)
        vinj_ends.append(low)
    y_vinj = min(min(c.outer[1] for c in inj_caps), min(y for _, y in vinj_ends)) - 2.0
    for side in (-1, 1):
        core.wire(MET3, [(side * X_VINJ, y_vinj), (side * X_VINJ, max(c.outer[3] for c in inj_caps))], 0.6)
        core.via(side * X_VINJ, y_vinj, VIA2)
    core.wire(MET2, [(-X_VINJ, y_vinj), (X_VINJ, y_vinj)], 0.5)
    core.label(MET2, "vinj", 0, y_vinj)

    # injp joins C3 and C4 on met4 outside them; injn C3D and C4D
    for pair, side, name in ((inj_caps[:2], -1, "injp"), (inj_caps[2:], 1, "injn")):
        xe = pair[0].plate_edge(side)
        centres = [(c.outer[1] + c.outer[3]) / 2 for c in pair]
        core.rect(MET4, xe - side * 0.3, min(centres), xe + side * 1.0, max(centres))
        core.label(MET4, name, xe + side * 0.5, centres[0])

    # TANK TRUNKS AND TAP LINES from the top edge, where the coil lands
    y_end = y_low - 1.0
    for side, out, tap in ((-1, "outp", "tapp"), (1, "outn", "tapn")):
        x0, x1 = sorted((side * X_TRUNK, side * (X_TRUNK + TRUNK_W)))
        core.rect(MET4, x0, y_end, x1, 0.0)
        x0, x1 = sorted((side * (X_TRUNK + TRUNK_M3), side * (X_TRUNK + TRUNK_W)))
        core.rect(MET3, x0, y_end, x1, 0.0)
        core.via_array(VIA3, x0 + 0.2, y_end + 0.2, x1 - 0.2, -0.2)
        core.wire(MET3, [(side * X_TAP, min(m4.term(0)[1], m4.term(1)[1]) - 0.5), (side * X_TAP, 0.0)], TAP_W)
        core.label(MET4, out, side * (X_TRUNK + TRUNK_W / 2), -0.5)
        core.label(MET3, tap, side * X_TAP, -0.5)
    tank.set_trunk(("met3", "met4"), TRUNK_W - TRUNK_M3, y_end)

    # VLOW DIVIDER AND ITS CAPACITOR
    y_v = y_vinj - 19.0
    snake_bottom, (xt, yt) = resistor(core, "rl1", -3.0, y_v)
    (xl, yl), leg_top = resistor(core, "rl2", -12.0, y_v)
    cl = Mim(core, "cl", 16.0, y_v + 8.0)

    # ct to the snake's top, the snake's bottom and rl2's top to vlow
    core.to_line(xt, yt, X_CT)
    core.to_line(*snake_bottom, -X_VLOW)
    core.to_line(*leg_top, -X_VLOW)

    # rl2's low end and cl's bottom plate to vss, tied to rl2's guard ring
    core.wire(MET1, [(xl, yl), (xl - 0.74, yl)], 0.3)
    core.via(xl - 0.74, yl, MCON)
    ya = cl.outer[1] + 1.0
    _, xb = cl.bottom_to_met2(ya - 0.4, ya + 0.4)
    core.wire(MET2, [(xl, yl), (xl, ya), (xb, ya)], 0.4)
    core.label(MET2, "vss", xl, ya)

    # the left vss line lands on that met2, and the right one ends on cl's bottom plate, which is vss
    core.via(-X_VSS, ya, VIA2)
    for side in (-1, 1):
        core.wire(MET3, [(side * X_VSS, y_vss), (side * X_VSS, ya)], 0.6)

    # cl's top plate to vlow through met4 and a via3 onto the right vlow line
    ytop = (cl.outer[1] + cl.outer[3]) / 2
    core.rect(MET4, X_VLOW - 0.3, ytop - 1.0, cl.plate_edge(-1) + 0.3, ytop + 1.0)
    core.via(X_VLOW, ytop, VIA3)
    y_join = bank_bottom - 1.0
    y_vlow = min(snake_bottom[1], leg_top[1], ytop, y_join)
    core.wire(MET2, [(-X_VLOW, y_join), (X_VLOW, y_join)], 0.5)
    for side in (-1, 1):
        core.via(side * X_VLOW, y_join, VIA2)
        core.wire(MET3, [(side * X_CT, y_ctbar), (side * X_CT, yt)], 0.6)
        core.wire(MET3, [(side * X_VLOW, bank_top), (side * X_VLOW, y_vlow)], 0.6)

    # bank bits down to the bottom edge
    y_bottom = min(snake_bottom[1], yl, cl.outer[1]) - 3.0
    for bit, x_line in X_B.items():
        core.wire(MET3, [(x_line, y_bottom), (x_line, bank_top)], 0.6)
        core.label(MET3, f"b{bit}", x_line, y_bottom + 0.3)
    return core, tank

def main(mode="gds"):
    if mode not in ("gds", "wiring"):
        sys.exit(f"unknown mode {mode!r}, expected gds or wiring")
    try:
        make_devices(DEVICES, DNWELL_BOX, DEVICES_DIR)
    except RuntimeError as error:
        sys.exit(str(error))

    core, tank = build()
    if mode == "wiring":
        print(report(tank))
        return
    OUT.mkdir(parents=True, exist_ok=True)
    core.lib.write_gds(str(OUT / "ilfd.gds"))
    print(f"wrote {OUT / 'ilfd.gds'}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
