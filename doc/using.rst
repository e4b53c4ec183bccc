Using the library
=================

ts33 gives a design 3.3 V cells on the kit's thick-oxide devices, and up-shifters that take a signal
from the 1.2 V domain (VDDL) into a 3.3 V row (VDDH). Every cell comes in the views that the usual
tools read, so it can be simulated in ngspice, timed and powered in OpenSTA, read by Yosys and
compared in the kit's LVS like any other standard cell. Each example below is a file under
``doc/examples``. It runs from the project's root after ``make``, with ``PDK_ROOT`` set to the folder
that holds ``ihp-sg13g2``, and writes its scratch files under ``build/examples``.

Views and corners
-----------------

=================  ===============================================  ==============================
view               file                                             read by
=================  ===============================================  ==============================
schematic          ``cells/CELL.spice``                             ngspice
schematic netlist  ``cdl/ts33.cdl``, every cell's subcircuit,       the kit's LVS deck
                   rebuilt as ``build/cdl/ts33.cdl``
extracted netlist  ``build/extracted/CELL.spice``, made by          ngspice
                   ``make`` (``signoff extract``)
Liberty            ``lib/ts33_CORNER.lib``, rebuilt in              OpenSTA, Yosys, OpenROAD
                   ``build/lib`` by ``make``
LEF                ``lef/ts33.lef``, the site and every cell,       OpenROAD
                   rebuilt as ``build/lef/ts33.lef``
Verilog            ``verilog/CELL.v``, with a specify block         Verilog simulators, Yosys
layout             ``build/gds/CELL.gds``                           KLayout
=================  ===============================================  ==============================

The Liberty files are characterised on the extracted netlists, which carry the wiring capacitance of
the layout. The schematic holds the devices alone. ``make views-update`` copies the rebuilt LEF,
netlist, Liberty and Verilog over the committed ones. The examples read ``build/lib`` and
``build/extracted``, so they follow the last build.

