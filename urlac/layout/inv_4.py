# inv_4 layout

from .. import sizing
from .draw import Cell, LayoutError
from .sized import devices_of, finger


def draw(rules, sized=sizing.SIZING):
    devices = devices_of("inv_4", sized, ("MN", "MP"))
    fingers = devices["MN"]["fingers"]
    if devices["MP"]["fingers"] != fingers or fingers < 2:
        raise LayoutError("inv_4: MN and MP share their columns, so they must have the same number of fingers, at least 2")
    cell = Cell("inv_4", rules, sites=1)
    r, t = rules.rules, rules.template
    gate_row, pitch_x = t["gate_row_vddh"], t["pin_pitch_x"]
    half, pad = r["Cnt.a"] / 2, r["Cnt.a"] / 2 + r["Cnt.d"]

    # Place the fingers on shared columns, sources and drains alternating
    columns = cell.columns(fingers + 1)
    nmos = cell.transistors("nmos", columns, **finger(devices, "inv_4", "MN"), reach=gate_row)
    pmos = cell.transistors("vddh_pmos", columns, **finger(devices, "inv_4", "MP"), reach=gate_row)
    cell.fit()
    cell.frame()

    # Tie the sources to the rails
    for column in nmos.columns[::2]:
        cell.strap(column, 0)
    for column in pmos.columns[::2]:
        cell.strap(column, cell.height)

    # Join the drains, and join them to each other on the gate row
    drains = nmos.columns[1::2]
    for low, high in zip(drains, pmos.columns[1::2]):
        cell.strap(low, high.high + r["M1.c1"])
    cell.box("Metal1", drains[0].x - half, gate_row - r["M1.a"] / 2, drains[-1].x + half, gate_row + r["M1.a"] / 2)

    # Join the gates on poly along the gate row, and contact them left of the first
    cell.box("GatPoly", nmos.gates[0][0], gate_row - pad, nmos.gates[-1][0], gate_row + pad)
    cell.contact_on_gate(nmos.gates[0][0], pitch_x, gate_row)
    cell.pin("A", "INPUT", pitch_x, gate_row)

    # Put Y on the drains' bar, at the grid point nearest its middle
    y_x = round(round((drains[0].x + drains[-1].x) / 2 / pitch_x) * pitch_x, 6)
    cell.pin("Y", "OUTPUT", y_x, gate_row, drains[0])
    return cell
