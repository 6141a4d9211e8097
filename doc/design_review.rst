Design review
=============

This table follows the findings of the plan's design review, in its order, and says where each stands in the library as built. A finding whose part is not built yet names the work that will bring its test, and that work's open items stand in ``signoff/pending``.

Runs named below are ``make check`` on the checkout of this commit (2026-12-19, and 2026-12-20 for wplatch, lcbso_4 and their Liberty), which ends with ``signoff run signoff/urlac.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The PMOS of a VDDL inverter sat in the VDDH well, with its body 2.1 V above its source, so it passed nanoamperes and the complement clock never arrived.
     - high
     - The row has a second NWell band tied to VDDL, under the VDDL track and straddling the VSS edge, with 2.84 um of PWell to the VDDH band (NW.b1 asks 1.8 um). The tap cell ties both bands and the substrate. The height is derived for both bands in ``rules/template.yaml``.
     - The loader refuses a template that breaks NW.b1, NW.c1 or NW.d1 between the bands (``tests/test_rules.py``); every drawn cell has NWell in exactly the two bands (``tests/test_template.py``); ``signoff`` drc and abutment pass on inv_1, tap and tiehl. In the routed register bank (``doc/block.rst``, ``make check`` of 2026-12-20), ``signoff``'s routed LVS compares each transistor's body with the well ties of the taps, and passes. lcbso_4 puts MP1 in the VDDL band with its body on VDDL and ties that band to the VDDL track inside the cell, and ``signoff`` drc, abutment and lvs pass on it. ``benches/lcb_complement.py`` runs the extracted lcbso_4 at ss, 25 °C, VDDL 1.02 V, VDDH 3.795 V on a 100 MHz clock: CLKB, its only VDDL-swing inner node, passes 90 % of VDDL 0.50 ns after CLK falls, and a copy with MP1's body on VDDH fails (``tests/test_lcb_complement.py``). lcbcvsl_4 has the same VDDL inverter and in-cell well ties, passes the same ``signoff`` checks, and its CLKB passes 90 % of VDDL 0.65 ns after CLK falls in the same bench, where a copy with MP1's body on VDDH fails too. Still to come with dffwp: the same for its converter.
   * - 2
     - With Q-bar fed back to D, no clock pulse toggled wplatch at the slow corner, and a bisection of the pulse width could settle on a false edge.
     - high
     - The toggle bench scans the pulse width and reports the window from the shortest pulse that writes both values to the longest that toggles exactly once; the sizing holds a window of stated width.
     - ``python3 -m urlac.sizing`` scans 37 clock pulses from 0.20 to 2.00 ns at the typical and the slow corner on the schematic, with Q fed back through one inv_1, and needs a window of 0.2 ns at both. The sized cell (storage PMOS 0.3/2.0 um) toggles exactly once for pulses of 0.55 to 0.80 ns and 1.10 to 1.45 ns. ``make check`` runs the script again and ``signoff``'s rebuilt check holds its output to ``rules/sizing.yaml``. The narrow and empty windows that the script rejected stay as cases (``tests/cases/sizing/fast_output_stage.yaml`` and ``empty_window.yaml``), and ``tests/test_sizing.py`` shows the window read past a false start and stopped at a hole. On the extracted cell ``signoff`` runs ``benches/toggle.py`` as ``toggle_wplatch`` at every corner: a pulse counts only if all 19 cycles after the first of a 20-cycle run toggle Q past 10 and 90 % of VDDH, and the windows at 100 MHz are 0.72 to 0.95 ns (typ), 1.36 to 1.60 ns (slow) and 0.48 to 0.66 ns (fast). ``wplatch_toggle_rate`` is met at each of the three sign-off corners (320, 200 and 500 MHz, with every lower listed rate toggling too). ``tests/test_toggle_simulation.py`` shows a pulse 10 ps outside each edge of the window at fmax failing and the centre toggling, and a second simulation written apart from the bench agrees (``doc/use_cases.rst``).
   * - 3
     - The DC write ratio of a VDDL-gated NMOS against a VDDH-gated PMOS is worst at cold sf, which no sign-off corner visits.
     - high
     - Write-margin points at sf and ss, -40 °C, VDDH 3.795 V and VDDL 1.02 V, as sizing constraints and in the spread study.
     - The sizing holds the DC write of both values at both cold points with 0.1 V of margin, with D driven by inv_1 and the storage loop broken at the old state (S or SB held at 0 V). The sized cell clears the trip points by 0.77 V or more, and the script rejected the 1.0 and 1.5 um storage PMOS (``tests/cases/sizing/storage_pmos_1p0.yaml`` and ``storage_pmos_1p5.yaml``). On the netlist that ``signoff extract`` writes, ``benches/wplatch_write.py`` writes both values at sf and ss, -40 °C, VDDH 3.795 V, VDDL 1.02 V, and a copy with the 0.3/0.6 um storage PMOS writes neither (``tests/test_wplatch_write.py``, run by ``make check``). The broken loop is stricter than the latch, because S rises through MN3 while SB is pulled down: a schematic run of the plan's example sizing (``tests/cases/second_review/cvsl_flip_sf_m40.sp``) writes in about 1.0 ns although the broken loop leaves SB above the trip point. The sizing's limit therefore errs on the safe side.
   * - 4
     - wplatch's D is a ratioed pass-transistor input, so ramp-driven characterisation is optimistic and D's capacitance depends on the clock state.
     - high
     - Liberty gives D the worse of its two clock states for each edge, which is the transparent state (17.9 fF rising and 20.4 fF falling at typ, against 5.5 fF with CLK low). Setup and the minimum pulse width are taken with the extracted inv_1 driving D and declared under ``[models] differs``. Hold is taken with a ramp on D, the strongest driver, which disturbs the held value soonest, and ``signoff`` simulates it again.
     - ``tests/test_d_capacitance.py`` measures D in both clock states and on both edges on the extracted netlist at the three corners, and Liberty matches the worst within 5 %; the planted case ``tests/cases/characterise/wplatch_d_closed.lib``, which holds the CLK-low value, fails. ``tests/test_setup_inv_1.py`` simulates setup again at the slow corner with inv_1 at its D-pin bound on D (1.454 and 1.824 ns against Liberty's 1.452 and 1.839 ns), and ``tests/test_pulse_inv_1.py`` does the same for the pulse width at typ (1.103 ns against 1.122 ns). The bound itself is finding 10.
   * - 5
     - lcbso_4's output NMOS on the 1.2 V clock is about ten times weaker than on 3.3 V, so it must be wide, loads the clock and fights the output PMOS.
     - medium
     - The row's NMOS fingers are 1.60 um, chosen so that this device folds into the fewest fingers the 16-track row allows. The LCB bench reports crowbar charge and rise-to-fall skew, and the sizing model is calibrated separately for VDDL-gated and VDDH-gated devices.
     - ``python3 -m urlac.sizing`` takes MN4 (40 um in 25 fingers) and MP4 from four times inv_1's current at the slow corner, calibrates VDDL-gated and VDDH-gated devices separately at each corner and cold point from ngspice, and refuses a sizing whose model and ngspice delays differ by more than 15 % at tt and at ss, -40 °C, 3.795/1.02 V; they differ by at most 5.1 % (``rules/sizing.yaml``, ``tests/test_lcb_sizing.py``). ``benches/lcb.py`` reports the crowbar charge (870 fC per cycle into 0.05 pF at the slow corner, 5.8 times the load's CV) and the rise-to-fall skew (0.41 ns), and ``tests/test_lcb_bench.py`` holds the crowbar to a hand estimate of MP4's on-current times the CVSL delay within 35 % (it lies 30 % under it), and the CVSL-stage contention energy (205 fJ) to the same kind of estimate within 30 % (it lies 8 % under it). The first sizing, which minimised the 50 % delays, left Y hanging near 20 % of VDDH for 1.5 ns while MP4 stayed on, and was replaced by one that minimises the time to the far slew threshold (``doc/cells.rst``). lcbcvsl_4, the conventional buffer sized by the same script with the same objective, load and CLK limit, takes a 3.2 um output NMOS on VDDH gates against lcbso_4's 40 um on the 1.2 V clock, and the comparison in Use cases, section Level-convert and drive the clock sets the two side by side at equal load with every column simulated a second way (findings 16 and 17): lcbso_4's worse edge is 32 % shorter at slow, at three times the CLK capacitance and 5.5 times the crowbar charge.
   * - 6
     - Characterisation and benches took far longer than the CI budget on two cores.
     - high
     - 3 by 3 constraint tables, 5-step bisections, one ngspice process a table, a bound of 2,500 transients, and stage times logged rather than gated.
     - ``make check`` prints the wall time of each stage and the characterisation's transient count. With lcbso_4 the grids plan at most 2,298 transients and a run uses 1,569; ``tests/test_characterise.py`` holds the plan under 2,500, passes grids just inside it (2,460) and refuses grids just past it (2,514). On two cores the characterisation took 337 s and the whole ``make check`` 899 s, with the unit tests at 220 s over their line of 3 minutes (``taskset -c 0,1 bash .ci/run`` on a fresh clone of commit ea0fce7, 2026-12-20). The toggle bench holds at most 600 ngspice runs a corner, of at most 20 cycles, with 3-step bisections, and used 304, 396 and 393 when it searched from the top rate down. On two cores the whole ``signoff run`` with it took 616 s against its line of 25 minutes, and ``make check`` 1,230 s with the unit tests at 223 s, over their line of 3 minutes (``taskset -c 0,1 bash .ci/run`` on a fresh clone of commit 84b36aa, 2026-12-20). With the D-pin bound the plan is 2,307 transients and the bound's search 108, 2,415 together, and the test's grids just inside and just past the bound now plan 2,499 and 2,505. On two cores the search took 207 s, the characterisation 352 s, ``signoff run`` 757 s, the unit tests 328 s (over their line) and the whole ``make check`` 1,743 s (the same kind of run on commit 293a574). Since the toggle bench climbs from 100 MHz it uses 435, 420 and 489 runs, and on two cores ``signoff run`` took 912 s, the D-pin bound's search 307 s, the characterisation 416 s, the unit tests 355 s (over their line) and the whole ``make check`` 2,146 s (the same kind of run on commit 121ceef, 2026-12-21). Since each analysis of a constraint search holds both tables of its kind and brackets from the points found before (finding 9), the plan of all nine cells and the bound's search is 2,484, and the test's plans just inside and just past the bound are 2,499 and 2,502. With inv_4 and buf_2 drawn, on two cores the bound's search took 383 s, the characterisation 385 s, ``signoff run`` 875 s, the unit tests 371 s (over their line) and the whole ``make check`` 2,167 s (the same kind of run on commit a2d0d83, 2026-12-21). With pglatch and lcbcvsl_4 drawn and the clock-buffer comparison added, on two cores the sizing took 143 s, the bound's search 297 s for its five drivers, the characterisation 321 s for 1,511 analyses of the 1,602 planned for the eight drawn cells, the comparison and its second simulation 50 s, ``signoff run`` 655 s, the unit tests 305 s (over their line) and the whole ``make check`` 1,790 s (``taskset -c 0,1 bash .ci/run`` on a fresh clone of commit b0ab0da, 2026-12-21).
   * - 7
     - With VDDL off and VDDH on, the LCB outputs float and a VDDH clock inverter behind them conducts.
     - medium
     - The datasheet states the supply order, and a power-down bench records the output level and the VDDH current; an isolation input comes with the clock gate.
     - ``benches/powerdown_lcbso_4.sp``, which ``signoff`` runs at every corner for the stretch row ``lcbso_4_vddl_off_output``. With this sizing XB comes up with VDDH and holds MP4 off, so Y is held by leakage alone: 0.08 V at typ, 0.18 V at slow, and 1.37 V at fast, which misses the row's 0.3 V. The row stands in ``signoff/pending`` (``plan:spec:lcbso_4_vddl_off_output``) until the clock isolation input exists. lcbcvsl_4's output inverter follows XB, so its Y does not float, but ``benches/powerdown_lcbcvsl_4.sp`` finds XB at 1.11 V at the fast corner, where the inverter draws 256 uA from VDDH (1.6 pA at typ and 224 pA at slow, where XB settles at a rail). ``signoff`` runs it at every corner for the project's own stretch row ``lcbcvsl_4_vddl_off_current`` (at most 1 uA), which stands in ``signoff/pending`` for the same isolation input. The supply order is stated in Cells (sections lcbso_4 and lcbcvsl_4) and in the README.
   * - 8
     - A spacing fault that lowered M1.b made the loader refuse the table, so no GDS was written and the crash counted as no catch.
     - medium
     - The fault's patch lowers Cnt.f from 0.11 to 0.09 um, a spacing that every source and drain column is drawn at exactly, and removes the loader's guard for Cnt.f in the copy.
     - ``tests/test_template.py`` shows every contact of inv_1, tiehl and wplatch at exactly Cnt.f from its gate, and ``tests/test_rules.py`` shows the guard refuses 0.09 um. ``signoff``'s faults check plants the patch, builds the copy, and its drc run fails ``inv_1/Cnt.f`` (and ``tiehl/Cnt.f`` and ``wplatch/Cnt.f``). The ThickGateOx fault of wplatch has the same hazard, because the template check refuses any gap in ThickGateOx before a GDS is written. Its patch therefore skips that check in the copy as well, and ``tests/test_template.py`` shows that the check refuses the same cut over MN4. While the undrawn cells break off drc, ``signoff`` would not count a new item of ``fails = "drc:inv_1/Cnt.f"``, so the entry runs that drc as its command until every cell is drawn.

