# Drive rule cases: currents per um at the drive corner, in uA, the strength, and
# the fingers that MN4 (1.60 um fingers) and MP4 (1.50 um fingers) must get.
# inv_1 holds a 0.75 um NMOS and a 1.5 um PMOS, both gated at VDDH.
cases:
  - {name: exactly 25 NMOS and 4 PMOS fingers, nmos_vddh: 344, nmos_vddl: 25.8, pmos_vddh: 147, strength: 4, MN4: 25, MP4: 4}
  - {name: NMOS just past 25 fingers, nmos_vddh: 344, nmos_vddl: 25.79, pmos_vddh: 147, strength: 4, MN4: 26, MP4: 4}
  - {name: NMOS just inside 25 fingers, nmos_vddh: 344, nmos_vddl: 25.81, pmos_vddh: 147, strength: 4, MN4: 25, MP4: 4}
  - {name: PMOS just past 4 fingers, nmos_vddh: 344, nmos_vddl: 25.8, pmos_vddh: 147, strength: 4.001, MN4: 26, MP4: 5}
  - {name: a weaker VDDL gate needs more NMOS, nmos_vddh: 344, nmos_vddl: 13, pmos_vddh: 147, strength: 4, MN4: 50, MP4: 4}
