Use cases
=========

Capture a 3.3 V bit on a 1.2 V clock
------------------------------------

In the first use case you clock wplatch straight from the 1.2 V core clock tree. CLK swings from 0 to VDDL and gates only the two clock NMOS, while D and Q are 3.3 V signals. Two rows of the specification hold this use: ``wplatch_toggle_rate`` asks for at least 100 MHz, and ``wplatch_write_vddl`` asks that the latch still writes both values at 100 MHz with VDDL at 1.02 V, 15 % under its nominal 1.2 V.

Both rows are measured by toggling the latch. Q is fed back to D through exactly one inv_1, so every clock pulse must write the value that the latch does not hold. A pulse that is too short writes nothing, and one that is too long lets the new Q come round the loop and write the latch back while it is still open. Only the pulses in between, the window, toggle Q once per cycle.

.. list-table:: Toggle rate and lowest VDDL of the extracted wplatch (``make toggle`` on the extracted cells of commit 7c22b62, 2026-12-21)
   :header-rows: 1

   * - Corner
     - fmax (MHz)
     - Window at fmax (ns)
     - First rate without a window (MHz)
     - Window at 100 MHz (ns)
     - Lowest VDDL at 100 MHz (V)
     - Window there (ns)
     - Runs
   * - typ_1p20V_3p30V_25C
     - 320
     - 0.71 to 0.91
     - 400
     - 0.72 to 0.95
     - 1.06
     - 1.05 to 1.13
     - 435
   * - slow_1p08V_3p00V_125C
     - 200
     - 1.27 to 1.48
     - 250
     - 1.36 to 1.60
     - 1.02
     - 1.77 to 1.79
     - 420
   * - fast_1p32V_3p60V_m40C
     - 500
     - 0.48 to 0.63
     - 625
     - 0.48 to 0.66
     - 1.04
     - 0.80 to 0.82
     - 489

fmax is the rate up to which the latch toggles: every listed rate from 100 MHz to fmax has a window. ``wplatch_toggle_rate`` is met at each of the three sign-off corners. With VDDH at 3.6 V and VDDL at 1.08 V, a pairing that no sign-off corner has, no pulse toggles it at ss (-40 °C and 125 °C) or at tt, -40 °C, although it still writes both values there with D held (a study on the extracted cell that gates nothing and whose deck is not in the repository; ``doc/liberty.rst`` gives what that pairing does to setup and pulse width). At typ the latch also toggles at 625 MHz, with pulses of 0.95 to 1.00 ns, but not at 400 or 500 MHz, so that isolated window is recorded and printed and no row reads it.

``wplatch_write_vddl`` is met at the slow corner only, exactly at its limit, and misses by 40 mV at typ and 20 mV at fast, so it stands in ``signoff/pending`` with these values. As VDDL falls, the shortest pulse that writes both values grows faster than the longest that toggles once, and the window closes from below. At typ the window runs from 0.72 to 0.95 ns at 1.2 V, from 0.97 to 1.09 ns at 1.08 V and from 1.05 to 1.13 ns at 1.06 V, and no pulse toggles at 1.04 V. The write through a clock NMOS with only VDDL on its gate slows against the storage PMOS, and the regeneration that follows runs through the same long PMOS. Meeting the row needs a stronger write against that PMOS, which is a change to the sizing, not to the bench.

.. figure:: toggle_wplatch.png

   Window edges against rate at the three corners, drawn by ``make toggle-picture`` from the records of the run of the table. The shaded band is the unbroken run of windows up to fmax, a cross is a rate tried without a window at least 20 ps wide, and the red bar at 625 MHz (typ) is the isolated window. The dotted line is the longest pulse that each period allows.

