# tap layout

from .draw import Cell


def draw(rules):
    t, r = rules.template, rules.rules
    cell = Cell("tap", rules, sites=round(t["tap_width"] / t["site_width"]), kind="CORE WELLTAP")
    cell.frame()
    width, height = cell.width, cell.height
    psd_over_vss, psd_over_vddh = -t["psd_low"][0], t["psd_high"][1] - height

    # Tie the VDDH well under its rail, clear of the flipped row's pSD
    top = min(t["vddh_nwell"][1] - r["NW.e1"], height - psd_over_vddh - r["pSD.d1"], t["psd_high"][1] - r["pSD.a"] - r["pSD.d1"])
    vddh_tie = (r["NW.e1"], t["vddh_nwell"][0] + r["NW.e1"], width - r["NW.e1"], top)
    well_tie(cell, vddh_tie)
    _, _, _, contacts_top = cell.contacts(vddh_tie[0] + r["Cnt.c"], vddh_tie[1] + r["Cnt.c"], vddh_tie[2] - r["Cnt.c"], vddh_tie[3] - r["Cnt.c"])
    cell.box("Metal1", vddh_tie[0] + r["Cnt.c"], contacts_top, vddh_tie[2] - r["Cnt.c"], height)

    # Tie the VDDL well and reach up to the VDDL track
    bottom = max(t["vddl_nwell"][0] + r["NW.e1"], psd_over_vss + r["pSD.d1"], t["psd_low"][0] + r["pSD.a"] + r["pSD.d1"])
    contact = r["Cnt.a"] + 2 * r["Cnt.c"]
    vddl_tie = (r["NW.e1"], bottom, r["NW.e1"] + contact, t["vddl_nwell"][1] - r["NW.e1"])
    well_tie(cell, vddl_tie)
    window_low = max(vddl_tie[1] + r["Cnt.c"], t["rail_width"] / 2 + r["M1.b"] + r["M1.c1"])
    left, _, right, _ = cell.contacts(vddl_tie[0] + r["Cnt.c"], window_low, vddl_tie[2] - r["Cnt.c"], vddl_tie[3] - r["Cnt.c"])
    track = sum(t["vddl_track"]) / 2
    via_x = (left + right) / 2
    cell.via1(via_x, track)
    cell.box("Metal1", via_x - r["V1.a"] / 2 - r["V1.c"], window_low - r["M1.c1"], via_x + r["V1.a"] / 2 + r["V1.c"], track)

    # Tie the substrate in the NMOS band and strap it to VSS
    strap_left = via_x + r["V1.a"] / 2 + r["V1.c"] + r["M1.b"]
    substrate_tie = (strap_left - r["Cnt.c"], t["nmos"][0], strap_left - r["Cnt.c"] + contact, t["nmos"][1])
    cell.box("Activ", *substrate_tie)
    cell.box("pSD", substrate_tie[0] - r["pSD.c1"], substrate_tie[1] - r["pSD.c1"], substrate_tie[2] + r["pSD.c1"], substrate_tie[3] + r["pSD.c1"])
    left, bottom, right, _ = cell.contacts(substrate_tie[0] + r["Cnt.c"], substrate_tie[1] + r["Cnt.c"], substrate_tie[2] - r["Cnt.c"], substrate_tie[3] - r["Cnt.c"])
    cell.box("Metal1", left, 0, right, bottom)
    return cell


def well_tie(cell, box):
    """N+ Activ with the pSD band opened around it."""
    cell.box("Activ", *box)
    gap = cell.r["pSD.d1"]
    cell.cut("pSD", box[0] - gap, box[1] - gap, box[2] + gap, box[3] + gap)
