"""Series resistance and current density of the drawn ILFD core's wiring.

Extraction is capacitance-only, so the tank's wiring resistance is computed here from the
pieces that layout/ilfd.py draws and goes into the coil's model as one series resistance.
"""
import math

# KIT FIGURES
# Sheet and contact resistance: the SKY130 Magic technology description, extract section
# (style ngspice, nominal), in ohm a square and ohm a cut.
SHEET_OHM = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.0285}
CUT_OHM = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}
# Current limits at Tj = 90 C: the SKY130 high-density standard cell library's technology LEF,
# layer sections (DCCURRENTDENSITY AVERAGE, ACCURRENTDENSITY RMS). It gives no rms figure for
# cuts, so a cut's rms current is held to its DC average limit.
DC_MA_PER_UM = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
RMS_MA_PER_UM = {"met1": 6.1, "met2": 6.1, "met3": 14.9, "met4": 14.9, "met5": 22.34}
DC_MA_PER_CUT = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}

# TANK
MIM_F_PER_UM2 = 2.0e-15  # cap_mim_m3_1 at nominal
COIL_H = 3.0e-9  # differential, cells/ilfd_coil.spice
OUTPUT_HZ = 2.0e9
CENTRE_CODE = 7  # bank code whose tank runs at OUTPUT_HZ at tt (the ilfd bench's chosen code)
SWING_V = 0.35  # one side's peak, above the largest the ilfd benches print (0.333 V, the core alone at ss, 29.6 um injection)
SUPPLY_MA = 5.7  # ct, vdd and vss: the ilfd bench at ff, 10.56 mW over 1.89 V (5.59 mA), signoff sim on the working tree of 3fabffc, rounded up


def parallel(*values):
    return 1.0 / sum(1.0 / v for v in values)


def sheet(layers):
    """Sheet resistance of metals stacked and joined along their length."""
    return parallel(*(SHEET_OHM[layer] for layer in layers))


class Piece:
    """One wire (layers, length, width) or one array of cuts (kind, count) in a path."""

    def __init__(self, what, layers=(), length=0.0, width=0.0, kind="", cuts=0):
        if kind:
            if cuts < 1:
                raise ValueError(f"{what}: an array needs at least one cut")
        elif length <= 0 or width <= 0 or not layers:
            raise ValueError(f"{what}: a wire needs layers, a length and a width")
        self.what, self.layers, self.length, self.width, self.kind, self.cuts = what, tuple(layers), length, width, \
            kind, cuts

    @property
    def ohm(self):
        if self.kind:
            return CUT_OHM[self.kind] / self.cuts
        return sheet(self.layers) * self.length / self.width

    def load(self, current_ma):
        """Current per um of width, or per cut, and the kit's limit for it."""
        if self.kind:
            return current_ma / self.cuts, DC_MA_PER_CUT[self.kind]
        return current_ma / self.width, sum(DC_MA_PER_UM[layer] for layer in self.layers)

    def rms_limit(self):
        if self.kind:
            return DC_MA_PER_CUT[self.kind]
        return sum(RMS_MA_PER_UM[layer] for layer in self.layers)


