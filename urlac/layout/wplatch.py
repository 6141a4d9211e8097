# wplatch layout

import math

from .. import sizing
from .draw import Cell, LayoutError
from .sized import devices_of, finger


def draw(rules, sized=sizing.SIZING):
    r, t = rules.rules, rules.template
    devices = devices_of("wplatch", sized, ())
    cell = Cell("wplatch", rules, sites=1)
    edge = r["Cnt.a"] / 2 + r["Cnt.c"]
    half, pad = r["Cnt.a"] / 2, r["Cnt.a"] / 2 + r["Cnt.d"]
    upper_row, lower_row = t["gate_row_vddh"], t["gate_row_vddl"]
    pitch_x = t["pin_pitch_x"]

    def after(row):
        return round(row.columns[-1].x + 2 * edge + r["Act.b"], 6)

    def on_grid(x):
        return round(math.ceil(round(x / pitch_x, 6)) * pitch_x, 6)

    # Place the NMOS strips side by side
    stack_size, storage_size, output_size = finger(devices, "wplatch", "MN5", "MN4"), finger(devices, "wplatch", "MN1", "MN2"), finger(devices, "wplatch", "MN6")
    pmos_gate_low = round(t["vddh_pmos"][0] - r["Gat.c"], 6)
    stack = cell.transistors("nmos", cell.columns_from(t["side_clearance"] + edge, 3, stack_size["length"]), **stack_size, reach=lower_row)
    storage = cell.transistors("nmos", cell.columns_from(after(stack), 3, storage_size["length"]), **storage_size, reach=pmos_gate_low)
    passing = cell.transistors("nmos", cell.columns_from(after(storage), 3, devices["MN3"]["l"]), **finger(devices, "wplatch", "MN3"), reach=lower_row)
    output = cell.columns_from(after(passing), 2, max(devices["MN6"]["l"], devices["MP6"]["l"]))
    nmos_out = cell.transistors("nmos", output, **output_size, reach=upper_row)

    # Put MP1 and MP2 over MN1 and MN2, right edges of MP1 and MN1 aligned
    pmos_size = finger(devices, "wplatch", "MP1", "MP2")
    pitch = cell.pitch(pmos_size["length"])
    first_gate = storage.gates[0][0] + (storage_size["length"] - pmos_size["length"]) / 2
    pmos = cell.transistors("vddh_pmos", cell.columns_from(first_gate - pitch / 2, 3, pmos_size["length"]), **pmos_size)
    if abs(storage.gates[1][0] - pmos.gates[1][0]) > (pmos_size["length"] - storage_size["length"]) / 2 + 1e-9:
        raise LayoutError("wplatch: MN2's gate does not lie under MP2's")
    if pmos.active[0] < t["side_clearance"] - 1e-9:
        raise LayoutError("wplatch: the storage PMOS strip reaches past the left edge")
    pmos_out = cell.transistors("vddh_pmos", output, **finger(devices, "wplatch", "MP6"), reach=upper_row)

    cell.fit()
    cell.frame()

    # Tie the sources to the rails
    for column in (stack.columns[0], storage.columns[1], nmos_out.columns[0]):
        cell.strap(column, 0)
    for column in (pmos.columns[1], pmos_out.columns[0]):
        cell.strap(column, cell.height)

    # Join the SB drains and the S drains on a track just above the NMOS contacts
    track = max(stack.columns[1].high, passing.columns[1].high) + r["M1.c1"] + r["M1.b"] + r["M1.a"] / 2
    sb_drains = [pmos.columns[0], stack.columns[2], storage.columns[0]]
    s_drains = [pmos.columns[2], storage.columns[2], passing.columns[0], passing.columns[2]]
    for group in (sb_drains, s_drains):
        cell.run(min(column.x for column in group), max(column.x for column in group), track)
        cell.strap(group[0], track - r["M1.a"] / 2)
        for column in group[1:]:
            cell.strap(column, track + r["M1.a"] / 2)

    # Feed S back to MN1 and MP1 at the upper gate row
    s_gate = storage.gates[0][0]
    cell.contact_on_poly(s_gate, upper_row)
    cell.run(s_gate, storage.columns[2].x, upper_row)
    cell.strap(storage.columns[2], upper_row + half)

    # Feed SB back to MP2 on poly over the top of the PMOS strip
    # The VDDH strap between the two PMOS leaves Metal1 no way across, so the poly passes under it.
    pmos_gate_high = round(pmos.active[3] + r["Gat.c"], 6)
    jumper = round(pmos_gate_high + r["Gat.b"] + pad, 6)
    mp2_left = pmos.gates[1][0] - pmos.gates[1][1] / 2
    cell.contact_on_poly(pmos.columns[0].x, jumper)
    cell.strap(pmos.columns[0], jumper + half)
    cell.box("GatPoly", pmos.columns[0].x - pad, jumper - pad, mp2_left + 2 * pad, jumper + pad)
    cell.box("GatPoly", mp2_left, pmos_gate_high, mp2_left + 2 * pad, jumper)

    # Carry SB on poly from MP2 to the output gate
    cell.box("GatPoly", pmos.gates[1][0], pmos_gate_low - 2 * pad, nmos_out.gates[0][0], pmos_gate_low)

    # Join the CLK gates on poly below the NMOS strips
    clk_x = on_grid(passing.gates[-1][0])
    cell.box("GatPoly", stack.gates[1][0] - stack.gates[1][1] / 2, lower_row - pad, clk_x + pad, lower_row + pad)
    cell.contact_on_poly(clk_x, lower_row)

    # Take D from MN5's gate to the pass strip's drain on Metal2
    # Metal1 can't get past the VSS strap of MN1 and MN2, which runs down to the rail between them.
    d_gate, d_drain = stack.gates[0][0], passing.columns[1]
    d_x = on_grid(d_gate)
    cell.contact_on_poly(d_gate, lower_row)
    cell.run(d_gate, d_x, lower_row)
    cell.strap(d_drain, lower_row)
    for x in (d_x, d_drain.x):
        cell.via1(x, lower_row)
    landing = r["V1.a"] / 2 + r["V1.c1"]
    cell.box("Metal2", d_x, lower_row - landing, d_drain.x, lower_row + landing)

    # Join the output drains
    cell.strap(nmos_out.columns[1], pmos_out.columns[1].high + r["M1.c1"])

    cell.pin("D", "INPUT", d_x, lower_row)
    cell.pin("CLK", "INPUT", clk_x, lower_row)
    q_x = round(round(nmos_out.columns[1].x / pitch_x) * pitch_x, 6)
    cell.pin("Q", "OUTPUT", q_x, upper_row, nmos_out.columns[1])
    return cell