Pulse widths and the toggle bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/toggle.py`` runs the extracted ``build/extracted/wplatch.spice`` with one extracted ``build/extracted/inv_1.spice`` from Q to D and no other element in the loop. ``signoff`` runs it as the bench ``toggle_wplatch`` at every corner. Under ``signoff`` the bench first compares its netlist with the one that ``signoff`` extracted in the same run, and refuses to measure if they differ.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Clock
     - 0 to VDDL, ramps of 250 ps from 0 to 100 % (0.15 ns from 20 to 80 %)
   * - Pulse width
     - from the rising to the falling half-swing point; the shortest is 260 ps, which keeps a 10 ps flat top
   * - Start
     - Q at 0, D at VDDH, S at 0 and SB at VDDH; the first rising edge at 0.5 ns
   * - Cycle
     - from one rising edge to the next; it counts when Q crosses half of VDDH exactly once and sits under 10 % or over 90 % of VDDH when the next rising ramp starts
   * - Run
     - 20 cycles, and every cycle after the first must count; a 3-cycle run comes first, and only a pulse that passes it gets the 20-cycle run
   * - Rates
     - 100, 125, 160, 200, 250, 320, 400, 500, 625, 800, 1000 and 1250 MHz, each with a whole number of picoseconds in its period
   * - Window
     - a scan for one pulse that toggles, trying a starting pulse and then the coarse pulses nearest it (80 ps apart, from the shortest pulse to the period less the shortest, and from the shortest up where there is no starting pulse), then 80 ps steps outward from the pulse found until a pulse fails on each side, the last step cut short at the shortest or longest pulse, and each edge bisected in three steps to 10 ps
   * - fmax
     - the highest listed rate such that it and every lower listed rate have a window at least 20 ps wide, searched from 100 MHz upward; each rate's scan starts at the centre of the window of the rate below, and the first rate without a window ends the search
   * - Above the gap
     - each listed rate above the first rate without a window is scanned once, starting at the centre of the window at fmax; a window found there is recorded and printed as isolated, and no row reads it. A latch with no window at 100 MHz has no fmax to start from, and the rates above are not scanned
   * - Lowest VDDL
     - at 100 MHz, VDDL stepped down by 20 mV from the corner's nominal value; each step scans outward from the centre of the window one step up, and the lowest VDDL at which a pulse toggles is reported with its window
   * - Side by side
     - the window at 100 MHz first, then the climb through the faster rates in one thread and the VDDL steps in another, each ngspice run with one thread of its own
   * - Bound
     - 600 ngspice runs a corner; the run of the table used 435 (typ), 420 (slow) and 489 (fast), and a latch that toggles nowhere takes 119, the coarse scan at 100 MHz, where the bench up to commit f47adec took 498 because it scanned every listed rate once

The 3-cycle run is the first part of the 20-cycle run, step for step, because the two decks differ only in their stop time. A pulse that fails in it would fail the same way in the long run, so only the pulses that pass it cost 20 cycles.

The bench prints ``fmax_mhz`` with ``fmax_window_low_ns`` and ``fmax_window_high_ns``, the first rate without a window as ``no_window_mhz``, the window at 100 MHz, ``vddl_min_v`` with its window, and its run count beside the bound. Each isolated window is printed on a line of its own, with no figure name. The bench writes the whole search to ``build/toggle/wplatch/CORNER.json``: the window of every rate tried, the isolated windows, and every pulse tried with its result. ``make toggle`` runs the bench at the three corners outside ``signoff``.

Under ``signoff`` the bench gave the figures and run counts of the table at every corner. On two cores the whole ``signoff run``, this bench included, took 912 s against its line of 25 minutes, and its spec group 856 s (``taskset -c 0,1 bash .ci/run`` on a fresh clone of commit 121ceef, 2026-12-21). With pglatch's bench beside it, the same run on commit f47adec took 1,488 s and its spec group 1,399 s, of which pglatch at fast took 607 s for 498 runs before the scan above a gap at 100 MHz was dropped. The climb costs more runs than the search from the top did (304, 396 and 393), because it bisects the window edges at every rate up to fmax.

Note that a window narrower than the 80 ps coarse step can lie between two coarse pulses and go unseen. At the fast corner 1000 MHz has a window of about 50 ps around 0.70 ns, which a scan whose pulses started at 250 ps found (0.68 to 0.73 ns). The present scan at 1000 MHz tries 560 ps first and then the coarse pulses, of which 660 and 740 ps both fail, so the record holds no window there. Because 625 MHz has none at fast, that window would be isolated and fmax would stay at 500 MHz. The climb and the lowest-VDDL search are less exposed, because each scan starts inside the window of the step before. ``tests/test_toggle_simulation.py`` keeps the fast corner's 1000 MHz window as a listed miss.

