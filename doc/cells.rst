Cells
=====

Every cell sits on the ``urlac_hv`` row and has the supply pins VDDH, VDDL and VSS, even where it uses no VDDL. Signal pins swing between VSS and VDDH unless a cell says otherwise. Device sizes are given as W/L in um on ``sg13_hv_nmos`` and ``sg13_hv_pmos``.

inv_1
-----

A single inverter. It is the weakest driver allowed on the D pin of wplatch and dffwp.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - input
     - data
   * - Y
     - output
     - ``!A``

NMOS 0.75/0.45, PMOS 1.5/0.4. The cell is 3 sites (1.44 um) wide.

tap
---

The tap holds the VDDH well tie, the VDDL well tie and the substrate tie, and no device. The other cells have no ties of their own, so you must place a tap at both ends of every row and at most 36 um apart. The cell is 4 sites (1.92 um) wide, and its ties lie 0.62 um inside its sides (NW.e1), so it also serves as the row's end cap.

tiehl
-----

Tie-high and tie-low outputs for constant inputs. A diode-connected PMOS holds an inner node high, an NMOS gated by it pulls LO to VSS, and a PMOS gated by LO pulls HI to VDDH, so no gate is tied to a rail directly.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - HI
     - output
     - VDDH
   * - LO
     - output
     - VSS

All three devices are 0.75 um wide (NMOS 0.75/0.45, PMOS 0.75/0.4). The cell is 5 sites (2.40 um) wide.

fill_1, fill_2 and fill_4
-------------------------

Fillers of one, two and four sites (0.48, 0.96 and 1.92 um). They hold no device and carry only the row's rails, both NWell bands, the pSD bands, ThickGateOx and the VDDL track. You must fill every gap in a row with them. A gap breaks the VDDL track and splits the NWell bands, which leaves the cells beyond it without a well tie, and a gap of one site is also narrower than NW.b (0.62 um). The block flow places them after detailed placement.

wplatch
-------

The write-port latch is transparent while CLK is high, and CLK swings between VSS and VDDL. It has no clock inverter of its own, so the clock drives only the gates of MN3 and MN4, and no PMOS gate sees the 1.2 V clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D
     - input
     - data, swinging to VDDH
   * - CLK
     - input
     - clock, swinging to VDDL; transparent while high
   * - Q
     - output
     - ``D`` while CLK is high, held while CLK is low

Two cross-coupled inverters hold S and SB. MN3 passes D onto S, MN4 in series with MN5 pulls SB low while D is high, and the output inverter drives Q from SB, so the storage nodes never see the load. Each write is ratioed: a clock NMOS with only VDDL on its gate must pull a storage node past the trip point against a storage PMOS with VDDH on its gate.

.. list-table::
   :header-rows: 1

   * - Device
     - Nets (drain, gate, source)
     - W/L (um)
   * - MP1, MP2
     - SB, S, VDDH and S, SB, VDDH
     - 0.3/2.0
   * - MN1, MN2
     - SB, S, VSS and S, SB, VSS
     - 0.8/0.45
   * - MN3
     - D, CLK, S
     - 3.2/0.45 in two fingers
   * - MN4, MN5
     - SB, CLK, n1 and n1, D, VSS
     - 1.6/0.45
   * - MP6, MN6
     - Q, SB, VDDH and Q, SB, VSS
     - 0.6/0.8 and 0.3/0.9

The sizes come from ``python3 -m urlac.sizing``, which tries the storage PMOS lengths listed in ``rules/sizing_search.yaml`` on the schematic in ngspice and writes ``rules/sizing.yaml``. A length is kept only if it holds three limits. The DC write of both values must clear the trip point by 0.1 V at the cold write-margin points (sf and ss, -40 °C, VDDH 3.795 V, VDDL 1.02 V), with D driven by inv_1 and the storage loop broken at the old state. With Q fed back through one inv_1 to D, the pulse widths that toggle the latch exactly once must span at least 0.2 ns at the typical and the slow corner. Every device must be drawable on the row (contacted fingers at least 0.30 um wide, no wider than their band, and no shorter than the 3.3 V device). The run of 2026-12-20 (``python3 -m urlac.sizing``, also run by ``make check`` into ``build/rules``) gave:

.. list-table::
   :header-rows: 1

   * - Storage PMOS length (um)
     - Result
   * - 1.0
     - rejected: writing 0 at sf, -40 °C misses the trip point by 0.64 V
   * - 1.5
     - rejected: writing 1 at sf, -40 °C clears the trip point by only 0.076 V
   * - 2.0
     - kept: write margins of 0.77 V or more at both cold points, toggle windows of 0.55 to 0.80 ns (typical) and 1.10 to 1.45 ns (slow)
   * - 2.5, 3.0
     - rejected: the typical window is 0.15 ns