Second review
-------------

A second review of the plan raised four cases by reading it, with nothing simulated. Each was run here as the shortest schematic-level ngspice deck that shows it, in ``tests/cases/second_review/``, whose README gives every figure. The cells concerned are not drawn yet, so each case that held has put its rule into the cell's description in ``doc/cells.rst`` and stands in ``signoff/pending`` under ``plan:review``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Result
     - Rule and state
   * - 1
     - The CVSL stage of both buffers has the latch's ratio problem, so a 4.0/0.45 um NMOS against a 0.3/0.6 um PMOS would not flip at sf, -40 °C, 3.795/1.02 V.
     - Does not hold. The stage flips both ways in 0.38 ns, because its far node has no pull-down and it regenerates once the pulled node is a PMOS threshold below VDDH. Of the widths scanned it fails only at 1 um.
     - None new. The cold write-margin points already apply to both CVSL stages (finding 3), and the buffers' description says so.
   * - 2
     - One inv_1 may drive any number of wplatch D pins, though each sinks its storage PMOS current into it.
     - Holds. One inv_1 writes one latch, writes two slowly (2.03 ns at tt, 10.4 ns at ss, 125 °C), and never writes four, with D stalled at 318 mV and 239 mV.
     - A bound on D pins for each driver strength, with setup measured at that bound, in Liberty, the datasheet and the block check. Built: inv_1's bound is 2 on the extracted cells (findings 10 to 12 below).
   * - 3
     - lcbso_4 is called a buffer, but the circuit described inverts the clock.
     - Holds. The output is 0 V while the input is at 1.2 V.
     - Both buffers invert. lcbso_4's Liberty function is ``!CLK`` and ``signoff``'s logic check passes on it, and ``doc/cells.rst`` states that lcbcvsl_4 will be wired to the same sense.
   * - 4
     - buf_2 cells in the toggle loop add delay that the specified loop lacks, and can open a window that the inv_1 loop does not have.
     - Holds, by the reasoning in the README: added feedback delay moves the long end of the window out and leaves the short end alone.
     - Every figure that a specification row reads uses exactly one inv_1 in the feedback; a buf_2 loop is a separate figure that gates nothing. The toggle bench's deck holds the latch and one extracted inv_1 and nothing else (``tests/test_toggle.py``). No buf_2 loop is reported, though buf_2 is now drawn.