``lef/ts33.lef`` is one library LEF. It holds the site ``ts33_site`` first and then every cell's
``MACRO``, and it is the only file in ``lef/``, so a flow that reads ``lef/*.lef`` in any order gets
the site before the cells. ``tests/library_lef.test`` places every cell in OpenROAD after an unsorted
Tcl ``glob`` and a Python ``glob.glob`` of ``lef/``. OpenROAD reads it once, after the kit's
technology LEF:

::

    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef lef/ts33.lef
    read_liberty lib/ts33_slow_1p08V_3p0V_125C.lib

``cdl/ts33.cdl`` is for the LVS of a user's block that holds ts33 cells. It is made from
``cells/CELL.spice`` with every transistor written as an ``M`` line, because the kit's LVS deck makes
no transistor of the ``X`` lines that ngspice needs, so use it for LVS and not in ngspice.
``tests/library_netlist.test`` runs these steps on the project's block:

1. In OpenROAD, on the block's database, ``write_cdl -masters cdl/ts33.cdl block.cdl`` writes the
   block's subcircuit with each cell's port order taken from ``cdl/ts33.cdl``. It leaves the fill cells
   out and writes the taps as empty subcircuits.
2. The schematic for the deck is a file that ``.include``\ s ``cdl/ts33.cdl`` and ``block.cdl``.
3. ts33 cells have no substrate or NWell tie of their own: ts33_tap ties them for the row. In the
   layout each cell's bulk nets are pins of their own that meet VSS and VDDH only at the block's level,
   while the schematic ties them inside the cell, so in ``--run_mode=deep`` the deck finds no match for
   any ts33 cell and skips the block. Run the deck on a copy of the GDS in which every cell but the top
   is renamed (the test writes ``layout_CELL``). Its align step then flattens the cells on both sides and
   compares the block device by device, every transistor with its W and L, and every net. The cells
   themselves are matched against their schematics by signoff's LVS of each cell.
4. ``run_lvs.py`` exits 0 whether or not the netlists match. Read its log: a match prints
   ``Congratulations! Netlists match.``

On the project's block one run took about 10 s and compared 108 devices. ``--run_mode=flat`` matches
the devices and nets too, but the cells' pin labels then join the block's net names and become extra
top-level pins, which the deck's port check refuses.

The specify block of each Verilog model gives the typical Liberty's delays at the second input slew
and the second load. Icarus Verilog reads it only with ``-gspecify``. Without that flag every cell
switches with no delay, and iverilog says nothing about it.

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
like the others. Every output is on VDDH. ts33_lsup_se_1 takes its 1.2 V input on the gate of an HV
NMOS and has no device on VDDL, while ts33_lsup_cc_1 and ts33_isolo_1 invert A on VDDL first.

=====================================  =====================  ======================  ==================
cell                                   subcircuit ports, in   inputs and their        devices on VDDL
                                       order                  domain
=====================================  =====================  ======================  ==================
ts33_inv_1, ts33_inv_2                 A Y VDDH VDDL VSS      A on VDDH               none
ts33_lsup_cc_1                         A X VDDH VDDL VSS      A on VDDL               LV input inverter
ts33_lsup_se_1                         A X VDDH VDDL VSS      A on VDDL               none
ts33_isolo_1                           A ISO X VDDH VDDL VSS  A on VDDL, ISO on VDDH  LV input inverter
ts33_tap, ts33_fill_1, _2, _4 and _8   VDDH VDDL VSS          none                    none
=====================================  =====================  ======================  ==================

The Liberty and Verilog views name the same signal pins, and the Verilog modules have no supply ports.
The extracted netlist and the schematic keep the port order above, so an instance line is the same for
both.

ngspice
-------

A deck needs the kit's models for the corner, the kit's start-up file and the cell's netlist. The
models come from two libraries of the kit, one for the HV devices that every cell uses and one for the
LV devices of the input inverters in ts33_lsup_cc_1 and ts33_isolo_1. The characteriser
(``char/sim.tcl``) writes these lines for each corner, and transients run at ``.option reltol=1e-4``:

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
``PDK=ihp-sg13g2``. A ``PDK`` that names another kit stops ngspice with the same ``Could not find
library file cornerMOShv.lib``, after an error for each OSDI file, so the message does not tell a
wrong ``PDK`` from a missing ``.spiceinit``. An unset ``PDK`` adds ``Error: PDK: no such variable`` to
the same errors.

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

    vvddh VDDH 0 {vdd}
    vvddl VDDL 0 {vddl}
    vvss VSS 0 0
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

    report_check_types -corner slow -max_slew -max_capacitance -digits 4

    foreach corner {typical slow} {
        set_power_activity -input_ports [get_ports a] -activity 0.1
        puts "corner $corner"
        report_power -corner $corner -digits 4 -instances [get_cells *]
    }

    foreach level {0 1} {
        set_case_analysis $level [get_ports a]
        set_power_activity -input_ports [get_ports a] -activity 0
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
       1.9467    1.9467 v shifter/X (ts33_lsup_cc_1)
       0.1239    2.0705 ^ inverter/Y (ts33_inv_1)
       0.0000    2.0705 ^ y (out)
                 2.0705   data arrival time

      10.0000   10.0000   clock virtual (rise edge)
       0.0000   10.0000   clock network delay (ideal)
       0.0000   10.0000   clock reconvergence pessimism
       0.0000   10.0000   output external delay
                10.0000   data required time
    -------------------------------------------------------------
                10.0000   data required time
                -2.0705   data arrival time
    -------------------------------------------------------------
                 7.9295   slack (MET)


    max_delay/setup group virtual

                                          Required    Actual
    Endpoint                                 Delay     Delay     Slack
    ------------------------------------------------------------------
    y (output)                             10.0000    3.4443    6.5557 (MET)

    max slew

    Pin                                      Limit      Slew     Slack
    ------------------------------------------------------------------
    inverter/A                              1.5000    0.4063    1.0937 (MET)

    max capacitance

    Pin                                      Limit       Cap     Slack
    ------------------------------------------------------------------
    shifter/X                               0.1608    0.0055    0.1553 (MET)

    corner typical
       Internal  Switching    Leakage      Total
          Power      Power      Power      Power (Watts)
    --------------------------------------------
     3.2609e-06 3.1132e-07 3.1206e-11 3.5723e-06 shifter
     3.1427e-07 5.4450e-07 6.3680e-13 8.5877e-07 inverter
    corner slow
       Internal  Switching    Leakage      Total
          Power      Power      Power      Power (Watts)
    --------------------------------------------
     2.6150e-06 2.4675e-07 3.9520e-10 2.8622e-06 shifter
     2.3644e-07 4.5000e-07 7.2277e-11 6.8651e-07 inverter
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

The worst path runs through the shifter's falling edge at both corners.

The Liberty's ``max_transition`` and ``max_capacitance`` are checked with ``report_check_types``.
OpenSTA calls the transition limit ``max_slew``, so the option is ``-max_slew``. OpenSTA 3.1 refuses
``-max_transition`` with ``Error 562: report_check_types -max_transition is not a known keyword or
flag``. Both Liberty files carry the same limits, and the slow corner has the slower edges, so the
example checks there.

For dynamic power, ``-activity`` is the number of transitions of the input per clock period. OpenSTA
3.1 prints zeros in every column of a ``report_power`` that follows another one with nothing changed in
between, whether it asks for the other corner or the same one. Set the activity again before each
``report_power``, as the example does, and each corner gets its own figures.

The Liberty gives one ``leakage_power`` group per input state, with a ``when`` and the state's total
over VDDH and VDDL. To read one state, hold the inputs with ``set_case_analysis`` and set their
activity to 0, so that the Leakage column is that state's leakage and the other columns are zero.
Without a state, OpenSTA weights the states by each input's duty, 0.5 unless ``set_power_activity
-duty`` gives another, as a power flow with an activity file does; ``-duty 0`` and ``-duty 1`` give the
same figures as the two ``set_case_analysis`` runs. ``tests/report_power.test`` checks both ways on
every cell and state at every corner.

Yosys
-----

A design with ts33 cells has logic in two domains, and each domain's logic is mapped with its own
library. The VDDL logic goes in modules of its own and is mapped by ``abc`` with the kit's 1.2 V
Liberty alone. The VDDH logic is a netlist of ts33 cells, instantiated by name and checked against
ts33's Liberty, because ``abc`` cannot map onto ts33 yet (below). The example puts a 1.2 V AND ahead of
the shifter and inverter of the timing example:

.. lines of doc/examples/two_domains.v

::

    module two_domains (a, b, y);
      core_1v2 core (.a(a), .b(b), .y(both));
      ts33_lsup_cc_1 shifter (.A(both), .X(shifted));
      ts33_inv_1 inverter (.A(shifted), .Y(y));

    module core_1v2 (a, b, y);
      assign y = a & b;

.. lines of doc/examples/two_domains_yosys.tcl

::

    yosys read_liberty -lib $ts33
    yosys read_liberty -lib $kit
    yosys read_verilog doc/examples/two_domains.v
    yosys hierarchy -check -top two_domains

    yosys synth -top two_domains
    yosys abc -liberty $kit core_1v2
    yosys opt_clean
    yosys select -assert-none {t:$*}

    yosys tee -a /dev/stdout stat -liberty $ts33 -liberty $kit core_1v2 two_domains

``read_liberty -lib`` makes every cell of both files a black box with the Liberty's pins, so
``hierarchy -check`` finds each instance, and ``stat -liberty`` adds up the cells' area from both
files. The script is a Yosys Tcl script, so that it can take the kit's file from ``PDK_ROOT``. The
``select -assert-none`` stops it on any cell that no library maps, which is where 3.3 V logic written
as RTL ends up. ``-q`` keeps Yosys's log off the terminal, and ``tee -a /dev/stdout`` prints the
statistics all the same.

Never give ``abc`` both Liberty files in one call. It picks the smallest cell for each function,
whatever its supply, so it maps 3.3 V logic onto the kit's 1.2 V cells, and neither Yosys nor ABC warns.
With the inverter of ``two_domains.v`` written as ``assign y = ~shifted``, one ``abc`` call over the
whole design with both files put sg13g2_inv_1 on the 3.3 V output.

::

    yosys -q -c doc/examples/two_domains_yosys.tcl

.. output of doc/examples/two_domains_yosys.tcl

::

    8. Printing statistics.

    === core_1v2 ===

            +----------Local Count, excluding submodules.
            |        +-Local Area, excluding submodules.
            |        |
            3        - wires
            3        - wire bits
            3        - public wires
            3        - public wire bits
            3        - ports
            3        - port bits
            1    9.072 cells
            1    9.072   sg13g2_and2_1

       Chip area for module '\core_1v2': 9.072000
         of which used for sequential elements: 0.000000 (0.00%)

    === two_domains ===

            +----------Local Count, excluding submodules.
            |        +-Local Area, excluding submodules.
            |        |
            5        - wires
            5        - wire bits
            5        - public wires
            5        - public wire bits
            3        - ports
            3        - port bits
            2   72.576 cells
            1   14.515   ts33_inv_1
            1   58.061   ts33_lsup_cc_1
            1        - submodules
            1        -   core_1v2

       Chip area for module '\two_domains': 72.576000
         of which used for sequential elements: 0.000000 (0.00%)

The shifters, the isolation cell, the tap and the fill cells are marked ``dont_use`` in the Liberty, so
synthesis never maps logic onto them, and a netlist instantiates them by name, as ``two_domains.v``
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
The flow reads ``build/lef/ts33.lef`` and the Liberty in ``build/lib``. The SDC of the timing example
gives ``a`` an input transition only, which would drive it ideally, so the flow drives it from the
kit's sg13g2_buf_1 and says so. A net that reaches a shifter's ``A`` is a 1.2 V net, which the flow
never buffers, so if that driver could not drive it within the slow Liberty's limits, the flow would
stop and name ``a``. The flow also refuses a netlist that puts a 1.2 V net on a 3.3 V input, or the
other way round, and other netlists that no one wants built. ``doc/block.rst`` gives every setting, the
repair and the checks.

OpenROAD-flow-scripts
---------------------

ts33 cannot be used in an OpenROAD-flow-scripts (ORFS) design on the ``ihp-sg13g2`` platform today. A
design that adds ts33's LEF, typical Liberty and GDS to the platform's own cells runs through the flow
without an error and gives a routed GDS in which no ts33 cell is powered right:

- every ts33 cell's VDDH rail lies on a kit VSS rail, and a kit VDD rail on Metal1 crosses the middle
  of the cell, over the cell's own Metal1 (ts33_inv_1's output Y among it);
- VDDH and VDDL of every ts33 cell are on no net;
- a ts33 output that drives an output port is buffered by the kit's sg13g2_buf_1, a 1.2 V cell, on its
  3.3 V net.

Use the project's block flow (``doc/block.rst``) for ts33 rows until the library ships a way to place
its cells in a mixed block. The causes below were read in ORFS (paths under ``$FLOW_HOME``, which is
``/opt/orfs/flow`` here) and seen in one ORFS run of a small netlist with three kit gates,
ts33_lsup_cc_1, ts33_lsup_se_1 and ts33_inv_1, with ``ADDITIONAL_LEFS``, ``ADDITIONAL_TYP_LIBS`` and
``ADDITIONAL_GDS`` set.

Rows
    The platform places on the kit's site (``PLACE_SITE = CoreSite`` in
    ``platforms/ihp-sg13g2/config.mk``), and ``scripts/floorplan.tcl`` passes that site to
    ``initialize_floorplan``. OpenROAD then adds rows of every other site that an instance uses, over
    the whole core from its bottom edge, so ts33_site rows lie on top of the kit's rows. The log says
    ``[INFO IFP-0001] Added 18 rows of 291 site ts33_site.`` beside the CoreSite rows. A ts33 row is
    7.56 um high, two of the kit's 3.78 um rows, whose rails alternate VSS and VDD. Both rails of a
    ts33 row therefore land on kit VSS rails, whatever the core's origin, and the kit's VDD rail runs
    through the middle of the row.

Supplies
    ``platforms/ihp-sg13g2/pdn.tcl`` connects only pins named VDD, VDDPE, VDDCE, VSS and VSSE, and
    draws the Metal1 followpins for VDD and VSS alone, so VDDH and VDDL stay unconnected.

Liberty
    The platform's ``config.mk`` builds ``LIB_FILES`` from the kit's typical Liberty and
    ``ADDITIONAL_TYP_LIBS``, and never reads ``ADDITIONAL_LIBS``, which some other platforms add to
    theirs. With ts33's Liberty given in ``ADDITIONAL_LIBS`` instead, synthesis of the same netlist
    stopped with ``Module `\ts33_lsup_se_1' referenced in module `\mixed' in cell `\shifter2' is not
    part of the design``. Give the typical Liberty in ``ADDITIONAL_TYP_LIBS`` and the slow one in
    ``ADDITIONAL_SLOW_LIBS``. ``scripts/read_liberty.tcl`` reads the slow files only when the design
    sets ``CORNERS``.

Buffers
    ``scripts/global_place.tcl`` runs ``buffer_ports``, which put the kit's sg13g2_buf_1 on every
    input and output port, as ts33 has no buffer. One of them sits between ts33_lsup_se_1's X and its
    output port, and one between ts33_inv_1's Y and its port.

Keeping the outputs current
---------------------------

``tests/examples.test``, which ``make tests`` runs, runs every example and compares what it prints
with the block shown here. Lines are compared one by one and words exactly, while a number may differ
by 1% of the shown value and the spacing between words is free. The test also compares the inverter's
delays and transitions with the typical Liberty at the same grid point, within 5%, checks that every
excerpt above is still in its file, and checks the Yosys example's split of the domains: the script
stops on 3.3 V logic written as RTL, and one ``abc`` call over both Liberty files still maps that logic
onto sg13g2_inv_1 without a warning. When the Liberty files or the netlists are rebuilt,
``tclsh tests/examples.tcl print`` runs every example and prints its block, ready to paste over the one
here. The outputs shown were printed that way on the build of commit 4df3be2.
