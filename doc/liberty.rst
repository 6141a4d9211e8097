Liberty
=======

The library has one Liberty file for each sign-off corner, characterised with ngspice on the netlists that ``signoff extract`` writes from the drawn cells. Read the file of the corner you time at into your STA or synthesis tool, and the Verilog models in ``cells/`` for simulation.

.. list-table::
   :header-rows: 1

   * - File
     - Process
     - Temperature
     - VDDH
     - VDDL
   * - ``lib/urlac_typ_1p20V_3p30V_25C.lib``
     - tt
     - 25 °C
     - 3.3 V
     - 1.2 V
   * - ``lib/urlac_slow_1p08V_3p00V_125C.lib``
     - ss
     - 125 °C
     - 3.0 V
     - 1.08 V
   * - ``lib/urlac_fast_1p32V_3p60V_m40C.lib``
     - ff
     - -40 °C
     - 3.6 V
     - 1.32 V

Each file holds VDDH and VDDL at the pair in its name: the slow file has both supplies low and the fast file both high. The specification lets the two supplies move apart, and no file has VDDH high with VDDL low, where wplatch's ratioed write is slowest: its clock NMOS see the low VDDL on their gates and write against storage PMOS on the high VDDH. At ss, 125 °C with VDDH at 3.6 V and VDDL at 1.08 V, wplatch needs a longer setup on both edges and a longer minimum clock pulse than the slow file gives. If your part's supplies can move apart, take the slow file's wplatch setup and pulse width with margin of your own. That point comes from a study on the extracted cell that gates nothing and whose deck is not in the repository, so this page gives no figure for the excess.

The files hold inv_1, inv_4, buf_2, tiehl, wplatch, pglatch, lcbso_4 and lcbcvsl_4. The tap and filler cells have no signal pins and no Liberty group. dffwp, the one cell of the specification not drawn yet, stands in ``signoff/pending``.

Supplies
--------

Each file maps VDDH, VDDL and VSS with ``voltage_map``, and each cell has a ``pg_pin`` for all three, because the VDDL track crosses every cell. Every signal pin names its ``related_power_pin``. CLK of wplatch, lcbso_4 and lcbcvsl_4 is related to VDDL, so your tools drive them and time them at VDDL swing. Every other signal pin (D, Q, A, Y, HI and LO) is related to VDDH. ``nom_voltage`` and the operating condition give VDDH.

Tables
------

Delays are taken at 50 % of each pin's own swing, and slews between 20 % and 80 %. Input edges are straight ramps. The grids are set in ``rules/characterise.yaml``.

.. list-table::
   :header-rows: 1

   * - Table
     - Size
     - Index
   * - delay, slew and internal energy of each arc
     - 5 by 5
     - input slew 0.05, 0.15, 0.4, 1.0 and 2.5 ns, by load (inv_1 0.002 to 0.25 pF, inv_4, lcbso_4 and lcbcvsl_4 0.008 to 1.0 pF, buf_2 0.004 to 0.5 pF, wplatch 0.001 to 0.06 pF)
   * - internal energy of an input that leaves the output still
     - 5
     - input slew
   * - setup of wplatch
     - 3 by 3
     - CLK slew 0.05, 0.4 and 2.5 ns, by the slew at D (its own index in each table, see below)
   * - hold and minimum pulse width of wplatch
     - 3 by 3
     - slews 0.05, 0.4 and 2.5 ns of both pins
   * - leakage
     - one value for each settled state
     -

The internal energy of an output edge is the energy that VDDH and VDDL deliver from the input edge until the output has settled, less the load's CV² on a rising output. Pin capacitance is the charge that an ideal 0.05 ns ramp delivers into the pin, over its swing, at the lightest load of the pin's own arc. Leakage is the supply power of each settled state at its DC operating point. ``max_capacitance`` of an output is the load at which its slowest edge, over every input slew, reaches the 2.5 ns ``max_transition`` at the slow corner, and the same value stands in all three files.

wplatch
-------

wplatch has a CLK-to-Q arc (``rising_edge``, Q follows D as the latch opens), a D-to-Q arc while the latch is open (``combinational``, positive unate), setup and hold of D on the falling clock edge, and the minimum width of the high clock pulse. For the minimum pulse width, index_1 is the slew of the closing (falling) clock edge and index_2 that of the opening edge. A pulse is never shorter than half the sum of its two edges.

