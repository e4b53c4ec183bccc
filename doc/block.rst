Block
=====

``block/ts33_block.v`` is a small block on ts33 rows that uses every row cell of the library. It is
structural Verilog and instantiates each logic cell by name, and the flow adds the taps and fill cells.
Today it holds eight lanes from the 1.2 V inputs ``in`` to the 3.3 V outputs ``out``: an up-shifter
(ts33_lsup_cc_1 for three lanes, ts33_lsup_se_1 for three, and ts33_isolo_1, clamped by the VDDH
input ``iso``, for two), then ts33_inv_1 and ts33_inv_2. It grows with the library: every new row cell
joins it in the step that draws it, and signoff's routed check fails when a row cell is missing from the
routed block.

Flow
----

``block/flow.tcl`` places and routes any netlist of ts33 cells. It runs in OpenROAD from the project's
root and takes its settings from the file named by ``CONFIG``. ``make block`` runs it on the project's
own settings, ``block/ts33_block.cfg``, and then ``python3 block/stream.py``::

    CONFIG=block/ts33_block.cfg openroad -exit -no_init block/flow.tcl

The flow reads the kit's technology LEF, the library LEF ``lef/ts33.lef`` and the slow Liberty, and
the kit's slow 1.2 V Liberty for the SDC's driving cells. It deletes every file it writes into the
output folder before it starts, so a failed run leaves nothing that a check could take for new, and
``make block`` deletes ``build/block`` before it runs the flow. It then:

#. links the netlist, reads the SDC and checks both (below), and notes every instance's cell;
#. makes the rows asked on the site and row grid (below) and fails when the rows built differ;
#. places ts33_tap as the end cap of every row and inside the rows with ``tapcell -distance 18``, and
   fails when the rows cannot hold the netlist's cells between the taps (below);
#. builds the supplies with pdngen and fails unless both VDDL stripes are there (below);
#. marks the netlist's instances, and every net that reaches a VDDL-related pin, dont_touch;
#. places the pins on Metal3 and Metal4 and the cells globally, repairs (below), runs the domain rule
   again on what repair added, places in detail and fills every gap with ts33_fill_8, _4, _2 and _1;
#. connects the supply pins of the repair's cells and the fill, which came after the first
   ``global_connect``, and fails if any instance has a supply pin on no net;
#. routes signals on Metal3 to Metal5 (below), globally first, and fails on any max_capacitance or
   max_transition violation left, then in detail with ``-or_seed 1`` on one thread, and fails on any
   violation the router reports;
#. extracts the routed block with OpenRCX and fails on any max_capacitance or max_transition
   violation with the extracted parasitics (below);
#. fails if an instance of the netlist is gone or has another cell, and writes ``TOP.def``, ``TOP.odb``
   and ``TOP.v`` into the output folder.

Every failure stops the flow with one line starting ``block:`` and exit status 1.

``block/stream.py`` reads the DEF in KLayout through the kit's layer map, so the block pins land on
the kit's pin datatypes, and takes every cell from its own GDS in ``build/gds``. A cell with no GDS is
an error. The result, ``build/block/ts33_block.gds``, is what signoff's routed check runs the kit's DRC
and LVS on.

Settings
--------

The settings file is a Tcl dict of names and values, and a line starting with ``#`` is a comment. Paths
in it are taken from the file's own folder, except ``out``, which is taken from the folder the flow runs
in, and ``views``, which is the project's ``build`` unless given. An unknown or repeated name, a missing file or a value out of range stops the flow.

============  ==========================================================================================
setting       meaning
============  ==========================================================================================
netlist       structural Verilog of ts33 cells, instantiated by name
top           the module to place and route
sdc           the block's surroundings: driving cells of its inputs and loads of its outputs
rows          number of rows
sites         sites per row (0.48 um each)
utilisation   share of the core that the netlist's cells fill, from which the sites per row follow;
              give either this or ``sites``
margin        space between die and core in um, one value or x and y (default 6.72 and 7.56)
density       global placement's target density, a fraction or ``uniform`` (the default)
views         folder holding ``lef/`` and ``lib/`` of ts33, by default the project's ``build`` (the
              project's root holds the committed views)
domains       the domain of top-level ports, as pairs of a port name or glob pattern and ``VDDL`` or
              ``VDDH``, for example ``{in* VDDL iso VDDH}``; every pattern must match a port
