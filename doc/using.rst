Using the library
=================

ts33 gives a design 3.3 V cells on the kit's thick-oxide devices, and up-shifters that take a signal
from the 1.2 V domain (VDDL) into a 3.3 V row (VDDH). Every cell comes in the views that the usual
tools read, so it can be simulated in ngspice, timed and powered in OpenSTA and counted in Yosys like
any other standard cell. Each example below is a file under ``doc/examples``. It runs from the
project's root after ``make``, with ``PDK_ROOT`` set to the folder that holds ``ihp-sg13g2``, and
writes its scratch files under ``build/examples``.

Views and corners
-----------------

=================  ===============================================  ==============================
view               file                                             read by
=================  ===============================================  ==============================
schematic          ``cells/CELL.spice``                             ngspice
extracted netlist  ``build/extracted/CELL.spice``, made by          ngspice
                   ``make`` (``signoff extract``)
Liberty            ``lib/ts33_CORNER.lib``, rebuilt in              OpenSTA, Yosys, OpenROAD
                   ``build/lib`` by ``make``
LEF                ``lef/ts33_site.lef`` and ``lef/CELL.lef``       OpenROAD
Verilog            ``verilog/CELL.v``, with a specify block         Verilog simulators, Yosys
layout             ``build/gds/CELL.gds``                           KLayout
=================  ===============================================  ==============================

The Liberty files are characterised on the extracted netlists, which carry the wiring capacitance of
the layout. The schematic holds the devices alone. Every cell LEF names the site ``ts33_site``, so
``lef/ts33_site.lef`` is read before the cell LEF, after the kit's technology LEF. The examples read
``build/lib`` and ``build/extracted``, so they follow the last build, while ``lib/`` holds the files
that were committed with ``make views-update``.

There are two corners, each with one Liberty file. Both supplies and the temperature are set by the
corner, and the process names the kit's model section.

====================  =======  ========  ========  ===========
corner                process  VDDH (V)  VDDL (V)  temperature
====================  =======  ========  ========  ===========
typ_1p2V_3p3V_25C     tt       3.3       1.2       25 C
slow_1p08V_3p0V_125C  ss       3.0       1.08      125 C
====================  =======  ========  ========  ===========

Ports
-----

Every cell has the three supply ports, because VDDH and VSS run through every cell on Metal1 and VDDL
on Metal2. A cell that has no device on VDDL still has the port, and it is tied to the 1.2 V supply
like the others. Every output is on VDDH.

=========================================  =========================  ===========================
cell                                       subcircuit ports, in       inputs and their domain
                                           order
=========================================  =========================  ===========================
ts33_inv_1, ts33_inv_2                     A Y VDDH VDDL VSS          A on VDDH
ts33_lsup_cc_1, ts33_lsup_se_1             A X VDDH VDDL VSS          A on VDDL
ts33_isolo_1                               A ISO X VDDH VDDL VSS      A on VDDL, ISO on VDDH
ts33_tap, ts33_fill_1, _2, _4 and _8       VDDH VDDL VSS              none
=========================================  =========================  ===========================

The Liberty and Verilog views name the same signal pins, and the Verilog modules have no supply ports.
The extracted netlist and the schematic keep the port order above, so an instance line is the same for
both.

ngspice
-------

A deck needs the kit's models for the corner, the kit's start-up file and the cell's netlist. The
models come from two libraries of the kit, one for the HV devices that every cell uses and one for the
LV devices of the shifters' input inverters. The characteriser (``char/sim.tcl``) writes these lines
for each corner, and transients run at ``.option reltol=1e-4``:

::

    * typ_1p2V_3p3V_25C
    .lib cornerMOShv.lib mos_tt
    .lib cornerMOSlv.lib mos_tt
    .param vdd=3.3 vddl=1.2
    .temp 25

    * slow_1p08V_3p0V_125C
    .lib cornerMOShv.lib mos_ss
    .lib cornerMOSlv.lib mos_ss
    .param vdd=3.0 vddl=1.08
    .temp 125

