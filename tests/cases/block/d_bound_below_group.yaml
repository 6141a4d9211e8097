# Planted D-pin bound record: inv_4's bound is one pin below the bank's mode group
pulse_ns: 5
wire_pf: 0.005
most: 8
inv_1:
  bound: 2
  at: ss_m40C
inv_4:
  bound: 3
  at: ss_m40C
lcbso_4:
  bound: 8
  at: every point writes the most pins tried