out           output folder, which must not hold the netlist, the SDC or the settings under a name
              that the flow writes (``TOP.def``, ``TOP.odb`` and ``TOP.v``, each also with
              ``.unchecked`` added, ``constraints.sdc``, ``limits.rpt``, ``route_drc.rpt`` and
              ``routed.spef``)
============  ==========================================================================================

OpenROAD snaps a core whose corner is off the site and row grid, and a core that snaps upwards
loses its top row. The flow therefore rounds each margin up to whole sites (0.48 um) in x and whole
rows (7.56 um) in y, prints a line when it moved one, and makes the core exactly rows by sites. A
block asked with margins of 5.0 um gets 5.28 by 7.56 um. With ``utilisation`` the sites per row are
the fewest that hold the netlist's cells at that share.

The rows must hold the netlist's cells between their taps and end caps. After the taps are placed, the
flow packs the cells' widths into the free runs of each row, widest first, and fails when they do not
fit. It then tries wider cores and names the fewest sites, or the largest utilisation, at which the
cells pack and fill at most 90% of the free sites, because OpenROAD's placers failed on blocks that
packed at 94% to 96%. With the 12 lanes of ``block_lanes`` in six rows, 70 sites fail the check, and
71 pass it but fail detailed placement, where the flow names the share of the free sites that the
cells fill (96.1%). The 76 sites that the check names place and route.

To run a block of your own, write its netlist and SDC and a settings file beside them, for example
``doc/examples/shift_invert.cfg``, and run the flow from the project's root with ``CONFIG`` naming
that file. ``doc/using.rst`` shows a run.

What the flow refuses
---------------------

Before the floorplan the flow refuses a netlist or SDC that no user wants built. Each refusal is one
line starting ``block:`` that names the instance, pin, net, port or SDC command, with exit status 1.

The domain rule keeps 1.2 V and 3.3 V signals apart. Every net takes the domain of its driver: a cell
output that of its ``related_power_pin`` (today every ts33 output is VDDH), and a primary input the
domain that the setting ``domains`` declares, or else the one that its SDC driving cell implies (a kit
``sg13g2_*`` cell is VDDL, a ts33 cell VDDH), or else that of its loads when they agree. A constant 0
is valid in both domains. Every cell input, and every output port with a declared domain, must be in
the domain of its net. The rule runs again after repair, so that the flow cannot itself put a 3.3 V
cell on a 1.2 V net. Tie insertion will run it too, once the ties are built.

==========================================  =============================================================
netlist, SDC or settings                    the flow stops with
==========================================  =============================================================
a 1.2 V net on a VDDH input (no shifter)    ``domain: net in, from input port in (driven by sg13g2_buf_1
                                            in the SDC), is a 1.2 V net and reaches invert/A, a 3.3 V
                                            input; put a ts33 up-shifter between them``
a 3.3 V net on a VDDL input                 ``domain: net inverted, driven by invert/Y (ts33_inv_1), is a
                                            3.3 V net and reaches shift/A, a 1.2 V input, whose thin gate
                                            must not see VDDH``
a constant 1 on a VDDL input                ``domain: a constant 1 reaches shift/A, a 1.2 V input, and ts33
                                            has no tie cell on VDDL``
an input whose loads are in both domains    ``domain: input port in reaches 1.2 V inputs (shift/A) and
                                            3.3 V inputs (invert/A); declare its domain with the setting
                                            domains``
a port declared against its driving cell    ``domain: port in is declared VDDH in the settings, but its
                                            SDC driving cell sg13g2_buf_1 is a 1.2 V cell``
a declared output port on the other domain  ``domain: net out, driven by drive/Y (ts33_inv_2), is a 3.3 V
                                            net and reaches output port out, declared VDDL``
a cell input left out or on no net          ``netlist: input A of instance invert (ts33_inv_1) is on no
                                            net``
a pin name that the cell lacks              ``netlist: instance invert has no pin IN (FILE line 9)``
an output port that nothing drives          ``netlist: output port out is driven by nothing``
a net with two drivers                      ``netlist: net both has 2 drivers: first/Y (ts33_inv_1),
                                            second/Y (ts33_inv_1)``; two ``assign`` statements that
                                            short two inputs give a net with two input ports
a supply used as a signal (``.A(VDDL)``)    ``netlist: pin shift/A is on the supply VDDL, which is no
                                            signal``
