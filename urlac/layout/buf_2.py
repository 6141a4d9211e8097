# buf_2 layout

import math

from .. import sizing
from .draw import Cell, LayoutError
from .sized import devices_of, finger, single


def draw(rules, sized=sizing.SIZING):
    devices = devices_of("buf_2", sized, ("MN1", "MP1", "MN2", "MP2"))
    fingers = devices["MN2"]["fingers"]
    if devices["MP2"]["fingers"] != fingers:
        raise LayoutError("buf_2: MN2 and MP2 share their columns, so they must have the same number of fingers")
    for name in ("MN1", "MP1"):
        single(devices, "buf_2", name)
    cell = Cell("buf_2", rules, sites=1)
    r, t = rules.rules, rules.template
    gate_row, pitch_x, pitch_y = t["gate_row_vddh"], t["pin_pitch_x"], t["pin_pitch_y"]
    half, pad = r["Cnt.a"] / 2, r["Cnt.a"] / 2 + r["Cnt.d"]

    # Place both stages on one strip: AB's drain, then sources and Y's drains alternating
    columns = cell.columns(fingers + 2)
    nmos = cell.transistors("nmos", columns, **finger(devices, "buf_2", "MN1", "MN2"), reach=gate_row)
    pmos = cell.transistors("vddh_pmos", columns, **finger(devices, "buf_2", "MP1", "MP2"), reach=gate_row)
    cell.fit()
    cell.frame()

    # Tie the sources to the rails
    for column in nmos.columns[1::2]:
        cell.strap(column, 0)
    for column in pmos.columns[1::2]:
        cell.strap(column, cell.height)

    # Join the drains of each net, and Y's to each other on the gate row
    for low, high in zip(nmos.columns[::2], pmos.columns[::2]):
        cell.strap(low, high.high + r["M1.c1"])
    y_drains = nmos.columns[2::2]
    if len(y_drains) > 1:
        cell.box("Metal1", y_drains[0].x - half, gate_row - r["M1.a"] / 2, y_drains[-1].x + half, gate_row + r["M1.a"] / 2)

    # Join the output gates on poly, and take AB to the first of them on Metal1
    first = nmos.gates[1][0]
    if fingers > 1:
        cell.box("GatPoly", first, gate_row - pad, nmos.gates[-1][0], gate_row + pad)
    cell.contact_on_poly(first, gate_row)
    cell.box("Metal1", columns[0] - half, gate_row - r["M1.a"] / 2, first, gate_row + r["M1.a"] / 2)

    # Contact A below the NMOS strip, on the highest grid row that keeps Cnt.e to it
    # AB's strap runs through the gap above, beside the gate, so A can't be contacted there as in inv_1.
    gate, length = nmos.gates[0]
    strip_low = nmos.active[1]
    a_y = round(math.floor(round((strip_low - half - r["Cnt.e"]) / pitch_y, 6)) * pitch_y, 6)
    cell.box("GatPoly", gate - length / 2, a_y - pad, gate + length / 2, strip_low)
    cell.contact_on_gate(gate, pitch_x, a_y)
    cell.pin("A", "INPUT", pitch_x, a_y)

    # Put Y on the first Y drain
    y_x = round(round(y_drains[0].x / pitch_x) * pitch_x, 6)
    cell.pin("Y", "OUTPUT", y_x, cell.grid_y(y_drains[0]), y_drains[0])
    return cell
