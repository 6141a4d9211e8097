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

inv_4
-----

A strong inverter, with four times the output current of inv_1. Use it where one net carries many wplatch D pins or a long wire.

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

Each device is four fingers of inv_1's own (NMOS 3/0.45 in four fingers, PMOS 6/0.4 in four fingers), so each finger carries exactly inv_1's current. ``python3 -m urlac.sizing`` holds both devices to four times inv_1's on-current at the slow corner in one DC run, and writes the figures into ``rules/sizing.yaml`` (1,025.3 uA NMOS and 881.9 uA PMOS). The cell is 8 sites (3.84 um) wide, 25.80 um2, with A and Y on the gate row at x = 0.48 and 1.92 um.

buf_2
-----

A non-inverting buffer, with twice the output current of inv_1 on its output. Use it to drive an output port or a long net from a weak output, such as wplatch's Q.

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
     - ``A``

The input stage has inv_1's sizes (NMOS 0.75/0.45, PMOS 1.5/0.4), so A loads its driver about as inv_1's A does (4.22 against 4.05 fF at the typical corner, the difference being the wiring of the extracted cell). It drives the output stage (NMOS 1.5/0.45 and PMOS 3/0.4, two fingers each) at a fanout of two. The sizing holds the output stage to twice inv_1's on-current at the slow corner (512.6 uA NMOS and 441.0 uA PMOS). The cell is 7 sites (3.36 um) wide, 22.58 um2. A is contacted below the NMOS row at y = 2.52 um, because the inner node runs through the space where inv_1 contacts its gate, and Y sits at y = 3.36 um.

Drivers beside the kit's
------------------------

``make drivers`` runs ``benches/drivers.py``, which times inv_1, inv_4 and buf_2 beside the kit's thin-oxide ``sg13g2_inv_1``, ``sg13g2_inv_4`` and ``sg13g2_buf_2``, each cell at its own supply. The library's cells are simulated on the netlists that ``signoff extract`` writes, with the hv models at the typical corner (tt, 25 °C, VDDH 3.3 V, VDDL 1.2 V). The kit's cells are simulated on the kit's SPICE netlist with the lv models at 1.2 V, tt and 25 °C. A is driven by a straight ramp of 0.15 ns from 20 to 80 % into 10 fF, and each delay runs from 50 % of the input swing to 50 % of the output swing. Rise and fall name the output edge for a delay and the input edge for a capacitance. The capacitance is the charge that an ideal 0.05 ns ramp delivers into A, over its swing, as in the Liberty files, and the areas are read from the LEF views. The run of ``make drivers`` on 2026-12-21 gave:

.. list-table::
   :header-rows: 1

   * - Cell
     - Supply (V)
     - Area (um²)
     - Delay rise / fall (ps)
     - A capacitance rise / fall (fF)
   * - inv_1
     - 3.3
     - 9.68
     - 110 / 95
     - 4.06 / 4.06
   * - ``sg13g2_inv_1``
     - 1.2
     - 5.44
     - 97 / 92
     - 3.75 / 3.75
   * - inv_4
     - 3.3
     - 25.80
     - 60 / 45
     - 15.98 / 15.98
   * - ``sg13g2_inv_4``
     - 1.2
     - 10.89
     - 54 / 54
     - 12.66 / 12.66
   * - buf_2
     - 3.3
     - 22.58
     - 136 / 149
     - 4.22 / 4.22
   * - ``sg13g2_buf_2``
     - 1.2
     - 9.07
     - 118 / 121
     - 3.30 / 3.30

At 3.3 V the thick-oxide cells come within 23 % of the delays that the thin-oxide cells reach at 1.2 V, and inv_4 falls faster than ``sg13g2_inv_4``, because their gates, though more than three times as long, see 2.75 times the voltage. They cost 1.8 to 2.5 times the kit's area and load their driver with 8 to 28 % more capacitance.