a constant on a cell input or output port   ``netlist: pin clamp/ISO is tied to a constant 0, and ts33
                                            has no tie cell yet``
a netlist that cannot be parsed             ``netlist FILE: FILE line 10, syntax error``
a kit cell among the ts33 cells             ``netlist: instance kit LEF master sg13g2_inv_1 not found.``,
                                            OpenROAD's own error
any warning of OpenSTA's while linking      ``netlist:`` and the warning
an SDC pattern that matches nothing         ``sdc FILE: 'set_driving_cell ... [get_ports inp*]': port
                                            'inp*' not found.``, and so for any warning or error of
                                            ``read_sdc``
a clock period of 0 or below                ``sdc FILE: clock clock has a period of 0.000000, not above
                                            0``
a domains pattern that matches no port      ``settings: domains names 'inp*', which matches no port of
                                            the netlist``
``netlist = x.v`` in the settings           ``settings FILE are not a Tcl dict of names and values: write
                                            'netlist x.v', not 'netlist = x.v'``
an out that would overwrite an input        ``settings FILE: out DIR would write DIR/blk.v, which is an
                                            input of the flow``
too few sites, or too high a utilisation    ``settings: utilisation 0.999 gives 2 rows of 175 sites,
                                            which leave 302 sites between the taps and end caps, where
                                            the netlist's cells need 348; a utilisation of at most 0.773
                                            (226 sites) fits, with 10% of the free sites left to the
                                            placers``
==========================================  =============================================================

The connectivity checks read OpenROAD's database, because Yosys's ``check`` with the ts33 Liberty read
as ``-lib`` reports no problem for an input left out and counts no inout pin as a driver. An inout pin
and an input or inout port count as drivers. OpenSTA only warns of a pin name that a cell lacks
(STA-0201) and of an SDC pattern that matches nothing (STA-0366), and then drops the connection or the
command, so the flow reads both with their messages caught and stops on any warning. It takes the SDC's
driving cells from OpenSTA's own ``write_sdc`` (``constraints.sdc`` in the output folder).

An input port of a known domain with no driving cell in the SDC would be driven ideally, and no limit
could be over on its net. The flow drives it from ``sg13g2_buf_1`` if it is a 1.2 V input and from
ts33_inv_1 if it is a 3.3 V one, and says so in the log::

    block: input port in (1.2 V) has no driving cell in the SDC, so it is driven by sg13g2_buf_1

Repair
------

The flow checks max_capacitance and max_transition against the Liberty of the specification's one
corner at process ss, today ``ts33_slow_1p08V_3p0V_125C``, where the library's limits are set. Until
the block is routed, wire parasitics are estimated from the kit's LEF resistance and capacitance of
Metal2 and Metal3. The SDC decides what drives the inputs. In the project's SDC the 1.2 V inputs are
driven by the kit's sg13g2_buf_1 at its slow corner (1.08 V, 125 C, the same VDDL as ours) and ``iso``
by ts33_inv_1, and every output drives 20 fF.

Two kinds of net must never be repaired. Resizing a netlist instance could turn ts33_inv_2 into
ts33_inv_1, or a shifter into another cell with ``X = A``, and a VDDH buffer on a 1.2 V net would read
a 1.08 V high as low, because its input switches at 1.32 to 1.39 V at VDDH 3.0 V. So every instance of
the netlist is dont_touch, and so is every net that reaches a pin whose ``related_power_pin`` is VDDL.
The flow reads these pins from the Liberty's own text, because OpenSTA keeps no related power pin for
Tcl. A violation on such a net stops the flow with the net's name.

Every other net over a limit is split. Its loads, taken in order of position, are cut into groups of at
most half of ts33_inv_2's max_capacitance (0.178 pF at the slow corner), which leaves the other half for
the group's wire. Each group is fed by a pair of ts33_inv_2 placed at its middle, named ``repair_N_a``
and ``repair_N_b``, which drives the new net ``repair_N``. OpenROAD's ``repair_design`` would do this
with a buffer, but it stops with ``RSZ-0022 no buffers found`` on a library without one, and ts33_buf_1
is not built yet.

