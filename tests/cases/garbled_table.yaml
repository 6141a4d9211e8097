rules:
  NW.b1: 1.80
   Cnt.f: 0.11
  Gat.b: [0.18
