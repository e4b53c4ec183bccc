Block
=====

``block/ts33_block.v`` is a small block on ts33 rows that uses every row cell of the library. It is
structural Verilog and instantiates each logic cell by name, and the flow adds the taps and fill cells.
Today it holds eight lanes from the 1.2 V inputs ``in`` to the 3.3 V outputs ``out``: an up-shifter
(ts33_lsup_cc_1 for three lanes, ts33_lsup_se_1 for three, and ts33_isolo_1, clamped by the VDDH
input ``iso``, for two), then ts33_inv_1 and ts33_inv_2. It grows with the library: every new row cell joins it in the step that draws it, and
signoff's routed check fails when a row cell is missing from the routed block.

Flow
----

``make block`` runs ``openroad -exit -no_init block/flow.tcl`` from the project's root and then
``python3 block/stream.py``. The flow reads the kit's technology LEF, ``lef/ts33_site.lef``, the built
cell LEF in ``build/lef`` and the typical Liberty, and then:

#. makes seven ts33_site rows, alternating N and FS, in a core of 57.60 by 52.92 um;
#. places ts33_tap as the end cap of every row and inside the rows with ``tapcell -distance 18``;
#. builds the supplies with pdngen (below);
#. places the pins on Metal3 and Metal4, places the cells globally and in detail, and fills every
   gap with ts33_fill_8, _4, _2 and _1;
#. routes globally and in detail with ``-or_seed 1`` on one thread, and writes
   ``build/block/ts33_block.def``, ``.odb`` and ``.v``.

``block/stream.py`` reads the DEF in KLayout through the kit's layer map, so the block pins land on
the kit's pin datatypes, and takes every cell from its own GDS in ``build/gds``. A cell with no GDS is
an error. The result, ``build/block/ts33_block.gds``, is what signoff's routed check runs the kit's DRC
and LVS on.

Supplies
--------

========  =========================================================================================
net       wiring
========  =========================================================================================
VDDH      Metal1 follow-pin rails, Metal4 stripes 1.0 um wide at 14.4 um pitch, Metal5 stripes
VSS       the same, on the other rails and stripes
VDDL      the cells' own Metal2 rails, abutted along each filled row; one Metal2 stripe 0.44 um wide
          over the end-cap column at each row end, from the bottom to the top of the block, joined to
          Metal5 VDDL stripes
========  =========================================================================================

OpenROAD does not route a secondary supply to cell pins, so VDDL reaches the cells only by abutment.
That is why every row cell carries the rail and why every row must be filled without a gap. The Metal2
stripes are drawn with ``-extend_to_boundary``, because pdngen otherwise trims a stripe to its
outermost via, which left the outer rows of a seven-row block without VDDL (design review, finding 1).

tapcell staggers its taps between rows, so an interior row gets a tap only every second distance. With
``-distance 18`` the widest space between taps in a row is 32.64 um, and no point of a cell lies more
than 16.32 um from a tap.

Checks
------

signoff's routed check compares every row cell in the block with its drawn layout and runs the kit's
DRC and LVS on the merged GDS. Two checks of our own, in ``block/def_checks.tcl``, read the routed
block through OpenROAD's database: its rows, its instances with their masters, orientations and
placement status, and the Metal2 boxes of the special net VDDL. The script runs in OpenROAD and takes
the block from the environment, either the flow's database or the DEF with the LEFs it was built on::

    BLOCK=build/block/ts33_block.odb openroad -exit -no_init -no_splash block/def_checks.tcl
    BLOCK=build/block/ts33_block.def \
        LEFS="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef lef/ts33_site.lef $(ls build/lef/*.lef)" \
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
only. Its generator is ``tests/cases/vddl_one_end.tcl``, and vddl_reach must fail every row of it at the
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

Figures
-------

From ``make test`` in ``.ci/run`` at commit d5ae9a5, on 8 cores:

==========================  ==============================================================
figure                      value
==========================  ==============================================================
die                         71.04 by 68.04 um
core                        57.60 by 52.92 um, seven rows
instances                   133: 8 ts33_inv_1, 8 ts33_inv_2, 3 ts33_lsup_cc_1,
                            3 ts33_lsup_se_1, 2 ts33_isolo_1, 27 ts33_tap (14 end caps),
                            82 fill (52 _8, 13 _4, 10 _2, 7 _1)
utilisation                 28.2% logic cells, 41.1% with the taps
detailed routing            0 violations
worst tap distance          16.32 um (a filler in row 3)
routed check                DRC clean, LVS 108 devices match
block stage                 6 s (OpenROAD on one thread)
==========================  ==============================================================