Repair works in passes, and the block is timed again before each pass. A net can be over
max_transition only because the edge on its driver's input is slow, so a pass splits only the nets
whose drivers have no input net over a limit, and the others wait for a later pass. For example, 128
isolation cells on one ``iso`` give an edge of about 10 ns, which puts every clamp's output over 1.5 ns
as well. The first pass splits ``iso`` into seven pairs, and the next finds the outputs within their
limit, so they are never split. A net is split again when its pairs still leave it over a limit, as in
a long core where they are spread far apart. A net that is still over a limit after eight passes stops
the flow with its name. A net whose only load is the block's output port cannot be split, so a port
loaded past its driver's limit stops the flow after placement.

OpenSTA leaves a capacitance less than 1 fF over its limit out of its list of violators and its
counts. The flow therefore reads the check of every pin and counts each negative slack as a violation.

After detailed routing the flow extracts the block with OpenRCX and the kit's rules
(``libs.tech/librelane/openrcx/IHP_rcx_patterns.rules``, which the kit files as its nominal corner),
writes the result to ``routed.spef`` in the output folder, and checks both limits again with OpenSTA
reading that file. Extracted wires can be well above the estimate. In ``block_iso_wide``, ``iso`` is
0.173 pF after global routing and 0.185 pF extracted, past ts33_inv_1's 0.178 pF, and the flow stops.
Missing or unreadable rules, a net left out of the SPEF, or a driver without parasitics fails the block.
OpenRCX rewrites every wire that it extracts and drops the detailed router's min-area patches, which
the kit's DRC then flags (M2.d and M3.d on the project's block). The flow therefore writes the block
before extraction, as ``TOP.def.unchecked``, ``TOP.odb.unchecked`` and ``TOP.v.unchecked``, and
renames them to ``TOP.def``, ``TOP.odb`` and ``TOP.v`` once the routed check has passed. A block that
fails it is left under the first names, for a look at the nets named.
Note that the rules are the kit's nominal ones, checked against the slow corner's Liberty, since the
kit ships no worst-case RC rules for OpenRCX.

Supplies
--------

``block/supplies.tcl`` builds the supplies with pdngen once the rows carry their end caps.

========  =========================================================================================
net       wiring
========  =========================================================================================
VDDH      Metal1 follow-pin rails, Metal4 stripes 1.0 um wide at 14.4 um pitch, Metal5 stripes 1.0 um
          wide at 10.08 um pitch
VSS       the same, on the other rails, with its Metal4 stripes 7.2 um from VDDH's
VDDL      the cells' own Metal2 rails, abutted along each filled row; one Metal2 stripe 0.44 um wide
          over the end-cap column at each row end, from the bottom to the top of the block, joined to
          Metal5 VDDL stripes
========  =========================================================================================

OpenROAD does not route a secondary supply to cell pins, so VDDL reaches the cells only by abutment.
That is why every row cell carries the rail and why every row must be filled without a gap. The Metal2
stripes are drawn with ``-extend_to_boundary``, because pdngen otherwise trims a stripe to its
outermost via, which left the outer rows of a seven-row block without VDDL (design review, finding 1).

Each Metal2 stripe reaches Metal5 through a via stack, which needs the Metal4 above it free. pdngen
drops a stripe whose vias are all obstructed, and says so only in ``pdngen -failed_via_report``. With
Metal4 stripes at a fixed offset from the core's left edge, one of them lay over the right stack at 65
of 201 core widths from 38.4 to 134.4 um in seven rows (for example 69.6 um, where the VSS stripe
covers 74.38 to 75.38 um and the VDDL stripe 75.14 to 75.58 um), so the right stripe was missing and
every row was fed from its left end only. The Metal4 stripes are now spread evenly between the two
end-cap columns, centred in the core on the 0.48 um track grid, so the nearest one is at least 1.46 um
from a VDDL stripe, where 0.96 um blocks its vias. The Metal5 stripes are centred in the core on the
0.42 um grid, 3.36 um apart, and may close up to 2 um in a block of one row. After pdngen the flow
fails unless a Metal2 VDDL stripe lies over each end-cap column, covers every row's rail and has a
via to a Metal5 VDDL stripe.

tapcell staggers its taps between rows, so an interior row gets a tap only every second distance. With
``-distance 18`` the widest space between taps in a row is 32.64 um, and no point of a cell lies more
than 16.32 um from a tap.

Routing near the VDDL rail
--------------------------