D is a ratioed input: while CLK is high it drives the storage node S through MN3 against the storage PMOS. Its capacitance is therefore about 3.5 times larger in the transparent state than with CLK low, and D's ``rise_capacitance`` and ``fall_capacitance`` give the worse of the two states for each edge. A ramp from an ideal source also writes the latch sooner than any real driver. Setup and the minimum pulse width are therefore taken with inv_1, the weakest driver allowed on D, at its D-pin bound: one extracted inv_1 drives two wplatch D pins and 10 fF of wire (the next section). Setup runs from D's 50 % crossing at the wplatch pin to the clock's 50 % crossing.

The setup tables are indexed by the slew at D, as ``constrained_pin_transition`` means, but inv_1 at its bound can't make a slew of 0.05 or 2.5 ns there. Each ``rise_constraint`` and ``fall_constraint`` of ``setup_falling`` therefore carries its own ``index_2``: the 20 to 80 % times of D that inv_1 at its bound makes, into open latches, from input slews of 0.05, 0.4 and 2.5 ns at that corner and edge. Your tool extrapolates a D slew outside them.

.. list-table::
   :header-rows: 1

   * - Setup D index (ns)
     - typ
     - slow
     - fast
   * - D rising
     - 0.403, 0.420, 0.668
     - 0.489, 0.502, 0.868
     - 0.306, 0.320, 0.476
   * - D falling
     - 0.132, 0.195, 0.539
     - 0.190, 0.234, 0.610
     - 0.103, 0.173, 0.507

Hold is taken with a ramp on D, because a strong driver disturbs the held value soonest. Each constraint is the least passing value of a search to 25 ps (next section): the new value must end past 90 % of its swing on Q for setup and pulse width, and for hold the old value on Q must not move by more than 10 % of VDDH from the moment D or the clock starts to move, whichever is first. At slow slews a passing D starts to move well before the clock's midpoint, and a runt on Q would come that early.

At the second slew and load of each table (input slew 0.15 ns, wplatch load 0.01 pF; constraints at 0.4 ns on both pins, and setup at the D slew that a 0.4 ns input slew gives), the files give:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - CLK to Q rise / fall (ns)
     - 0.78 / 2.18
     - 1.49 / 3.59
     - 0.48 / 1.46
   * - D to Q rise / fall (ns)
     - 0.70 / 2.22
     - 1.43 / 3.62
     - 0.39 / 1.53
   * - setup, D rising / falling (ns)
     - 0.74 / 1.07
     - 1.47 / 1.84
     - 0.43 / 0.68
   * - hold, D rising / falling (ns)
     - -0.45 / -0.91
     - -0.85 / -1.29
     - -0.25 / -0.68
   * - minimum CLK pulse (ns)
     - 1.11
     - 1.85
     - 0.74
   * - D rise / fall capacitance (fF)
     - 17.9 / 20.4
     - 17.3 / 19.7
     - 19.3 / 21.5
   * - CLK capacitance (fF)
     - 7.2
     - 6.9
     - 7.7
   * - mean leakage (pW)
     - 0.86
     - 69
     - 1.3
   * - Q ``max_capacitance`` (pF)
     - 0.047
     - 0.047
     - 0.047

Q falls much later than it rises, because the storage PMOS (0.3/2.0 um) slowly raises SB after a write of 0, and the weak output NMOS (0.3/0.9 um) then pulls Q down. At the same point, the kit's thin-oxide ``sg13g2_dlhq_1`` at 1.2 V and 25 °C gives 0.23 ns from GATE to Q on both edges, with 2.3 fF on D and 368.5 pW of leakage, in 30.84 um² against wplatch's 58.06 um². These kit figures are read from the kit's own Liberty file. The drivers are compared with the kit's in one bench in ``doc/cells.rst`` (section "Drivers beside the kit's").

pglatch
-------

pglatch has the same arcs and constraints as wplatch, and every pin of it is related to VDDH, CLK included. Its D is not ratioed, because the clocked feedback is off while the pass gate is open. Setup, hold and the minimum pulse width are therefore all taken with a ramp on D, the setup tables are indexed by the grid's own slews, and D has ``fanout_load`` 0. D's capacitance is the worse of the open and closed latch at each edge, as for wplatch.

