Characterisation
================

The Liberty files in ``lib/`` are written by our own characteriser in ``char/``. It simulates only the
netlist that ``signoff extract signoff/ts33.toml CELL`` writes to ``build/extracted``, with the kit's
ngspice models, so that signoff's arcs check re-simulates the very netlist we characterised. The corner
table is read from ``signoff/ts33.limits.toml``, which is the only place where the corners are written.
VDDH is the corner's ``vdd`` and VDDL its parameter ``vddl``.

Flow
----

``make characterise`` runs three steps:

#. ``tclsh char/char.tcl plan`` writes one folder per job under ``build/char/CELL/CORNER/JOB`` and a
   makefile ``build/char/jobs.mk`` with one target a job.
#. ``make -f build/char/jobs.mk -j N`` runs the jobs, one ngspice process at a time per job with
   ``set num_threads=1``, so N jobs keep N cores busy. Each job writes its deck, its log and a
   ``result`` file in its own folder.
#. ``tclsh char/char.tcl liberty CORNER...``, with the Makefile's ``CORNERS``, reads every ``result``,
   turns each arc's supply charges into energies with the leakage results (`Edge energy`_), and writes
   ``build/lib/ts33_CORNER.lib``.

A job is one cell, one corner and one measurement: an arc from one input in one side state (all 16 grid
points in one ngspice run), the capacitance of one input, or the leakage of one input state. A side
state is the set of levels at which the cell's other inputs are held while the one input switches, such
as ISO low for the arc from A of ts33_isolo_1. ``char/cells.tcl`` says what each cell has: its inputs
with their supply, its outputs with their function, and its grid. ``char/specify.py`` then fills the
specify block of ``verilog/CELL.v`` from the typical Liberty, using the table entry at the second slew
and the second load.

``make views-update`` copies the rebuilt LEF, Liberty and Verilog over the committed ones. signoff's
rebuilt check compares them on every run.

Methods
-------

=====================  ===========================================================================
figure                 method
=====================  ===========================================================================
delay                  50% of the input pin's own supply to 50% of VDDH
slew                   20% to 80% of VDDH, ``slew_derate_from_library`` 1
input edge             a straight rail-to-rail ramp lasting slew / 0.6, as signoff drives it
table grid             4 input slews by 4 loads per family, given under `Grids and load limits`_
side states            every side state that lets the output switch is run; each table takes the
                       slowest value at each point
input capacitance      charge that the input source delivers over one edge at 50 ps, divided by the
                       swing, for rise and fall; ``capacitance`` is the larger
internal energy        charge from each supply over the edge's window times its voltage, less the
                       standing currents of both states (see `Edge energy`_), less CV^2 of the load
                       on a rising output
leakage per state      a 10 ns transient sets the state, every node's end value becomes a
                       ``.nodeset``, and ``.op`` at ``reltol`` 1e-6 gives each supply's current;
                       the output must lie within 10% of its rail
leakage_power          one group per input state, its ``when`` and the state's total over VDDH
                       and VDDL
cell_leakage_power     the worst state's total over all supplies
=====================  ===========================================================================

Every transient starts each driven input with a settling edge before the measured rise and fall, so a
bistable core is in a known state. Every output must have settled within 10% of its rail before the
next edge, otherwise the job fails. The standing currents are not read from the transient: an idle
cell's supply current rings there by tens of nA from one time step to the next, and at the end of a
window it may still hold the tail of a slow node's charging.

Edge energy
-----------

An edge's window runs from the start of its input ramp to the start of the next edge. For every
supply, the characteriser takes the charge that the supply gives over the window and subtracts the
standing current of the state before the edge from the window's start up to the input's 50% crossing
(half the ramp), and the standing current of the state after the edge from the crossing to the
window's end. The energy is the sum over the supplies of each one's voltage times its remaining
charge, less CV^2 of the load on a rising output. Each state's standing current is that state's
leakage result, the same figure that the Liberty's ``leakage_power`` group of the state gives, so no
part of a state's leakage is booked as switching energy. The arc job keeps each supply's charge per
grid point, and the Liberty's writer subtracts the leakage when it has read both results.

