# urlac

urlac is a library of 3.3 V thick-oxide latch and clock cells for IHP SG13G2 whose clock arrives at 1.2 V. It ports the write-port latch and the split-output level-converting clock buffer of "Dual Supply Voltage Clocking for 5GHz 130nm Integer Execution Core" (section "Dual-Vcc Latch and Local Clock Buffer") to the kit's `sg13_hv_nmos` and `sg13_hv_pmos` devices. You use it when the registers of a 3.3 V I/O domain hang off a 1.2 V core clock tree.

Every layout is drawn by Python scripts on `klayout.db` from one rule table, `rules/template.yaml`. No kit cell, PCell or kit GDS is read into a cell.

## Cells

| Cell | Function | State |
|---|---|---|
| inv_1 | inverter, the weakest driver allowed on a latch's D, writing at most 2 D pins | drawn |
| tap | VDDH well, VDDL well and substrate ties; also the row's end cap | drawn |
| tiehl | tie-high and tie-low outputs | drawn |
| inv_4 | inverter with four times inv_1's output current | drawn |
| buf_2 | buffer with twice inv_1's output current | drawn |
| fill_1, fill_2, fill_4 | fillers | drawn |
| wplatch | write-port latch, transparent while CLK is high; CLK swings to VDDL | drawn and sized |
| pglatch | reference pass-gate latch, transparent while CLK is high; CLK swings to VDDH | drawn and sized |
| lcbso_4 | split-output level-converting clock buffer, drive 4; CLK swings to VDDL, Y = !CLK swings to VDDH | drawn and sized |
| lcbcvsl_4 | conventional CVSL level-converting clock buffer, drive 4, with the same output sense; CLK swings to VDDL, Y = !CLK swings to VDDH | drawn and sized |
| dffwp | positive-edge flip-flop on the 1.2 V clock | not drawn yet |

Every cell not drawn yet stands in `signoff/pending`. Liberty for inv_1, inv_4, buf_2, tiehl, wplatch, pglatch, lcbso_4 and lcbcvsl_4 at the three sign-off corners is in `lib/`, and `doc/liberty.rst` describes it.

You must bring VDDL up before the clock runs and hold it while VDDH is up. With VDDL off, lcbso_4's output is held by leakage alone and floats to 1.37 V at the fast corner, where a VDDH clock inverter behind it conducts, and lcbcvsl_4's XB settles at 1.11 V there, where its own output inverter draws 256 uA (`doc/cells.rst`).

## Supplies and row template

| Pin | Voltage | Carried on |
|---|---|---|
| VDDH | 3.3 V | Metal1 rail on the top edge, shared with the flipped row above |
| VSS | 0 V | Metal1 rail on the bottom edge |
| VDDL | 1.2 V | a Metal2 track from y = 0.69 to 0.99 um, across every cell |

The site `urlac_hv` is 0.48 um wide and 6.72 um (16 tracks of 0.42 um) tall. The VDDL NWell band straddles the VSS edge and the VDDH band straddles the VDDH edge, so flipped rows share both. The derivation of the height, and every offset, is written in `rules/template.yaml`. ThickGateOx covers each cell and runs past both edges, so abutted cells merge it.

Because the bands and ThickGateOx run past the row's edges, the first and last rows of a block reach 0.40 um beyond the core (NWell), so keep that much room inside the die.

You must place a `tap` cell at both ends of every row and at most 36 um apart (LU.a and LU.b). The cells carry no substrate tie, only lcbso_4 and lcbcvsl_4 tie their two NWell bands, and the NWell enclosures at a row's end are met only by the tap. Fill every gap in a row with `fill_1`, `fill_2` and `fill_4`, so that the VDDL track and both NWell bands run unbroken from tap to tap.

Pins are on Metal1, centred on the 0.48 by 0.42 um grid and above the VDDL track, so each can be reached by a Metal2 stub that does not cross the track. Route across rows on Metal4. The register bank in `block/` shows the whole recipe (taps, fillers, VDDL straps and routing) in an OpenROAD flow, and `doc/block.rst` describes it.

## Set-up