pglatch writes within its own clock ramps. At every point of the minimum pulse width tables the search passes at its floor, the shortest pulse that the two ramps allow (half the sum of their 0 to 100 % times, plus 10 ps), so the tables hold that floor at all three corners.

At the second slew and load of each table (input slew 0.15 ns, load 0.01 pF, and constraints at 0.4 ns on both pins), the files give:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - CLK to Q rise / fall (ns)
     - 0.28 / 0.24
     - 0.42 / 0.36
     - 0.20 / 0.16
   * - D to Q rise / fall (ns)
     - 0.25 / 0.24
     - 0.37 / 0.35
     - 0.18 / 0.17
   * - setup, D rising / falling (ns)
     - 0.11 / 0.23
     - 0.13 / 0.26
     - 0.08 / 0.21
   * - hold, D rising / falling (ns)
     - -0.09 / -0.20
     - -0.10 / -0.24
     - -0.07 / -0.19
   * - minimum CLK pulse (ns)
     - 0.68
     - 0.68
     - 0.68
   * - D capacitance (fF)
     - 9.4
     - 9.2
     - 9.7
   * - CLK capacitance, at VDDH swing (fF)
     - 7.0
     - 6.8
     - 7.3
   * - mean leakage (pW)
     - 1.4
     - 166
     - 4.8
   * - Q ``max_capacitance`` (pF)
     - 0.048
     - 0.048
     - 0.048

With both slews at 2.5 ns, setup grows to 1.23 ns (typ) for D falling and hold falls to -1.15 ns. A slow D is then still near mid-rail when a slow clock turns the pass gate's NMOS off, and the pass gate's PMOS turns off as CLKB rises, so X stalls near the inverter's trip point until the feedback decides it. The table values come from the run of ``make lib`` of 2026-12-21.

The table above was read from the files written by ``python3 -m urlac.characterise`` on 2026-12-21, the run described under Rebuilding. With one latch on inv_1, before the bound, setup was 0.83 ns for a falling D and the pulse 0.96 ns at typ, so the second latch on D costs 0.24 and 0.16 ns.

D-pin bound
-----------

Every open latch on a D net sinks its storage PMOS current into the driver while a 0 is written, so D stalls above 0 V and one driver can write only a few D pins. The D-pin bound of a driver is the most wplatch D pins it writes, first a 0 and then a 1, with a clock pulse of 5 ns, the high phase of the specification's 100 MHz. It is searched at the slow corner and at both cold write points of ``rules/sizing_search.yaml`` (sf and ss at -40 °C, VDDH 3.795 V, VDDL 1.02 V), and the bound is the least over the three. Each D pin carries 5 fF of wire, more than the 1.89 fF per pin of the worst D net in the routed bank (``block/d_check.py`` on the bank with lcbcvsl_4, 2026-12-21). D settles before the clock opens, the clock edges take 0.15 ns from 20 to 80 %, and a write must leave every Q past 10 % or 90 % of VDDH 15 ns after the clock closes. ``python3 -m urlac.characterise.bound`` bisects the pin count on the extracted cells between none, which needs no run, and 9, one past the most it tries, so a bound under 8 is always found beside a count one pin larger that fails. It writes ``rules/d_bound.yaml``. The run of 2026-12-21 with lcbcvsl_4 (190 transients in 129 s on eight workers) gave:

.. list-table::
   :header-rows: 1

   * - Driver
     - Pins written at slow
     - at sf, -40 °C
     - at ss, -40 °C
     - Bound (``max_fanout``)
   * - inv_1
     - 6
     - 3
     - 2
     - 2
   * - inv_4
     - 8 (the most tried)
     - 8
     - 8
     - 8
   * - buf_2
     - 8 (the most tried)
     - 6
     - 5
     - 5
   * - lcbso_4
     - 8 (the most tried)
     - 8
     - 8
     - 8
   * - lcbcvsl_4
     - 8 (the most tried)
     - 8
     - 8
     - 8

One pin past its bound, inv_1 leaves D at 0.119 V at the end of the pulse at ss, -40 °C (3 pins), 0.165 V at sf, -40 °C (4 pins) and 0.243 V at slow (7 pins), and no latch is written. buf_2 leaves D at 0.119 V at ss, -40 °C (6 pins) and 0.152 V at sf, -40 °C (7 pins). inv_4, lcbso_4 and lcbcvsl_4 wrote all 8 pins at every point, so 8 is a floor of their bound rather than a measured limit.