This matters for a cell whose standing current depends on its state. ts33_lsup_se_1 draws about 4.7
uA from VDDH with A high, through P1 into N1, and almost nothing with A low. Before this convention,
the characteriser subtracted the current before the edge over the whole window, which grows by 100
ns per pF of load, so ``fall_power`` fell with load by about 1.56 pJ per pF and went below zero at
0.25 pF, and ``rise_power`` rose by about as much. A first fix took the state after the edge from a
1 ns mean at the end of the window. At the slow corner the inner node OUTB, which only the long P1
charges, was still charging there after a falling A, so that tail was subtracted as if it stood over
the whole window, and ``fall_power`` came out several percent low at the lightest loads. Charge that
flows after the window's end is still not counted; the window is given 10 ns for the single-ended
shifter's sake (`Grids and load limits`_). ``tests/edge_energy.test`` simulates the cell again with a
deck of its own and holds the Liberty's energy of each edge within 5% of it (`Tests`_).

A three-state arc's energy comes from a run with a capacitive load only, with the pad starting at the
opposite rail, as the enable arc does. The disable arc's delay is measured with a resistive fixture,
and with it the resistor's current, VDDH/R until the driver turns off about 2 ns later through LS2,
would be booked as internal energy and would scale with the fixture's R. This rule is for
ts33_bidir_1, which is not built yet; its test, that doubling R changes EN's energy by less than 5%,
is the pending row ``plan:test:three_state_energy``.

Attributes for users' tools
---------------------------

Each state's leakage is written as one ``leakage_power`` group holding the total over both supplies,
as the kit's own Liberty does. We first wrote one group per supply pin, with ``related_pg_pin``, and
OpenSTA 3.1 then weighed ``cell_leakage_power`` by whatever probability the groups of nonzero value
left over. With a ``-duty`` of 0 on A it read ts33_lsup_se_1 at 15.5 uW against 2.28 pW.

Every cell with an input in the VDDL domain (the shifters and ts33_isolo_1), and the tap and fill
cells, carry ``dont_use``, so synthesis never maps 3.3 V logic onto an LV input. Yosys's ``abc`` took
ts33_isolo_1 as an AND gate with one inverted input before. These cells are placed by name. The
shifters carry ``is_level_shifter``, ``level_shifter_type`` LH and the input and output voltage
ranges, with ``level_shifter_data_pin`` on A. ts33_isolo_1 is also an isolation cell:
``is_isolation_cell``, with ``isolation_cell_enable_pin`` and ``level_shifter_enable_pin`` on ISO and
``isolation_cell_data_pin`` on A.

Grids and load limits
---------------------

The library's ``max_transition`` is 1.5 ns. Every input pin states it, and it is the last input slew
of every table. The first input slew is 5 ps, below the fastest edge that any cell gives at a ts33
input in OpenSTA, so no input edge that a tool accepts is read by extrapolation. The fastest edges are
a kit ``sg13g2_inv_8`` or ``sg13g2_inv_16`` falling into ts33_lsup_se_1's A, the lightest VDDL input,
and ts33_inv_2 falling into ts33_inv_1's A among the VDDH inputs; ``tests/slew_index.test`` finds them again at each corner (`Tests`_). Each output's
``max_capacitance`` is the load at which its transition reaches 1.5 ns at the slow corner: the
characteriser takes every transition table of the output at ``slow_1p08V_3p0V_125C``, rise and fall,
every input and every input slew, finds where each first reaches 1.5 ns by linear interpolation between
the two loads around it, and writes the least of these loads into the Liberty of every corner. It stops
if no table of an output reaches 1.5 ns within its load index, so the last load of a family must lie
past every member's limit. A 3.3 V row net of a few gates and its wire is 50 to 100 fF. The limits of
the inverters and the plain up-shifters lie well above that, but ts33_isolo_1's 95 fF on X lies inside
it, so a long net on its X must be checked against ``max_capacitance``.

Each family's loads run from the lightest net one output sees to past the largest ``max_capacitance`` in
the family. The slews are the same for every family: 0.005, 0.2, 0.6 and 1.5 ns.

==========  ===============================  ====================  =============================
family      cells                            loads (fF)            max_capacitance (fF)
==========  ===============================  ====================  =============================
hv_gate     ts33_inv_1                       1, 10, 50, 200        178
hv_gate_2   ts33_inv_2                       4, 20, 100, 400       357
lsup        ts33_lsup_cc_1, ts33_lsup_se_1,  5, 20, 60, 250        161, 186, 95
            ts33_isolo_1
