# Template check of a drawn cell

import math

import klayout.db as db

from .draw import nm

SIDE = 10  # nm: the strip along each side edge in which the row's layers must match the template


def box(x0, y0, x1, y1):
    return db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def faults(cell):
    """Every way in which the drawn cell leaves the row template, as sentences; empty when it keeps to it."""
    t, r = cell.t, cell.r
    width, height = cell.width, cell.height
    found = []
    for layer in ("prBoundary", "Metal1", "Metal2", "NWell", "pSD", "ThickGateOx"):
        if cell.region(layer).is_empty():
            found.append(f"{cell.name} has no {layer}")
    if found:
        return found

    # Outline
    outline = cell.region("prBoundary").bbox()
    if outline != db.Box(0, 0, nm(width), nm(height)):
        found.append(f"the boundary {outline} is not 0 0 {width:g} {height:g}")

    # ThickGateOx over the whole outline and past both edges
    thick = box(0, t["thickgateox"][0], width, t["thickgateox"][1])
    if not (thick - cell.region("ThickGateOx")).is_empty():
        found.append(f"ThickGateOx leaves part of 0 {t['thickgateox'][0]:g} {width:g} {t['thickgateox'][1]:g} uncovered")

    # NWell exactly in its two bands
    wells = box(0, t["vddl_nwell"][0], width, t["vddl_nwell"][1]) + box(0, t["vddh_nwell"][0], width, t["vddh_nwell"][1])
    if not (cell.region("NWell") ^ wells.merged()).is_empty():
        found.append("NWell is not exactly the VDDL and VDDH bands")

    # pSD in its bands where the cell meets its neighbours
    implant = box(0, t["psd_low"][0], width, t["psd_low"][1]) + box(0, t["psd_high"][0], width, t["psd_high"][1])
    for side in (box(0, -height, SIDE / 1000, 2 * height), box(width - SIDE / 1000, -height, width, 2 * height)):
        if not ((cell.region("pSD") & side) ^ (implant & side)).is_empty():
            found.append("pSD does not meet the side edges in exactly its two bands")
            break

    # Rails on Metal1, with nothing else at their outer half or beyond
    half = t["rail_width"] / 2
    metal1 = cell.region("Metal1")
    for name, edge, reach in (("VSS", 0, box(0, -height, width, half)), ("VDDH", height, box(0, height - half, width, 2 * height))):
        rail = box(0, edge - half, width, edge + half)
        if not ((metal1 & reach) ^ (rail & reach)).is_empty() or not (rail - metal1).is_empty():
            found.append(f"the {name} rail is not Metal1 from {edge - half:g} to {edge + half:g} across the whole width")

    # VDDL track on Metal2, unbroken from side to side
    track = box(0, t["vddl_track"][0], width, t["vddl_track"][1])
    metal2 = cell.region("Metal2")
    sides = box(0, -height, SIDE / 1000, 2 * height) + box(width - SIDE / 1000, -height, width, 2 * height)
    if not (track - metal2).is_empty() or not ((metal2 & sides) ^ (track & sides)).is_empty():
        found.append(f"the VDDL track is not Metal2 from {t['vddl_track'][0]:g} to {t['vddl_track'][1]:g} across the whole width")

    # Signal pins on the grid, reachable by a Via1 and by a Metal2 stub from above the track
    landing_x, landing_y = r["V1.a"] / 2 + r["V1.c"], r["V1.a"] / 2 + r["V1.c1"]
    lowest = t["vddl_track"][1] + r["M2.b"] + r["V1.a"] / 2 + r["M2.c1"]
    for pin in (pin for pin in cell.pins if pin.use == "SIGNAL"):
        x, y = pin.point
        if not (on(x, t["pin_pitch_x"]) and on(y, t["pin_pitch_y"])):
            found.append(f"pin {pin.name} at ({x:g}, {y:g}) is off the {t['pin_pitch_x']:g} by {t['pin_pitch_y']:g} um grid")
        if not (box(x - landing_x, y - landing_y, x + landing_x, y + landing_y) - metal1).is_empty():
            found.append(f"pin {pin.name} has no Metal1 for a Via1 at ({x:g}, {y:g})")
        if y < lowest - 1e-9:
            found.append(f"pin {pin.name} at y = {y:g} can't be reached by a Metal2 stub clear of the VDDL track (lowest {lowest:g})")
    return found


def on(value, pitch):
    return math.isclose(value / pitch, round(value / pitch), abs_tol=1e-6)