The cold points are not Liberty corners, so the clock pulse that the bound needs there is given here. At its bound of 2 pins inv_1 writes both values with a pulse of 2.44 ns at ss, -40 °C, 1.95 ns at sf, -40 °C and 1.61 ns at slow (0.15 ns edges, found to 10 ps). inv_4, lcbso_4 and lcbcvsl_4 at 8 pins need the same 2.44 and 1.95 ns at the cold points, and 1.61, 1.39 and 1.54 ns at slow. buf_2 at its bound of 5 pins needs 3.29, 2.76 and 1.83 ns. If your part must write at the cold points with a driver at its bound, give the clock a high phase of at least 2.44 ns, or 3.29 ns behind buf_2.

Each Liberty file gives wplatch's D a ``fanout_load`` of 1 and every other input its own ``fanout_load`` of 0, and every output a ``max_fanout``: the bound for the Y of inv_1, inv_4, buf_2, lcbso_4 and lcbcvsl_4, and 0 for wplatch's Q and tiehl's HI and LO, which are weaker than inv_1 and must drive no D pin. Your STA tool's max_fanout check then counts exactly the D pins of each net against the bound of its driver. Add ``set_max_fanout 0 [all_inputs]`` to your constraints, so that a D pin fed straight from an input of your block is flagged as well. OpenSTA counts an output port as no fanout load, so a latch's Q on an output port passes. The files state no ``default_fanout_load``, because OpenSTA warns on a default of 0.0 and ``signoff``'s liberty check counts that warning as a complaint. Every input states its own value instead, so no tool falls back on a default.

inv_4 and buf_2
---------------

Each has one arc, A to Y (``combinational``), negative unate with the function ``!A`` for inv_4 and positive unate with the function ``A`` for buf_2. buf_2's fall delay is longer than its rise delay, because Y falls only after the input stage's PMOS has raised the inner node, and that is the slower edge of an inverter of inv_1's sizes. inv_4's ``max_capacitance`` is 0.904 pF and buf_2's 0.473 pF, four and twice inv_1's 0.225 pF within 0.3 % and 5 %.

At the second slew and load of each table (input slew 0.15 ns, 0.03 pF for inv_4 and 0.016 pF for buf_2), the files give:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - inv_4 A to Y rise / fall (ns)
     - 0.094 / 0.079
     - 0.121 / 0.108
     - 0.077 / 0.061
   * - inv_4 A capacitance (fF)
     - 16.0
     - 15.3
     - 16.8
   * - buf_2 A to Y rise / fall (ns)
     - 0.151 / 0.164
     - 0.211 / 0.222
     - 0.117 / 0.131
   * - buf_2 A capacitance (fF)
     - 4.2
     - 4.0
     - 4.4
   * - mean leakage of inv_4 / buf_2 (pW)
     - 1.97 / 1.48
     - 224 / 168
     - 5.96 / 4.47

The table above was read from the files of the run described under Rebuilding.

lcbso_4
-------

lcbso_4 has one arc, CLK to Y (``combinational``, negative unate), with the function ``!CLK``. CLK's capacitance is the charge over its VDDL swing, most of it the gate of the 40 um output NMOS. The internal energy of a falling Y holds the crowbar charge of the output stage, which flows while MN4 and MP4 conduct together, so it is several times that of a rising Y. ``max_capacitance`` of Y is 0.909 pF, four times that of inv_1.

At the second slew and load of the table (CLK slew 0.15 ns, 0.03 pF), the files give:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - CLK to Y rise / fall (ns)
     - 0.433 / 0.151
     - 0.741 / 0.307
     - 0.276 / 0.111
   * - Y rise / fall transition (ns)
     - 0.101 / 0.122
     - 0.184 / 0.690
     - 0.063 / 0.071
   * - Y rise / fall internal energy (pJ)
     - 0.570 / 2.835
     - 0.491 / 2.570
     - 0.658 / 3.391
   * - CLK capacitance (fF)
     - 108.0
     - 102.1
     - 116.4
   * - mean leakage (pW)
     - 11.5
     - 896
     - 7.3

