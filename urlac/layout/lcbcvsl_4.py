# lcbcvsl_4 layout

from .. import sizing
from ..rules import GRID
from .draw import Cell, LayoutError, Row, snap_down
from .lcbso_4 import BUS_TO_PIN, CLKB_BUS, HIGH_TRACK, LOW_TRACK, MIDDLE_TRACK, PIN_HALF, alternate, bus_via, pin_x, well_ties
from .sized import devices_of, finger, single

DEVICES = ("MN1", "MP1", "MN2", "MN3", "MP2", "MP3", "MN4", "MP4")
NMOS = ("MN3", "MN2", "MN1", "MN4")


class NoPinRoom(LayoutError):
    pass


def draw(rules, sized=sizing.SIZING):
    devices = devices_of("lcbcvsl_4", sized, DEVICES)
    if devices["MN4"]["fingers"] < 2:
        raise LayoutError("lcbcvsl_4: the CLK pin sits between two sources of MN4, so MN4 needs 2 fingers or more")

    # Move MN4 right a grid step at a time until a pin grid point lies between its first two sources
    steps = round(rules.template["pin_pitch_x"] / GRID)
    for step in range(steps + 1):
        try:
            return drawn(rules, devices, round(step * GRID, 6))
        except NoPinRoom as error:
            missed = error
    raise LayoutError(f"{missed}, even with MN4 moved right by one pin pitch")


