# inv_1 layout

from .. import sizing
from .draw import Cell
from .sized import devices_of, single


def draw(rules, sized=sizing.SIZING):
    devices = devices_of("inv_1", sized, ("MN", "MP"))
    cell = Cell("inv_1", rules, sites=3)
    cell.frame()
    t = cell.t

    # Place the two fingers on shared columns
    source, drain = cell.columns(2)
    gate_row = t["gate_row_vddh"]
    nmos = cell.transistors("nmos", [source, drain], **single(devices, "inv_1", "MN"), reach=gate_row)
    pmos = cell.transistors("vddh_pmos", [source, drain], **single(devices, "inv_1", "MP"), reach=gate_row)

    # Tie the sources to the rails
    cell.strap(nmos.columns[0], 0)
    cell.strap(pmos.columns[0], cell.height)

    # Join the drains
    cell.strap(nmos.columns[1], pmos.columns[1].high + rules["M1.c1"])

    # Contact the gate on the pin grid, left of the gate
    input_x = t["pin_pitch_x"]
    cell.contact_on_gate(nmos.gates[0][0], input_x, gate_row)
    cell.pin("A", "INPUT", input_x, gate_row)
    cell.pin("Y", "OUTPUT", 2 * t["pin_pitch_x"], cell.grid_y(nmos.columns[1]), nmos.columns[1])
    return cell