The slow fall transition is long because Y reaches 20 % of VDDH only when the CVSL stage has turned MP4 off. The table above was read from the files written by ``make lib`` on 2026-12-20.

lcbcvsl_4
---------

lcbcvsl_4 has one arc, CLK to Y (``combinational``, negative unate), with lcbso_4's function ``!CLK``. CLK's capacitance is the charge over its VDDL swing into MN1, MP1 and MN2, a third of lcbso_4's, because its output inverter hangs on XB. Y rises as soon as CLKB has pulled XB down, and falls only when MP3 has lifted XB, so the fall is the slower edge. ``max_capacitance`` of Y is 0.948 pF.

At the second slew and load of the table (CLK slew 0.15 ns, 0.03 pF), the files give:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - CLK to Y rise / fall (ns)
     - 0.472 / 0.677
     - 0.817 / 1.092
     - 0.294 / 0.485
   * - Y rise / fall transition (ns)
     - 0.079 / 0.139
     - 0.149 / 0.211
     - 0.047 / 0.104
   * - Y rise / fall internal energy (pJ)
     - 0.505 / 0.537
     - 0.447 / 0.423
     - 0.578 / 0.717
   * - CLK capacitance (fF)
     - 36.0
     - 34.2
     - 38.7
   * - mean leakage (pW)
     - 6.4
     - 575
     - 7.0

The table above was read from the files written by ``make lib`` on 2026-12-21. The two buffers side by side at equal load, with every figure simulated a second way, are in Use cases, section Level-convert and drive the clock.

Verilog models
--------------

``cells/inv_1.v``, ``cells/inv_4.v``, ``cells/buf_2.v``, ``cells/wplatch.v``, ``cells/pglatch.v``, ``cells/lcbso_4.v`` and ``cells/lcbcvsl_4.v`` carry a ``specify`` block written from the committed Liberty files by ``python3 -m urlac.characterise.specify``. Each delay, setup, hold and width is given as min:typ:max over the three corners at the second slew and load of its table, with the typical corner in the middle. The setup and hold of ``$setuphold`` are the larger of the D-rising and D-falling values.

Rebuilding
----------

``make lib`` characterises the extracted cells at the three corners, copies the Liberty files into ``lib/`` and writes the models' ``specify`` blocks from them. It does not read the committed files first, so it also serves a cell that has no entry in them yet. Run it after you change a cell, its sizing or the grids, and commit ``lib/`` and ``cells/*.v``. The characteriser reads each driver's D-pin bound from the committed ``rules/d_bound.yaml``, so after a change to wplatch or a driver you first run ``python3 -m urlac.characterise.bound --out rules/d_bound.yaml --runs build/bound --jobs 4`` and then ``make lib``. ``make check`` searches the bound again into ``build/rules`` (``make bound``) and characterises again into ``build/lib`` and ``signoff``'s rebuilt check holds the committed files to it (figures within 1 % or 0.5 ps, and the models and the bound's record exactly).

Each table is one ngspice process with one thread, in its own folder under ``build/char/``. The 78 jobs run in a fixed order on as many workers as the machine has cores, and the constraint job of a latch runs its three searches one after another, each in a process of its own. A table of arcs loops over its points with ``alterparam``, and each analysis holds both output edges of its point. A setup, hold or pulse-width search holds both tables of its kind in each analysis: the latch closes on D rising (or is written with 1) at one trial time, is opened again to settle the other value, and closes on D falling (or is written with 0) at a second trial time. The characteriser drives this process one analysis at a time over a pseudo-terminal and judges Q itself, so the search is plain Python (``urlac/characterise/search.py``).

