Design review
=============

The plan of the library was reviewed before any cell was drawn. Each finding below came with a failing
case worked through the plan, and the plan was changed for every one of them. No limit was eased in
answer to a finding. The last column names the check, bench or test that covers the finding, or the
part of the library that will bring it where that part does not exist yet. Open parts are also rows in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - pdngen trims a Metal2 VDDL stripe to its outermost via. In a seven-row block with Metal5 VDDL
       stripes at 20 um pitch the stripe ran from y = 32.95 to 53.95 only, so four rows had no VDDL and
       LVS would fail.
     - high
     - VDDL stripes are drawn with ``-extend_to_boundary``.
     - own test "VDDL reach" on the routed DEF, with a case whose stripe stops one row short, and
       signoff's routed check, both built with the block flow.
   * - 2
     - A ThickGateOx strip 0.43 um wide is left under an LV window 0.43 um from the bottom edge wherever
       no row stands below (signoff's per-cell DRC, the abutment array's edge, a block's outer row).
       The abutment array is signoff's DRC layout of every row cell placed beside itself and beside
       the other row cells, in every flip. The kit's deck flags TGO.f (0.86).
     - high
     - LV windows keep 0.86 um from the top and bottom edges and 0.43 um from the sides.
     - signoff drc and abutment on every cell with an LV stage. ts33_lsup_cc_1 passes both, with its
       LV window 0.86 um from its own flipped copy across the shared rail in the abutment array. The
       rule is in ``doc/row_template.rst``.
   * - 3
     - LV islands 0.31 um from the VSS edge sit 0.62 um apart across the shared rail in rows that metal
       does not join, which breaks NW.b1 (1.80). A tap's P+ tie under the VSS rail also breaks pSD.j1
       (0.40) against the next row's HV NMOS gate, and NW.f1 against an island.
     - high
     - Islands start at y = 0.90. P+ Activ in the PWell band keeps 0.31 um from the side and bottom
       edges, like N+.
     - signoff abutment on every pair of row cells in every flip, in rows that alternate R0 and MX,
       ts33_tap with ts33_inv_1 among them. ts33_lsup_cc_1 meets itself across both rails there, with
       its islands 1.80 um apart across the VSS rail.
   * - 4
     - CI time does not close. A 5 by 5 grid for one arc of an extracted cross-coupled shifter took 47
       to 55 s, and about 20 arcs at three corners with the benches' sweeps and the fault runs take CI
       past 60 minutes on 2 cores.
     - high
     - 4 by 4 grids in one ngspice process per arc and corner, lowest VDDL by bisection in eight steps,
       comparison studies at the typical corner only, and a budget of run counts times measured seconds.
     - ``.ci/run`` prints each stage's time. At commit d5ae9a5 on 8 cores the whole run took 6.1 min,
       2.7 min of it characterisation. A grid point takes 0.4 s for ts33_inv_1 and 2.3 to 3.4 s for
       the extracted shifters, over the plan's 2 s, which is on the pending list until the fast corner
       is added.
   * - 5
     - Leakage read from a settled transient window cannot meet a DC operating point within 5% on
       stacked cells. Two stacked off HV NMOS read 8.9 pA against 42.9 fA from ``.op``.
     - high
     - Leakage per state comes from ``.op`` with ``.nodeset`` taken from a short transient that sets
       the state. The separate check sets each state from the Liberty ``when`` alone.
     - bench leakage_op on every cell and state at both corners, within 5%; its test
       ``tests/leakage_op.test`` with a stacked pair of off devices, which agrees within 0.001%; signoff
       arcs. leakage_op found the single-ended shifter's A-low state 8.8% low at the first run, from
       an ``.op`` that stopped inside its tolerance, and the characteriser's operating point now runs
       at ``reltol`` 1e-6.
   * - 6
     - A cross-coupled core sized at ss and 125 C converts there but not at ss, -40 C, VDDL 1.08 V and
       VDDH 3.6 V, where the output stays at 2.3 V.
     - high
     - Every shifter is sized to convert with VDDL at 0.95 V over -40 to 125 C and VDDH of 3.0 to
       3.6 V, at ss and sf.
     - bench conversion at VDDL 0.95 V, over temp of -40 and 125 C and VDDH of 3.0 and 3.6 V at both
       corners, passing for both shifters. The sizing decks in ``benches/sizing`` cover ss and sf.
   * - 7
     - The three-state arcs of ts33_bidir_1 cannot be measured by a 50% crossing. A disabled PAD held
       by its load never crosses 50%, and an enable arc started from a floating PAD has no crossing or
       reads 8% to 66% fast.
     - high
     - Enable arcs start with PAD at the opposite rail (``.ic`` without ``uic``). Disable arcs use a
       resistive load to the opposite rail and a 10% change.
     - own test that rejects an enable arc started from a floating PAD, and signoff arcs, both built
       with ts33_bidir_1.
   * - 8
     - The single-ended shifter as first described inverts, while every view says X = A. A receiver
       NAND gated by IN_IDLE gives DIN = 1 while gated.
     - medium
     - The output inverter is driven from OUTB. The receiver is DIN = PAD & !IN_IDLE.
     - signoff logic on ts33_lsup_se_1, passing; bench rx_idle, built with ts33_bidir_1. Case 2 of the second review
       changed the shifter's structure again.
   * - 9
     - An HV PMOS powered from VDDL sits in the VDDH NWell with 2 V of reverse body bias and passes
       about 2000 times less current, so DIN would take about 1.5 us to rise.
     - medium
     - No HV PMOS runs from VDDL. The receiver uses an HV NMOS pass device gated by VDDL, an LV PMOS
       restorer and LV gating logic.
     - signoff logic on ts33_bidir_1 at the slow corner, once that cell is built. See also case 1 of the second review,
       which shows that this receiver cannot work as planned.
   * - 10
     - OpenROAD's tapcell staggers taps between rows, so a distance of 36 um gives taps 72 um apart in
       interior rows, and a cell there lay 34.5 um from its nearest tap.
     - medium
     - The tapcell distance is half the interior pitch, so every cell lies within 18 um of a tap in its
       own row.
     - own test "tap distance" on the routed DEF, with a case at 18.5 um.
   * - 11
     - The single-ended core draws 16 to 113 uA while A is high, and four isolation cells built on it
       at ff would exceed the 0.44 mA of a 0.44 um Metal1 rail.
     - medium
     - Isolation cells use the cross-coupled core. The single-ended core's static current is limited to
       10 uA at every corner, and the stripe pitch follows the rail's electromigration limit.
     - bench static_current, with ts33_lsup_se_1 at most 10 uA at both corners; bench iso_hold on
       ts33_isolo_1, which is built on the cross-coupled core.

Second review
-------------

A second reading of the plan raised two cases on parts that are not drawn yet. Each was run as the
shortest schematic deck that shows it, with the kit's models at one process corner, and both held. The
decks are in ``benches/review``. Every figure below comes from ``benches/review/run.sh`` at commit
d6b3ae5. Case 2 is fixed in ts33_lsup_se_1. The fix for case 1 is written into the bidirectional
buffer's row in ``signoff/pending`` and will be built and checked with that cell.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The receiver's HV NMOS pass device has its gate on VDDL, so with PAD at 3.0 V and VDDL at
       1.08 V the passed node stops near VDDL less an HV threshold and then creeps up by subthreshold
       current. At ss and -40 C it is 0.37 V 1 ns after the pad edge and 0.52 V after 1 us, below the
       LV inverter's 0.55 V threshold, so DIN never switches within 1 us. At ss and 125 C the same
       inverter switches after 42 ns. The slow corner alone would let a near-dead receiver pass.
     - high
     - The receiver uses cross-coupled LV PMOS restorers on VDDL, pulled down by two HV NMOS gated by
       PAD and by PAD's inverse from an HV inverter on VDDH. In ``rx_restorer.sp`` DIN reaches 1.08 V
       and 0 V, with delays of 133 to 217 ps, at ss with -40 and 125 C.
     - ts33_bidir_1, once built, with DIN checked against PAD at ss, -40 C and VDDL 1.08 V. Pending as
       review2:1.
   * - 2
     - In the single-ended shifter, X is taken from OUTB, and N2 drives only OUT, which goes nowhere.
       At tt, 25 C, X is 3.30 V and 0 V with N2's gate joined or tied to VSS, and cutting the gate only
       shortens the delays (1.82 to 1.63 ns falling). The planned fault se_gate_cut would then be
       caught by LVS alone, and the cell would be a ratioed inverter with an unused branch.
     - medium
     - X is taken from OUT through a two-stage HV buffer, and OUT's PMOS load is gated from OUTB. In
       ``se_fix.sp`` X = A with full levels, and with N2's gate cut X stays at 3.30 V.
     - fixed in ts33_lsup_se_1. The faults se_gate_cut and se_gate_cut_logic plant the same cut, and
       signoff's lvs and logic each catch it.

Third review
------------

The plan was changed after the first ten cells were signed off. It now sets a speed goal against the
kit's sg13g2_LevelUp, builds the bidirectional buffer's receiver as a down-shifter, adds the fast
corner, states rules for the Liberty and the block flow in users' tools, and budgets CI by arcs. A
reading of the changed plan worked cases through each change and found the four faults below, one of
them shown with an ngspice deck of an HV inverter and a current-mirror core at tt. The plan was changed
for each, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The block flow's repair step can resize the netlist's own cells and buffer 1.2 V nets with a
       3.3 V buffer. ts33_inv_1 and ts33_inv_2 swap freely, and ts33_buf_1 and every shifter are
       X = A, so a block can lose a row cell. Sixteen ts33_bidir_1 on one EN net would be buffered by
       ts33_buf_1, whose HV input needs 1.32 to 1.39 V to reach VDDH/2 at 3.0 V, so an EN of 1.08 to
       1.2 V reads low and the net sticks.
     - high
     - Every netlist instance is dont_touch, and so is every net that reaches a pin whose related power
       pin is VDDL. A violation on such a net fails the block, and after repair every instance must
       keep its own cell.
     - ``flow-fanout`` in ``tests/flow.test``: one 1.2 V input on 24 shifters, over the limit of its
       driving cell, stops the flow with the net's name. ``protect``, ``masters-swapped`` and
       ``masters-gone`` in the same file cover the dont_touch marks and the check of every
       instance's cell.
   * - 2
     - ts33_bidir_1 can drive PAD while VDDL is off or not yet up. Every VDDL signal then sits at 0 V,
       EN = 0 means drive, and a current-mirror LS2 with both inputs at 0 V rests on a balance of
       leakages, so the driver can turn on against an external driver.
     - high
     - Configuration D: LS2 is single-ended and shifts EN's inverse from an LV inverter on VDDL, so a
       dead domain reads as disabled.
     - bench pad_off, with VDDL ramped to 0 V and DOUT and EN low, high and floating: PAD current at
       most 100 nA with PAD held at VDDH and at VSS. It comes with ts33_bidir_1 and its benches, and
       is pending as ``plan:bench:pad_off``.
   * - 3
     - The CI budget was scaled by cells, but its cost follows the arcs of extracted two-supply cells:
       4 a corner today and 17 in the whole library. Recomputed, characterisation takes 62 to 69
       core-minutes and the whole run 98 to 105, before the longer transients of the wider load
       index, and the run kept only 3.8 of 8 cores busy, so 100 core-minutes need not fit 60 minutes
       on 2 cores.
     - medium
     - The budget is counted by arcs and bench transients, a grid point may take at most 1.5 s with the
       new load index, and the wall-clock time is measured by ``.ci/run`` on two cores.
     - the fast corner's work, which measures the cost per arc at each corner and runs ``.ci/run`` on
       two cores. Pending as ``plan:budget:timing_arcs``. With the load indices that reach
       ``max_capacitance`` a grid point costs more than before (see that row).
   * - 4
     - The bidirectional buffer was to be built before it joined the block, so for a while the block
       would lack a row cell or the cell would escape signoff's routed check.
     - low
     - The cell joins the block in the same change that builds it.
     - the routed block holding ts33_bidir_1, checked when that cell is built.

Fourth review
-------------

After the third review's changes landed, trials from outside found that the block flow routes
netlists that no user wants built and that edge energy is booked on the wrong edge of a cell whose
static current depends on its state. The plan gained a domain rule and connectivity checks in the
flow, a limit check after routing, an energy convention, a lower slew index and library-wide LEF and
netlist views. A reading of the changed plan worked cases through it and reproduced findings 2 and 4
with Yosys 0.69, OpenSTA 3.1.0 and OpenROAD on copies of the views. The plan was changed for each, and
no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The domain rule as first written checks one direction only. ts33_inv_1's output on a shifter's
       A, a 3.3 V port on A, or a constant 1 on the bidirectional buffer's EN puts 3.3 to 3.6 V on an
       LV gate, and the flow's own tie insertion would add a VDDH tie after the check.
     - high
     - Every net takes its driver's domain and every load must match it. A constant 0 is valid in both
       domains and a constant 1 on a VDDL pin is refused. The rule runs again after tie insertion and
       repair.
     - ``tests/netlist.test``: ``vddh-inverter-on-a``, ``vddh-port-on-a``, ``vddh-declared-port-on-a``
       and ``one-on-a`` for the three netlists, ``domains-after-edit`` for a VDDH cell put on a VDDL
       net. Tie insertion is pending as ``plan:block:tie_insertion``.
   * - 2
     - Yosys ``check -assert`` with the ts33 Liberty read as ``-lib`` reports no problem for
       ``ts33_inv_1 u0 (.Y(y))`` and counts no inout pin as a driver, so a floating HV gate and a
       second driver on a three-state PAD net pass.
     - medium
     - Connectivity is read on OpenROAD's database, and an inout pin counts as a driver.
     - ``input-left-out``, ``input-open``, ``two-outputs`` and ``two-assigns`` in
       ``tests/netlist.test``. The second driver on PAD comes with ts33_bidir_1.
   * - 3
     - With ``netlist blk.v``, ``top blk`` and ``out .`` beside the netlist, the routed Verilog is
       ``./blk.v``, so deleting outputs before a run deletes the user's netlist.
     - medium
     - The settings check refuses an output path equal to an input.
     - ``settings-out-netlist``, ``settings-out-sdc`` and ``flow-out-netlist`` in ``tests/flow.test``.
   * - 4
     - A library LEF placed in ``lef/`` beside the cell LEFs does not make a glob work: an unsorted
       glob returned six cell LEFs before it, which then lack the site (ODB-0186), and every cell is
       defined twice.
     - medium
     - The library LEF is the only LEF in ``lef/``.
     - ``place-tcl`` and ``place-python`` in ``tests/library_lef.test`` place every cell after an
       unsorted Tcl glob and a Python glob of ``lef/``, which holds only ``lef/ts33.lef``.
   * - 5
     - With the energy convention of the plan, the bidirectional buffer's disable arc under its
       resistive fixture books VDDH/R until the driver turns off (about 2.1 ns at typ through LS2),
       2.3 pJ at typ and 3.1 pJ at slow with 10 kohm, against 0.15 to 0.27 pJ for a shifter edge, and
       the figure scales with R.
     - medium
     - Three-state energy comes from a run with a capacitive load only, PAD starting at the opposite
       rail.
     - a test with ts33_bidir_1 that doubling R changes EN's energy by less than 5%, built with that
       cell and pending as ``plan:test:three_state_energy``.