Every filled row is a continuous Metal2 VDDL rail, 3.56 to 4.00 um above the row's origin, and Metal2 is
the kit's lowest vertical layer, so a signal can never cross a row on Metal2. The global router's cells
are 7.2 um (15 Metal2 pitches) and the rows 7.56 um high, so a rail lies inside a global-routing cell.
The rails cut that cell's Metal2 capacity, but its guides cannot say on which side of a rail a pin lies.
The detailed router therefore often draws a short Metal2 wire straight through a rail and mends it
later. Usually that takes one to three passes. Now and then one two-pin net keeps its short for about
30 passes, until the router moves the crossing to Metal4 with a Via3 at each end, and most of the time
goes into the router's passes on "stubborn tiles", 5 to 18 s each. How long routing takes depends on
where the placement puts such a net, not on the number of cells.

We routed 161 placed blocks with the flow of commit b11ee34, changing only the netlist, the rows, the
core width and the placement density (in OpenROAD 26Q2 on one thread, ``-or_seed 1``; these runs
were scripts outside the repository). The netlists were 12 and 50 lanes like the project's block, and
chains of the five logic cells drawn with a fixed seed. Five blocks needed more than eight passes: one
of 137 blocks of 36 cells, and two each of 12 blocks of 96 and of 150 cells. Of the 1233 violations
after the first pass, 1214 were Metal2 shorts or spacing errors at a VDDL rail, and only two lay near
an end-cap stripe. Each block below was routed twice, with the same passes and routes both times.

=================  =====  ==============  ============  ======  ===============  ======
block              cells  rows x core um  routing (s)   passes  Metal3-Metal5    passes
                                                                (s)
=================  =====  ==============  ============  ======  ===============  ======
ts33_block         24     7 x 57.60       3.1, 3.6      3       2.8, 1.9         1
random, seed 17    36     7 x 57.60       57.5, 79.1    32      3.1, 3.2         2
random, seed 1     96     12 x 86.40      8.2, 10.2     4       5.6, 6.3         2
random, seed 1     96     11 x 96.00      217.1, 229.9  35      4.6, 5.5         2
random, seed 2     150    16 x 100.80     8.8, 11.1     4       6.9, 9.9         3
50 lanes           150    14 x 115.20     113.7, 115.1  34      7.2, 6.8         2
=================  =====  ==============  ============  ======  ===============  ======

Taking Metal2 away from the global router alone (``set_global_routing_layer_adjustment Metal2 1.0``)
does not help, because the detailed router still uses Metal2 inside a cell, and the 220 s block stayed
at 220 s. The flow therefore routes signals on Metal3 to Metal5 only (``set_routing_layers -signal
Metal3-Metal5``), and Metal2 carries only the landing pads of the via stacks on the cells' Metal1 pins.
On the same 161 placements no block then needed more than four passes or 12.0 s, and every one ended
without a violation. It costs 9.9% more vias over all blocks (20.8% in the worst) and 0.1% more wire,
and vertical signals then share Metal4 with the VDDH and VSS stripes. A cell LEF without the rail also
routed the slow blocks in two passes, but it no longer matches the layout, and the router then drew 47
to 417 signal wires on Metal2 over drawn rails per block, each a short in the GDS. That the router keeps
the cheaper Metal2 short until mending it costs more than the Metal4 detour is our reading of its guides
and routes, not of its source.

``tests/cases/route_lanes.def`` is the 50-lane block as the old flow placed it, where ``shifted[20]``
kept a short on row 9's rail from pass 2 to pass 33. ``route-rail`` in ``tests/flow.test`` routes it with
the flow's routing procedures within eight passes and fails on any violation left. Without the
layer setting, eight passes leave one violation.

Checks
------

signoff's routed check compares every row cell in the block with its drawn layout and runs the kit's
DRC and LVS on the merged GDS. Two checks of our own, in ``block/def_checks.tcl``, read the routed
block through OpenROAD's database: its rows, its instances with their masters, orientations and
placement status, and the Metal2 boxes of the special net VDDL. The script runs in OpenROAD and takes
the block from the environment, either the flow's database or the DEF with the LEFs it was built on::

    BLOCK=build/block/ts33_block.odb openroad -exit -no_init -no_splash block/def_checks.tcl
    BLOCK=build/block/ts33_block.def \
        LEFS="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef build/lef/ts33.lef" \
        openroad -exit -no_init -no_splash block/def_checks.tcl