Each search finds the least passing value to 25 ps. Point 0.0 of a table is bisected 8 times from the wide bracket in ``rules/characterise.yaml``, to 25.4 ps for setup, 23 ps for the pulse width and 12 ps for hold. A point on the first row or column starts 0.4 ns either side of its neighbour, or of the line through its two neighbours by slew, and takes 5 steps. An inner point starts 0.1 ns either side of the plane through its three neighbours and takes 3 steps. The bisection starts in the middle of the bracket, and an end is tried only when every trial fell on one side of it. A bracket that misses the limit is widened by doubling, up to three times each way. These extra trials come from a spare of 6 analyses for each pair of tables, so a pair of tables plans 8 + 4 × 5 + 4 × 3 + 6 = 46 analyses, against 216 for the two tables of the earlier search, which ran each edge on its own. The three pairs of a latch at one corner run one after another in one job and share its count of 138, so a pair that needs more than 46 takes what the pairs before it left. pglatch's setup and hold need up to 58 where both slews are 2.5 ns, because the plane through the three neighbours misses that point by about 1 ns. Its pulse width needs 18, because a floor that lies inside a bracket is tried first, and it passes at every point but the first, whose wide bracket lies above the floor. A search that needs more than its job's count, or a trial outside the times the deck can hold, stops the run.

The library's bound of 2,500 transients counts every characterised cell of the specification, the cells not drawn yet by the tables listed for them under ``planned`` in ``rules/characterise.yaml``, and the D-pin bound's search. One analysis holds one copy of the cell and one table point, and each step of a search is one analysis.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tables at each corner
     - Analyses at each corner
     - At three corners
   * - inv_1, inv_4, buf_2, lcbso_4, lcbcvsl_4
     - one arc each, with the input's charge read at its first point
     - 25 each
     - 375
   * - tiehl
     - leakage only, at operating points
     - 0
     - 0
   * - wplatch
     - 2 arcs, 3 inputs that leave Q still, D's slews, 3 pairs of constraint tables
     - 206
     - 618
   * - pglatch
     - 2 arcs, 3 inputs that leave Q still, 3 pairs of constraint tables
     - 203
     - 609
   * - dffwp (not drawn yet)
     - one arc, 4 inputs that leave Q still, 4 pairs of constraint tables (setup, hold, and the high and low pulse widths)
     - 229
     - 687
   * - D-pin bound's search
     - inv_1, inv_4, buf_2, lcbso_4 and lcbcvsl_4 at the slow corner and both cold points, each with 4 pin counts and 9 pulse steps
     -
     - 195
   * - Total
     -
     -
     - 2,484

``python3 -m urlac.characterise`` refuses to run when the total passes 2,500, and ``tests/test_characterise.py`` passes a plan just inside it (2,499) and refuses one just past it (2,502). The run in ``make check`` on a fresh clone of commit 68677ce (``python3 -m urlac.characterise`` on eight workers, 107 s, 2026-12-21) used 1,511 of the 1,602 analyses planned for the eight drawn cells, 75 more than the run on commit db30ead, which used 1,436 of 1,527 for seven. lcbcvsl_4's arcs at three corners take exactly the 75, and every other cell's tables are as before. The constraint jobs took 113 to 119 of their 138 for wplatch and 128 to 130 for pglatch. Before pglatch was drawn, the run of 866 of 918 analyses for six cells (five workers, 169 s) had its pairs of constraint tables take 30 to 45 of their 46 each. The D-pin bound's search ran 190 of its 195 for the five drivers (111 s on eight workers), and before lcbcvsl_4 151 of 156 for four (239 s on four workers). The earlier search used 1,587 analyses for inv_1, tiehl, wplatch and lcbso_4 alone. Its values and this run's differ by at most 25 ps in the setup, hold and pulse tables, except at three points of the hold tables of D falling with 2.5 ns on D (28 ps at typ, 31 and 41 ps at fast, the new values lower). Both searches report a passing trial within 25 ps of the limit, so their decks, whose timing differs, disagree there by up to 16 ps. The cause was not looked into. Every other table is the same, and the capacitances agree to the fifth digit.

