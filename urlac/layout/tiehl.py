# tiehl layout

from .. import sizing
from .draw import Cell
from .sized import devices_of, single


def draw(rules, sized=sizing.SIZING):
    devices = devices_of("tiehl", sized, ("MP1", "MN1", "MP2"))
    cell = Cell("tiehl", rules, sites=5)
    cell.frame()
    t = cell.t
    gate_row = t["gate_row_vddh"]

    # Place MP1 (diode on n1) and MP2 (HI) on one strip, MN1 (LO) under MP1
    n1, source, high = cell.columns(3)
    pmos = cell.transistors("vddh_pmos", [n1, source, high], **single(devices, "tiehl", "MP1", "MP2"), reach=gate_row)
    nmos = cell.transistors("nmos", [n1, source], **single(devices, "tiehl", "MN1"), reach=gate_row)

    # Tie the sources to the rails
    cell.strap(pmos.columns[1], cell.height)
    cell.strap(nmos.columns[0], 0)

    # Close the diode: MP1's drain to the gate of MP1 and MN1
    gate_n1 = nmos.gates[0][0]
    cell.contact_on_poly(gate_n1, gate_row)
    cell.strap(pmos.columns[0], gate_row)
    cell.box("Metal1", n1 - rules["Cnt.a"] / 2, gate_row - rules["Cnt.a"] / 2,
             gate_n1 + rules["Cnt.a"] / 2 + rules["M1.c1"], gate_row + rules["Cnt.a"] / 2)

    # Drive MP2's gate from LO
    gate_high = pmos.gates[1][0]
    cell.contact_on_poly(gate_high, gate_row)
    cell.strap(nmos.columns[1], gate_row)
    cell.box("Metal1", source - rules["Cnt.a"] / 2, gate_row - rules["Cnt.a"] / 2,
             gate_high + rules["Cnt.a"] / 2 + rules["M1.c1"], gate_row + rules["Cnt.a"] / 2)

    cell.pin("HI", "OUTPUT", 4 * t["pin_pitch_x"], cell.grid_y(pmos.columns[2]), pmos.columns[2])
    cell.pin("LO", "OUTPUT", 2 * t["pin_pitch_x"], cell.grid_y(nmos.columns[1]), nmos.columns[1])
    return cell