class Tank:
    """The tank as two trunks with capacitor rungs between them.

    Each rung taps both trunks at one height. The trunk current at a height is the
    current of the rungs below it, and a rung's current is in proportion to its
    capacitance, so a piece of resistance R carrying the fraction a of the coil's
    current adds a^2 R in series with the coil.
    """

    def __init__(self, top):
        self.top = top
        self.trunk = None  # (layers, width)
        self.rungs = []  # (name, y, bit or None, capacitance, [Piece])
        self.supply = []  # (net, Piece)
        self.bottom = None

    def set_trunk(self, layers, width, bottom):
        self.trunk = (tuple(layers), width)
        self.bottom = bottom

    def rung(self, name, y, capacitance, pieces, bit=None):
        self.rungs.append((name, y, bit, capacitance, list(pieces)))

    def supply_piece(self, net, piece, share=1.0):
        """A piece of a supply path that carries share of SUPPLY_MA."""
        self.supply.append((net, piece, share))

    def capacitance(self, name, bit, capacitance, code):
        if bit is None:
            return capacitance
        return capacitance if code >> bit & 1 else 0.0

    def total(self, code):
        """Whole tank capacitance at a code: the resonance at OUTPUT_HZ fixes it at the centre code,
        and what the rungs do not hold (devices, wires, the coil) stays the same at every code."""
        centre = 1.0 / ((2 * math.pi * OUTPUT_HZ) ** 2 * COIL_H)
        rest = centre - sum(self.capacitance(n, b, c, CENTRE_CODE) for n, _, b, c, _ in self.rungs)
        if rest < 0:
            raise ValueError("the rungs hold more than the whole tank at the centre code")
        return rest + sum(self.capacitance(n, b, c, code) for n, _, b, c, _ in self.rungs)

    def trunk_segments(self, code):
        """(y_top, y_bottom, fraction of the coil current) down one trunk."""
        layers, width = self.trunk
        total = self.total(code)
        edges = sorted({self.top, self.bottom} | {y for _, y, _, _, _ in self.rungs}, reverse=True)
        segments = []
        for upper, lower in zip(edges, edges[1:]):
            below = sum(self.capacitance(n, b, c, code) for n, y, b, c, _ in self.rungs if y <= lower)
            segments.append((upper, lower, below / total))
        return segments

    def series_ohm(self, code):
        """Resistance in series with the coil that dissipates what the wiring does, at one code."""
        layers, width = self.trunk
        total = self.total(code)
        ohm = 0.0
        for upper, lower, fraction in self.trunk_segments(code):
            ohm += 2 * fraction ** 2 * sheet(layers) * (upper - lower) / width
        for name, _, bit, capacitance, pieces in self.rungs:
            fraction = self.capacitance(name, bit, capacitance, code) / total
            ohm += fraction ** 2 * sum(piece.ohm for piece in pieces)
        return ohm

    def worst(self, codes=16):
        values = [(self.series_ohm(code), code) for code in range(codes)]
        return max(values)

    def coil_current_ma(self, code):
        """rms current in the coil at SWING_V."""
        return 2 * SWING_V * 2 * math.pi * OUTPUT_HZ * self.total(code) / math.sqrt(2) * 1e3

    def current_table(self, codes=16):
        """Rows (net, piece, current, per um or cut, limit) at the largest current over codes."""
        rows = []
        layers, width = self.trunk
        trunk = Piece("trunk", layers, 1.0, width)
        top = max(self.coil_current_ma(code) * max(f for _, _, f in self.trunk_segments(code))
                  for code in range(codes))
        rows.append(("tank", "trunk, top segment", "rms", top, top / width, trunk.rms_limit()))
        for name, _, bit, capacitance, pieces in self.rungs:
            current = max(self.coil_current_ma(code) * self.capacitance(name, bit, capacitance, code)
                          / self.total(code) for code in range(codes))
            for piece in pieces:
                per, _ = piece.load(current)
                rows.append(("tank", f"{name}, {piece.what}", "rms", current, per, piece.rms_limit()))
        for net, piece, share in self.supply:
            per, limit = piece.load(share * SUPPLY_MA)
            rows.append((net, piece.what, "dc", share * SUPPLY_MA, per, limit))
        return rows


def report(tank):
    ohm, code = tank.worst()
    lines = [f"series resistance of the core's tank wiring: {ohm:.3f} ohm at code {code} "
             f"(code 0 {tank.series_ohm(0):.3f}, code {CENTRE_CODE} {tank.series_ohm(CENTRE_CODE):.3f})", ""]
    lines.append("| net | piece | kind | current (mA) | per um or cut (mA) | limit (mA) |")
    lines.append("|---|---|---|---|---|---|")
    for net, what, kind, current, per, limit in tank.current_table():
        lines.append(f"| {net} | {what} | {kind} | {current:.2f} | {per:.3f} | {limit:.2f} |")
    return "\n".join(lines)