On two cores the D-pin bound's search took 297 s for its five drivers and the characterisation of the eight drawn cells at all three corners 321 s, 618 s together, under the line of 15 minutes (stages bound and characterise of ``taskset -c 0,1 bash .ci/run`` on a fresh clone of commit b0ab0da, 2026-12-21). Before lcbcvsl_4 the same stages took 402 s for four drivers and 501 s for seven cells, 903 s together, 3 s over the line (stages bound and characterise of ``taskset -c 0,1 bash .ci/run`` on a fresh clone of commit f47adec beside a copy of shared/, 2026-12-21). The overrun is reported and does not fail the run. pglatch added 116 s to the characterisation, and the bound's search took 19 s more than in the run on commit a2d0d83, where the two stages took 383 s and 385 s for six cells. The Makefile prints the line beside the characterisation's time. The same stages took 307 s and 416 s with the earlier search, for two drivers and four cells (commit 121ceef). In the run on commit b0ab0da ``make check`` took 1,790 s, of which the sizing took 143 s, the clock-buffer comparison with its second simulation 50 s, ``signoff run`` 655 s and the unit tests 305 s, over their line of 3 minutes. In the run on commit f47adec ``make check`` took 3,260 s against the 60 minutes of the whole run, of which the sizing took 182 s, ``signoff run`` 1,488 s and the unit tests 662 s, over their line of 3 minutes (2,167 s, 126 s, 875 s and 371 s on commit a2d0d83, before pglatch). In that run the toggle bench spent 607 s on pglatch at fast scanning every listed rate above the gap at 100 MHz, a scan that the bench no longer runs (``doc/use_cases.rst``).

Checks
------

``signoff``'s logic, liberty and arcs checks pass for inv_1, inv_4, buf_2, tiehl, wplatch, pglatch, lcbso_4 and lcbcvsl_4 at all three corners. OpenSTA and Yosys read the files without a warning. ``signoff`` simulates delays, slews, hold, capacitance, energy and leakage again with its own ramps. It does not compare setup and the minimum pulse width, which are declared under ``[models] differs`` in ``signoff/urlac.toml`` because wplatch's are taken with inv_1 at its bound on D. That table holds for the whole library, so pglatch's ramp-driven setup and pulse width are left out with them. This stands in ``signoff/pending`` as a row of the tool's, and ``tests/test_constraints_pglatch.py`` simulates them again in its place.