Windows beside the sizing's
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing scans the schematic with 50 ps clock ramps and quotes the flat top of a single pulse from each state (``rules/sizing.yaml``). In the table below the sizing's windows are converted to half-swing widths by adding 50 ps. The middle columns run the same bench on the schematic (``python3 benches/toggle.py wplatch --netlists cells --edge-ps 50`` and ``--edge-ps 250``, 2026-12-20), which splits the change into the clock edge and the parasitics.

.. list-table:: Windows at 100 MHz, from half swing to half swing (ns)
   :header-rows: 1

   * - Corner
     - Sizing, schematic, 50 ps ramps
     - Bench, schematic, 50 ps ramps
     - Bench, schematic, 250 ps ramps
     - Bench, extracted, 250 ps ramps
   * - typ_1p20V_3p30V_25C
     - 0.60 to 0.85
     - 0.56 to 0.86
     - 0.70 to 0.99
     - 0.72 to 0.95
   * - slow_1p08V_3p00V_125C
     - 1.15 to 1.50
     - 1.12 to 1.53
     - 1.24 to 1.65
     - 1.36 to 1.60

The bench agrees with the sizing within its 50 ps pulse step when the ramps match. The slower ramp moves both edges out by 0.11 to 0.14 ns. A clock NMOS with VDDL on its gate has little overdrive, so it writes mostly while CLK is near VDDL, and at the same half-swing width a 250 ps ramp leaves 200 ps less flat top than a 50 ps one. The extracted parasitics on S, SB and D then slow the write and narrow the window, from 0.29 to 0.23 ns at typ and from 0.41 to 0.24 ns at slow. They also cost VDDL: the schematic still toggles at 1.00 V (typ) and 0.98 V (slow) with 250 ps ramps, against 1.06 and 1.02 V extracted.

The kit latch as context
~~~~~~~~~~~~~~~~~~~~~~~~

``make toggle-kit`` runs the same bench on the kit's thin-oxide ``sg13g2_dlhq_1`` at 1.2 V, with the kit's ``sg13g2_inv_1`` in the loop, from the kit's schematic netlist with no parasitics, at the kit's three standard-cell corners. It is context only and no row reads it. dlhq_1 has one supply, so the lowest-VDDL search does not apply.

.. list-table:: sg13g2_dlhq_1 at 1.2 V with sg13g2_inv_1 in the loop (``benches/toggle.py dlhq_1`` as ``make toggle-kit`` runs it, 2026-12-21, at slow on commit 7c22b62 and at typ and fast on the commit before it, where no pulse toggled, so the search never reached the window step that 7c22b62 changed)
   :header-rows: 1

   * - Corner
     - fmax (MHz)
     - Window at fmax (ns)
     - Window at 100 MHz (ns)
     - Runs
   * - typ_1p20V_25C
     - none
     - none
     - none
     - 498
   * - slow_1p08V_125C
     - 1250, the top of the list
     - 0.26 to 0.33
     - 0.26 to 0.33
     - 120
   * - fast_1p32V_m40C
     - none
     - none
     - none
     - 498

The thin-oxide loop is shorter than the shortest pulse that this bench's clock can make. Even the 260 ps pulse toggles Q and toggles it back within the same pulse, 0.18 ns later at typ and 0.12 ns later at fast, so no pulse with 0.15 ns edges toggles the kit latch once per cycle at those corners. Only at the slow corner is its loop long enough, and there every listed rate from 100 to 1250 MHz, the top of the list, toggles with pulses of 0.26 to 0.33 ns. wplatch's windows at 100 MHz start at 0.48 to 1.36 ns, because its write is ratioed and its clock NMOS see only VDDL, but its longer loop is what gives it a window with these edges at each of the three sign-off corners.

The pass-gate latch
~~~~~~~~~~~~~~~~~~~

pglatch is the reference against which wplatch is judged (``doc/cells.rst``). It runs in the same bench as the ``[[bench]]`` ``toggle_pglatch``, with one extracted inv_1 from Q to D, the same 0.15 ns clock edges and the same rates, but its clock swings to VDDH. ``signoff`` judges ``pglatch_toggle_rate`` (at least 100 MHz) from it at every corner. pglatch has no VDDL input, so the lowest-VDDL search does not apply to it and the bench prints no ``vddl_min_v``.