On two cores the script takes 96 s for 10 write-margin runs and 6 toggle scans of 37 pulses, 222 transients in all (stage sizing of ``taskset -c 0,1 bash .ci/run`` on a fresh clone, 2026-12-20).

The output inverter is deliberately slow (0.8 and 0.9 um gates). The loop from CLK through Q and inv_1 back to D sets the long end of the toggle window, and with the 0.4 and 0.45 um gates of inv_1 the window at the typical corner shrank to 0.05 ns (``tests/cases/sizing/fast_output_stage.yaml``). Q is therefore a weak output, and you should buffer it before a long wire.

You must drive D from inv_1 or a stronger cell, and one inv_1 may drive only a bounded number of D pins. A schematic run of the plan's example sizing (``tests/cases/second_review/d_fanout_tt.sp`` and ``d_fanout_ss_125.sp``) shows why: one inv_1 writes one latch in 1.05 ns at tt and 1.99 ns at ss, 125 °C, two latches in 2.03 ns and 10.4 ns, and four latches not at all, because D stalls at 318 mV (tt) and 239 mV (ss). The bound for this sizing is not set yet (``plan:review:d_pins_per_driver``). Once it is, setup will be measured with that many latches writing together, and the bound goes into Liberty, into this page and into the block's netlist check.

Liberty gives D the capacitance of the transparent state, 17.9 fF rising and 20.4 fF falling at the typical corner, about 3.5 times the 5.5 fF it has with CLK low, and takes its setup and minimum pulse width with inv_1 on D (``doc/liberty.rst``). Time your paths with those figures rather than with a ramp on D.

Every figure that a specification row reads from the toggle bench is measured with Q fed back to D through exactly one inv_1. Delay added in the feedback lengthens the longest pulse that toggles once and can open a window that the specified loop does not have. A loop with buf_2 cells in it may be reported, but only as a separate figure that gates nothing and names the number of buf_2 cells.

The cell is 18 sites (8.64 um) wide, 58.06 um2, and every device lies under its ThickGateOx. The kit's thin-oxide ``sg13g2_dlhq_1`` latch is 8.16 by 3.78 um (30.84 um2), so wplatch takes 1.88 times its area. The storage PMOS stand over the storage NMOS, so the long PMOS gates cost no width of their own. The gates of MN3 and MN4 are joined on poly below the NMOS row, and D runs on Metal2 at y = 1.68 um from the pass strip to the gate of MN5, under the D pin.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal1 pad (um)
   * - D
     - 0.83 to 1.09 by 1.505 to 1.855
   * - CLK
     - 6.11 to 6.37 by 1.505 to 1.855
   * - Q
     - 7.965 to 8.125 by 3.43 to 5.38

``benches/wplatch_write.py`` writes both values into the netlist that ``signoff extract`` writes, at both cold write-margin points, with inv_1 on D and CLK held at VDDL for 20 ns. The extracted cell writes both (``tests/test_wplatch_write.py``), and a copy of it with the design review's 0.3/0.6 um storage PMOS writes neither. The static current of each settled state (``benches/static_wplatch.sp``, row ``wplatch_static_current``) is leakage alone: 8 pA at the typical corner, 6.2 nA at the slow corner and 1.8 pA at the fast corner, against a limit of 1 uA.


lcbso_4 and lcbcvsl_4 (not drawn yet)
-------------------------------------

Both level-converting clock buffers take the clock at VDDL swing and drive it at VDDH swing, and both must have the same output sense, stated here and in their Liberty functions. As the plan describes it, lcbso_4 drives its output NMOS directly from the input clock, so its output is low while the input is high and the cell inverts. A schematic run (``tests/cases/second_review/lcbso_sense_tt.sp``, tt, 25 °C) gives 0 V out with the input at 1.2 V and 3.3 V out with it at 0 V. The sense of both cells is chosen, and the circuits wired to it, when lcbso_4 is drawn.

The CVSL stage of each buffer is sized to switch fully both ways at the cold write-margin points (sf and ss, -40 °C, VDDH 3.795 V, VDDL 1.02 V) as well as at the sign-off corners.

You must bring VDDL up before the clock runs and hold it while VDDH is up. With VDDL off and VDDH on, both CVSL inputs are low and the output floats.
