# lcbso_4 layout

from .. import sizing
from . import tap
from .draw import Cell, LayoutError, snap_down
from .sized import devices_of, finger

# Metal1 tracks between the NMOS and VDDH PMOS bands, and the CLKB bus on Metal2 above the VDDL track
LOW_TRACK, MIDDLE_TRACK, HIGH_TRACK = 3.95, 4.29, 4.63
CLKB_BUS = 1.35

# Half the width of a pin's Metal1 pad, and the room left between the CLKB bus and the CLK pin's Metal2 landing
PIN_HALF = 0.13
BUS_TO_PIN = 1.0
SINGLE = ("MP2", "MP3")
DEVICES = ("MN1", "MP1", "MN2", "MN3", "MP2", "MP3", "MN4", "MP4")


def alternate(row, first_is_drain):
    """(drains, sources) of a strip whose columns alternate, starting with a drain or a source."""
    drains = [column for n, column in enumerate(row.columns) if (n % 2 == 0) == first_is_drain]
    sources = [column for column in row.columns if column not in drains]
    return drains, sources


def bus_via(cell, x, y):
    """A Via1 onto a horizontal Metal2 bus, with the bus's wide enclosure along x."""
    r = cell.r
    size = r["V1.a"] / 2
    cell.box("Via1", x - size, y - size, x + size, y + size)
    cell.box("Metal1", x - size - r["V1.c"], y - size - r["V1.c1"], x + size + r["V1.c"], y + size + r["V1.c1"])
    cell.box("Metal2", x - size - r["M2.c1"], y - size - r["M2.c"], x + size + r["M2.c1"], y + size + r["M2.c"])


def pin_x(cell, low, high):
    """The pin grid's x nearest the middle of low to high, refused if none lies inside."""
    step = cell.t["pin_pitch_x"]
    x = round(round((low + high) / 2 / step) * step, 6)
    if not low - 1e-9 <= x <= high + 1e-9:
        raise LayoutError(f"{cell.name}: no pin grid point lies between x = {low:g} and {high:g} um")
    return x