.. list-table:: Toggle rate of the extracted pglatch (bench ``toggle_pglatch`` in ``signoff run signoff/urlac.toml`` on commit db30ead at typ and slow, and ``python3 benches/toggle.py pglatch --corner fast_1p32V_3p60V_m40C`` at fast once the bench stopped scanning above a gap at 100 MHz, 2026-12-21)
   :header-rows: 1

   * - Corner
     - fmax (MHz)
     - Window at fmax (ns)
     - First rate without a window (MHz)
     - Window at 100 MHz (ns)
     - Runs
   * - typ_1p20V_3p30V_25C
     - 1250, the top of the list
     - 0.26 to 0.37
     - none
     - 0.26 to 0.37
     - 120
   * - slow_1p08V_3p00V_125C
     - 1000
     - 0.26 to 0.56
     - 1250
     - 0.26 to 0.58
     - 161
   * - fast_1p32V_3p60V_m40C
     - none
     - none
     - 100
     - none
     - 119

Every window starts at 0.26 ns, the shortest pulse that the bench's clock can make, so the write itself needs less and the figure is the bench's floor. ``pglatch_toggle_rate`` is met at typ and slow and missed at fast, so it stands in ``signoff/pending`` with these values. At fast the loop from Q through inv_1 and the pass gate back to X closes in 0.31 ns: with a 0.26 ns pulse at 100 MHz, Q flips at 10.81 ns and flips back at 11.13 ns, within the same pulse. The pass gate opens as soon as CLK passes the NMOS threshold on its rising ramp and closes only near the end of its falling ramp, so it is open for longer than the half-swing width. The kit's thin-oxide latch fails the same way at typ and fast. wplatch is slower through its ratioed write, and its loop is long enough at each of the three sign-off corners. With sharper edges the pass-gate latch does toggle at fast: with 100 ps ramps (0.06 ns from 20 to 80 %) every listed rate up to 1250 MHz has a window of 0.11 to 0.26 ns (``python3 benches/toggle.py pglatch --corner fast_1p32V_3p60V_m40C --edge-ps 100``, 121 runs, 2026-12-21). That study gates nothing, because the specification's bench has 0.15 ns edges.

Three latches side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make latches`` (``benches/latches.py``) sets wplatch, pglatch and the kit's ``sg13g2_dlhq_1`` side by side. Transistors are counted in each schematic, areas are read from each LEF, and the timing and capacitance come from each cell's Liberty at an input slew of 0.15 ns and a load of 0.01 pF, the worse edge of each. fmax is read from the toggle records of the runs in the tables above. The kit's figures are at 1.2 V, from the kit's own Liberty and its schematic netlist with no parasitics.

.. list-table:: The three latches (``make latches`` on the committed Liberty and the toggle records of 2026-12-21)
   :header-rows: 1

   * - Cell
     - Transistors
     - Area (um2)
     - Worst D to Q, typ / slow (ns)
     - Setup, typ (ns)
     - CLK swing (V)
     - CLK / D capacitance, typ (fF)
     - fmax, typ / slow / fast (MHz)
   * - wplatch
     - 9
     - 58.06
     - 2.224 / 3.615 (fall)
     - 0.950 (D falling)
     - 1.2
     - 7.23 / 20.44
     - 320 / 200 / 500
   * - pglatch
     - 12
     - 51.61
     - 0.410 / 0.635 (rise)
     - 0.088 (D falling)
     - 3.3
     - 7.01 / 9.38
     - 1250 / 1000 / none
   * - sg13g2_dlhq_1 at 1.2 V
     - 18
     - 30.84
     - 0.252 / 0.376 (rise)
     - 0.128 (D rising)
     - 1.2
     - 2.28 / 2.28
     - none / 1250 / none

The windows at fmax are those of the tables above. wplatch's setup for D rising is read at a D slew of 0.40 ns, the first point of its own index, because inv_1 at its bound makes no faster edge at D.