The kit's figures come from this testbench and not from the kit's Liberty, which gives ``sg13g2_inv_1`` 9 % and 7 % less delay at this point and 2.9 fF on A. That capacitance is close to the 3.0 fF that flows into A during the 0.05 ns input ramp alone, before the output has settled.

tap
---

The tap holds the VDDH well tie, the VDDL well tie and the substrate tie, and no device. No other cell has a substrate tie, and only lcbso_4 ties its wells, so you must place a tap at both ends of every row and at most 36 um apart. The cell is 4 sites (1.92 um) wide, and its ties lie 0.62 um inside its sides (NW.e1), so it also serves as the row's end cap.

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

On two cores the wplatch part of the script takes 96 s for 10 write-margin runs and 6 toggle scans of 37 pulses, 222 transients in all (stage sizing of ``taskset -c 0,1 bash .ci/run`` on a fresh clone, 2026-12-20). With lcbso_4 the whole stage took 138 s (the same on a clone of commit ea0fce7), and with pglatch 182 s (clone of commit f47adec, before pglatch's runs were given a 5 ps time step in place of 2 ps, which halves their time and moves no figure but two capacitances by 0.01 fF).

The output inverter is deliberately slow (0.8 and 0.9 um gates). The loop from CLK through Q and inv_1 back to D sets the long end of the toggle window, and with the 0.4 and 0.45 um gates of inv_1 the window at the typical corner shrank to 0.05 ns (``tests/cases/sizing/fast_output_stage.yaml``). Q is therefore a weak output, and you should buffer it before a long wire.

You must drive D from inv_1 or a stronger cell, and one driver may write only a bounded number of D pins, because every open latch on the net sinks its storage PMOS current into it. The D-pin bound is the most D pins that a driver writes within a 5 ns clock pulse at the slow corner and at both cold write points, with 5 fF of wire on each pin (``doc/liberty.rst``, runs of 2026-12-20 for inv_1 and lcbso_4 and 2026-12-21 for inv_4 and buf_2, which gave inv_1 and lcbso_4 again):

.. list-table::
   :header-rows: 1

   * - Driver
     - D-pin bound
     - Set at
     - Shortest pulse at the bound (ss, -40 °C)
   * - inv_1
     - 2
     - ss, -40 °C (3 pins leave D at 0.119 V and write nothing)
     - 2.44 ns
   * - inv_4
     - 8 (the most tried writes)
     - none of the points
     - 2.44 ns
   * - buf_2
     - 5
     - ss, -40 °C (6 pins leave D at 0.119 V and write nothing)
     - 3.29 ns
   * - lcbso_4
     - 8 (the most tried writes)
     - none of the points
     - 2.44 ns
   * - wplatch Q, tiehl HI and LO
     - 0
     - weaker than inv_1
     -

Liberty carries the bound as ``max_fanout`` on each output, with ``fanout_load`` 1 on wplatch's D and 0 on every other input, so your STA tool's max_fanout check enforces it. Drive D from a cell, never straight from an input of your block, and give ``set_max_fanout 0 [all_inputs]`` so that the check flags such a pin. The register bank passes this check after routing (``doc/block.rst``).

Liberty gives D the capacitance of the transparent state, 17.9 fF rising and 20.4 fF falling at the typical corner, about 3.5 times the 5.5 fF it has with CLK low, and takes its setup and minimum pulse width with inv_1 at its bound on D (``doc/liberty.rst``). Setup and the pulse width hold with these figures. Your STA tool still takes a driver's own delay into open D pins from this lumped capacitance, which a ratioed input does not behave as. That overstates the delay when D falls, so a hold check on a falling D is optimistic. At the fast corner it understates the delay when D rises, so there a setup check on a rising D is optimistic. Add margin of your own to those two checks. The ratios come from a study that gates nothing and whose deck is not in the repository: OpenSTA with the committed Liberty against ngspice on the extracted cells, with inv_1 driving two open D pins and a buf_2 from a 0.15 ns input edge. STA's arrival at the buf_2 output was about 1.6 times the transistors' when D falls, at every sign-off corner, and 0.88 times when D rises at fast.

The toggle rate and the lowest VDDL of the extracted cell, with the pulse windows behind them, are in ``doc/use_cases.rst``. Every figure that a specification row reads from the toggle bench is measured with Q fed back to D through exactly one inv_1. Delay added in the feedback lengthens the longest pulse that toggles once and can open a window that the specified loop does not have. A loop with buf_2 cells in it may be reported, but only as a separate figure that gates nothing and names the number of buf_2 cells.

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


pglatch
-------

The reference pass-gate latch is transparent while CLK is high, and CLK swings between VSS and VDDH. It is the latch against which wplatch is judged, as the paper's Table 1 judges its write-port latch against a production pass-gate latch ("Dual Supply Voltage Clocking for 5GHz 130nm Integer Execution Core", section "Dual-Vcc Latch and Local Clock Buffer"). It makes its own clock complement, so you drive only CLK, but that clock must swing to VDDH. A 1.2 V clock leaves MP1 on while CLK is high, so the clock inverter draws current and CLKB sits between the rails.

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
     - clock, swinging to VDDH; transparent while high
   * - Q
     - output
     - ``D`` while CLK is high, held while CLK is low

The cell has 12 transistors. MN1 and MP1 make CLKB. The pass gate, MN2 on CLK and MP2 on CLKB, carries D onto X while CLK is high. MN3 and MP3 drive XB from X. The clocked feedback (MP4 and MP5 from VDDH, MN5 and MN4 to VSS) drives XB back onto X only while CLK is low, so no write fights a keeper, and MN6 and MP6 drive Q from XB. The paper's production latch has 11 transistors, and the paper does not give its circuit. This one keeps the feedback fully clocked and keeps Q's load off the storage node, which costs one device more.

.. list-table::
   :header-rows: 1

   * - Device
     - Nets (drain, gate, source)
     - W/L (um)
   * - MN1, MP1
     - CLKB, CLK, VSS and CLKB, CLK, VDDH
     - 0.75/0.45 and 1.5/0.4
   * - MN2, MP2
     - D, CLK, X and D, CLKB, X
     - 0.6/0.45 and 1.2/0.4
   * - MN3, MP3
     - XB, X, VSS and XB, X, VDDH
     - 0.75/0.45 and 1.5/0.4
   * - MP4, MP5
     - n1, XB, VDDH and X, CLK, n1
     - 0.3/0.4
   * - MN5, MN4
     - X, CLKB, n2 and n2, XB, VSS
     - 0.3/0.45
   * - MP6, MN6
     - Q, XB, VDDH and Q, XB, VSS
     - 0.6/0.8 and 0.3/0.9

Both inverters take inv_1's sizes, and the feedback takes the least devices. The output stage is wplatch's, so that Q drives its load as wplatch's Q does and the two latches differ only in how D is written and held. The pass gate is sized by ``python3 -m urlac.sizing`` on the schematic. It tries MN2 at 0.4, 0.5, 0.6 and 0.75 um with MP2 twice as wide, rejects a width at which D of the open latch takes more charge than wplatch's D at its worse edge at any corner, and keeps the one with the least worst delay from inv_1's input to Q at the slow corner, with inv_1 on D and Q driving one inv_1. The run of 2026-12-21 (``python3 -m urlac.sizing``, also run by ``make check`` into ``build/rules``) gave:

.. list-table::
   :header-rows: 1

   * - MN2 (um)
     - D of the open latch, typical corner (fF)
     - Delay through inv_1 to Q, slow corner, rise / fall (ps)
   * - 0.4
     - 8.1
     - 519 / 440
   * - 0.5
     - 8.8
     - 515 / 436
   * - 0.6 (kept)
     - 9.5
     - 514 / 436
   * - 0.75
     - 10.5
     - 515 / 439

No width comes near wplatch's D, which takes 17.6 fF rising and 19.4 fF falling on its schematic at the typical corner, so the limit of D capacitance holds with room to spare. A wider pass gate loads inv_1 more than it speeds the write, and the delays lie within 5 ps of each other, so the choice matters little. The pass gate is not ratioed, so D has ``fanout_load`` 0 and no D-pin bound applies to it. Liberty gives D 9.4 fF at the typical corner, less than half of wplatch's 20.4 fF, and CLK 7.0 fF at VDDH swing.

Q is as weak as wplatch's Q and has ``max_fanout`` 0. Buffer it before a long wire. The constraints on D are taken with a ramp on D (``doc/liberty.rst``). pglatch writes within its own clock ramps, so its minimum pulse width at every table point is the shortest pulse that its two ramps allow.

The toggle rate of the extracted cell is in ``doc/use_cases.rst``, beside wplatch's and the kit's ``sg13g2_dlhq_1``.

The cell is 16 sites (7.68 um) wide, 51.61 um2. The clock inverter and the X inverter share three columns on the left. MN2 and MP5 share a straight CLK gate, MN5 and MP2 share a CLKB gate, and X is one column shared by the pass strips and the feedback strips. The series gates of the feedback (MP4 with MP5, MN5 with MN4) stand a contacted pitch apart, because the kit's deck keeps 3.3 V gates on one strip 0.25 um apart (Gat.b1), a rule that the rule table does not hold yet. With it the cell could lose about one site. The cell uses no Metal2 but the VDDL track.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal1 pad (um)
   * - D
     - 4.67 to 4.93 by 4.025 to 4.375
   * - CLK
     - 1.79 to 2.05 by 1.505 to 1.855
   * - Q
     - 7.065 to 7.33 by 4.025 to 4.375


lcbso_4
-------

The split-output level-converting clock buffer takes the clock at VDDL swing on CLK and drives it at VDDH swing on Y, with four times the output current of inv_1 at the slow corner. It ports the split-output local clock buffer of "Dual Supply Voltage Clocking for 5GHz 130nm Integer Execution Core" (section "Dual-Vcc Latch and Local Clock Buffer") to the hv devices. The cell inverts: Y is low while CLK is high.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, swinging to VDDL
   * - Y
     - output
     - ``!CLK``, swinging to VDDH

MN1 and MP1 form an inverter on VDDL that makes CLKB. MP1 sits in the VDDL NWell band with its body on VDDL. The CVSL stage (MN2 on CLK, MN3 on CLKB, and the cross-coupled MP2 and MP3 on VDDH) turns the low-swing pair into X and XB at VDDH swing, and it drives only the gate of the output PMOS MP4. The output NMOS MN4 takes CLK directly. When CLK rises, MN4 starts to pull Y down at once, while MP4 is still on until the CVSL stage has lifted XB. The two output devices conduct together for that time, and the charge they pass is the crowbar charge given below.

.. list-table::
   :header-rows: 1

   * - Device
     - Nets (drain, gate, source)
     - W/L (um)
   * - MN1, MP1
     - CLKB, CLK, VSS and CLKB, CLK, VDDL
     - 0.925/0.45 and 9.6/0.4 in 16 fingers
   * - MN2, MN3
     - X, CLK, VSS and XB, CLKB, VSS
     - 2.05/0.45 in 2 fingers and 6.4/0.45 in 4 fingers
   * - MP2, MP3
     - X, XB, VDDH and XB, X, VDDH
     - 0.3/1.45 and 0.3/0.515
   * - MN4, MP4
     - Y, CLK, VSS and Y, XB, VDDH
     - 40/0.45 in 25 fingers and 6/0.4 in 4 fingers

Sizing
~~~~~~

``python3 -m urlac.sizing`` sizes lcbso_4 after wplatch and writes both into ``rules/sizing.yaml``, from the ``lcbso_4`` section of ``rules/sizing_search.yaml``. MN4 and MP4 are set by the drive. Each must carry four times the current of the matching inv_1 device at the slow corner with its gate at the level that drives it in the cell. MN4's gate sees only VDDL, where an hv NMOS carries 26 uA/um against 344 uA/um at VDDH, so MN4 is 40 um wide and makes up most of the CLK capacitance.

The other six devices are sized by SLSQP on a delay model of the schematic. The model's device currents and capacitances come from ngspice runs at each sign-off corner and at both cold write-margin points (sf and ss, -40 °C, VDDH 3.795 V, VDDL 1.02 V), and VDDL-gated and VDDH-gated devices are calibrated separately. The load is 0.05 pF. The CLK capacitance may be at most 110 fF at the typical corner, and each CVSL NMOS must carry twice the current of the PMOS it fights at both cold points. The objective is the latest time from CLK at 50 % of VDDL to Y at its far slew threshold (80 % of VDDH rising, 20 % falling), over both edges, at the slow corner and at the cold ss point. The result is then simulated in ngspice, and model and ngspice delays must agree within 15 % at the typical corner and at the cold ss point. The run of 2026-12-20 (``python3 -m urlac.sizing``, also run by ``make check`` into ``build/rules``) gave:

.. list-table::
   :header-rows: 1

   * - Point
     - CLK to Y at 50 %, rise / fall (ps), model and ngspice
     - CLK to Y at 80 % / 20 % (ps), model and ngspice
     - VDDH charge per cycle (fC)
   * - typical
     - 373 / 115 and 362 / 109
     - 440 / 212 and 430 / 210
     - 1,102
   * - slow
     - 665 / 315 and 652 / 306
     - 779 / 773 and 765 / 843
     - 1,078
   * - ss, -40 °C, 3.795 / 1.02 V
     - 809 / 710 and 792 / 728
     - 907 / 900 and 892 / 896
     - 1,155

A first objective, the 50 % delays alone, picked the weakest MP3 (0.3/2.0 um) and a 0.3 um MN1. Y then fell through 50 % early but hung near 20 % of VDDH for 1.5 ns at the slow corner while MP4 stayed on, and VDDH delivered 2,851 fC per cycle into 0.05 pF. That sizing was rejected, and the objective now reads the far slew threshold. The CLK limit, MP1's 16 fingers and the MN2 to MP2 ratio (2.02 at the cold ss point) are all active in the result.

Supply order
~~~~~~~~~~~~

You must bring VDDL up before the clock runs and hold it while VDDH is up. With VDDL off, CLKB and CLK are both low, nothing pulls X or XB down, and the CVSL stage settles where its own PMOS leave it. With this sizing MP3 is stronger than MP2, so XB comes up with VDDH and holds MP4 off, and Y is held by leakage alone. ``benches/powerdown_lcbso_4.sp`` ramps VDDH from 0 in 1 us with VDDL and CLK at 0 and reads Y after 10 s (``signoff sim signoff/urlac.toml powerdown_lcbso_4`` on the extracted cell, 2026-12-20):

.. list-table::
   :header-rows: 1

   * - Corner
     - Y (V)
     - VDDH current
   * - typical
     - 0.076
     - 1.6 pA
   * - slow
     - 0.184
     - 176 pA
   * - fast
     - 1.372
     - 0.15 pA

At the fast corner Y floats to 1.37 V, where a VDDH clock inverter behind it conducts, so the stretch row ``lcbso_4_vddl_off_output`` (at most 0.3 V) is not met and stands in ``signoff/pending``. A clock isolation input is needed to hold Y, and it comes with the clock gate built on the LCB.

Layout
~~~~~~

The cell is 60 sites (28.8 um) wide, 193.54 um2. MN4's 25 fingers set the width. MP1's 16 fingers lie in the VDDL band under MN4, each of its contact columns under one of MN4's gates, so MN4's source straps pass down to VSS between them. CLKB runs on a Metal2 bus just above the VDDL track, from MP1's drains to MN1's drain and the gates of MN3. XB runs on poly under the VDDH PMOS band from MP2's gate to the gates of MP4.

lcbso_4 ties both of its NWell bands inside the cell, the VDDL band under MN3 to the VDDL track and the VDDH band between MP2 and MP4 to the rail. ``signoff``'s LVS of a single row cell matched the untied VDDH well of the other cells to VDDH, but with PMOS bodies in both bands it reported both wells as unmatched nets. The ties also hold MP1's body on VDDL however far the cell stands from a tap. You must still place taps as for every other cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal1 pad (um)
   * - CLK
     - 23.39 to 23.65 by 1.505 to 1.855
   * - Y
     - 20.51 to 20.77 by 4.025 to 4.375

Figures
~~~~~~~

``benches/lcb.py`` times the extracted cell at the slow corner with a 0.15 ns CLK edge and 0.05 pF on Y, and measures its fanin, the contention energy of the CVSL stage and the crowbar charge (``python3 benches/lcb.py``, 2026-12-20):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - CLK to Y, falling / rising
     - 0.382 / 0.789 ns
   * - rise-to-fall skew
     - 0.407 ns
   * - Y fall / rise time (20 to 80 %)
     - 0.749 / 0.230 ns
   * - fanin capacitance
     - 102.1 fF
   * - CVSL-stage contention energy
     - 205.5 fJ per cycle
   * - crowbar charge from VDDH
     - 870.5 fC per cycle

The contention energy is VDDH times the charge that MP2 and MP3 draw over one clock cycle, less the charge that X and XB need to rise. The crowbar charge is all the charge VDDH delivers over one cycle, less the load's CV and the charge that X, XB and Y need to rise, each measured in a run of its own. It is 5.8 times the load's 150 fC. ``tests/test_lcb_bench.py`` holds it to a hand estimate, MP4's on-current at the slow corner (881.9 uA) times the time from CLK rising to XB rising through 50 % (1.421 ns), which gives 1,253 fC. The bench lies 30 % under the estimate, inside the test's bound of 35 %. Note that the estimate is high for MP4 alone, because MP4's current falls as XB rises, and that the measured figure includes the CVSL stage's contention, which the estimate leaves out, so part of the agreement is the two errors cancelling.

``benches/lcb_complement.py`` runs the extracted cell at ss, 25 °C, VDDL 1.02 V and VDDH 3.795 V on a 100 MHz clock. CLKB passes 90 % of VDDL 0.50 ns after CLK falls and falls under 10 % 1.79 ns after CLK rises (``tests/test_lcb_complement.py``). A copy of the netlist with MP1's body on VDDH never lifts CLKB above 0 V and fails.

The kit's own 1.2 V to 3.3 V converter, ``sg13g2_LevelUp`` in its I/O library, is a CVSL stage of hv devices behind a thin-oxide inverter in its own 1.2 V well (its drawn Activ spans 3.51 by 18.8 um), with a 1.9/3.9 um output inverter on VDDH gates. The kit ships it with no LEF and no Liberty, so its schematic runs in the comparison of Use cases, section Level-convert and drive the clock, beside lcbso_4 and lcbcvsl_4 as context.

lcbcvsl_4
---------

The conventional CVSL level-converting clock buffer takes the clock at VDDL swing on CLK and drives it at VDDH swing on Y, with four times the output current of inv_1 at the slow corner. It is the reference against which lcbso_4 is judged, as the paper's Table 2 judges its split-output buffer against a conventional CVSL buffer ("Dual Supply Voltage Clocking for 5GHz 130nm Integer Execution Core", section "Dual-Vcc Latch and Local Clock Buffer"). It has lcbso_4's output sense: Y is low while CLK is high, so a latch behind either buffer is transparent in the same clock phase.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, swinging to VDDL
   * - Y
     - output
     - ``!CLK``, swinging to VDDH

MN1 and MP1 are lcbso_4's VDDL inverter, with MP1 in the VDDL NWell band and its body on VDDL. The CVSL stage (MN2 on CLK, MN3 on CLKB, and the cross-coupled MP2 and MP3 on VDDH) turns the low-swing pair into X and XB at VDDH swing, and XB drives one output inverter, MN4 and MP4, whose gates both see VDDH. The CVSL stage therefore charges the output inverter's gates, and the output NMOS is off for the whole CVSL delay after CLK rises, so the output stage never fights itself the way lcbso_4's does.

.. list-table::
   :header-rows: 1

   * - Device
     - Nets (drain, gate, source)
     - W/L (um)
   * - MN1, MP1
     - CLKB, CLK, VSS and CLKB, CLK, VDDL
     - 3.615/0.45 in 3 fingers and 9.6/0.4 in 16 fingers
   * - MN2, MN3
     - X, CLK, VSS and XB, CLKB, VSS
     - 6.775/0.45 in 5 fingers and 10.885/0.45 in 7 fingers
   * - MP2, MP3
     - X, XB, VDDH and XB, X, VDDH
     - 0.3/0.4 and 0.48/0.4
   * - MN4, MP4
     - Y, XB, VSS and Y, XB, VDDH
     - 3.2/0.45 in 2 fingers and 6/0.4 in 4 fingers

Sizing
~~~~~~

``python3 -m urlac.sizing`` sizes lcbcvsl_4 after lcbso_4 with the same script, from the ``lcbcvsl_4`` section of ``rules/sizing_search.yaml``. The objective, the sign-off corners and cold points, the 0.05 pF load, the 110 fF CLK limit, the CVSL ratio of 2 at the cold points, the model and its agreement with ngspice are lcbso_4's, so the two buffers differ only in their circuit. The calibration runs of lcbso_4 serve lcbcvsl_4 too, because its points and grids are the same. MN4 and MP4 are set by the drive, four times inv_1's current with their gates at VDDH, which gives MN4 two 1.6 um fingers (1,100 uA against the 1,030 uA wanted) and MP4 lcbso_4's 6/0.4 um. The model needs one calibration more than lcbso_4's, the gate-drain coupling of a VDDH-gated NMOS, which MN4 is.

MN2 and MN3 may take up to 8 fingers, where lcbso_4's take 4. At 4 fingers both stop at the bound with the latest far-threshold time at 1,469 ps, and with 8 (or 12) the search settles inside it at 1,126 ps. MP1 stops at its 16 fingers, as lcbso_4's does, and MP2 and MP3 at the shortest length of 0.4 um. The CVSL ratio is active at the cold sf point (2.01 and 2.02). The run of 2026-12-21 (``python3 -m urlac.sizing``, also run by ``make check`` into ``build/rules``) gave:

.. list-table::
   :header-rows: 1

   * - Point
     - CLK to Y at 50 %, rise / fall (ps), model and ngspice
     - CLK to Y at 80 % / 20 % (ps), model and ngspice
     - VDDH charge per cycle (fC)
   * - typical
     - 416 / 635 and 400 / 641
     - 471 / 713 and 456 / 714
     - 407
   * - slow
     - 740 / 1,007 and 725 / 1,023
     - 834 / 1,126 and 819 / 1,135
     - 367
   * - ss, -40 °C, 3.795 / 1.02 V
     - 1,052 / 670 and 1,006 / 673
     - 1,126 / 744 and 1,079 / 742
     - 570

Model and ngspice delays agree within 4.6 % at the typical corner and at the cold ss point, against the 15 % that the sizing holds. The CLK capacitance is 37.9 fF in the model and 37.7 fF in ngspice at the typical corner, a third of lcbso_4's, because no output device hangs on CLK.

Supply order
~~~~~~~~~~~~

You must bring VDDL up before the clock runs and hold it while VDDH is up, as for lcbso_4. With VDDL off, CLKB and CLK are both low, nothing pulls X or XB down, and XB settles where the two CVSL PMOS leave it. The output inverter follows XB, so Y does not float, but where XB settles between the rails the inverter conducts. ``benches/powerdown_lcbcvsl_4.sp`` ramps VDDH from 0 in 1 us with VDDL and CLK at 0 and reads Y after 20 s (``signoff sim signoff/urlac.toml powerdown_lcbcvsl_4`` on the extracted cell, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Corner
     - X, XB (V)
     - Y (V)
     - VDDH current
   * - typical
     - 3.30, 0.03
     - 3.30
     - 1.6 pA
   * - slow
     - 0.04, 3.00
     - 0.00
     - 224 pA
   * - fast
     - 3.60, 1.11
     - 3.43
     - 256 uA

At the fast corner the output inverter draws 256 uA from VDDH for as long as VDDL stays off. ``signoff`` runs the bench at every corner for the project's own stretch row ``lcbcvsl_4_vddl_off_current`` (at most 1 uA), which stands in ``signoff/pending`` until the clock isolation input exists. The deck reads Y after 20 s, where lcbso_4's reads it after 10 s, because at the fast corner Y is still moving 1 s after power-up. Its figures are printed only if Y moves less than 10 mV over the last 10 s.

With the clock running and VDDL up, the largest supply current with CLK held at either level is 3.1 pA at typ, 380 pA at slow and 3.6 pA at fast (``static_lcbcvsl_4``), so ``lcbcvsl_4_static_current`` (at most 1 uA) is met.

Layout
~~~~~~

The cell is 32 sites (15.36 um) wide, 103.22 um2, 0.53 times lcbso_4's area. The NMOS row sets the width: MN3, MN2, MN1 and MN4 stand in one row from the left, 17 gates in all. MN3 shares its last source column with MN2, and MN1 shares its last with MN4, with the wider strip's Activ stopping Gat.d short of the narrower strip's gate. MP3 stands over MN3's first drain, MP2 over MN2's last drain, the VDDH well tie between MP2 and MP4, and MP4 over MN1 and MN4. MP1's 16 fingers fill the VDDL band from the VDDL well tie under MN3's first gate to MN4.

CLK enters on a poly bar just above MP1 that joins MP1's gates with those of MN2 and MN1, contacted under the CLK pin. CLKB runs on a Metal2 bus above the VDDL track, which collects MP1's drains, MN1's drains through Metal2 risers, and MN3's gate bar. X and XB cross on two Metal1 tracks to the gates of MP3 and MP2, XB goes on in poly under the VDDH band to the gates of MP4 and MN4, and Y joins MN4's drain and MP4's drains on a third track. The NMOS sources left of the CLK pin meet on a Metal1 run under the NMOS row, which drops to VSS over MP1's gates. lcbcvsl_4 ties both of its NWell bands inside the cell, as lcbso_4 does and for the same reason.

The CLK pin must sit on the pin grid between MN4's first two sources. Where a sizing or rule table leaves no grid point there, the script moves MN4 right one grid step at a time, by up to one pin pitch, and gives up only past that. The committed sizing needs no move.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal1 pad (um)
   * - CLK
     - 14.27 to 14.53 by 1.505 to 1.855
   * - Y
     - 12.35 to 12.61 by 4.025 to 4.375

The CLK pad's Metal1 carries on down to its poly contact, so its LEF rectangle reaches y = 1.12 um.

Figures
~~~~~~~

``benches/lcb_complement.py`` runs the extracted cell at ss, 25 °C, VDDL 1.02 V and VDDH 3.795 V on a 100 MHz clock. CLKB passes 90 % of VDDL 0.65 ns after CLK falls and falls under 10 % 0.61 ns after CLK rises, and a copy with MP1's body on VDDH never lifts CLKB above 0 V and fails (``tests/test_lcb_complement.py``). lcbcvsl_4's timing, fanin, area, CVSL-stage contention and crowbar charge beside lcbso_4's and the kit's ``sg13g2_LevelUp`` are in Use cases, section Level-convert and drive the clock.
