# Rule tables that the loader must refuse
#
# Each case changes the committed rules/template.yaml at one key, just past a
# limit, and names the words that the refusal must hold. A key is SECTION.NAME;
# a band takes its pair. delete removes the key, or the whole section.

below_kit:
  - {key: rules.Cnt.f, value: 0.105, says: "rules.Cnt.f = 0.105 is below the kit's 0.11"}
  - {key: rules.NW.b1, value: 1.795, says: "rules.NW.b1 = 1.795 is below the kit's 1.8"}
  - {key: rules.Gat.a3, value: 0.445, says: "rules.Gat.a3 = 0.445 is below the kit's 0.45"}
  - {key: areas.M1.d, value: 0.0899, says: "areas.M1.d = 0.0899 is below the kit's 0.09"}
  - {key: maxima.LU.a, value: 20.005, says: "maxima.LU.a = 20.005 is above the kit's 20"}

off_grid:
  - {key: rules.Cnt.f, value: 0.112, says: "rules.Cnt.f = 0.112 is off the 0.005 um grid"}
  - {key: template.height, value: 6.7225, says: "template.height = 6.7225 is off the 0.005 um grid"}
  - {key: template.nmos, value: [2.111, 3.71], says: "template.nmos = 2.111 is off the 0.005 um grid"}
  - {key: maxima.LU.b, value: 19.998, says: "maxima.LU.b = 19.998 is off the 0.005 um grid"}

missing:
  - {key: rules.Gat.b, delete: true, says: "rules.Gat.b is missing"}
  - {key: areas.pSD.l, delete: true, says: "areas.pSD.l is missing"}
  - {key: template.vddl_track, delete: true, says: "template.vddl_track is missing"}
  - {key: maxima, delete: true, says: "the section maxima is missing"}

not_a_value:
  - {key: rules.Cnt.f, value: "0.11um", says: "rules.Cnt.f is '0.11um', not a number"}
  - {key: template.tracks, value: 16.0, says: "template.tracks is 16.0, not a whole number"}
  - {key: template.nmos, value: [2.11], says: "template.nmos is [2.11], not a pair [low, high]"}
  - {key: template.nmos, value: [3.71, 2.11], says: "template.nmos runs from 3.71 to 2.11, which is empty"}
  - {key: template.sites, value: 3, says: "template.sites is no key of the template"}

# Each template constraint, just past its limit
template:
  - {key: template.tracks, value: 15, says: "'height is tracks times track'"}
  - {key: template.tap_width, value: 1.90, says: "'tap_width is a whole number of sites'"}
  - {key: template.edge_clearance, value: 0.265, says: "'a gate end cap clears its mirror across the rail'"}
  - {key: template.side_clearance, value: 0.10, says: "'Activ clears its neighbour's across the side'"}
  - {key: template.vddl_pmos, value: [0.265, 0.87], says: "'the VDDL PMOS band clears the VSS edge'"}
  - {key: template.vddh_pmos, value: [4.95, 6.455], says: "'the VDDH PMOS band clears the VDDH edge'"}
  - {key: template.vddl_nwell, value: [-0.345, 1.49], says: "'NW.c1 below the VDDL PMOS'"}
  - {key: template.vddl_nwell, value: [-0.40, 1.485], says: "'NW.c1 above the VDDL PMOS'"}
  - {key: template.nmos, value: [2.105, 3.71], says: "'NW.d1 below the NMOS'"}
  - {key: template.vddh_nwell, value: [4.325, 7.12], says: "'NW.d1 above the NMOS'"}
  - {key: rules.NW.b1, value: 2.845, says: "'NW.b1 between the NWell bands'"}
  - {key: template.vddh_pmos, value: [4.945, 6.45], says: "'NW.c1 below the VDDH PMOS'"}
  - {key: template.vddh_nwell, value: [4.33, 7.065], says: "'NW.c1 above the VDDH PMOS'"}
  - {key: template.vddh_nwell, value: [4.33, 9.115], says: "'the VDDH NWell overhang stays in the flipped row's band'"}
  - {key: template.vddl_nwell, value: [-1.495, 1.49], says: "'the VDDL NWell overhang stays in the flipped row's band'"}
  - {key: template.psd_low, value: [-0.125, 1.49], says: "'pSD.i1 below the VDDL PMOS'"}
  - {key: template.psd_low, value: [-0.15, 1.265], says: "'pSD.i1 above the VDDL PMOS'"}
  - {key: template.psd_low, value: [-0.15, 1.715], says: "'pSD.j1 below the NMOS'"}
  - {key: template.psd_high, value: [4.105, 6.87], says: "'pSD.j1 above the NMOS'"}
  - {key: template.psd_high, value: [4.555, 6.87], says: "'pSD.i1 below the VDDH PMOS'"}
  - {key: template.psd_high, value: [4.33, 6.845], says: "'pSD.i1 above the VDDH PMOS'"}
  - {key: template.thickgateox, value: [-0.065, 6.92], says: "'TGO.c below the VDDL PMOS'"}
  - {key: template.thickgateox, value: [-0.20, 6.785], says: "'TGO.c above the VDDH PMOS'"}
  - {key: template.vddl_track, value: [0.69, 0.885], says: "'M2.a across the VDDL track'"}
  - {key: template.vddl_track, value: [0.10, 0.99], says: "'M2.b between the VDDL tracks of flipped rows'"}
  - {key: template.rail_width, value: 0.155, says: "'M1.a across a rail'"}
  - {key: template.gate_row_vddh, value: 3.925, says: "'Cnt.e from the VDDH gate row to the NMOS'"}
  - {key: template.gate_row_vddh, value: 4.735, says: "'Cnt.e from the VDDH gate row to the VDDH PMOS'"}
  - {key: template.gate_row_vddl, value: 1.085, says: "'Cnt.e from the VDDL gate row to the VDDL PMOS'"}
  - {key: template.gate_row_vddl, value: 1.895, says: "'Cnt.e from the VDDL gate row to the NMOS'"}
  - {key: template.tap_pitch, value: 36.17, says: "'LU.a and LU.b at half the tap pitch'"}
  - {key: maxima.LU.a, value: 19.0, says: "'LU.a and LU.b at half the tap pitch'"}
  - {key: maxima.LU.b, value: 19.0, says: "'LU.a and LU.b at half the tap pitch'"}