As context only, the paper's Table 1 ("Dual Supply Voltage Clocking for 5GHz 130nm Integer Execution Core", section "Dual-Vcc Latch and Local Clock Buffer") gives its write-port latch 9 transistors, 38 ps from D to its output and 43 ps of setup, against 11 transistors, 37 ps and 20 ps for a production pass-gate latch, at 1.2 V and 0.8 V in a 130 nm process, with both latches sized to equal input capacitance and fanout load.

At this supply ratio the write-port latch does not come near the paper's 2 % of the pass-gate latch. Its worst D to Q is 5.4 times pglatch's at typ, its setup is 11 times longer, and D loads its driver with twice the capacitance, because a clock NMOS with 1.2 V on its gate writes against a storage PMOS with 3.3 V on its gate, and Q falls only when that long PMOS has raised SB. It saves three transistors and 3.3 V on the clock: with about the same clock capacitance, its clock pin takes 7.23 fF × (1.2 V)² = 10 fJ a cycle against pglatch's 7.01 fF × (3.3 V)² = 76 fJ (from the two Liberty capacitances), and the clock needs no level converter. It also toggles at each of the three sign-off corners, while pglatch's loop is too fast for this bench at fast. The paper's latches were sized to equal D capacitance. pglatch's sizing keeps its D at or under wplatch's, and its fastest pass gate takes less than half (``doc/cells.rst``), so the two are not at equal input capacitance here.

Tests of the bench
~~~~~~~~~~~~~~~~~~

``tests/test_toggle.py`` checks the cycle rules on drawn waveforms (a Q that reaches only 89 % of VDDH in one cycle, or crosses twice, fails it), the search on a made-up latch, and the command line. On the made-up latch the edges are bisected to 10 ps, a window found from a starting pulse off the coarse grid reaches the shortest and the longest pulse, a table of windows with a hole under its top window gives the rate under the hole and one with no hole gives the top, fmax and the lowest VDDL are picked in either order of two unequal candidates, the climb stops at the first rate without a window and runs no faster rate, each climbing scan starts at the centre of the window below, and the run bound holds just inside and fails just past. The command line prints the first rate without a window beside fmax and the isolated window on its own line, and it fails and prints no figure on a missing netlist, an ngspice run that ends early and an unparsed result. ``tests/test_toggle_picture.py`` draws the picture from cut-down records in ``tests/cases/toggle/``, and a missing record, a garbled one and one whose fmax jumps the gap at typ each fail and draw nothing.

``tests/test_toggle_simulation.py`` reads the records of the last run, of wplatch and of pglatch. At every corner every listed rate up to fmax holds a window at least 20 ps wide, and the next listed rate is the first without one. At fmax it simulates a pulse 10 ps outside each edge (no toggle) and one at the centre (toggle). It also runs ``benches/toggle_second.py``, a second simulation written apart from the bench with a PWL clock, a 20 ps longest step and its own reading of Q. At every corner it toggles at the centre of the window at fmax and at none of the coarse pulses of the next listed rate. Where a record has no window at 100 MHz (pglatch at fast), the test holds the record to every coarse pulse tried there failing, and the second simulation toggles at none of the first, middle and last of them. pglatch's windows start at the bench's shortest pulse, so no pulse 10 ps under them can be run, and those two cases (typ and slow) stand as listed misses. At the slow corner, where the lowest VDDL meets its row exactly, it toggles at the centre of the window at 1.02 V and at none of the 120 pulses that the bench tried at 1.00 V.

Level-convert and drive the clock
---------------------------------

In the second use case you take the 1.2 V core clock into a local clock buffer that drives a group of 3.3 V latches at VDDH swing, such as pglatch, whose clock must swing to VDDH. The library has two such buffers of drive 4, both inverting: lcbso_4, the split-output buffer of the paper, whose output NMOS takes the 1.2 V clock directly, and lcbcvsl_4, the conventional CVSL buffer, whose CVSL stage drives one output inverter (Cells, section lcbcvsl_4). The register bank clocks its eight converted bits through lcbcvsl_4 (Register bank).