ngspice reads a file named ``.spiceinit`` from the folder that it starts in. The kit's copy,
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit``, loads the compiled PSP 103 device models (OSDI)
that the kit's MOS models are built on, and adds the kit's model folder to the search path, so that
``.lib cornerMOShv.lib`` is found by name. Copy it beside the deck and start ngspice in that folder.
Without it ngspice stops with ``Could not find library file cornerMOShv.lib``. The file takes the kit's
place from the environment variables ``PDK_ROOT`` and ``PDK``, so both must be set, with
``PDK=ihp-sg13g2``. An unset ``PDK`` gives ``Error: PDK: no such variable`` and no device models.

Every deck sets ``set num_threads=1`` in its control section. The characteriser and signoff run one
ngspice process per core, and a second thread in each would only compete for the same cores.

Simulating the inverter
~~~~~~~~~~~~~~~~~~~~~~~

``doc/examples/inv_1_arc.sp`` measures ts33_inv_1's arc from A to Y on its extracted netlist at one
point of the typical Liberty's grid. The tables are indexed by the input slew (``index_1``, 20% to 80%
of the swing) and by the load (``index_2``). The runner ``doc/examples/run_deck.py`` reads both indices
of ts33_inv_1's tables from ``build/lib/ts33_typ_1p2V_3p3V_25C.lib``, takes the second slew and the
second load, and writes them as the parameters ``slew`` and ``load`` to ``grid.sp`` beside the deck. It
then copies the deck and the kit's ``.spiceinit`` into ``build/examples/inv_1_arc``, runs ngspice there
with ``PDK=ihp-sg13g2``, and prints each measurement beside the Liberty's entry at the same point.

.. lines of doc/examples/inv_1_arc.sp

::

    .include grid.sp
    .include ../../extracted/ts33_inv_1.spice

    .param ramp={slew/0.6}
    .param window={5n + 2*ramp + 100n*load/1p}
    .param t1=1n t2={t1 + ramp + window} tstop={t2 + ramp + window}

    va A 0 pwl(0 0 {t1} 0 {t1 + ramp} {vdd} {t2} {vdd} {t2 + ramp} 0)
    xinverter A Y VDDH VDDL VSS ts33_inv_1
    cy Y 0 {load}

    .tran 5p {tstop}

    .meas tran cell_fall trig v(A) val={vdd/2} rise=1 targ v(Y) val={vdd/2} fall=1
    .meas tran fall_transition trig v(Y) val={0.8*vdd} fall=1 targ v(Y) val={0.2*vdd} fall=1

The input is a straight ramp from rail to rail that lasts slew / 0.6, so that its 20% to 80% time is
the slew, as the characteriser and signoff drive it. Delays run from 50% of the input's supply to 50%
of VDDH, and transitions from 20% to 80% of VDDH, the thresholds that the Liberty states. The Liberty's
``cell_fall`` is the delay to a falling output, here after a rising A. For the slow corner, the deck's
corner lines are replaced by the slow ones above, and its figures compare with the slow Liberty.

::

    python3 doc/examples/run_deck.py doc/examples/inv_1_arc.sp ts33_inv_1

.. output of doc/examples/inv_1_arc.sp

::

    ts33_inv_1, input slew 0.2 ns, load 0.01 pF
    figure           ngspice (ps)  Liberty (ps)
    cell_fall        88.57         88.57
    fall_transition  84.27         84.27
    cell_rise        111.30        111.30
    rise_transition  89.93         89.90

The same run by hand, with ``SLEW`` and ``LOAD`` taken from the Liberty's ``index_1`` and ``index_2``
and written with SPICE's units (``n`` after a slew in ns, ``p`` after a load in pF):

