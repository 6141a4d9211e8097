Register bank
=============

The register bank is a small block that you place and route from the library's own LEF on the kit's technology LEF. It shows that the cells of the ``urlac_hv`` row abut, take their three supplies and route in a real block, and ``signoff`` judges its GDS with the kit's DRC and LVS at every landing (check ``routed``). The bank uses every row cell drawn so far. Today that is 16 data bits, each driven by inv_1 into a wplatch that the 1.2 V clock input ``clk`` opens, a mode group of four wplatch latches on the same clock whose D pins all hang on one inv_4 driven from the input ``mode``, a two-bit identity word held by tiehl through inv_1, lcbso_4, which turns ``clk`` into the inverted VDDH-swing clock ``clk_h`` for the I/O domain, four reference bits, each driven by inv_1 from ``pg_d`` into a pglatch that its own VDDH-swing clock input ``clk_pg`` opens, and eight converted bits, each driven by inv_1 from ``cv_d`` into a pglatch that lcbcvsl_4 opens on ``clk_cv``, the inverted VDDH-swing copy of ``clk``. Every latch drives its output port through a buf_2 of its own, because the Q of wplatch and of pglatch is a weak output (Cells, section wplatch). The flow adds the taps and the fillers. Each cell drawn later gets its place in the bank in ``block/bank.py``, and the generator refuses a drawn cell that has no place yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - clock, VDDL swing; the latches are transparent while it is high
   * - ``d[15:0]``
     - input
     - data, VDDH swing
   * - ``q[15:0]``
     - output
     - ``~d`` while ``clk`` is high, held while it is low, driven by buf_2
   * - ``mode``
     - input
     - mode bit, VDDH swing, written by one inv_4 into every latch of the mode group
   * - ``mode_q[3:0]``
     - output
     - ``~mode`` on every bit while ``clk`` is high, held while it is low, driven by buf_2
   * - ``id[1:0]``
     - output
     - the constant ``01``
   * - ``clk_h``
     - output
     - ``~clk`` at VDDH swing, from lcbso_4
   * - ``clk_pg``
     - input
     - clock of the reference bits, VDDH swing; their latches are transparent while it is high
   * - ``pg_d[3:0]``
     - input
     - reference data, VDDH swing
   * - ``pg_q[3:0]``
     - output
     - ``~pg_d`` while ``clk_pg`` is high, held while it is low, driven by buf_2
   * - ``cv_d[7:0]``
     - input
     - converted data, VDDH swing
   * - ``cv_q[7:0]``
     - output
     - ``~cv_d`` while ``clk`` is low, held while it is high, driven by buf_2
   * - VDDH, VSS
     - supply
     - Metal4 stripes from pdngen
   * - VDDL
     - supply
     - Metal4 stripes from ``block/power.tcl``

Running the flow
----------------

``make block`` writes the netlist to ``build/block/bank.v``, runs ``block/flow.tcl`` in OpenROAD, and streams the GDS with ``block/stream.py``. It leaves ``bank.odb``, ``bank.def``, ``bank.gds`` and ``flow.log`` in ``build/block/``, and prints the block's figures on lines that start with ``block:``. ``make check`` runs it before ``signoff``. The committed ``block/bank.v`` is rewritten by ``make cells``, and ``signoff`` holds it equal to the one just generated.

The flow stops with an error when the router leaves a violation. Two variables of the environment change the block for a study: ``BLOCK_UTILISATION`` (default 60) sets the share of the core that the netlist's cells fill, and ``NUM_CORES`` (default 1, ``nproc`` under make) the router's threads.

Floorplan
---------

Each row is two tap pitches (72 um) long, and the flow adds rows until the netlist's cells fill at most ``BLOCK_UTILISATION`` of the core. The die leaves one row height (6.72 um) below and above the core and ten sites (4.80 um) at each side. Both margins are whole numbers of the 0.42 um and 0.48 um routing pitches, so every pin of every cell lies on a routing track, and both exceed the 0.40 um by which the outer rows' NWell and ThickGateOx reach past the core.

The flow places the cells once without the pins, places the pins on the die edge by them, and places the cells again. With the pins placed first they landed anywhere on the edge, and once the bank took lcbcvsl_4 and its eight converted bits, the wire between d[7]'s inv_1 and its wplatch reached 6.57 fF, past the 5 fF that the D-pin bound was found with. With the pins placed after the cells, the largest is 1.89 fF and the bank's signal wire fell from 3,524 to 2,061 um.

``tapcell`` places a tap at both ends of each row and staggers the rest from row to row with a distance of 18 um, so along any row the taps stand at most 36 um apart. The fillers are found by their LEF class (``CORE SPACER``) and fill every gap after detailed placement, so the VDDL track and both NWell bands run unbroken along every row.

Power grid
----------

.. list-table::
   :header-rows: 1

   * - Net
     - In each row
     - Across the rows
   * - VDDH, VSS
     - the cells' Metal1 rails (0.44 um), redrawn by pdngen as followpins
     - Metal4 stripes 1.2 um wide, 1.2 um apart, every 19.2 um, with a via stack down to every rail
   * - VDDL
     - a Metal2 track over the cells' own, 0.69 to 0.99 um from the row's VSS edge
     - a Metal4 stripe 1.2 um wide, 1.2 um right of each VSS stripe, with a Via2 and a Via3 of two cuts each down to every track

pdngen draws no stripe for VDDL, because it is a secondary net of the voltage domain, so ``block/power.tcl`` draws the VDDL tracks, stripes and vias on the database, and makes each VDDL stripe a block pin.

Routing
-------

