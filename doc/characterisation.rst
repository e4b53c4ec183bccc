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
#. ``tclsh char/char.tcl liberty`` reads every ``result`` and writes ``build/lib/ts33_CORNER.lib``.

A job is one cell, one corner and one measurement: an arc from one input in one side state (all 16
grid points in one ngspice run), the capacitance of one input, or the leakage of one input state.
``char/cells.tcl`` says what each cell has: its inputs with their supply, its outputs with their
function, and its grid. ``char/specify.py`` then fills the specify block of ``verilog/CELL.v`` from the
typical Liberty, using the table entry at the second slew and the second load.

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
table grid             4 input slews by 4 loads per family; ``hv_gate`` (ts33_inv_1) is 0.05, 0.2,
                       0.6, 1.5 ns by 1, 5, 15, 40 fF, and ``hv_gate_2`` (ts33_inv_2) the same
                       slews by 4, 10, 30, 80 fF
side states            every side state that lets the output switch is run; each table takes the
                       slowest value at each point
input capacitance      charge that the input source delivers over one edge at 50 ps, divided by the
                       swing, for rise and fall; ``capacitance`` is the larger
internal energy        charge from each supply over the edge's window times its voltage, less the
                       standing current (a 1 ns mean before the edge) over the window, less CV^2 of
                       the load on a rising output
leakage per state      a 10 ns transient sets the state, every node's end value becomes a
                       ``.nodeset``, and ``.op`` at ``reltol`` 1e-6 gives each supply's current;
                       the output must lie within 10% of its rail
cell_leakage_power     the worst state's total over all supplies
=====================  ===========================================================================

Every transient starts each driven input with a settling edge before the measured rise and fall, so a
bistable core is in a known state. Every output must have settled within 10% of its rail before the
next edge, otherwise the job fails. The standing current is taken as a mean because the supply current
of an idle cell rings by tens of nA from one time step to the next, and a single sample put up to 4 fJ
of error into one energy entry at the slow corner.

The loads of ``hv_gate_2`` start at 4 fF because below about 3 fF, with a 1.5 ns input edge,
ts33_inv_2's falling Y crosses 50% before A does, and the characteriser refuses a negative delay. The
smallest load a real net gives is one inverter input, 5.7 fF.

The operating point runs at a tighter tolerance than the transients because the bench leakage_op,
which sets every state up from its Liberty ``when`` alone, found ts33_lsup_se_1's A-low state 8.8% low
at the typical corner: at ``reltol`` 1e-4 the ``.op`` stopped with OUTB 0.3 mV above VDDH, inside the
tolerance, and read 2.09 pW where the converged point gives 2.28 pW.

A job fails, and with it ``make``, when the extracted netlist is missing or has a line the reader does
not know, when ngspice exits with an error or prints an error or a failed measurement, when an expected
figure is missing or is not a number, or when a delay, slew or capacitance comes out zero or negative.
Internal energy of one edge can be negative: on a rising input, charge flows back into VDDH through the
PMOS gate capacitance, and it is drawn again on the falling input. The sum over a rise and a fall is
the figure that signoff checks.

Tests
-----

``make tests`` runs ``tests/all.tcl``, which runs each tcltest file in its own ``tclsh``.

=======================  ===================================================================
file                     what it checks
=======================  ===================================================================
char.test                corner table (a missing corner, a missing ``vddl``, the kit ``nokit``,
                         a garbled value, a missing file), ngspice result lines (garbled,
                         failed measurement, error line, missing, repeated), extracted
                         netlists (missing, garbled, cut off), a run on an unknown model,
                         the 10% settling limit on both sides, picks of the greatest value
                         and of the worst state and slowest side state in both orders, and
                         the sense of the inverter's arcs
figures.test             both Liberty files read back with liberty-parser, area against the
                         LEF, cell_leakage_power against the worst state, and one grid point
                         of the arc job against a deck of our own within 1%
input_capacitance.test   ts33_inv_1's input capacitance against a hand calculation within 20%
leakage_op.test          the bench leakage_op on the typical Liberty, which sets every state of
                         every cell up from its ``when`` alone and compares a plain ``.op``
                         within 5%, a state scaled by 1.055
                         (fails) and 1.045 (passes), two states exchanged in either order
                         (fails), a stacked pair of off devices against the characteriser,
                         and missing or garbled inputs
datasheet.test           the datasheet's worst and best leakage states, given in both orders
=======================  ===================================================================

The hand calculation takes each device's gate area and overlap from the kit's PSP parameters
(``sg13g2_moshv_parm.lib``, with the geometry scaling of PSP 103), counts the gate-drain overlap twice
because the drain swings the other way over the edge, lowers the channel charge by the 2 phi_F that the
surface potential moves over the edge, and adds the extracted wiring on A (the capacitor to Y twice).
At the typical corner it gives 5.64 fF against 5.71 fF measured. The oxide thicknesses in the model
agree with the SG13G2 Process Specification, section 2.16.

Figures
-------

ts33_inv_1 at the typical corner, input slew 0.2 ns and load 5 fF, from ``make test`` at commit
e6b8dfb (``lib/ts33_typ_1p2V_3p3V_25C.lib``):

==================  ========
figure              value
==================  ========
cell_rise           85.2 ps
cell_fall           62.5 ps
rise_transition     66.9 ps
fall_transition     64.3 ps
input capacitance   5.72 fF
leakage, A low      0.39 pW
leakage, A high     0.88 pW
==================  ========