::

    mkdir -p build/examples/inv_1_arc
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit doc/examples/inv_1_arc.sp build/examples/inv_1_arc
    cd build/examples/inv_1_arc
    echo '.param slew=SLEW load=LOAD' > grid.sp
    PDK=ihp-sg13g2 ngspice -b inv_1_arc.sp

Simulating a shifter
~~~~~~~~~~~~~~~~~~~~

``doc/examples/lsup_cc_1_arc.sp`` runs ts33_lsup_cc_1 on its schematic, at the second slew and second
load of its own tables. A shifter needs both supplies: VDDH for the core and the output, and VDDL for
the input inverter. Its input A swings from 0 to VDDL, so its delays start at 50% of VDDL.

.. lines of doc/examples/lsup_cc_1_arc.sp

::

    .include ../../../cells/ts33_lsup_cc_1.spice

    vvddh VDDH 0 {vdd}
    vvddl VDDL 0 {vddl}
    vvss VSS 0 0
    va A 0 pwl(0 0 {t1} 0 {t1 + ramp} {vddl} {t2} {vddl} {t2 + ramp} 0)
    xshifter A X VDDH VDDL VSS ts33_lsup_cc_1

    .meas tran cell_rise trig v(A) val={vddl/2} rise=1 targ v(X) val={vdd/2} rise=1

::

    python3 doc/examples/run_deck.py doc/examples/lsup_cc_1_arc.sp ts33_lsup_cc_1

.. output of doc/examples/lsup_cc_1_arc.sp

::

    ts33_lsup_cc_1, input slew 0.2 ns, load 0.02 pF
    figure           ngspice (ps)  Liberty (ps)
    cell_rise        277.01        279.00
    rise_transition  114.29        115.60
    cell_fall        2051.75       2100.05
    fall_transition  384.13        380.10

The schematic has no wiring capacitance, so its figures differ from the Liberty's by a few percent.
Figures that must match the Liberty come from the extracted netlist, as in the inverter's example, and
the deck runs on it with ``.include ../../extracted/ts33_lsup_cc_1.spice`` in place of the schematic.
The falling edge is the slow one, because only the weak load POUTB pulls the inner node OUTB up
(``doc/circuits.rst``).

OpenSTA
-------

OpenSTA reads each Liberty file into a corner of its own and reports each corner separately. The
example times a 1.2 V input shifted up by ts33_lsup_cc_1 and inverted by ts33_inv_1, against a virtual
10 ns clock.

.. lines of doc/examples/shift_invert.v

::

    module shift_invert (a, y);
      ts33_lsup_cc_1 shifter (.A(a), .X(shifted));
      ts33_inv_1 inverter (.A(shifted), .Y(y));

.. lines of doc/examples/shift_invert.sdc

::

    create_clock -name virtual -period 10
    set_input_delay 0 -clock virtual [get_ports a]
    set_output_delay 0 -clock virtual [get_ports y]
    set_input_transition 0.1 [get_ports a]
    set_load 0.01 [get_ports y]

.. lines of doc/examples/shift_invert_sta.tcl

::

    define_corners typical slow
    read_liberty -corner typical build/lib/ts33_typ_1p2V_3p3V_25C.lib
    read_liberty -corner slow build/lib/ts33_slow_1p08V_3p0V_125C.lib
    read_verilog doc/examples/shift_invert.v
    link_design shift_invert
    read_sdc doc/examples/shift_invert.sdc

    report_checks -corner typical -digits 4
    report_checks -corner slow -digits 4 -format end

    set_power_activity -input_ports [get_ports a] -activity 0.1
    report_power -corner typical -digits 4 -instances [get_cells *]

    set_power_activity -input_ports [get_ports a] -activity 0
    foreach level {0 1} {
        set_case_analysis $level [get_ports a]
        puts "a = $level"
        report_power -corner typical -digits 4 -instances [get_cells *]
    }

OpenSTA does not check supply domains, so it is the designer's part to feed a shifter's A from the
VDDL domain and to give ISO of ts33_isolo_1 a VDDH signal. ``-digits 4`` keeps enough places for small
delays to be compared, and ``-no_init`` keeps a personal ``~/.sta`` out of the run.