You need these tools on `PATH`: `signoff` (the project's sign-off command), ngspice, KLayout, Magic, Netgen, OpenROAD and Icarus Verilog, with the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`). The Makefile sets `PDK=ihp-sg13g2` itself. The Python packages (klayout, numpy, scipy, jinja2, PyYAML and pytest, on Python 3.11, and matplotlib for `make toggle-picture` and its tests) are installed from PyPI by the Makefile, and every one of them is served there.

Two commands do all the set-up on a fresh machine:

```
make          # install the Python packages, build every cell's views and write the bank's netlist
make check    # place and route the bank, size the cells again, extract the cells, find each driver's D-pin bound, characterise, check the bank's D pins, compare the clock buffers and simulate them a second way, signoff run signoff/urlac.toml, then the unit tests, then print signoff/pending
```

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. While items are open the last line is `SIGNOFF OPEN`, and every item that fails is listed in `signoff/pending` with its reason. No release is cut while that file holds a row.

## Views

| Path | Contents |
|---|---|
| `rules/template.yaml` | kit rules under the kit's names, and the row template |
| `rules/sizing_search.yaml`, `rules/sizing.yaml` | the sizes of inv_1, inv_4, buf_2 and tiehl with the drive rule of inv_4 and buf_2, the sizing searches of wplatch, pglatch, lcbso_4 and lcbcvsl_4, and their result, written by `python3 -m urlac.sizing` and committed |
| `benches/` | ngspice testbenches: the static-current and power-down decks and the toggle bench that `signoff` runs, the LCB bench, the clock-buffer comparison and its second simulation, and the benches that the tests run on the extracted cells |
| `urlac/layout/` | drawing primitives, the template check and one script per cell |
| `build/gds/CELL.gds` | drawn layouts, written by `make cells` and never committed |
| `lef/CELL.lef`, `lef/urlac_hv.lef` | LEF abstracts derived from the drawn shapes, and the site; generated by `make cells` and committed |
| `cells/CELL.spice` | schematics, written apart from the layouts |
| `cells/CELL.v` | Verilog models; the `specify` blocks of every cell with an arc are written from `lib/` by `python3 -m urlac.characterise.specify` |
| `rules/characterise.yaml` | the characterisation's grids, thresholds and searches, and the D-pin bound's pulse, wire and drivers |
| `rules/d_bound.yaml` | the most wplatch D pins that each driver writes, written by `python3 -m urlac.characterise.bound` and committed |
| `urlac/characterise/` | the characteriser: Jinja2 ngspice decks on the extracted cells, and the Liberty writer |
| `lib/urlac_CORNER.lib` | Liberty at the three sign-off corners, written by `make lib` and committed |
| `block/` | the register bank: its netlist generator `bank.py`, the generated `bank.v` (committed), the OpenROAD flow `flow.tcl` with its power grid `power.tcl`, and the D-pin check `d_check.py` |
| `build/block/` | the bank's routed database, DEF and GDS, written by `make block` and never committed |
| `signoff/urlac.toml` | sign-off configuration; it includes the locked `signoff/urlac.limits.toml` |
| `doc/cells.rst` | each cell's ports, sizes and the rules for using it |
| `doc/liberty.rst` | the Liberty files: supplies, tables, definitions and the main figures |
| `doc/use_cases.rst` | use case 1: wplatch's toggle rate and lowest VDDL on the extracted cell, and wplatch beside pglatch and the kit's `sg13g2_dlhq_1`; use case 2: lcbso_4 beside lcbcvsl_4 and the kit's `sg13g2_LevelUp` |
| `doc/design_review.rst` | the review findings with their fixes and the tests that cover them |

A rule table that holds a value below the kit's, misses a key, is garbled or puts a value off the 0.005 um grid stops `make cells` with a message that names the key, and nothing is written.

## Areas

`signoff run signoff/urlac.toml` (runs of 2026-12-19 and, for the fillers, wplatch and lcbso_4, 2026-12-20, and for inv_4, buf_2, pglatch and lcbcvsl_4 2026-12-21, check lvs) gives these areas. The kit's thin-oxide `sg13g2_inv_1` is 1.44 by 3.78 um (5.44 um2), so the thick-oxide row with its second NWell band costs 1.78 times the area of an inverter. The kit's `sg13g2_dlhq_1` latch is 8.16 by 3.78 um (30.84 um2), 0.53 times the area of wplatch, and its `sg13g2_LevelUp` converter spans 3.51 by 18.80 um of Activ and Metal1 (65.99 um2), 0.64 times the area of lcbcvsl_4.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| inv_1 | 1.44 by 6.72 | 9.68 |
| inv_4 | 3.84 by 6.72 | 25.80 |
| buf_2 | 3.36 by 6.72 | 22.58 |
| tap | 1.92 by 6.72 | 12.90 |
| tiehl | 2.40 by 6.72 | 16.13 |
| fill_1 | 0.48 by 6.72 | 3.23 |
| fill_2 | 0.96 by 6.72 | 6.45 |
| fill_4 | 1.92 by 6.72 | 12.90 |
| wplatch | 8.64 by 6.72 | 58.06 |
| pglatch | 7.68 by 6.72 | 51.61 |
| lcbso_4 | 28.80 by 6.72 | 193.54 |
| lcbcvsl_4 | 15.36 by 6.72 | 103.22 |