Review after the first landings
-------------------------------

The review of the work after the first landings read the plan and the four issues that followed, with short schematic probes, and made five findings (9 to 13), without severities. Each one is added here with the issue that builds the part it guards.

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 38

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 9
     - The transient bound can't hold if the characteriser keeps its cost per arc. The planner gave 740 transients a corner for three cells, and with pglatch and dffwp the bisection steps of their 16 constraint tables a corner alone come to 2,592 over three corners, about 6,100 for the library.
     - The bound stays at 2,500. One analysis holds one copy of the cell and one table point, with both output edges allowed, and the characteriser makes fewer analyses per table. The planned count of all nine cells is written down, and a total that does not fit stands in the pending list.
     - Each analysis of a setup, hold or pulse-width search holds both tables of its kind, and each point starts from a bracket drawn through the points found before it (``doc/liberty.rst``, Rebuilding), so a pair of tables plans 46 analyses against 216 before. The plan of the nine cells and the D-pin bound's search is 2,484, with pglatch and lcbcvsl_4 counted from their own jobs since they were drawn, and dffwp from the tables listed for it in ``rules/characterise.yaml``. lcbcvsl_4's jobs plan exactly the 75 arcs and 39 bound transients that its estimate did. The three pairs of a latch at one corner share one count of 138, because pglatch's setup and hold need up to 58 analyses where both slews are slowest while its pulse width needs 18. ``tests/test_characterise.py`` passes a plan just inside the bound (2,499) and refuses one just past it (2,502), counts each undrawn cell from its tables, and holds wplatch's and pglatch's jobs to the same description. ``tests/test_search.py`` finds limits inside, below and above a bracket, fails past the last widening either way, stops at a passing floor, tries a floor inside the bracket first, starts each bracket on the line or plane of its neighbours in both directions, shares each analysis between both tables on a stand-in session, lets a pair take what the pairs before it left and fails one past the shared count, and fails a search past its planned analyses, a trial outside the deck's reach, a missing measure, an ngspice error, a stopped ngspice and a hung one. The run in ``make check`` on commit db30ead used 1,436 of the 1,527 analyses planned for the seven drawn cells.
   * - 10
     - "The most D pins one driver can write" has no time limit. At sf, -40 °C, 3.795/1.02 V one inv_1 writes 3 pins in 4 to 5 ns and never 4, and at ss, 125 °C 8 pins still write, so a bound of 3 passes STA but misses the 5 ns high phase of 100 MHz at ss, -40 °C (schematic probes).
     - The bound is the most pins written within a 5 ns pulse at the slow corner and at both cold points, and Liberty's setup and pulse width are taken at the bound.
     - ``python3 -m urlac.characterise.bound`` writes both values into 1, 2 and more pins, each with 5 fF of wire, on the extracted cells and takes the least over the three points. On the run of 2026-12-20 inv_1 writes 6 pins at slow, 3 at sf and 2 at ss, -40 °C, so its bound is 2, and ``rules/d_bound.yaml`` holds it; ``make check`` searches again and ``signoff``'s rebuilt check holds the record to the new search. ``tests/test_d_bound.py`` finds every bound from 1 to 7 pins by bisection with the count one pin past it tried, takes the least of two unequal points in both orders, and fails on a missing netlist, a netlist with other ports, a missing Q or an unparsed result. ``benches/d_bound_second.py``, written apart from the search, writes 2 pins and not 3 within 5 ns at ss, -40 °C, and 2 pins with a pulse 30 ps above the search's 2.44 ns and not 30 ps below it. ``tests/test_setup_inv_1.py`` and ``tests/test_pulse_inv_1.py`` simulate setup and the pulse width at the bound again (finding 4).
   * - 11
     - The setup table can't be indexed at 0.05 or 2.5 ns of slew at D while inv_1 drives it: over input slews of 0.05 to 2.5 ns inv_1 gives D slews of only 0.15 to 0.57 ns at typ.
     - The setup table's D axis gets its own index, the D-pin slews that inv_1 at its bound makes at the grid's three input slews, for each corner and edge.
     - The characteriser measures D's 20 to 80 % times with inv_1 at its bound into open latches and writes them as each setup table's own ``index_2`` (0.40 to 0.67 ns rising and 0.13 to 0.54 ns falling at typ, ``doc/liberty.rst``). ``tests/test_d_slew.py`` measures every index value again with ``benches/d_slew.py`` at every corner and holds it within 5 %, and fails a value just past 5 % either way, swapped edges, and a table without its own index or with a short or garbled one.
   * - 12
     - With ``default_fanout_load 1`` in every Liberty file, an inv_1 at its bound that also drives one inv_1 input is flagged, and a D pin fed from a bank input port or from another wplatch's Q is never checked, because only a net whose driver has a limit is checked.
     - ``default_fanout_load 0``, ``fanout_load 1`` on wplatch's D, ``max_fanout`` on every output (0 for outputs weaker than inv_1), and ``set_max_fanout 0 [all_inputs]`` in the check.
     - Each Liberty file now carries these, except that every input states its own ``fanout_load`` (1 on D, 0 elsewhere) in place of a library default of 0: OpenSTA warns on a ``default_fanout_load`` of 0.0, ``signoff``'s liberty check counts that warning as a complaint, and OpenSTA reads the pins' own values the same way. ``tests/test_characterise.py`` checks them on every pin. ``make check`` runs ``block/d_check.py``: OpenSTA's max_fanout check on the routed bank at each corner, and each D net's wire per D pin against the 5 fF the bound was found with. The routed bank passes (at most 4.10 fF per D pin, 1.75 fF since the bank took inv_4 and buf_2, and 1.89 fF since it took lcbcvsl_4 with eight converted bits and places its pins after a first placement, 2026-12-21). ``tests/test_d_check.py`` fails the planted banks ``d_past_bound.v`` (three pins on one inv_1), ``d_from_port.v`` and ``d_from_q.v``, passes ``d_at_bound.v``, and fails a Liberty without the attributes, a missing netlist or Liberty, an sta line it does not understand, and SPEF cases just past the wire and garbled.
   * - 13
     - wplatch's windows run from under 0.4 ns (ff, schematic) to about 2 ns (slow, extracted, low VDDL), so one fixed pulse grid fine enough for every window costs hours a corner, and a figure set by one grid point moves with the grid.
     - A coarse scan finds one pulse that toggles, each window edge is bisected to 10 ps, fmax is the highest listed rate such that it and every lower listed rate have a window of at least 20 ps, searched from 100 MHz upward, the clock edge is stated (0.15 ns from 20 to 80 %), and the bench bounds its own runs.
     - ``benches/toggle.py`` scans in 80 ps steps and bisects each edge in three steps, with at most 600 runs a corner (435, 420 and 489 in the ``make toggle`` run on commit 7c22b62, 2026-12-21, ``doc/use_cases.rst``). It climbs from 100 MHz and each rate's scan starts at the centre of the window below, so no rate under fmax goes untried. ``tests/test_toggle.py`` checks the bisection, the 20 ps rule, a table with a hole under its top window, the climb stopping at the first gap, and the bound just inside and just past it on a made-up latch. At fmax at every corner, ``tests/test_toggle_simulation.py`` finds every lower listed rate with a window in the record, no toggle 10 ps outside either edge and a toggle at the centre, and ``benches/toggle_second.py`` toggles at the centre and at none of the coarse pulses of the next listed rate. A window still goes unseen where it is narrower than the coarse step: the fast corner's 50 ps window at 1000 MHz lies between two coarse pulses, so the record holds no window there, and that case stays as a listed miss. pglatch, whose sketch toggled at 0.06 to 0.18 ns (ff), runs in the same bench as ``toggle_pglatch`` (120 and 161 runs at typ and slow in the ``signoff run`` of 2026-12-21, and 119 at fast, where the bench no longer scans the rates above a gap at 100 MHz). Its windows start at the bench's shortest pulse of 0.26 ns, and at fast it has none, which ``signoff/pending`` records against ``pglatch_toggle_rate``. ``tests/test_toggle_simulation.py`` runs its checks on pglatch's records too, and at fast holds the record and the second simulation to no toggle at 100 MHz. The pulses 10 ps under its windows can't be made, so those two cases stay as listed misses.