::

    sta -no_init -no_splash -exit doc/examples/shift_invert_sta.tcl

.. output of doc/examples/shift_invert_sta.tcl

::

    Startpoint: a (input port clocked by virtual)
    Endpoint: y (output port clocked by virtual)
    Path Group: virtual
    Path Type: max
    Corner: typical

        Delay      Time   Description
    -------------------------------------------------------------
       0.0000    0.0000   clock virtual (rise edge)
       0.0000    0.0000   clock network delay (ideal)
       0.0000    0.0000 v input external delay
       0.0000    0.0000 v a (in)
       1.9395    1.9395 v shifter/X (ts33_lsup_cc_1)
       0.1239    2.0634 ^ inverter/Y (ts33_inv_1)
       0.0000    2.0634 ^ y (out)
                 2.0634   data arrival time

      10.0000   10.0000   clock virtual (rise edge)
       0.0000   10.0000   clock network delay (ideal)
       0.0000   10.0000   clock reconvergence pessimism
       0.0000   10.0000   output external delay
                10.0000   data required time
    -------------------------------------------------------------
                10.0000   data required time
                -2.0634   data arrival time
    -------------------------------------------------------------
                 7.9366   slack (MET)


    max_delay/setup group virtual

                                          Required    Actual
    Endpoint                                 Delay     Delay     Slack
    ------------------------------------------------------------------
    y (output)                             10.0000    3.4373    6.5627 (MET)

       Internal  Switching    Leakage      Total
          Power      Power      Power      Power (Watts)
    --------------------------------------------
     3.2548e-06 3.1132e-07 3.1206e-11 3.5661e-06 shifter
     2.9258e-07 5.4450e-07 6.3680e-13 8.3708e-07 inverter
    a = 0
       Internal  Switching    Leakage      Total
          Power      Power      Power      Power (Watts)
    --------------------------------------------
     0.0000e+00 0.0000e+00 2.2604e-11 2.2604e-11 shifter
     0.0000e+00 0.0000e+00 3.9314e-13 3.9314e-13 inverter
    a = 1
       Internal  Switching    Leakage      Total
          Power      Power      Power      Power (Watts)
    --------------------------------------------
     0.0000e+00 0.0000e+00 3.9807e-11 3.9807e-11 shifter
     0.0000e+00 0.0000e+00 8.8046e-13 8.8046e-13 inverter

The worst path runs through the shifter's falling edge at both corners. For dynamic power,
``-activity`` is the number of transitions of the input per clock period. The Liberty gives one
``leakage_power`` group per input state, with a ``when`` and the state's total over VDDH and VDDL. To
read one state, hold the inputs with ``set_case_analysis`` and set their activity to 0, so that the
Leakage column is that state's leakage and the other columns are zero. Without a state, OpenSTA weights
the states by each input's duty, 0.5 unless ``set_power_activity -duty`` gives another, as a power
flow with an activity file does; ``-duty 0`` and ``-duty 1`` give the same figures as the two
``set_case_analysis`` runs. ``tests/report_power.test`` checks both ways on every cell and state at
every corner.

Yosys
-----

Yosys reads the Liberty with ``read_liberty -lib``, which makes every cell a black box with the
Liberty's pins. A structural netlist of ts33 cells then passes ``hierarchy -check``, which fails on an
instance of a cell that the library does not hold, and ``stat -liberty`` adds up the cells' area from
the Liberty.

.. lines of doc/examples/shift_invert.ys

::

    read_liberty -lib build/lib/ts33_typ_1p2V_3p3V_25C.lib
    read_verilog doc/examples/shift_invert.v
    hierarchy -check -top shift_invert
    tee -a /dev/stdout stat -liberty build/lib/ts33_typ_1p2V_3p3V_25C.lib