Both buffers were sized by the same script with the same objective, corners, load and CLK limit, so the comparison below sets two circuits side by side and not two sizing efforts. The kit's ``sg13g2_LevelUp``, a 1.2 V to 3.3 V converter of its I/O library that does not invert, runs in the same bench from its schematic as context. Its 1.2 V inverter is of thin-oxide devices, and its output inverter (1.9/3.9 um) is not sized to drive a clock load.

.. list-table:: The buffers into 50 fF with a 0.15 ns CLK edge (``python3 benches/lcb_compare.py`` and, in parentheses, ``python3 benches/lcb_second.py``, both in ``make check`` on a fresh clone of commit 68677ce, 2026-12-21)
   :header-rows: 1

   * - Figure
     - lcbso_4, typ
     - lcbcvsl_4, typ
     - LevelUp, typ
     - lcbso_4, slow
     - lcbcvsl_4, slow
     - LevelUp, slow
   * - CLK to Y falling (ns)
     - 0.172 (0.172)
     - 0.716 (0.716)
     - 0.777
     - 0.382 (0.382)
     - 1.152 (1.152)
     - 1.467
   * - CLK to Y rising (ns)
     - 0.459 (0.459)
     - 0.498 (0.498)
     - 0.706
     - 0.789 (0.788)
     - 0.866 (0.866)
     - 1.564
   * - Worse edge (ns)
     - 0.459 (0.459)
     - 0.716 (0.716)
     - 0.777
     - 0.789 (0.788)
     - 1.152 (1.152)
     - 1.564
   * - Rise-to-fall skew (ns)
     - 0.287 (0.287)
     - 0.217 (0.218)
     - 0.070
     - 0.407 (0.406)
     - 0.286 (0.286)
     - 0.098
   * - Y fall time (ns)
     - 0.159 (0.159)
     - 0.170 (0.169)
     - 0.222
     - 0.749 (0.749)
     - 0.257 (0.256)
     - 0.340
   * - Y rise time (ns)
     - 0.131 (0.131)
     - 0.107 (0.107)
     - 0.207
     - 0.230 (0.229)
     - 0.197 (0.196)
     - 0.368
   * - CLK capacitance (fF)
     - 108.0 (108.0)
     - 36.0 (36.0)
     - 20.2
     - 102.1 (102.1)
     - 34.2 (34.2)
     - 19.2
   * - Area (um2)
     - 193.54 (193.54)
     - 103.22 (103.22)
     - 65.99
     - 193.54 (193.54)
     - 103.22 (103.22)
     - 65.99
   * - CVSL-stage contention energy (fJ)
     - 228 (228)
     - 323 (324)
     - 177
     - 206 (206)
     - 289 (289)
     - 187
   * - Total crowbar charge (fC)
     - 877 (877)
     - 168 (168)
     - 109
     - 870 (870)
     - 157 (157)
     - 124

The bank's largest net that a buffer drives is ``clk_cv``, lcbcvsl_4's output onto eight pglatch CLK pins: 63.7 fF with the pins at their typical Liberty capacitance and the routed wire that ``block/d_check.py`` extracts. At that load the same run gave:

.. list-table:: The buffers into the bank's 63.7 fF (the same runs)
   :header-rows: 1

   * - Figure
     - lcbso_4, typ
     - lcbcvsl_4, typ
     - LevelUp, typ
     - lcbso_4, slow
     - lcbcvsl_4, slow
     - LevelUp, slow
   * - CLK to Y falling (ns)
     - 0.186 (0.186)
     - 0.739 (0.739)
     - 0.809
     - 0.433 (0.433)
     - 1.188 (1.188)
     - 1.517
   * - CLK to Y rising (ns)
     - 0.476 (0.476)
     - 0.515 (0.515)
     - 0.735
     - 0.819 (0.818)
     - 0.896 (0.897)
     - 1.615
   * - Worse edge (ns)
     - 0.476 (0.476)
     - 0.739 (0.739)
     - 0.809
     - 0.819 (0.818)
     - 1.188 (1.188)
     - 1.615
   * - Rise-to-fall skew (ns)
     - 0.291 (0.290)
     - 0.224 (0.224)
     - 0.074
     - 0.386 (0.385)
     - 0.292 (0.291)
     - 0.098
   * - Y fall time (ns)
     - 0.184 (0.184)
     - 0.188 (0.187)
     - 0.249
     - 0.786 (0.786)
     - 0.286 (0.285)
     - 0.382
   * - Y rise time (ns)
     - 0.152 (0.152)
     - 0.128 (0.128)
     - 0.241
     - 0.262 (0.261)
     - 0.228 (0.227)
     - 0.419
   * - CLK capacitance (fF)
     - 108.0 (108.0)
     - 36.0 (36.0)
     - 20.2
     - 102.0 (102.1)
     - 34.2 (34.2)
     - 19.2
   * - Area (um2)
     - 193.54 (193.54)
     - 103.22 (103.22)
     - 65.99
     - 193.54 (193.54)
     - 103.22 (103.22)
     - 65.99
   * - CVSL-stage contention energy (fJ)
     - 228 (228)
     - 323 (323)
     - 176
     - 206 (206)
     - 288 (288)
     - 187
   * - Total crowbar charge (fC)
     - 869 (869)
     - 163 (163)
     - 105
     - 858 (858)
     - 153 (153)
     - 119