It prints one line a check and exits 1 when a check fails or cannot run.

================  ==============================================================================
check             passes when
================  ==============================================================================
vddl_reach        every row is covered by placed cells from its first to its last site, with no
                  gap or overlap, and Metal2 wires of VDDL overlap the row's rail, 3.56 to
                  4.00 um above the row's origin, over its first cell and over its last cell
                  (the end caps), so that the rail is fed from both ends
tap_distance      every point of every placed cell other than ts33_tap lies within 18 um of a
                  ts33_tap in its own row, and the block holds a cell other than taps and
                  ts33_fill cells
================  ==============================================================================

Neither check runs on a block that OpenROAD refuses to read, such as a DEF with a syntax error, a
master with no LEF, or a file cut short or without END DESIGN. Nor do they run when a component is
unplaced or rotated, or a row is vertical or missing. OpenROAD takes a COMPONENTS count that differs
from the components listed, and a DEF without UNITS, so the script checks these two itself.

``tests/block.test`` runs both checks on the routed block, and on small DEF cases in ``tests/cases`` and
variants of them: a stripe that stops one row short, a row with a one-site gap, two cells on the same
sites, a block whose only special net is VDDH, a DEF without SPECIALNETS, stripes over both end-cap
columns, over the left or the right end caps only, stripes of which the left or the right stops one row
short, stripes over the inner cells only, cells at 18.5, 18.0 and 17.5 um from their tap, two cells at
unequal distances in both orders, a cell between taps whose middle is farther than its edges, a row with
no tap, an empty block and a row of only taps and fill. ``tests/cases/vddl_one_end.def`` is the flow of
b11ee34 at a core 69.60 um wide, placed and filled but not routed, where pdngen built the left stripe
only. Its generator is ``tests/cases/old_flow.tcl``, and vddl_reach must fail every row of it at the
right end. The broken inputs are a garbled COMPONENTS line, a master with no LEF, a wrong COMPONENTS
count, no UNITS, an unplaced and a rotated component, a ROW two sites high, a vertical ROW, no ROW, a
DEF cut off inside COMPONENTS and one cut off after SPECIALNETS, a DEF without END DESIGN, and missing
or garbled files. One OpenROAD reads every case, each into a chip of its own. ``tests/supplies.test``
lays out the flow's floorplan, rows and end caps at every core width from 38.40 to 134.40 um in steps of
0.48 um, seven rows high, and at every third width one, three and twelve rows high, all in one OpenROAD,
and runs ``block::supplies`` and ``block::check_vddl_stripes`` on each. It fails naming every width that
loses a stripe. It also edits the stripes of the 69.60 um block to test the check: one stripe only, left
or right, stripes that stop 0.01 um short of the outer rails, a stripe without vias, a missing end cap,
and the DEF case above.

signoff's routed check runs no antenna rules, so ``block/antenna.tcl`` runs the kit's KLayout
antenna deck (``run_drc.py --antenna_only`` on one thread) on the merged GDS, in a run folder of its
own, and reads the report that the deck writes with tdom. It prints one line starting ``antenna:`` and exits 1
on any violation, naming the count, the first rule and where it lies. It also fails when the run
cannot complete, that is when run_drc.py is missing or exits non-zero, the topcell is not in the GDS,
or the report is missing or not in the deck's form. The routed block breaks none of the deck's 31
rules, and ``tests/antenna.test`` also runs the check on one gate with a Metal2 wire just past and
just inside Ant.b (a ratio of 200). ``make block``, and so ``make test``, runs it on the routed block
and writes its line to ``build/block/antenna.rpt``::

    tclsh block/antenna.tcl build/block/ts33_block.gds ts33_block build/block/antenna

Tests of the flow
-----------------

``tests/flow.test`` runs the flow's procedures on their own and the whole flow on blocks of our own in
``tests/cases``, written by ``tests/cases/lanes.tcl``:

==================  ================================================================================
block               what must happen
==================  ================================================================================
block_bus           32 lanes through ts33_isolo_1 at 50% utilisation. ``iso`` drives 32 ISO pins of
                    9.31 fF, 0.298 pF in all, past ts33_inv_1's 0.178 pF. It is split into groups of
                    19 and 13 pins, because 19 pins are 0.177 pF and 20 would pass half of
                    ts33_inv_2's 0.357 pF. The block routes and passes both checks below, and the
                    utilisation printed equals one worked out from the LEF sizes.