``-q`` keeps Yosys's log off the terminal, and ``tee -a /dev/stdout`` prints the statistics all the
same.

::

    yosys -q doc/examples/shift_invert.ys

.. output of doc/examples/shift_invert.ys

::

    4. Printing statistics.

    === shift_invert ===

            +----------Local Count, excluding submodules.
            |        +-Local Area, excluding submodules.
            |        |
            3        - wires
            3        - wire bits
            3        - public wires
            3        - public wire bits
            2        - ports
            2        - port bits
            2   72.576 cells
            1   14.515   ts33_inv_1
            1   58.061   ts33_lsup_cc_1

       Chip area for module '\shift_invert': 72.576000
         of which used for sequential elements: 0.000000 (0.00%)

The shifters, the isolation cell, the tap and the fill cells are marked ``dont_use`` in the Liberty, so
synthesis never maps logic onto them, and a netlist instantiates them by name, as ``shift_invert.v``
does. Yosys's ``abc -liberty`` needs at least three classes of cell function in a library, and only
the two inverters are left, which are one class. It stops with ``Library with only 1 cell classes
cannot be used``. Mapping logic onto ts33 needs the buffer and the ties, which are not built yet, so
3.3 V logic is instantiated by name today.

OpenROAD
--------

``block/flow.tcl`` places and routes a netlist of ts33 cells on ts33 rows. It takes its settings from a
file named by ``CONFIG``, a Tcl dict that names the netlist, its top module, an SDC, the number of rows
and either the sites per row or the utilisation. This one places ``shift_invert`` in two rows at 20%
utilisation:

.. lines of doc/examples/shift_invert.cfg

::

    netlist      shift_invert.v
    top          shift_invert
    sdc          shift_invert.sdc
    rows         2
    utilisation  0.2
    out          build/examples/shift_invert

The flow runs from the project's root and prints its own lines starting with ``block:`` among
OpenROAD's log, so the example keeps the log in a file and shows those lines:

.. lines of doc/examples/shift_invert_block.sh

::

    if ! CONFIG=doc/examples/shift_invert.cfg openroad -exit -no_init -no_splash block/flow.tcl \
            > build/examples/shift_invert_block.log 2>&1; then

Run it with ``sh doc/examples/shift_invert_block.sh``:

.. output of doc/examples/shift_invert_block.sh

::

    block: input port a (1.2 V) has no driving cell in the SDC, so it is driven by sg13g2_buf_1 in place of its set_input_transition
    block: 2 rows of 50 sites, 2 netlist instances at 20.0% of the core
    block: 0 ts33_inv_2 pairs from repair, 1 nets to VDDL-related pins left as drawn

The routed block is ``build/examples/shift_invert/shift_invert.def``, with ``.odb`` and ``.v`` beside it.
The SDC of the timing example gives ``a`` an input transition only, which would drive it ideally, so
the flow drives it from the kit's sg13g2_buf_1 and says so. A net that reaches a shifter's ``A`` is a
1.2 V net, which the flow never buffers, so if that driver could not drive it within the slow
Liberty's limits, the flow would stop and name ``a``. The flow also refuses a netlist that puts a
1.2 V net on a 3.3 V input, or the other way round, and other netlists that no one wants built.
``doc/block.rst`` gives every setting, the repair and the checks.

Keeping the outputs current
---------------------------

``tests/examples.test``, which ``make tests`` runs, runs every example and compares what it prints
with the block shown here. Lines are compared one by one and words exactly, while a number may differ
by 1% of the shown value and the spacing between words is free. The test also compares the inverter's
delays and transitions with the typical Liberty at the same grid point, within 5%, and checks that
every excerpt above is still in its file. When the Liberty files or the netlists are rebuilt,
``tclsh tests/examples.tcl print`` runs every example and prints its block, ready to paste over the one
here. The outputs shown were printed that way on the build of commit f77bb3b, and the block's on the
build of commit 1fd2526.