Signals route on Metal2 to Metal5, with the pins on Metal3 and Metal4 at the die edge. Because every row carries the VDDL track across its whole width on Metal2, Metal2 can serve only as a stub between a cell pin and the layers above. A Metal2 wire that crossed a track would short a signal to VDDL, which the routed LVS of ``signoff`` would report, so nets cross rows on Metal3 and Metal4.

Figures
-------

The run is ``bash .ci/run`` on eight cores on a fresh clone of commit 68677ce (2026-12-21), which has lcbcvsl_4 and the converted bits in the bank, and it calls ``make check``. ``signoff``'s routed check and its faults check, which plants ``vddl_strap_block`` in this bank, both passed in that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 81.60 by 87.36 um (7,129 um2)
   * - Core
     - 72.00 by 73.92 um in 11 rows (5,322 um2)
   * - Netlist cells
     - 98 cells, 3,132.1 um2, 58.8 % of the core
   * - Instances with taps and fillers
     - 312
   * - Signal wire length
     - 2,061.2 um
   * - Signal vias
     - 499
   * - Router violations
     - 0
   * - Antenna violations (OpenROAD's ``check_antennas``)
     - 0
   * - ``signoff`` routed
     - DRC: no violation. LVS: 533 devices match.

Before lcbcvsl_4 was drawn, the bank had 73 cells in 9 rows (2,357.9 um2, 54.1 % of the core), 2,209.3 um of wire and 355 vias, and its routed LVS matched 381 devices (``bash .ci/run`` on commit db30ead). With pglatch not yet drawn it had 61 cells in 7 rows, 1,821.9 um of wire and 298 vias, and its routed LVS matched 309 devices (commit a2d0d83).

The wire length and via count are summed by ``block/figures.tcl`` from the stored wires of the signal nets. ``tests/test_block.py`` holds that sum to a hand count on a two-net DEF (21.44 um and three vias).

Denser probes
-------------

The bank's earlier netlist, 64 inv_1 drivers before wplatch was drawn, was placed and routed in copies of ``block/flow.tcl`` whose rows are shorter than two tap pitches, with ``BLOCK_UTILISATION`` raised, to see how much room the template leaves. Each probe ran on one thread on 2026-12-20. Only the router's figures were read, and ``signoff`` was not run on these blocks.

.. list-table::
   :header-rows: 1

   * - Core
     - Rows
     - Netlist cells
     - With the taps
     - Wire length
     - Vias
     - Router violations
   * - 72.00 by 13.44 um
     - 2
     - 67.7 %
     - 83.7 % (12 taps)
     - 3,481.9 um
     - 478
     - 0
   * - 36.00 by 26.88 um
     - 4
     - 67.7 %
     - 82.3 % (11 taps)
     - 2,785.2 um
     - 420
     - 0
   * - 24.00 by 40.32 um
     - 6
     - 67.7 %
     - 89.0 % (16 taps)
     - 3,876.4 um
     - 480
     - 0

A 24 um core of 5 rows did not reach routing, because global placement refused it at 102.5 % utilisation with its 13 taps. So at this size the rows fill before the routing does, and no pin went unreached in any probe.

D pins
------

The generator drives the D pin of every data latch from its own inv_1, one pin under inv_1's D-pin bound of 2. The mode group puts all its D pins on one inv_4, and its size is ``GROUP`` in ``block/bank.py``. The generator reads inv_4's bound from ``rules/d_bound.yaml`` on every run and stops with a message when the group is past that bound, when it has fewer than two latches, or when the record holds no bound for inv_4, so the group is never sized on a guess. ``tests/test_block.py`` plants a record for each case in ``tests/cases/block/``.

``make check`` runs ``python3 block/d_check.py`` on the routed bank (``make d-check`` runs it alone). The check writes the routed netlist without the tap and filler cells, extracts the routed wires with the kit's OpenRCX rules, and runs OpenSTA's max_fanout check with each corner's Liberty and ``set_max_fanout 0 [all_inputs]``. Because only wplatch's D has a ``fanout_load`` (1) and every output has a ``max_fanout`` (the bound, or 0 below inv_1's strength), a violator is a driver past its bound, a D pin on an input port, or a D pin on a weak output such as wplatch's Q. The check also divides each D net's extracted capacitance by its D pins, and that wire must not exceed the 5 fF that the bound was found with (``d_bound.wire`` in ``rules/characterise.yaml``). On the routed bank of the Figures section it found no violator at any corner, with the committed Liberty (``max_fanout`` 8 on inv_4 and 5 on buf_2). The largest wire was 1.89 fF on one D pin (``written[11]``), and the mode group's net carries 5.87 fF over its four pins, 1.47 fF on each. pglatch's D pins, the reference and the converted bits alike, are not counted, because its D is not ratioed and has a ``fanout_load`` of 0.

The planted netlists in ``tests/cases/block/`` each fail it: ``d_past_bound.v`` puts three D pins on one inv_1, ``d_from_port.v`` feeds a D pin from an input port and ``d_from_q.v`` from another latch's Q, while ``d_at_bound.v``, with two pins on one inv_1, passes (``tests/test_d_check.py``). The check fails on any line from OpenSTA that it does not understand, and on a Liberty file in which an input other than wplatch's D has a ``fanout_load`` other than 0 or an output has no ``max_fanout``.

What is not checked
-------------------

``signoff``'s routed check judges DRC and LVS only. The block's timing, antennas and density are not checked there. The flow prints OpenROAD's antenna count but does not stop on it, and the block is not timed yet. The Liberty files exist, but the OpenSTA run on the routed bank is not written (``plan:block:timing``).

The fault ``vddl_strap_block`` (``tests/faults/vddl_strap_block.patch``) drops a via stack from the first VDDL stripe onto a VDDH rail in ``block/power.tcl``, and ``signoff``'s faults check shows that the routed LVS then fails with VDDH and VDDL shorted. The faults check passed on the bank of the Figures section.
