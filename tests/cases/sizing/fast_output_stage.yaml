# Rejected sizing: MP1 and MP2 at 2.0 um behind an output stage of 0.6/0.4 and 0.3/0.45 um, tried in the first search
expected: "the toggle window at typ_1p20V_3p30V_25C is 0.05 ns (0.5 to 0.55), under 0.2 ns"

wplatch:
  devices:
    MP1: {w: 0.3, l: 2.0}
    MN1: {w: 0.8, l: 0.45}
    MP2: {w: 0.3, l: 2.0}
    MN2: {w: 0.8, l: 0.45}
    MN3: {w: 3.2, l: 0.45, fingers: 2}
    MN4: {w: 1.6, l: 0.45}
    MN5: {w: 1.6, l: 0.45}
    MP6: {w: 0.6, l: 0.4}
    MN6: {w: 0.3, l: 0.45}

  # Lengths tried for MP1 and MP2, shortest first
  search:
    devices: [MP1, MP2]
    key: l
    values: [2.0]

  limits:
    write_margin_v: 0.10     # trip point less the write node, both values, at every cold point
    toggle_window_ns: 0.20   # longest less shortest pulse that toggles exactly once, at every window corner

  # DC write with D driven by inv_1 and CLK held at VDDL
  cold_points:
    sf_m40C: {process: sf, temp: -40, vddh: 3.795, vddl: 1.02}
    ss_m40C: {process: ss, temp: -40, vddh: 3.795, vddl: 1.02}

  # Toggle window with Q fed back through inv_1 to D
  window_corners:
    typ_1p20V_3p30V_25C: {process: tt, temp: 25, vddh: 3.3, vddl: 1.2}
    slow_1p08V_3p00V_125C: {process: ss, temp: 125, vddh: 3.0, vddl: 1.08}

  # Clock pulses scanned at each window corner: flat top in ns, with 50 ps edges
  pulse: {first: 0.20, last: 2.00, step: 0.05, edge: 0.05, gap: 5.0}

# Cells of fixed sizes, as committed
inv_1:
  devices:
    MN: {w: 0.75, l: 0.45}
    MP: {w: 1.5, l: 0.4}

inv_4:
  devices:
    MN: {w: 3.0, l: 0.45, fingers: 4}
    MP: {w: 6.0, l: 0.4, fingers: 4}
  drive: {reference: inv_1, strength: 4, corner: slow_1p08V_3p00V_125C, devices: [MN, MP]}

buf_2:
  devices:
    MN1: {w: 0.75, l: 0.45}
    MP1: {w: 1.5, l: 0.4}
    MN2: {w: 1.5, l: 0.45, fingers: 2}
    MP2: {w: 3.0, l: 0.4, fingers: 2}
  drive: {reference: inv_1, strength: 2, corner: slow_1p08V_3p00V_125C, devices: [MN2, MP2]}

tiehl:
  devices:
    MP1: {w: 0.75, l: 0.4}
    MN1: {w: 0.75, l: 0.45}
    MP2: {w: 0.75, l: 0.4}
