# Grids whose D-pin bound search tries more pins, just past the bound of 2,500 transients
corners: [typ_1p20V_3p30V_25C, slow_1p08V_3p00V_125C, fast_1p32V_3p60V_m40C]

# Thresholds, in percent of each pin's own swing
thresholds: {input: 50, output: 50, slew_lower: 20, slew_upper: 80}

# Input slews of the delay, slew and power tables
slew: [0.05, 0.15, 0.4, 1.0, 2.5]

# Slews of the setup, hold and pulse-width tables
constraint_slew: [0.05, 0.4, 2.5]

# Largest output slew, which sets each output's max_capacitance at this corner
max_transition: 2.5
max_transition_corner: slow_1p08V_3p00V_125C

# Output loads of each cell's tables, and the time its output is given to settle
cells:
  inv_1: {load: [0.002, 0.008, 0.025, 0.08, 0.25], settle: {typ_1p20V_3p30V_25C: 8, slow_1p08V_3p00V_125C: 12, fast_1p32V_3p60V_m40C: 6}}
  wplatch: {load: [0.001, 0.003, 0.01, 0.025, 0.06], settle: {typ_1p20V_3p30V_25C: 10, slow_1p08V_3p00V_125C: 18, fast_1p32V_3p60V_m40C: 8}}
  tiehl: {}
  lcbso_4: {load: [0.008, 0.03, 0.1, 0.3, 1.0], settle: {typ_1p20V_3p30V_25C: 8, slow_1p08V_3p00V_125C: 12, fast_1p32V_3p60V_m40C: 6}}

# Setup, hold and pulse-width searches: bracket, bisection steps and widenings
search:
  first: {setup: [-0.5, 6.0], hold: [-1.0, 2.0], pulse: [0.1, 6.0]}
  first_steps: 8
  window: 0.4
  steps: 5
  widen: 2

# D-pin bound: the most wplatch D pins that one driver writes with a clock pulse no longer than
# pulse (ns), with wire (pF) on each pin, at corner and at the cold points of
# rules/sizing_search.yaml; wire must be no less than any D net's wire capacitance per D pin in
# the routed bank, and a driver that writes most pins is given most as its bound
d_bound:
  corner: slow_1p08V_3p00V_125C
  pulse: 5.0
  wire: 0.005
  drivers: [inv_1, lcbso_4]
  most: 23