def drawn(rules, devices, shift):
    """The cell with MN4 moved shift um right of where it would meet MN1."""
    r, t = rules.rules, rules.template
    mp2_size, mp3_size = single(devices, "lcbcvsl_4", "MP2"), single(devices, "lcbcvsl_4", "MP3")
    cell = Cell("lcbcvsl_4", rules, sites=1)
    edge = r["Cnt.a"] / 2 + r["Cnt.c"]
    half = r["Cnt.a"] / 2
    gap = 2 * edge + r["Act.b"]
    bar = r["Cnt.a"] + 2 * r["Cnt.d"]
    clear = half + r["M1.b"] + PIN_HALF

    def strip(band, start, name, reach):
        xs = cell.columns_from(start, devices[name]["fingers"] + 1, devices[name]["l"])
        return cell.transistors(band, xs, **finger(devices, "lcbcvsl_4", name), reach=reach)

    # Set the poly rows of CLK, CLKB and XB
    clk_row = round(t["vddl_pmos"][1] + r["Gat.c"] + bar / 2, 6)
    clkb_row = t["gate_row_vddl"]
    xb_row = round(t["vddh_pmos"][0] - r["Gat.c"] - bar / 2, 6)

    # Plan the NMOS columns: MN3 (drain first), MN2 (drain last), MN1 (drain first), then MN4
    # Two strips that meet on a source share that column.
    drain_first = {"MN3": True, "MN2": devices["MN2"]["fingers"] % 2 == 0, "MN1": True, "MN4": False}
    least = t["side_clearance"] + edge + cell.pitch(mp3_size["length"]) + cell.pitch(mp2_size["length"]) + gap
    planned, previous = {}, None
    for name in NMOS:
        count = devices[name]["fingers"] + 1
        if previous is None:
            start = t["side_clearance"] + edge
        elif ends_on_source(previous, drain_first, devices) and not drain_first[name] and not (name == "MN4" and shift):
            start = planned[previous][-1]
        else:
            start = round(planned[previous][-1] + gap + (shift if name == "MN4" else 0), 6)
        if name == "MN2":
            start = max(start, round(least - (count - 1) * cell.pitch(devices[name]["l"]), 6))
        planned[name] = cell.columns_from(start, count, devices[name]["l"])
        previous = name

    # Draw the NMOS, the narrower strip of a shared pair first
    shared = {}
    for left, right in zip(NMOS, NMOS[1:]):
        if planned[left][-1] == planned[right][0]:
            wider = left if width_of(devices, left) > width_of(devices, right) else right
            shared[wider] = right if wider == left else left
    reach = {"MN3": clkb_row, "MN2": clk_row, "MN1": clk_row, "MN4": xb_row}
    rows = {}
    for name in sorted(NMOS, key=lambda name: name in shared):
        size = finger(devices, "lcbcvsl_4", name)
        if name in shared:
            rows[name] = beside(cell, planned[name], rows[shared[name]], reach=reach[name], **size)
        else:
            rows[name] = cell.transistors("nmos", planned[name], **size, reach=reach[name])
    mn3, mn2, mn1, mn4 = (rows[name] for name in NMOS)
    xb_nmos, mn3_sources = alternate(mn3, True)
    x_nmos, mn2_sources = alternate(mn2, drain_first["MN2"])
    clkb_nmos, mn1_sources = alternate(mn1, True)
    y_nmos, mn4_sources = alternate(mn4, False)

    # Place MP3 and MP2 over the CVSL drains
    mp3 = cell.transistors("vddh_pmos", cell.columns_from(mn3.columns[0].x, 2, mp3_size["length"]), **mp3_size, reach=MIDDLE_TRACK)
    mp2_pitch = cell.pitch(mp2_size["length"])
    mp2 = cell.transistors("vddh_pmos", cell.columns_from(mn2.columns[-1].x - mp2_pitch, 2, mp2_size["length"]), **mp2_size, reach=HIGH_TRACK)

    # Place MP4 over MN4, drain over drain
    mp4_count = devices["MP4"]["fingers"] + 1
    last_drain = mp4_count - 1 if mp4_count % 2 == 0 else mp4_count - 2
    mp4_start = round(y_nmos[-1].x - last_drain * cell.pitch(devices["MP4"]["l"]), 6)
    mp4 = strip("vddh_pmos", mp4_start, "MP4", HIGH_TRACK)
    y_pmos, mp4_sources = alternate(mp4, False)
    side = r["Cnt.a"] + 2 * r["Cnt.c"]
    room = 2 * edge + side + 2 * max(r["Act.b"], r["pSD.c"] + r["pSD.d1"])
    if mp4.columns[0].x - mp2.columns[-1].x < room - 1e-9:
        raise LayoutError("lcbcvsl_4: MP4 reaches too near MP2 to leave room for the VDDH well tie between them")

    # Tie both wells in the cell
    # signoff's LVS of one cell with PMOS bodies in both bands leaves untied wells unmatched.
    clkb_x = snap_down(mn3.gates[0][0])
    vddl_tie, _ = well_ties(cell, rules, clkb_x, mp2.columns[-1].x, mp4.columns[0].x)

    # Place MP1 right of the VDDL tie
    mp1_start = round(vddl_tie[2] + max(r["Act.b"], r["pSD.d1"] + r["pSD.c"]) + edge, 6)
    mp1 = strip("vddl_pmos", mp1_start, "MP1", clk_row)
    clkb_pmos, mp1_sources = alternate(mp1, False)

    cell.fit()
    cell.frame()

    # Find the CLK pin under MN4
    bus_end = max(column.x for column in clkb_pmos + clkb_nmos)
    mp1_end = max(column.x for column in mp1.columns)
    low = max(mn4_sources[0].x + clear, mp1_end + PIN_HALF + r["M1.b"] + r["V1.a"] / 2 + r["V1.c"], bus_end + BUS_TO_PIN)
    high = mn4_sources[1].x - clear
    if low > high + 1e-9:
        raise NoPinRoom("lcbcvsl_4: MP1 and the CLKB bus reach so far under MN4 that they leave no room for the CLK pin")
    try:
        clk_x = pin_x(cell, low, high)
    except LayoutError as error:
        raise NoPinRoom(str(error)) from None

    # Join the sources on the VSS run
    run_sources = sorted({column.x: column for column in mn3_sources + mn2_sources + mn1_sources + mn4_sources if column.x < clk_x}.values(),
                         key=lambda column: column.x)
    nmos_columns = mn3.columns + mn2.columns + mn1.columns + mn4.columns
    run_top = snap_down(min(column.low for column in nmos_columns) - r["M1.c1"] - r["M1.b"])
    run_y = round(run_top - r["M1.a"] / 2, 6)
    for column in run_sources:
        cell.strap(column, run_y)
    cell.run(run_sources[0].x, run_sources[-1].x, run_y)

    # Drop the run to VSS
    # A strap clears MP1's via pads on both sides only over one of its gates.
    low, high = run_sources[0].x - half, run_sources[-1].x + half
    for gate, _ in mp1.gates:
        x = snap_down(gate)
        if low <= x - half and x + half <= high:
            cell.box("Metal1", x - half, 0, x + half, run_y)

    # Strap MN4's last sources to VSS
    for column in mn4_sources:
        if column.x > clk_x:
            cell.strap(column, 0)

    # Strap the PMOS sources
    for column in (mp3.columns[1], mp2.columns[0], *mp4_sources):
        cell.strap(column, cell.height)
    track = sum(t["vddl_track"]) / 2
    for column in mp1_sources:
        cell.via1(column.x, track)

    # Join the drains on the low track
    for drains in (xb_nmos, x_nmos, y_nmos):
        for column in drains:
            cell.strap(column, LOW_TRACK + r["M1.a"] / 2)
    cell.run(xb_nmos[0].x, xb_nmos[-1].x, LOW_TRACK)
    cell.run(x_nmos[0].x, x_nmos[-1].x, LOW_TRACK)
    for column in y_pmos:
        cell.strap(column, LOW_TRACK - r["M1.a"] / 2)
    y_columns = [column.x for column in y_nmos + y_pmos]
    cell.run(min(y_columns), max(y_columns), LOW_TRACK)

    # Take XB and X to the CVSL PMOS
    cell.strap(xb_nmos[0], mp3.columns[0].high + r["M1.c1"])
    cell.strap(x_nmos[-1], mp2.columns[1].high + r["M1.c1"])

    # Cross-couple the CVSL pair
    x_gate, xb_gate = snap_down(mp3.gates[0][0]), snap_down(mp2.gates[0][0])
    cell.contact_on_poly(x_gate, MIDDLE_TRACK)
    cell.run(x_gate, x_nmos[-1].x, MIDDLE_TRACK)
    cell.contact_on_poly(xb_gate, HIGH_TRACK)
    cell.run(xb_nmos[0].x, xb_gate, HIGH_TRACK)

    # Carry XB on poly to MP4 and MN4
    xb_gates = mp4.gates + mn4.gates
    right = max(centre + length / 2 for centre, length in xb_gates)
    cell.box("GatPoly", mp2.gates[0][0] - mp2.gates[0][1] / 2, xb_row - bar / 2, right, xb_row + bar / 2)

    # Bring CLKB to its Metal2 bus
    cell.box("GatPoly", mn3.gates[0][0] - mn3.gates[0][1] / 2, clkb_row - bar / 2, mn3.gates[-1][0] + mn3.gates[-1][1] / 2, clkb_row + bar / 2)
    cell.contact_on_poly(clkb_x, clkb_row)
    landing = half + r["M1.c1"]
    cell.box("Metal1", clkb_x - landing, CLKB_BUS, clkb_x + landing, clkb_row)
    bus_via(cell, clkb_x, CLKB_BUS)
    for column in clkb_pmos:
        cell.strap(column, CLKB_BUS)
        bus_via(cell, column.x, CLKB_BUS)

    # Take MN1's drains to the bus on Metal2, because the VSS run passes under them on Metal1
    lip = r["V1.a"] / 2 + r["M2.c"]
    for column in clkb_nmos:
        y = snap_down((column.low + column.high) / 2)
        cell.via1(column.x, y)
        cell.box("Metal2", column.x - lip, CLKB_BUS, column.x + lip, y)
    cell.box("Metal2", clkb_x - r["V1.a"] / 2 - r["M2.c1"], CLKB_BUS - r["V1.a"] / 2 - r["M2.c"],
             bus_end + r["V1.a"] / 2 + r["M2.c1"], CLKB_BUS + r["V1.a"] / 2 + r["M2.c"])

    # Join the CLK gates and contact them under the pin
    clk_gates = mp1.gates + mn2.gates + mn1.gates
    left = min(centre - length / 2 for centre, length in clk_gates)
    right = max(max(centre + length / 2 for centre, length in clk_gates), clk_x + bar / 2)
    cell.box("GatPoly", left, clk_row - bar / 2, right, clk_row + bar / 2)
    cell.contact_on_poly(clk_x, clk_row)
    cell.box("Metal1", clk_x - PIN_HALF, clk_row, clk_x + PIN_HALF, clkb_row)
    cell.pin("CLK", "INPUT", clk_x, clkb_row)

    # Put Y on the gate row
    step = t["pin_pitch_x"]
    y_x = round(round(y_pmos[0].x / step) * step, 6)
    cell.pin("Y", "OUTPUT", y_x, t["gate_row_vddh"], y_pmos[0])
    return cell