==========  ===============================  ====================  =============================

The ``max_capacitance`` column is from ``make views`` at commit 1baa3eb. ts33_isolo_1 drives X from a
NOR of OUTB and ISO, whose two PMOS in series give the slowest rise, so it has the family's lowest
limit. The lsup loads start at 5 fF because a shifter always
drives at least one HV gate. The loads of ``hv_gate_2`` start at 4 fF because below about 3 fF, with a
1.5 ns input edge, ts33_inv_2's falling Y crosses 50% before A does, and the characteriser refuses a
negative delay.

``tests/load_limits.test`` reads the built Liberty files with ``tests/load_limits.py``, which finds
each limit again from the slow corner's tables and checks every corner's ``max_capacitance`` against
it within 1%, every input's ``max_transition``, and that both indices reach their limits. It also
drives ts33_inv_1 and ts33_isolo_1 at the slow corner with their ``max_capacitance`` in a deck of its
own. The slowest transition over the four input slews was 1.490 ns and 1.494 ns, against 1.5 ns.

The operating point runs at a tighter tolerance than the transients because the bench leakage_op,
which sets every state up from its Liberty ``when`` alone, found ts33_lsup_se_1's A-low state 8.8% low
at the typical corner: at ``reltol`` 1e-4 the ``.op`` stopped with OUTB 0.3 mV above VDDH, inside the
tolerance, and read 2.09 pW where the converged point gives 2.28 pW.

Internal energy of one edge can be negative: on a rising input, charge flows back into VDDH through the
PMOS gate capacitance, and it is drawn again on the falling input. The sum over a rise and a fall is
the figure that signoff checks.

What is refused
---------------

The characteriser stops with a one-line message, and ``make`` with it, rather than write a Liberty from
figures it cannot trust. A job removes its old ``result`` before it starts and writes the new one under
another name, which it renames only once every figure has passed, so a failed job leaves no result
behind. The generated ``jobs.mk`` carries ``.DELETE_ON_ERROR:`` for the same reason.

A job fails when:

- the extracted netlist is missing, is cut off before ``.ends``, has a line the reader does not know, or
  holds no transistor;
- ngspice is not on ``PATH``, the kit's ``.spiceinit`` is missing, or ngspice exits with an error. The
  message then carries the log's first error line, for example ``unknown subckt`` with the model's name;
- the log holds an error, a failed measurement or an interrupted run;
- a transient runs past three times the time points that its step gives (``stop after`` in the deck).
  The limit is a count, so a run whose time step collapses ends with an error at the same point on
  every machine;
- a result line is missing, repeated, or holds anything but a finite decimal number (``nan``, ``inf``,
  ``1e999`` and hexadecimal are refused);
- an output has not settled within 10% of its rail before the next edge;
- a delay or slew is not above zero or not below the length of the edge's window, or a slew's 20% and
  80% crossings come in the wrong order for the output's edge;
- a capacitance is not a finite number above zero.

``tclsh char/char.tcl liberty CORNER...`` removes every old ``build/lib/ts33_*.lib`` first, and then
stops when:

- the corners given (the Makefile passes ``CORNERS``) differ from those of the limits file or of the
  ``[[corner]]`` tables in ``signoff/ts33.toml``, so a renamed or dropped corner leaves no stale Liberty;
- it is asked for fewer cells than the characteriser's table holds (``CELLS=...`` serves only ``plan``
  and ``job``), in which case the built Liberty files are left as they are;
- a job's result is missing, empty, unreadable, or older than its job file or its netlist;
- a logic cell lacks a leakage figure for one of its 2^n input states or for one of its supplies, or a
  leakage is not a finite number of at least zero (a supply with no device on it gives exactly zero);
- an input has no rise or fall capacitance above zero, or an input has no arc;
- a delay, slew or energy table has a value that is not finite, a delay or slew that is not above zero,
  or a count of values other than its index gives;
- a side state's table is missing a point, or the greatest of several values is asked of a list that
  holds a value that is not finite.

Each Liberty file is written under another name and renamed when it is whole.

