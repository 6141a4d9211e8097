# Drawing primitives on the row template

import math
from dataclasses import dataclass, field

import klayout.db as db

from ..rules import GRID

# GDS layers of the kit, by the kit's names
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}
BANDS = ("vddl_pmos", "nmos", "vddh_pmos")


class LayoutError(Exception):
    pass


def nm(microns):
    """Microns to database units, refusing a point off the kit's grid."""
    value = round(microns * 1000)
    if abs(value - microns * 1000) > 0.01 or value % round(GRID * 1000):
        raise LayoutError(f"{microns:.6g} um is off the {GRID:g} um grid")
    return value


def snap_down(microns):
    step = round(GRID * 1000)
    return math.floor(round(microns * 1000, 3) / step) * step / 1000


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    point: tuple


@dataclass
class Column:
    """A column of contacts on a source or drain: its centre x and the contacts' extent in y."""

    x: float
    low: float
    high: float


@dataclass
class Row:
    band: str
    active: tuple  # (x0, y0, x1, y1)
    columns: list
    gates: list  # (x centre, length)


@dataclass
class Cell:
    name: str
    rules: object
    sites: int
    kind: str = "CORE"
    shapes: dict = field(default_factory=dict)
    holes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    @property
    def width(self):
        return round(self.sites * self.t["site_width"], 6)

    @property
    def height(self):
        return self.t["height"]

    @property
    def t(self):
        return self.rules.template

    @property
    def r(self):
        return self.rules.rules

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: an empty {layer} box ({x0:g}, {y0:g}; {x1:g}, {y1:g})")
        self.shapes.setdefault(layer, db.Region()).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def cut(self, layer, x0, y0, x1, y1):
        self.holes.setdefault(layer, db.Region()).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def region(self, layer):
        return (self.shapes.get(layer, db.Region()) - self.holes.get(layer, db.Region())).merged()

    def layout(self):
        """The cell in a new klayout Layout, with its shapes merged layer by layer."""
        target = db.Layout()
        target.dbu = 0.001
        top = target.create_cell(self.name)
        for layer, (number, datatype) in LAYERS.items():
            if layer in self.shapes:
                top.shapes(target.layer(number, datatype)).insert(self.region(layer))
        for layer, text, x, y in self.labels:
            top.shapes(target.layer(*LAYERS[layer])).insert(db.Text(text, nm(x), nm(y)))
        return target

    # Contacts and vias

    def contact_on_poly(self, x, y):
        half, r = self.r["Cnt.a"] / 2, self.r
        self.box("Cont", x - half, y - half, x + half, y + half)
        self.box("GatPoly", x - half - r["Cnt.d"], y - half - r["Cnt.d"], x + half + r["Cnt.d"], y + half + r["Cnt.d"])
        self.box("Metal1", x - half - r["M1.c1"], y - half, x + half + r["M1.c1"], y + half)

    def contact_on_gate(self, gate, x, y):
        """A gate contact at (x, y), with poly back to the gate's centre line."""
        self.contact_on_poly(x, y)
        half = self.r["Cnt.a"] / 2 + self.r["Cnt.d"]
        if abs(x - gate) > 1e-9:
            self.box("GatPoly", min(x, gate), y - half, max(x, gate), y + half)

    def via1(self, x, y):
        half, r = self.r["V1.a"] / 2, self.r
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - half - r["V1.c"], y - half - r["V1.c1"], x + half + r["V1.c"], y + half + r["V1.c1"])
        self.box("Metal2", x - half - r["M2.c"], y - half - r["M2.c1"], x + half + r["M2.c"], y + half + r["M2.c1"])

    def contacts(self, x0, y0, x1, y1):
        """An array of contacts on the least pitch, centred in a window, with Metal1 over them."""
        size, space = self.r["Cnt.a"], self.r["Cnt.b"]
        across = [max(1, math.floor((x1 - x0 - size) / (size + space) + 1e-9) + 1),
                  max(1, math.floor((y1 - y0 - size) / (size + space) + 1e-9) + 1)]
        if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
            raise LayoutError(f"{self.name}: no contact fits in ({x0:g}, {y0:g}; {x1:g}, {y1:g})")
        left = x0 + snap_down((x1 - x0 - across[0] * size - (across[0] - 1) * space) / 2)
        bottom = y0 + snap_down((y1 - y0 - across[1] * size - (across[1] - 1) * space) / 2)
        for i in range(across[0]):
            for j in range(across[1]):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box("Cont", x, y, x + size, y + size)
        right, top = left + across[0] * size + (across[0] - 1) * space, bottom + across[1] * size + (across[1] - 1) * space
        self.box("Metal1", left, bottom - self.r["M1.c1"], right, top + self.r["M1.c1"])
        return left, bottom, right, top

    # Transistors

    def pitch(self, length):
        """Contact column to contact column across one gate, at exactly Cnt.f on both sides."""
        return round(self.r["Cnt.a"] + 2 * self.r["Cnt.f"] + length, 6)

    def columns(self, count):
        """Centres of contact columns from the left edge, one contacted NMOS gate pitch apart."""
        first = self.t["side_clearance"] + self.r["Cnt.c"] + self.r["Cnt.a"] / 2
        return [round(first + n * self.pitch(self.r["Gat.a3"]), 6) for n in range(count)]

    def columns_from(self, start, count, length):
        """Centres of contact columns from start, one contacted pitch across gates of that length apart."""
        return [round(start + n * self.pitch(length), 6) for n in range(count)]

    def run(self, x0, x1, y):
        """A Metal1 track at y between two contact columns, as wide as a contact at both ends."""
        half = self.r["Cnt.a"] / 2
        self.box("Metal1", min(x0, x1) - half, y - self.r["M1.a"] / 2, max(x0, x1) + half, y + self.r["M1.a"] / 2)

    def contact_window(self, band, low, high):
        """Where contacts may sit on an Activ from low to high in this band, clear of the rails."""
        r, t = self.r, self.t
        low, high = low + r["Cnt.c"], high - r["Cnt.c"]
        if band == "vddh_pmos":
            high = min(high, t["height"] - t["rail_width"] / 2 - r["M1.b"] - r["M1.c1"])
        if band == "vddl_pmos":
            low = max(low, t["rail_width"] / 2 + r["M1.b"] + r["M1.c1"])
        return low, high

    def transistors(self, band, xs, width, length, reach=None):
        """Fingers on one Activ strip through the contact columns xs, with a gate between each pair.

        The strip lies on the band's edge nearest the gate rows. reach extends every gate's
        poly to that y, where a gate contact will be placed."""
        if band not in BANDS:
            raise LayoutError(f"{self.name}: no band {band}")
        shortest = self.r["Gat.a3"] if band == "nmos" else self.r["Gat.a4"]
        if length < shortest - 1e-9:
            raise LayoutError(f"{self.name}: a {length:g} um gate in the {band} band is under the 3.3 V device's {shortest:g} um")
        low, high = self.t[band]
        if width > high - low + 1e-9:
            raise LayoutError(f"{self.name}: a {width:g} um finger is wider than the {band} band ({high - low:g} um)")
        if band == "vddh_pmos":
            high = low + width
        else:
            low = high - width
        r = self.r
        edge = r["Cnt.a"] / 2 + r["Cnt.c"]
        active = (xs[0] - edge, low, xs[-1] + edge, high)
        self.box("Activ", *active)
        window = self.contact_window(band, low, high)
        columns = []
        for x in xs:
            _, bottom, _, top = self.contacts(x - r["Cnt.a"] / 2, window[0], x + r["Cnt.a"] / 2, window[1])
            columns.append(Column(x, bottom, top))
        gates = []
        for left, right in zip(xs, xs[1:]):
            centre = round((left + right) / 2, 6)
            space = (right - left - r["Cnt.a"] - length) / 2
            if space < r["Cnt.f"] - 1e-9:
                raise LayoutError(f"{self.name}: a {length:g} um gate leaves {space:.3f} um to its contacts, under Cnt.f")
            y0, y1 = low - r["Gat.c"], high + r["Gat.c"]
            if reach is not None:
                y0, y1 = min(y0, reach), max(y1, reach)
            self.box("GatPoly", centre - length / 2, y0, centre + length / 2, y1)
            gates.append((centre, length))
        return Row(band, active, columns, gates)

    # Template

    def fit(self):
        """Take the fewest sites that leave every Activ its side clearance from the right edge."""
        right = self.region("Activ").bbox().right / 1000 + self.t["side_clearance"]
        self.sites = math.ceil(round(right / self.t["site_width"], 6))

    def frame(self):
        """Boundary, rails, wells, implant, ThickGateOx and the VDDL track."""
        t, width, height = self.t, self.width, self.height
        self.box("prBoundary", 0, 0, width, height)
        rail = t["rail_width"] / 2
        for name, y, use in (("VSS", 0, "GROUND"), ("VDDH", height, "POWER")):
            self.box("Metal1", 0, y - rail, width, y + rail)
            self.box("Metal1.pin", 0, y - rail, width, y + rail)
            self.label(name, "INOUT", use, "Metal1", width / 2, y)
        self.box("Metal2", 0, t["vddl_track"][0], width, t["vddl_track"][1])
        self.box("Metal2.pin", 0, t["vddl_track"][0], width, t["vddl_track"][1])
        self.label("VDDL", "INOUT", "POWER", "Metal2", width / 2, sum(t["vddl_track"]) / 2)
        for band in ("vddl_nwell", "vddh_nwell"):
            self.box("NWell", 0, t[band][0], width, t[band][1])
        for band in ("psd_low", "psd_high"):
            self.box("pSD", 0, t[band][0], width, t[band][1])
        self.box("ThickGateOx", 0, t["thickgateox"][0], width, t["thickgateox"][1])

    def label(self, name, direction, use, layer, x, y):
        self.labels.append((f"{layer}.text", name, x, y))
        self.pins.append(Pin(name, direction, use, layer, (x, y)))

    def pin(self, name, direction, x, y, column=None):
        """A signal pin: a Metal1 pad centred on a grid point, large enough for a Via1 and for M1.d.

        With a column, Metal1 joins the pad to that contact column."""
        t = self.t
        for value, pitch, axis in ((x, t["pin_pitch_x"], "x"), (y, t["pin_pitch_y"], "y")):
            if not math.isclose(value / pitch, round(value / pitch), abs_tol=1e-6):
                raise LayoutError(f"{self.name}: pin {name} at {axis} = {value:g} is off the {pitch:g} um pin grid")
        half_x = max(self.r["V1.a"] / 2 + self.r["V1.c"], 0.13)
        half_y = max(self.r["V1.a"] / 2 + self.r["V1.c1"], snap_down(self.rules.areas["M1.d"] / (4 * half_x)) + GRID)
        self.box("Metal1", x - half_x, y - half_y, x + half_x, y + half_y)
        self.box("Metal1.pin", x - half_x, y - half_y, x + half_x, y + half_y)
        if column is not None and abs(column.x - x) > 1e-9:
            self.box("Metal1", min(x, column.x), y - self.r["M1.a"] / 2, max(x, column.x), y + self.r["M1.a"] / 2)
        self.label(name, direction, "SIGNAL", "Metal1", x, y)

    def grid_y(self, column):
        """The pin grid's y nearest the middle of a contact column."""
        pitch = self.t["pin_pitch_y"]
        return round(round((column.low + column.high) / 2 / pitch) * pitch, 6)

    def strap(self, column, to_y):
        """Metal1 along a contact column to a given height, such as a rail or a gate row."""
        half = self.r["Cnt.a"] / 2
        low, high = min(column.low - self.r["M1.c1"], to_y), max(column.high + self.r["M1.c1"], to_y)
        self.box("Metal1", column.x - half, low, column.x + half, high)
