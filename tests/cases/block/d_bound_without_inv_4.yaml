# Planted D-pin bound record from before inv_4 was drawn: it has no inv_4 entry
pulse_ns: 5
wire_pf: 0.005
most: 8
inv_1:
  bound: 2
  at: ss_m40C
lcbso_4:
  bound: 8
  at: every point writes the most pins tried