Review of the plan for lcbcvsl_4 and dffwp
------------------------------------------

The review of the plan for the two cells made four findings (14 to 17) from sketches of them on schematics. Findings 14 and 15 guard dffwp and are added with it. Findings 16 and 17 guard the clock-buffer comparison, which lcbcvsl_4 brought.

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 38

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 16
     - A small-signal second method for CLK capacitance can't agree within 5 % for both buffers. At the slow corner lcbso_4 takes 101.8 fF by charge, 63.9 fF by AC at CLK = 0 and 99.6 fF at CLK = VDDL, and a lcbcvsl_4 sketch 21.4, 21.9 and 16.1 fF.
     - Every second method of the comparison is large-signal, and CLK capacitance is taken a second way with CLK driven through a series resistor.
     - ``benches/lcb_second.py`` drives CLK from the comparison's 0.15 ns ramp through 2 kOhm and takes the charge that the source delivers on each edge. It agrees with the comparison bench's charge from an ideal source within 0.1 % for both buffers at typ and slow, into 50 fF and into the bank's 63.7 fF (108.0 and 36.0 fF at typ), and ``make check`` fails past 5 % (Use cases, section Level-convert and drive the clock, ``make check`` on a fresh clone of commit 68677ce, 2026-12-21). The second simulation's other figures are large-signal too: delays and transitions by ``.meas`` on the same ramp, and contention and crowbar by charge. ``tests/test_lcb_compare.py`` fails a doubled entry, an entry just past 5 % either way and a table with rise and fall swapped.
   * - 17
     - The crowbar's hand estimate fits lcbso_4 only: on a lcbcvsl_4 sketch at slow into 0.05 pF the bench measured 169.7 fC against an estimate of 1,435 fC (output PMOS current times CVSL delay), because lcbcvsl_4's output NMOS is off for the whole CVSL delay. The crowbar column had no second method.
     - The crowbar of both buffers is measured a second way, and the hand estimate stays a check on lcbso_4 alone.
     - ``benches/lcb_second.py`` takes the crowbar of both buffers from the charge that the pull-ups of X, XB and Y draw through 0 V sources of their own, less the load's CV and the node charges of copies charged through a resistor. It agrees with the comparison within 0.2 % (157 fC for lcbcvsl_4 and 870 fC for lcbso_4 at slow into 50 fF). The review's own way, the output stage's channel through-charge while both output devices conduct with the CVSL stage's contention added, is taken from the model's channel currents as well: it lies 2.2 and 2.1 % under the table for lcbso_4 at typ and slow, and 7.3 and 6.6 % under for lcbcvsl_4, whose output devices both hang on XB. ``tests/test_lcb_compare.py`` passes the first and keeps the second as a listed miss, which stands in ``signoff/pending`` (``plan:compare:channel_currents``), and the Use cases guide gives the reason. ``tests/test_lcb_bench.py`` still holds lcbso_4's crowbar to the hand estimate within 35 % and applies it to no other cell.

Found in the landed library
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 24 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - A
     - The hold search judged Q only from the clock's midpoint, so wplatch's rising-D hold at 2.5 ns slews was 144 ps optimistic at typ.
     - Q is judged from the first input's movement.
     - ``tests/test_hold_wplatch.py``, ``tests/test_search.py``
   * - B
     - At ss, 125 °C, VDDH 3.6 V, VDDL 1.08 V wplatch's setup and pulse width exceed the slow file's; STA's delay into open D pins makes a falling D's hold optimistic.
     - Liberty and Cells state both.
     - None.