The CLK capacitance, area and contention do not move with the load, and the crowbar charge falls by 1 to 4 %. The bench prints both tables and keeps them in ``build/benches/lcb_compare/table.json``.

How each figure is taken
~~~~~~~~~~~~~~~~~~~~~~~~

Both benches run the netlist that ``signoff extract`` writes, CLK rising and falling once between 0 and VDDL with straight ramps of 0.15 ns from 20 to 80 %, and delays run from CLK at half VDDL to Y at half VDDH. LevelUp runs from the kit's schematic with no parasitics, its 1.2 V supply on VDDL and its area taken as the extent of its Activ and Metal1 in the kit's GDS, because the cell has no boundary layer.

.. list-table::
   :header-rows: 1

   * - Figure
     - Comparison bench (``benches/lcb.py`` through ``benches/lcb_compare.py``)
     - Second simulation (``benches/lcb_second.py``)
   * - Delays, transitions, skew
     - read from the waveform in Python, 20 ps longest step
     - ``.meas`` in ngspice, 10 ps longest step
   * - CLK capacitance
     - the charge that the ideal CLK source delivers on each edge, over VDDL, the larger edge
     - the charge through a 2 kOhm resistor between the source and CLK, over VDDL, the larger edge
   * - Area
     - the LEF's SIZE
     - the prBoundary of the drawn GDS
   * - Contention energy
     - VDDH times the charge of the CVSL PMOS on a supply of their own over one cycle, less the charge that X and XB take to rise once, each ramped from an ideal source in a copy whose devices on that node are held off
     - VDDH times the charge that each node's pull-ups draw through a 0 V source of their own, integrated by ``.meas``, less the same node charges taken from a 10 ps step through a 2 kOhm resistor
   * - Crowbar charge
     - all the charge that VDDH delivers over one cycle, less the load's CV and the charge that X, XB and Y take to rise once
     - the pull-up charges of X, XB and Y, less the load's CV and the resistor-charged node charges

Every entry of both buffers agrees with its second simulation within 0.7 %, against the 5 % that ``make check`` holds, and ``tests/test_lcb_compare.py`` fails an entry doubled, an entry just past 5 % either way, and a table with rise and fall swapped.

Note that the second simulation takes contention and crowbar by the same definition as the first, a charge balance: what VDDH delivers, less what the nodes take to rise with their neighbours held still. It differs in its sources, probes, ramps, integration and time step, so it catches a slip of a factor or a sign, but not a fault of the definition. A node whose neighbour moves the other way at the same time, such as XB while Y falls through the output devices' gate-drain overlap, takes more charge than that, and the balance counts the difference as contention. The design review's own second ways look at the devices' channels instead, and they do not agree within 5 %:

.. list-table:: The design review's second ways, from the model's channel currents (``benches/lcb_second.py``, the same run)
   :header-rows: 1

   * - Figure
     - lcbso_4, typ
     - lcbcvsl_4, typ
     - lcbso_4, slow
     - lcbcvsl_4, slow
   * - Charge from VDDH to VSS through the CVSL channels at once, times VDDH (fJ)
     - 195 (-14 %)
     - 280 (-13 %)
     - 177 (-14 %)
     - 248 (-14 %)
   * - Charge through the output channels at once, with the CVSL stage's contention (fC)
     - 858 (-2.2 %)
     - 156 (-7.3 %)
     - 853 (-2.1 %)
     - 147 (-6.6 %)