def draw(rules, sized=sizing.SIZING):
    r, t = rules.rules, rules.template
    devices = devices_of("lcbso_4", sized, DEVICES)
    if odd := sorted(name for name, size in devices.items() if name.startswith("MN") and abs(size["l"] - r["Gat.a3"]) > 1e-9):
        raise LayoutError(f"lcbso_4: every NMOS is drawn at {r['Gat.a3']:g} um on one pitch, and {', '.join(odd)} is not")
    if several := [name for name in SINGLE if devices[name]["fingers"] != 1]:
        raise LayoutError(f"lcbso_4: the CVSL PMOS are drawn as one finger each, and {', '.join(several)} has more")
    cell = Cell("lcbso_4", rules, sites=1)
    edge = r["Cnt.a"] / 2 + r["Cnt.c"]
    half = r["Cnt.a"] / 2
    lower_row = t["gate_row_vddl"]
    pitch = cell.pitch(r["Gat.a3"])
    gap = 2 * edge + r["Act.b"]

    def columns(start, count, step=pitch):
        return [round(start + n * step, 6) for n in range(count)]

    # Find the CVSL PMOS pitches first, since they set how far apart MN3 and MN2 must stand
    mp3_pitch, mp2_pitch = cell.pitch(devices["MP3"]["l"]), cell.pitch(devices["MP2"]["l"])

    # Place the NMOS strips: MN3 (drain first), MN2 (drain last), MN1, then MN4
    first = t["side_clearance"] + edge
    mn3 = cell.transistors("nmos", columns(first, devices["MN3"]["fingers"] + 1), **finger(devices, "lcbso_4", "MN3"), reach=lower_row)
    count = devices["MN2"]["fingers"] + 1
    least = first + mp3_pitch + mp2_pitch + gap
    start = max(mn3.columns[-1].x + gap, least - (count - 1) * pitch)
    mn2 = cell.transistors("nmos", columns(start, count), **finger(devices, "lcbso_4", "MN2"), reach=lower_row)
    mn1 = cell.transistors("nmos", columns(mn2.columns[-1].x + gap, devices["MN1"]["fingers"] + 1), **finger(devices, "lcbso_4", "MN1"), reach=lower_row)
    mn4 = cell.transistors("nmos", columns(mn1.columns[-1].x + gap, devices["MN4"]["fingers"] + 1), **finger(devices, "lcbso_4", "MN4"), reach=lower_row)
    xb_nmos, mn3_sources = alternate(mn3, True)
    x_nmos, mn2_sources = alternate(mn2, (count - 1) % 2 == 0)
    clkb_nmos, mn1_sources = alternate(mn1, False)
    y_nmos, mn4_sources = alternate(mn4, False)

    # Put MP3 over MN3's first drain and MP2 over MN2's last, one finger each
    mp3 = cell.transistors("vddh_pmos", columns(mn3.columns[0].x, 2, mp3_pitch), **finger(devices, "lcbso_4", "MP3"), reach=MIDDLE_TRACK)
    mp2 = cell.transistors("vddh_pmos", columns(mn2.columns[-1].x - mp2_pitch, 2, mp2_pitch), **finger(devices, "lcbso_4", "MP2"), reach=HIGH_TRACK)

    # Put MP4 over MN4 with its drains over MN4's drains, and MP1 under MN4 between its gates
    mp4_count = devices["MP4"]["fingers"] + 1
    if mp4_count > len(mn4.columns) - 1:
        raise LayoutError("lcbso_4: MP4 has more fingers than MN4 has room for above it")
    mp4 = cell.transistors("vddh_pmos", [column.x for column in mn4.columns[1:1 + mp4_count]], **finger(devices, "lcbso_4", "MP4"), reach=HIGH_TRACK)
    mp1_count = devices["MP1"]["fingers"] + 1
    if mp1_count > len(mn4.gates):
        raise LayoutError("lcbso_4: MP1 has more fingers than MN4 has gates above it")
    mp1 = cell.transistors("vddl_pmos", [gate for gate, _ in mn4.gates[:mp1_count]], **finger(devices, "lcbso_4", "MP1"), reach=lower_row)
    y_pmos, mp4_sources = alternate(mp4, True)
    clkb_pmos, mp1_sources = alternate(mp1, False)

    cell.fit()
    cell.frame()

    # Tie the sources to the rails and MP1's to the VDDL track
    for column in mn3_sources + mn2_sources + mn1_sources + mn4_sources:
        cell.strap(column, 0)
    for column in (mp3.columns[1], mp2.columns[0], *mp4_sources):
        cell.strap(column, cell.height)
    track = sum(t["vddl_track"]) / 2
    for column in mp1_sources:
        cell.via1(column.x, track)

    # Join each strip's drains on the low track: XB over MN3, X over MN2, Y over MN4
    for drains in (xb_nmos, x_nmos, y_nmos):
        for column in drains:
            cell.strap(column, LOW_TRACK + r["M1.a"] / 2)
        cell.run(drains[0].x, drains[-1].x, LOW_TRACK)
    for column in y_pmos:
        cell.strap(column, LOW_TRACK - r["M1.a"] / 2)

    # Take XB and X up to the CVSL PMOS drains
    cell.strap(xb_nmos[0], mp3.columns[0].high + r["M1.c1"])
    cell.strap(x_nmos[-1], mp2.columns[1].high + r["M1.c1"])

    # Cross-couple: X to MP3's gate on the middle track, XB to MP2's gate on the high track
    # Snap each contact to the grid, since a gate of odd length has its centre half a grid step off
    x_gate, xb_gate = snap_down(mp3.gates[0][0]), snap_down(mp2.gates[0][0])
    cell.contact_on_poly(x_gate, MIDDLE_TRACK)
    cell.run(x_gate, x_nmos[-1].x, MIDDLE_TRACK)
    cell.contact_on_poly(xb_gate, HIGH_TRACK)
    cell.run(xb_nmos[0].x, xb_gate, HIGH_TRACK)

    # Carry XB on poly from MP2's gate to MP4's gates, under the PMOS band
    poly_low = round(t["vddh_pmos"][0] - r["Gat.c"], 6)
    bar = r["Cnt.a"] + 2 * r["Cnt.d"]
    cell.box("GatPoly", mp2.gates[0][0] - mp2.gates[0][1] / 2, poly_low - bar, mp4.gates[-1][0] + mp4.gates[-1][1] / 2, poly_low)

    # Join the CLK gates of MN2, MN1, MN4 and MP1 on poly at the lower gate row
    bar_low, bar_high = lower_row - bar / 2, lower_row + bar / 2
    cell.box("GatPoly", mn2.gates[0][0] - mn2.gates[0][1] / 2, bar_low, mn4.gates[-1][0] + mn4.gates[-1][1] / 2, bar_high)

    # Join MN3's CLKB gates on their own poly, and bring CLKB down to its Metal2 bus
    clkb_gate = mn3.gates[0][0]
    cell.box("GatPoly", mn3.gates[0][0] - mn3.gates[0][1] / 2, bar_low, mn3.gates[-1][0] + mn3.gates[-1][1] / 2, bar_high)
    cell.contact_on_poly(clkb_gate, lower_row)
    # Fill the Metal1 from the via to the contact as wide as the contact's, to leave no notch
    landing = half + r["M1.c1"]
    cell.box("Metal1", clkb_gate - landing, CLKB_BUS, clkb_gate + landing, lower_row)
    bus_via(cell, clkb_gate, CLKB_BUS)
    for column in clkb_nmos:
        cell.strap(column, CLKB_BUS)
        bus_via(cell, column.x, CLKB_BUS)
    for column in clkb_pmos:
        cell.strap(column, CLKB_BUS)
        bus_via(cell, column.x, CLKB_BUS)
    bus_end = clkb_pmos[-1].x
    cell.box("Metal2", clkb_gate - r["V1.a"] / 2 - r["M2.c1"], CLKB_BUS - r["V1.a"] / 2 - r["M2.c"],
             bus_end + r["V1.a"] / 2 + r["M2.c1"], CLKB_BUS + r["V1.a"] / 2 + r["M2.c"])

    # Contact CLK between two of MN4's source straps, clear of the CLKB bus
    clear = half + r["M1.b"] + PIN_HALF
    later = [column for column in mn4_sources if column.x > bus_end + BUS_TO_PIN]
    if len(later) < 2:
        raise LayoutError("lcbso_4: MN4 leaves no room for the CLK pin right of the CLKB bus")
    clk_x = pin_x(cell, later[0].x + clear, later[1].x - clear)
    cell.contact_on_poly(clk_x, lower_row)
    cell.pin("CLK", "INPUT", clk_x, lower_row)

    # Tie both wells here, because MP1's body is on VDDL and the cell's other PMOS bodies on VDDH
    well_ties(cell, rules, mn3.columns[0].x + pitch / 2, mp2.columns[1].x, mp4.columns[0].x)

    # Put Y on the gate row over MN4, beside MP4
    right = [column for column in y_nmos if column.x > mp4.columns[-1].x]
    low = right[0].x if right else y_nmos[-1].x
    y_x = pin_x(cell, low, y_nmos[-1].x)
    cell.pin("Y", "OUTPUT", y_x, t["gate_row_vddh"])
    return cell