block_bus_dense     the same at 80% utilisation, which must place, repair and route
block_margins       12 lanes in six rows of 146 sites with margins of 5.0 um, which must get the six
                    rows asked, on the committed views in ``lef/`` and ``lib/``
block_fanout        one 1.2 V input on 24 ts33_lsup_cc_1, 0.32 pF of pins past sg13g2_buf_1's
                    0.3 pF, which must stop the flow and name the net ``in``
block_heavy         12 lanes whose outputs each drive 0.5 pF, past ts33_inv_2's limit, which must stop
                    the flow after placement
block_domains       a 1.2 V input on ts33_inv_1, whose output drives ts33_lsup_se_1's 1.2 V input,
                    which the domain rule must refuse
==================  ================================================================================

``tests/repair.test`` tests the repair and the routed check on blocks of its own: ``block_iso``, 128
isolation lanes on one ``iso``, whose first pass must split only ``iso`` (into seven pairs feeding 14
and six times 19 ISO pins) and no clamp output, the same lanes in two rows, which need a second pass,
an SDC limit on ``iso`` below one pair's input, which must stop the flow after eight passes naming
``iso``, and ``block_iso_wide``, 15 lanes in four rows of 700 sites, which pass both estimates and must
fail after routing. On a routed block it checks that OpenSTA uses the extracted capacitance, that a
limit 0.2 fF below it fails and 0.2 fF above it passes, and that missing or garbled rules, a SPEF with
a net left out, and an unrouted block fail.

``tests/netlist.test`` runs the flow on one small netlist or SDC of ``tests/cases`` for each refusal
in the table above, all with ports ``in`` (driven by sg13g2_buf_1) and ``hv`` (driven by ts33_inv_1),
and checks each line printed. It also runs the domain rule on a database into which a ts33_inv_2 has
been put on the 1.2 V net, as repair or tie insertion could, and on the same database before. The
good netlist of the same shape, ``netlist_good.v``, must route clean with its SDC and with no driving
cells, where the log names the default drivers. The room in the rows is tested with the 12 lanes of
``block_lanes`` at six rows of 40, 70 and 71 sites and at a utilisation of 0.999 in one and two rows,
and the utilisation that the one-row message names must route. ``tests/flow.test`` runs a good block
and then a bad one into the same folder and checks that nothing of the first is left, and refuses an
``out`` in the netlist's folder with the netlist kept unchanged.

The same file feeds the floorplan of the old flow (core 70.0 um wide from 5.0 um margins, which
OpenROAD snaps to five rows) and a row one site short to the rows check, which must fail both. It
swaps one netlist instance's cell and removes another, which the cell check must name. It also
tests the settings reader, the grid, the Liberty reader and the reader of ``report_check_types`` on
files of their own, each with missing, garbled and out-of-range input, and values on both sides of
each limit.

Figures
-------

From ``make test`` in ``.ci/run`` on a clean clone at commit 1fd2526, on 8 cores. The routed DEF is the
same as at commit bf2f78a. The extracted figures were read from that run's ``routed.spef`` with
OpenSTA (``read_spef``, then ``report_check_types -max_slew -max_capacitance``).

==========================  ==============================================================
figure                      value
==========================  ==============================================================
die                         71.04 by 68.04 um
core                        57.60 by 52.92 um, seven rows of 120 sites
instances                   134: 8 ts33_inv_1, 8 ts33_inv_2, 3 ts33_lsup_cc_1,
                            3 ts33_lsup_se_1, 2 ts33_isolo_1, 27 ts33_tap (14 end caps),
                            83 fill (52 _8, 14 _4, 6 _2, 11 _1)
utilisation                 28.2% logic cells, 41.1% with the taps
repair                      no net over a limit, so no ts33_inv_2 pair
nets to VDDL-related pins   8, left as drawn
detailed routing            0 violations
limits after routing        worst transition 0.438 ns (invert_6/A) of 1.5 ns; ``iso``
                            0.0278 pF of ts33_inv_1's 0.1777 pF
antenna deck                0 violations in 31 rules
worst tap distance          16.32 um (drive_1)
routed check                DRC clean, LVS 108 devices match
block stage                 10 s (OpenROAD on one thread and the antenna deck)
==========================  ==============================================================