def ends_on_source(name, drain_first, devices):
    """Whether a strip's last column is a source."""
    return (devices[name]["fingers"] % 2 == 1) == drain_first[name]


def width_of(devices, name):
    return devices[name]["w"] / devices[name]["fingers"]


def beside(cell, xs, neighbour, width, length, reach):
    """NMOS fingers on xs, one end column of which is the end column of the narrower strip neighbour.

    The shared column keeps the neighbour's contacts, and this strip's Activ stops Gat.d short of the
    neighbour's nearest gate, so that its wider diffusion does not run along that gate."""
    r = cell.r
    column = next(other for other in neighbour.columns if other.x in (xs[0], xs[-1]))
    own = [x for x in xs if x != column.x]
    row = cell.transistors("nmos", own, width, length, reach)

    # Add the finger at the shared column
    side = 1 if column.x == xs[-1] else -1
    inner = own[-1] if side == 1 else own[0]
    nearest, nearest_length = min(neighbour.gates, key=lambda other: abs(other[0] - column.x))
    stop = round(nearest - side * (nearest_length / 2 + r["Gat.d"]), 6)
    _, low, _, high = row.active
    cell.box("Activ", min(inner, stop), low, max(inner, stop), high)
    centre = round((inner + column.x) / 2, 6)
    cell.box("GatPoly", centre - length / 2, min(low - r["Gat.c"], reach), centre + length / 2, max(high + r["Gat.c"], reach))
    columns = sorted(row.columns + [column], key=lambda other: other.x)
    gates = sorted(row.gates + [(centre, length)])
    active = (min(row.active[0], stop), low, max(row.active[2], stop), high)
    return Row("nmos", active, columns, gates)