def well_ties(cell, rules, vddl_x, after, before):
    """An N+ tie in each NWell band: VDDL's at vddl_x to the track, VDDH's between two PMOS strips to the rail.

    Gives the two ties' Activ boxes, VDDL's first."""
    r, t = rules.rules, rules.template
    side = r["Cnt.a"] + 2 * r["Cnt.c"]

    # Tie the VDDL well under MN3's first gate, clear of the VSS rail, and wide enough that the hole in pSD meets pSD.l
    low = t["rail_width"] / 2 + r["M1.b"] + r["M1.c1"] - r["Cnt.c"]
    high = t["vddl_pmos"][1] - r["Cnt.c"]
    cut = 2 * r["pSD.d1"]
    wide = max(side, snap_up(rules.areas["pSD.l"] / (high - low + cut)) - cut)
    vddl_box = (vddl_x - wide / 2, low, vddl_x + wide / 2, high)
    tap.well_tie(cell, vddl_box)
    cell.contacts(vddl_box[0] + r["Cnt.c"], vddl_box[1] + r["Cnt.c"], vddl_box[2] - r["Cnt.c"], vddl_box[3] - r["Cnt.c"])
    cell.via1(vddl_x, sum(t["vddl_track"]) / 2)

    # Tie the VDDH well midway between MP2 and MP4, and strap it to the rail
    x = snap_down((after + before) / 2)
    top = t["height"] - t["rail_width"] / 2 - r["M1.b"] - r["M1.c1"] + r["Cnt.c"]
    vddh_box = (x - side / 2, t["vddh_pmos"][0], x + side / 2, top)
    tap.well_tie(cell, vddh_box)
    _, _, _, contacts_top = cell.contacts(vddh_box[0] + r["Cnt.c"], vddh_box[1] + r["Cnt.c"], vddh_box[2] - r["Cnt.c"], vddh_box[3] - r["Cnt.c"])
    cell.box("Metal1", x - r["Cnt.a"] / 2, contacts_top, x + r["Cnt.a"] / 2, t["height"])
    return vddl_box, vddh_box


def snap_up(microns):
    """Round up to the grid's even steps, so that half of it stays on the grid."""
    return round(-snap_down(-microns / 2) * 2, 6)