The figures that ``signoff`` does not simulate again are each compared at one point with a second simulation, written apart from the characteriser in ``benches/`` and run by the unit tests on the extracted cells. The runs of 2026-12-20 (``python3 -m pytest tests``, and each bench run alone for the rows of the D-pin bound) gave the figures below, and the setup and pulse-width rows were run again on 2026-12-21 against the Liberty of the paired search (``tests/test_setup_inv_1.py`` and ``tests/test_pulse_inv_1.py``). ``signoff`` simulates hold again at one point of each table, so the hold rows search wplatch's slowest point, where both slews are 2.5 ns, against the files of 2026-12-21:

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Liberty
     - Second simulation
     - Bound
   * - wplatch setup, D rising / falling, inv_1 at its bound on D (``tests/test_setup_inv_1.py``)
     - slow, 0.4 ns on CLK and on inv_1's input
     - 1.475 / 1.837 ns
     - 1.454 / 1.824 ns
     - 5 %
   * - wplatch minimum CLK pulse, inv_1 at its bound on D, the longer of the two writes (``tests/test_pulse_inv_1.py``)
     - typ, 0.4 ns on both edges
     - 1.114 ns
     - 1.103 ns (writing 0; 0.957 ns writing 1)
     - 5 %
   * - wplatch hold, D rising / falling, ramp on D (``tests/test_hold_wplatch.py``)
     - typ, 2.5 ns on CLK and on D
     - -0.995 / -3.231 ns
     - passes at -1.001 / -3.244 ns, fails 3 ps earlier
     - Liberty 5 % (or 2 ps) under to 5 % plus 25 ps over the least passing hold
   * - the same, bench run alone (``python3 benches/hold_wplatch.py --corner ...``)
     - slow / fast, 2.5 ns on CLK and on D
     - -1.747 / -3.736 ns and -0.280 / -2.754 ns
     - passes at -1.766 / -3.748 ns and -0.301 / -2.757 ns
     - the same
   * - pglatch setup, D rising / falling, ramp on D (``tests/test_constraints_pglatch.py``)
     - slow, 0.4 ns on CLK and on D
     - 0.134 / 0.259 ns
     - passes at 0.128 / 0.243 ns, fails at 0.126 / 0.241 ns
     - Liberty 10 ps under to 35 ps over the least passing setup
   * - pglatch minimum CLK pulse
     - slow, 0.4 ns on both edges
     - 0.677 ns
     - the ramps' floor, computed as (0.4 + 0.4) / 0.6 / 2 + 0.01 = 0.677 ns, and a pulse that long writes both values
     - 1 ps
   * - setup D index, each value, rising and falling (``tests/test_d_slew.py``)
     - every corner, input slews 0.05, 0.4 and 2.5 ns
     - the table above
     - the same to the third digit at slow (0.4886, 0.5022, 0.8674 ns rising)
     - 5 %
   * - inv_1's D-pin bound, and its shortest pulse (``tests/test_d_bound.py``, ``benches/d_bound_second.py``)
     - ss, -40 °C, 3.795 / 1.02 V
     - 2 pins write in 5 ns and 3 do not; 2.44 ns
     - the same; 2 pins write with 2.47 ns and not with 2.41 ns
     - whole pins; 30 ps either side
   * - wplatch D rise / fall capacitance, worst of both clock states (``tests/test_d_capacitance.py``)
     - typ
     - 17.95 / 20.44 fF
     - 17.94 / 20.44 fF (5.55 / 5.51 fF with CLK low)
     - 5 %
   * - inv_1 Y rise / fall internal energy (``tests/test_second_simulations.py``)
     - typ, 0.15 ns, 0.025 pF
     - 37.51 / -4.46 fJ
     - 37.20 / -4.46 fJ
     - 10 % or 1 fJ
   * - inv_1 Y rise / fall internal energy
     - typ, 2.5 ns, 0.25 pF
     - 149.4 / 111.2 fJ
     - 150.3 / 110.9 fJ
     - 10 % or 1 fJ
   * - wplatch Q rise internal energy from CLK
     - typ, 0.15 ns, 0.01 pF
     - 147.2 fJ
     - 147.3 fJ
     - 10 % or 1 fJ
   * - leakage of inv_1 (A high) and wplatch (``!CLK&!D&Q``, ``!CLK&D&Q``)
     - slow
     - 92.06, 114.1, 34.1 pW
     - the same to four digits
     - 10 %
   * - slowest output edge at ``max_capacitance`` and at twice it, 2.5 ns input
     - slow, inv_1 Y / wplatch Q / lcbso_4 Y
     - 2.5 ns at 0.225 / 0.047 / 0.909 pF
     - 2.48 and 4.74 ns / 2.45 and 4.83 ns / 2.45 and 4.83 ns
     - within 10 % of 2.5 ns, and past 3.75 ns at twice the load
   * - lcbso_4 CLK capacitance against the LCB bench's fanin (``tests/test_lcb_bench.py``)
     - slow, 0.05 ns ramp against 0.15 ns
     - 102.06 fF
     - 102.05 fF
     - 5 %
   * - lcbso_4 CLK to Y rise / fall, and Y rise / fall transition, against the LCB bench
     - slow, 0.15 ns, 0.05 pF (interpolated between 0.03 and 0.1 pF)
     - 0.784 / 0.380 ns, 0.231 / 0.743 ns
     - 0.789 / 0.382 ns, 0.230 / 0.749 ns
     - 10 %, edge by edge

The LCB bench's own figures that no Liberty table holds are each held to a hand estimate at the slow corner in ``tests/test_lcb_bench.py``. The crowbar charge (870.5 fC per cycle) lies 30.5 % under MP4's on-current times the CLK-to-XB delay (1,253 fC), inside a bound of 35 %. The CVSL-stage contention energy (205.5 fJ per cycle) lies 7.9 % under VDDH times the on-current of each CVSL PMOS times the time it fights its NMOS (223.2 fJ), inside a bound of 30 %. The crowbar's bound is wider than a third, so a factor of 2 fails it only because the figure sits at -30 %, and the CVSL estimate is a sum over both edges, so it would not catch MP2 and MP3 swapped. Both are listed weaknesses of these checks.

The D capacitance test also reads a planted Liberty case (``tests/cases/characterise/wplatch_d_closed.lib``) that gives D its CLK-low capacitance, and that case must fail. A rise's internal energy is the small remainder of the supply energy after the load's CV², so its bound has a floor of 1 fJ. The second simulations first found two faults in the characteriser, both mended: the window of inv_1's rising output ended before Y had settled at 0.25 pF, which left rise energies near zero or negative there, and ngspice's ``meas ... integ`` started late in a long time step, which made D's and A's capacitance up to 10 % high. Every window now begins and ends on a breakpoint of the input sources, and the characteriser stops when an output ends more than 1 % of VDDH short of its rail (``tests/test_characterise.py``).