Each through-charge is counted instant by instant as the lesser of the pull-up and pull-down channel currents on a node (the model's ``ids``), and the percentages are against the table into 50 fF. The contention of both buffers and lcbcvsl_4's crowbar lie past 5 %, so they stand in ``signoff/pending`` (``plan:compare:channel_currents``) and ``tests/test_lcb_compare.py`` keeps them as listed misses. lcbso_4's crowbar from its output channels agrees within 2.2 %, because its output NMOS fights MP4 for the whole CVSL delay and that fight is nearly all of its crowbar. In lcbcvsl_4 both output devices hang on XB, and the likely cause of the gap is that when XB falls and Y rises, MP4 recharges their gate-drain overlap across both swings, which the charge balance counts and no channel carries from VDDH to VSS. The ranking of the two buffers is the same by either way.

The split output at this supply ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

As context only, the paper's Table 2 gives its split-output buffer 14 % less fanin, 11 % less area and 54 % less CVSL-stage contention energy than a conventional CVSL buffer at 1.2 V and 0.8 V, and its Fig. 8 47 % less delay or 16 % less energy ("Dual Supply Voltage Clocking for 5GHz 130nm Integer Execution Core", section "Dual-Vcc Latch and Local Clock Buffer").

Here the split output wins on delay and on contention. Its worse edge is 36 % shorter than lcbcvsl_4's at typ and 32 % at slow into 50 fF, because its output NMOS pulls Y down as soon as CLK rises, while lcbcvsl_4's must wait for the CVSL stage to lift XB through a 0.48 um PMOS. Its CVSL stage drives only the gate of MP4, so its contention energy is 30 % under lcbcvsl_4's at typ and 29 % at slow.

It loses on fanin, area and crowbar. Its output NMOS sees only VDDL on its gate and carries 26 uA/um at slow against 344 uA/um with VDDH (3.0 V there) on its gate, so it is 40 um wide against lcbcvsl_4's 3.2 um. That makes its CLK capacitance three times lcbcvsl_4's (108.0 against 36.0 fF) and its area 1.9 times (193.54 against 103.22 um2), where the paper's supply ratio of 1.5 gave 14 and 11 % less. The same NMOS fights MP4 until XB rises, so lcbso_4's crowbar charge is 877 fC a cycle at typ, 5.2 times lcbcvsl_4's 168 fC, and 870 fC at slow, 5.8 times the load's CV of 150 fC. Its Y also falls slowly at slow (0.749 ns from 20 to 80 %, against lcbcvsl_4's 0.257 ns). Note that lcbcvsl_4's 1.2 V clock sees a third of lcbso_4's capacitance, so the core clock tree behind it can be smaller. At 2.75 to 1 the split output buys its speed with clock load and crowbar, which is the reverse of the paper's balance.

LevelUp, with two thirds of lcbcvsl_4's area, is slower still, with the least fanin (20.2 fF) because its 1.2 V inverter is thin-oxide and its CVSL NMOS are 1.9 um wide.

Tests of the comparison
~~~~~~~~~~~~~~~~~~~~~~~

``make check`` runs ``benches/lcb_compare.py`` and ``benches/lcb_second.py`` after ``block/d_check.py`` and fails when an entry of either buffer lies more than 5 % from its second simulation. ``tests/test_lcb_compare.py`` holds the comparison to a figure just inside and just past 5 % either way for every column, a doubled entry, swapped rise and fall, a missing entry or figure, and a figure of zero. It picks the worse edge and the skew from two unequal delays in both orders, and the bank's load from two buffered nets in both orders. The bench fails and prints no table on a missing netlist, a netlist on which a measure fails (``tests/cases/lcb_compare/y_never_falls.spice``, where Y never falls) and a netlist line it can't read, and it fails before any run when the bank's parasitics are missing. The second simulation fails on a missing netlist, a failed measure and a garbled record. LevelUp's area is held to the product of its Activ extent in the kit's GDS, 3.51 by 18.80 um.
