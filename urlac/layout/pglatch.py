# pglatch layout

import math

import klayout.db as db

from .. import sizing
from .draw import Cell, Column, LayoutError, Row, nm
from .sized import devices_of, single

DEVICES = ("MN1", "MP1", "MN2", "MP2", "MN3", "MP3", "MP4", "MP5", "MN5", "MN4", "MP6", "MN6")
BANDS = {"MN": "nmos", "MP": "vddh_pmos"}


def draw(rules, sized=sizing.SIZING):
    r, t = rules.rules, rules.template
    # Read the sizes, refusing any that the strips can't hold
    devices = devices_of("pglatch", sized, DEVICES)
    for name in DEVICES:
        band, width = BANDS[name[:2]], devices[name]["w"]
        room = t[band][1] - t[band][0]
        if width > room + 1e-9:
            raise LayoutError(f"pglatch: {name}'s {width:g} um finger is wider than the {band} band ({room:g} um)")
    inverters = {"nmos": single(devices, "pglatch", "MN1", "MN3"), "vddh_pmos": single(devices, "pglatch", "MP1", "MP3")}
    passing = {"nmos": single(devices, "pglatch", "MN2"), "vddh_pmos": single(devices, "pglatch", "MP2")}
    keepers = {"nmos": single(devices, "pglatch", "MN5", "MN4"), "vddh_pmos": single(devices, "pglatch", "MP4", "MP5")}
    outputs = {"nmos": single(devices, "pglatch", "MN6"), "vddh_pmos": single(devices, "pglatch", "MP6")}
    if abs(outputs["nmos"]["width"] - keepers["nmos"]["width"]) > 1e-9:
        raise LayoutError("pglatch: MN6 shares its VSS column with MN4, so MN6 and MN4 must be equally wide")

    cell = Cell("pglatch", rules, sites=1)
    half, pad = r["Cnt.a"] / 2, r["Cnt.a"] / 2 + r["Cnt.d"]
    edge = half + r["Cnt.c"]
    gap = 2 * edge + r["Act.b"]
    upper_row, lower_row = t["gate_row_vddh"], t["gate_row_vddl"]
    pitch_x = t["pin_pitch_x"]
    contact_half = half + r["M1.c1"]

    # Space series gates as if a contact column lay between them
    # The kit keeps 3.3 V gates on one strip 0.25 um apart (Gat.b1, not in the table), and the contact pitch covers that.
    series = r["Cnt.a"] + 2 * r["Cnt.f"]

    # Set every gate beside the shared X column Gat.d clear of the column's diffusion
    # A narrow keeper strip ends inside a wide pass strip there, so its gate must clear the wider diffusion, and the
    # pass gates are set back as far so that each shares straight poly with a keeper gate.
    beside = edge + r["Gat.d"]

    def strip(band, size, span, contacted, gates):
        """An Activ strip from span[0] to span[1] with gates at the given centres, contacted only at some columns."""
        low, high = t[band]
        low, high = (low, low + size["width"]) if band == "vddh_pmos" else (high - size["width"], high)
        active = (round(span[0] - edge, 6), low, round(span[1] + edge, 6), high)
        cell.box("Activ", *active)
        window = cell.contact_window(band, low, high)
        found = []
        for x in contacted:
            _, bottom, _, top = cell.contacts(x - half, window[0], x + half, window[1])
            found.append(Column(x, bottom, top))
        length = size["length"]
        for centre in gates:
            cell.box("GatPoly", centre - length / 2, low - r["Gat.c"], centre + length / 2, high + r["Gat.c"])
        return Row(band, active, found, [(round(centre, 6), length) for centre in gates])

    def extend(row, index, y):
        """A gate's poly across its strip and on to y, where a bar or a contact will be placed."""
        centre, length = row.gates[index]
        cell.box("GatPoly", centre - length / 2, min(y, row.active[1]), centre + length / 2, max(y, row.active[3]))

    def bar(x0, x1, y):
        cell.box("GatPoly", min(x0, x1), y - pad, max(x0, x1), y + pad)

    def pin_pad(x, y):
        """The Metal1 pad of the pin at (x, y), as drawn."""
        point = db.Region(db.Box(nm(x), nm(y), nm(x) + 1, nm(y) + 1))
        return cell.region("Metal1.pin").interacting(point).bbox()

    def pin_on(name, direction, column, y):
        """A pin at the grid point nearest a strap, joined to it as tall as the pad to leave no notch."""
        x = round(round(column.x / pitch_x) * pitch_x, 6)
        cell.pin(name, direction, x, y)
        box = pin_pad(x, y)
        cell.box("Metal1", min(x, column.x) - half, box.bottom / 1000, max(x, column.x) + half, box.top / 1000)

    # Place the clock and X inverters on shared columns: CLKB drain, sources, XB drain
    left = cell.columns_from(t["side_clearance"] + edge, 3, max(size["length"] for size in inverters.values()))
    inverter = {band: cell.transistors(band, left, **size, reach=upper_row) for band, size in inverters.items()}
    clkb, xb = inverter["nmos"].columns[0], inverter["nmos"].columns[2]

    # Place MP4 and MP5 in series from VDDH to X
    mp_length = keepers["vddh_pmos"]["length"]
    vddh = round(left[-1] + gap, 6)
    mp4 = vddh + half + r["Cnt.f"] + mp_length / 2
    mp5 = mp4 + mp_length + series
    x_column = round(mp5 + mp_length / 2 + beside, 6)
    keeper_p = strip("vddh_pmos", keepers["vddh_pmos"], (vddh, x_column), [vddh], [mp4, mp5])

    # Place the pass gate on X: MN2 left of it under MP5 (CLK), MP2 right of it over MN5 (CLKB)
    # D is left on MN2's far side and on MP2's far side, so it crosses X below the NMOS.
    pass_lengths = {band: size["length"] for band, size in passing.items()}
    mn2 = x_column - beside - pass_lengths["nmos"] / 2
    d_left = round(mn2 - pass_lengths["nmos"] / 2 - r["Cnt.f"] - half, 6)
    if d_left - edge < inverter["nmos"].active[2] + r["Act.b"] - 1e-9:
        raise LayoutError("pglatch: MN2's strip runs into the inverters' strip")
    pass_n = strip("nmos", passing["nmos"], (d_left, x_column), [d_left, x_column], [mn2])
    mp2 = x_column + beside + pass_lengths["vddh_pmos"] / 2
    d_right = round(mp2 + pass_lengths["vddh_pmos"] / 2 + r["Cnt.f"] + half, 6)
    pass_p = strip("vddh_pmos", passing["vddh_pmos"], (x_column, d_right), [x_column, d_right], [mp2])

    # Place MN5 and MN4 in series from X to VSS
    mn_length = keepers["nmos"]["length"]
    mn5 = x_column + beside + mn_length / 2
    mn4 = mn5 + mn_length + series
    vss = round(mn4 + mn_length / 2 + r["Cnt.f"] + half, 6)
    if vss - d_right < r["Cnt.a"] + r["M1.b"] - 1e-9:
        raise LayoutError("pglatch: MP2's D strap comes down too close to MN4's VSS column")
    keeper_n = strip("nmos", keepers["nmos"], (x_column, vss), [vss], [mn5, mn4])
    for row, index in ((keeper_p, 1), (pass_n, 0), (keeper_n, 0), (pass_p, 0)):
        extend(row, index, upper_row)

    # Put the output inverter on MN4's VSS column
    if vss - edge < pass_p.active[2] + r["Act.b"] - 1e-9:
        raise LayoutError("pglatch: MP2's strip runs into MP6's")
    out = cell.columns_from(vss, 2, max(size["length"] for size in outputs.values()))
    output = {band: cell.transistors(band, out, **size, reach=upper_row) for band, size in outputs.items()}

    cell.fit()
    cell.frame()

    # Tie the sources to the rails
    for column in (inverter["nmos"].columns[1], keeper_n.columns[0]):
        cell.strap(column, 0)
    for column in (inverter["vddh_pmos"].columns[1], keeper_p.columns[0], output["vddh_pmos"].columns[0]):
        cell.strap(column, cell.height)

    # Join the drains across the gap: CLKB, XB, X and Q
    pairs = [(clkb, inverter["vddh_pmos"].columns[0]), (xb, inverter["vddh_pmos"].columns[2]),
             (pass_n.columns[1], pass_p.columns[0]), (output["nmos"].columns[1], output["vddh_pmos"].columns[1])]
    for low, high in pairs:
        cell.strap(low, high.high + r["M1.c1"])

    # Put D on MP2's drain strap in the gap
    d_pmos = pass_p.columns[1]
    pin_on("D", "INPUT", d_pmos, upper_row)

    # Find a Metal1 track in the gap clear of the NMOS contacts, and one clear of the PMOS contacts
    low_track = round(t["nmos"][1] - r["Cnt.c"] + r["M1.c1"] + r["M1.b"] + r["M1.a"] / 2, 6)
    high_track = round(t["vddh_pmos"][0] + r["Cnt.c"] - r["M1.c1"] - r["M1.b"] - r["M1.a"] / 2, 6)

    # Take X to the X inverter's gate on the low track
    # Poly carries X under the XB strap, so the contact sits just right of it.
    x_contact = round(xb.x + half + r["M1.b"] + contact_half, 6)
    cell.contact_on_gate(inverter["nmos"].gates[1][0], x_contact, low_track)
    cell.run(x_contact, x_column, low_track)

    # Feed XB to MP4 on the high track
    extend(keeper_p, 0, high_track)
    cell.contact_on_poly(keeper_p.gates[0][0], high_track)
    cell.run(xb.x, keeper_p.gates[0][0], high_track)

    # Join the CLK gates on poly at the lower gate row, with the pin right of the inverters' VSS strap
    extend(inverter["nmos"], 0, lower_row)
    extend(pass_n, 0, lower_row)
    bar(inverter["nmos"].gates[0][0], pass_n.gates[0][0], lower_row)
    clk_x = round(math.ceil(round((left[1] + half + r["M1.b"] + contact_half) / pitch_x, 6)) * pitch_x, 6)
    if clk_x > pass_n.gates[0][0]:
        raise LayoutError("pglatch: no pin grid point on the CLK bar is clear of the VSS strap")
    cell.contact_on_poly(clk_x, lower_row)
    cell.pin("CLK", "INPUT", clk_x, lower_row)

    # Carry CLKB on poly below the CLK bar, from the inverter's drain to MN5 and MP2
    clkb_row = round(lower_row - 2 * pad - r["Gat.b"], 6)
    extend(keeper_n, 0, clkb_row)
    bar(clkb.x, keeper_n.gates[0][0], clkb_row)
    cell.contact_on_poly(clkb.x, clkb_row)
    cell.strap(clkb, clkb_row)

    # Take XB under the core to MN4 one Metal1 space above the CLK pin, and on to MN6 on poly
    xb_row = round(pin_pad(clk_x, lower_row).top / 1000 + r["M1.b"] + r["M1.a"] / 2, 6)
    extend(keeper_n, 1, xb_row)
    extend(output["nmos"], 0, xb_row)
    bar(keeper_n.gates[1][0], output["nmos"].gates[0][0], xb_row)
    cell.contact_on_poly(keeper_n.gates[1][0], xb_row)
    cell.strap(xb, xb_row - r["M1.a"] / 2)
    cell.run(xb.x, keeper_n.gates[1][0], xb_row)

    # Join D's two drains one Metal1 space above XB, under the X column
    # MP2's D strap comes down over the diffusion between MN5 and MN4, which has no contact.
    d_row = round(xb_row + r["M1.a"] + r["M1.b"], 6)
    if pass_n.columns[1].low - r["M1.c1"] - r["M1.b"] - r["M1.a"] / 2 < d_row - 1e-9:
        raise LayoutError(f"pglatch: MN2 at {passing['nmos']['width']:g} um reaches down onto the D track below it")
    d_nmos = pass_n.columns[0]
    for column in (d_nmos, d_pmos):
        cell.strap(column, d_row - r["M1.a"] / 2)
    cell.run(d_nmos.x, d_pmos.x, d_row)

    pin_on("Q", "OUTPUT", output["nmos"].columns[1], upper_row)
    return cell