The readers of the Liberty files share ``char/liberty_read.py``, which reads them with liberty-parser.
``char/specify.py``, ``char/datasheet.py`` and the bench ``leakage_op`` stop with one line naming the file
and the cell when a file is missing or cannot be parsed, when a logic cell lacks exactly one timing arc
for each input and output or one of its four tables, when a table's values are not finite or do not
fill its index, or when a leakage state, a supply of a state or a value is missing or not finite. The bench ``leakage_op`` also stops when the netlist holds a cell
with signal ports that the Liberty gives no leakage for.
``specify.py`` also refuses a delay that is not above zero, because a Verilog path delay cannot carry
it, and ``datasheet.py`` also refuses an arc without its ``internal_power`` and a ``values.csv`` that is
missing, empty or garbled. The datasheet reads the Liberty files in ``build/lib``, which the run it
names has built. Their output files are written whole or not at all.

Tests
-----

``make tests`` runs ``tests/all.tcl``, which runs each tcltest file in its own ``tclsh``. A test that is
listed in ``signoff/pending`` as ``tests:FILE:TEST`` and gives a wrong result is printed as a listed miss
and does not fail the run. A listed test that raises an error, or that passes, fails it.

=======================  ===================================================================
file                     what it checks
=======================  ===================================================================
char.test                corner table (a missing corner, a missing ``vddl``, the kit ``nokit``,
                         a garbled value, a missing file), ngspice result lines (garbled,
                         ``nan``, ``inf``, ``1e999``, hexadecimal, failed measurement, error
                         line, a run stopped at its step limit, missing, repeated), extracted
                         netlists (missing, garbled, cut off, no device), a run on an unknown
                         model that must name it, ngspice off ``PATH``, the step limit at 2.8
                         (ends) and 3.2 (stops) times the planned points, the 10% settling
                         limit on both sides, capacitance that is infinite, NaN or zero, picks
                         of the greatest value and of the worst state and slowest side state
                         in both orders and with NaN in either place, and the inverter's sense
liberty.test             delay and slew of one grid point from raw results: negative, zero,
                         just inside and just past the edge's window, 20% and 80% crossings
                         in the wrong order on either edge, an unsettled output; a job re-run
                         on a netlist that now fails leaves no result; ``.DELETE_ON_ERROR`` in
                         ``jobs.mk``; Liberty assembly from a copy of the built results (the
                         same Liberty again, then a missing, empty, stale, one-supply,
                         negative, NaN or zero-capacitance result, a short table, a partial
                         cell list), the corners of the Makefile, the limits and the signoff
                         configuration against each other, and a renamed corner; an edge's
                         energy on a made-up supply current of 5 uA before the edge and none
                         after, and the other way round, against the switching energy worked
                         by hand, and an arc without its state's leakage or an edge's charges
specify.test             the Verilog models rebuilt from the typical Liberty, and a missing or
                         doubled arc, a missing table, a negative, zero or NaN delay, an
                         infinite slew, a 2 by 2 table under a 4 by 4 index, a short row,
                         and a missing, cut off or garbled Liberty or model
figures.test             both Liberty files read back with liberty-parser, area against the
                         LEF, cell_leakage_power against the worst state, and one grid point
                         of the arc job against a deck of our own within 1%
input_capacitance.test   ts33_inv_1's input capacitance against a hand calculation within 20%
edge_energy.test         ts33_lsup_se_1's ``rise_power`` and ``fall_power`` at 0.2 ns and 0.25 pF
                         in the typical Liberty against a deck of its own (standing currents
                         by ``.op`` of each state, 25 ns windows) within 5% on each edge,
                         printed side by side; the Liberty's values doubled, swapped between
                         the edges, or 5.01% off on either side fail, and 4.99% pass; rise
                         and fall together against the whole cycle within 1%; a missing or
                         garbled Liberty, table, slew or load, and a run cut short fail
leakage_op.test          the bench leakage_op on the typical Liberty, which sets every state of
                         every cell up from its ``when`` alone and compares a plain ``.op``
                         within 5%, a state scaled by 1.055 (fails) and 1.045 (passes), two
                         states exchanged in either order (fails), one state off listed first
                         and second, the 1 fW floor just below and above, a stacked pair of
                         off devices against the characteriser, NaN and infinite values and
                         currents, a missing state or supply, a doubled group, a cell with no
                         groups, a cell of the netlist that the Liberty lacks, and missing or
                         garbled inputs
datasheet.test           the datasheet's worst and best leakage states in both orders, a run
                         on the built Liberty, and a missing arc, ``internal_power`` group or
                         ``fall_power`` table, NaN energy, a cell missing at the slow corner,
                         a missing, cut off or garbled Liberty, and a ``values.csv`` that is
                         missing, empty, header-only, garbled, short of a column or a field,
                         NaN, or without a layout row
runner.test              ``tests/all.tcl`` on a sample file with one test of each outcome
examples.test            every example of ``doc/using.rst`` run and compared with the block
                         that the document shows (numbers within 1%), the inverter's run
                         against the typical Liberty within 5%, and blocks with a number 1.1%
                         or 10% off, a word, a line or a word more or less, a missing, doubled
                         or empty block, an excerpt that its file lacks, runs that exit with an
                         error, print nothing or lack their tool, a failed or doubled
                         measurement, a missing deck, Liberty or kit, and delays 4% and 6% off
                         the Liberty on either side
tools.test               ``make tools`` with every tool on ``PATH`` and with one missing
load_limits.test         ``max_transition`` and ``max_capacitance`` of both Liberty files
                         against the slow corner's tables (a limit 1.5% off fails, 0.5% off
                         passes, another corner's own limit fails, the 40 fF limits written
                         before, an input without ``max_transition``, transitions that never
                         reach it, rows and edges in both orders, missing or garbled files),
                         and ts33_inv_1 and ts33_isolo_1 driven at their limit in a deck of
                         our own, within 3% of 1.5 ns
report_power.test        OpenSTA's ``report_power`` leakage for every logic cell in every state,
                         set by ``-duty`` 0 and 1, against the Liberty's state total within 1%
                         at every corner, and by ``set_case_analysis`` at the typical corner;
                         the Liberty as written at f4e0ec3 (one group per supply) fails, a
                         state scaled by 1.015 or 0.985 fails and by 1.005 or 0.995 passes,
                         and a missing instance, a garbled line, a warning, an empty log, a
                         crash and a missing ``sta`` or Liberty fail
liberty_attributes.test  level-shifter, isolation and filler attributes of every cell at every
                         corner against the characteriser's cell table, and a Liberty without
                         each one in turn, with one set to false, as written at f4e0ec3, or
                         with ``is_filler_cell`` on the tap
slew_index.test          the greatest first input slew of the built Liberty against the fastest
                         edge that OpenSTA gives at a ts33 input from every kit cell (VDDL
                         inputs) and every ts33 logic cell (VDDH inputs) at each corner; the
                         least slew in both orders, a slew of zero, NaN or none, a Liberty
                         without an index or with a garbled one, and a corner without a kit
                         Liberty fail
yosys_map.test           ``dont_use`` on every cell with a VDDL-domain input and on tap and
                         fill; a design mapped by Yosys's ``abc`` with the kit's 1.2 V cells
                         and ts33 holds no ``dont_use`` cell, while the same design mapped
                         onto ts33 without ``dont_use`` takes ts33_isolo_1 and fails (a map
                         over both libraries tests ``dont_use`` only; a user maps each domain
                         with its own library, as ``doc/using.rst`` shows)
=======================  ===================================================================

The hand calculation takes each device's gate area and overlap from the kit's PSP parameters
(``sg13g2_moshv_parm.lib``, with the geometry scaling of PSP 103), counts the gate-drain overlap twice
because the drain swings the other way over the edge, lowers the channel charge by the 2 phi_F that the
surface potential moves over the edge, and adds the extracted wiring on A (the capacitor to Y twice).
At the typical corner it gives 5.64 fF against the 5.72 fF that the typical Liberty gives A
(``capacitance`` 0.00571755 pF, from ``make test`` at commit e6b8dfb and unchanged after 1baa3eb), the
figure in the table below. The oxide thicknesses in the model agree with the SG13G2 Process
Specification, section 2.16.

Figures
-------

ts33_inv_1 at the typical corner, input slew 0.2 ns and load 10 fF (the second slew and load of its
grid), from ``make views`` after commit 1baa3eb (``lib/ts33_typ_1p2V_3p3V_25C.lib``):

==================  ========
figure              value
==================  ========
cell_rise           111.3 ps
cell_fall           88.6 ps
rise_transition     89.9 ps
fall_transition     84.3 ps
input capacitance   5.72 fF
leakage, A low      0.39 pW
leakage, A high     0.88 pW
==================  ========
