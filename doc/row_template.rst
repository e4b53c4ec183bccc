Row template
============

Every ts33 row cell is drawn on one template, so that any two cells abut in any flip, rows share their
rails, and the 1.2 V supply VDDL runs along a filled row without routing. The template is a thick-oxide
one: the whole cell is ThickGateOx, and the kit's 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) sit in a
PWell band below and an NWell band above. The procedures in ``layout/lib/template.tcl`` draw it, and
every cell script in ``layout/cells`` starts from them.

The numbers below are the template's. The rule behind each is from the SG13G2 Layout Rules, section 5
(NWell, ThickGateOxide, pSD, Activ, Metal1) unless the table says otherwise.

Site and rails
--------------

============================  ==================================================  ==========================
item                          value                                               reason
============================  ==================================================  ==========================
site                          ts33_site, 0.48 by 7.56 um, SYMMETRY X Y, CORE      Metal2 pitch of the kit
cell height                   7.56 um, 18 Metal1 pitches of 0.42 um               two rows of CoreSite
cell width                    a whole number of sites, origin at lower left
VSS rail                      Metal1, 0.44 um wide, centred on y = 0              shared with the row below
VDDH rail                     Metal1, 0.44 um wide, centred on y = 7.56           shared with the row above
VDDL rail                     Metal2, 0.44 um wide, centred on y = 3.78           lines up in R0 and MX
signal pins                   Metal1, each holding a Via1 landing at x = 0.48 k   on the Metal2 tracks
                              (k = 1 to n - 1), with y from 0.60 to 3.15 or
                              from 4.41 to 6.96
============================  ==================================================  ==========================

Rows alternate R0 and MX, so each rail is shared by two rows. The VDDL rail sits at half height, so it
stays at y = 3.78 in both orientations and abutted cells form one wire along the row. Every row cell
carries the rail as pin VDDL with SHAPE ABUTMENT, also a cell with no device on VDDL (the inverters,
the tap and the fill cells today), so that no cell ever breaks it. A pin rather than an obstruction is
what the block needs: pdngen's VDDL stripe lies over the end cap's rail, the router treats the rail as
VDDL's own metal, OpenSTA reads the Liberty pg_pin VDDL with no complaint, and signoff's routed check
finds the block clean in DRC and LVS.

A Via1 landing on Metal1 is 0.29 by 0.21 um in the kit's technology LEF, so a pin at x = 0.48 k covers
at least x = 0.48 k - 0.145 to 0.48 k + 0.145. The y ranges keep a via clear of the Metal1 rails and of
the VDDL rail.

A cell's LEF holds geometry on the routing layers (Metal1 to TopMetal2) only, as the kit's own standard
cell LEF does. Signal pins are on Metal1, VDDH and VSS on Metal1 and VDDL on Metal2. Magic writes the
whole net of a pin, so an input pin would also carry the gate poly behind its contact, and it heads the
file with NOWIREEXTENSIONATPIN, which OpenROAD reports as obsolete (LEFPARS-2008). The build passes
Magic's LEF through ``layout/lib/lef.tcl``, which removes that statement and every layer other than a
routing layer from the pins and obstructions, and keeps the metal as Magic wrote it. A pin left with no
metal, or a line that the filter cannot place, stops the build of the cell.

Nothing in a cell reaches past its box, x = 0 to the width and y = 0 to 7.56, except the VSS and VDDH
rails, whose Metal1 (drawing, pin and text) reaches 0.22 um below and above it. The block takes the box
from the LEF SIZE, so anything else outside it would overlap a neighbour unseen. After Magic has
written a cell, ``layout/bounds.py`` reads every layer back from its GDS with KLayout and compares it
with the LEF SIZE, because pSD, ThickGateOx, NWell and the pin and text shapes only appear in the GDS.
A cell with anything past its box is not built.

Wells, implants and diffusion
-----------------------------

=====================================  ============================================  =====================
item                                   value                                         rule
=====================================  ============================================  =====================
VDDH NWell                             y = 4.20 to 7.56, edge to edge, in every      NW.b1
                                       row cell (tap and fill included)
ThickGateOx                            the whole cell, edge to edge; LV windows      TGO.e, TGO.f
                                       only where a cell has an LV stage
N+ Activ in the PWell band             top at y = 3.58 or lower                      NW.d1 (0.62)
Activ in the PWell band                at least 0.31 um from the side and bottom     NW.d1, NW.f1, pSD.j1
                                       edges, N+ and P+ alike
P+ Activ in the NWell band             y = 4.82 to 6.94                              NW.c1 (0.62)
NWell tie (N+ Activ in NWell)          0.62 um inside every NWell edge, the cell's   NW.e1 (0.62)
                                       sides included
pSD                                    grown by Magic around P+ Activ (0.18 um) and  pSD.b (0.31),
                                       HV PMOS gates (0.40 um), at least 0.155 um    pSD.i1 (0.40)
                                       from either side
LV island (cells with an LV stage)     NWell tied to VDDL, inside y = 0.90 to 2.40,  NW.b, NW.b1
                                       at least 0.31 um from either side, LV PMOS
                                       only
LV window in ThickGateOx               at least 0.86 by 0.86 um, 0.86 um from the    TGO.e, TGO.f
                                       top and bottom edges, 0.43 um from the sides
=====================================  ============================================  =====================

Each keep-out is set for the worst neighbour: a cell of another net that metal does not join. For example,
the VDDH NWell of one row and the LV island of the next are 1.80 um apart (NW.b1) because the island ends
at 2.40 and the band starts at 4.20. Two islands across the shared VSS rail start at 0.90 on each side,
so they are 1.80 um apart too. Two islands side by side are 0.62 um apart (NW.b, one VDDL net), and an
island keeps 0.62 um from a neighbour's N+ Activ or substrate tie because both keep 0.31 um from the
side. A substrate tie's pSD is 0.59 um or more from the next row's HV NMOS gate (pSD.j1, 0.40).

ThickGateOx reaches every edge, so two cells' markers merge across a junction. An LV window is kept
0.86 um from the top and bottom because a block's outer row, and signoff's per-cell and abutment
arrays, have no neighbour there, and a thinner strip would break TGO.f. The kit's grown marker stops
short of the cell edges, so the template adds the rest as a Magic mask hint (MASKHINTS_THKOX) over the
cell's box.

Magic's device generators draw an NWell 0.62 um around each HV PMOS, which reaches past the cell. The
template erases every NWell outside the band after the devices are flattened into the cell, then paints
the band edge to edge.

The kit's digital rules inside DigiBnd (SG13G2 Layout Rules, section 8.1) would halve some thick-oxide
well enclosures. The template does not rely on them.

Taps and latch-up
-----------------

Logic cells hold no ties. ts33_tap holds the VSS substrate tie (P+ Activ under the VSS rail, joined to
it on Metal1) and the VDDH NWell tie, and it is also the end cap of every row. Latch-up rules LU.a and
LU.b (SG13G2 Layout Rules, section 7.2.2) ask for a tie within 20 um of every device, so a block places
ts33_tap at both row ends and so that every cell lies within 18 um of a tap in its own row. A cell with
an LV island carries its own VDDL tie inside the island.

Cells drawn so far
------------------

==============  =====  ==========  ==========================================================
cell            sites  area        contents
==============  =====  ==========  ==========================================================
ts33_inv_1      4      14.515 um2  HV NMOS 1.0/0.45 um, HV PMOS 2.0/0.40 um, A at x = 0.48,
                                   Y at x = 1.44
ts33_inv_2      6      21.773 um2  HV NMOS 2 x 1.0/0.45 um, HV PMOS 2 x 2.0/0.40 um, shared
                                   drain on Y at x = 1.44, A at x = 0.48
ts33_lsup_cc_1  16     58.061 um2  cross-coupled up-shifter; LV island x = 0.39 to 2.265,
                                   LV window x = 0.43 to 2.30 by y = 0.86 to 3.50;
                                   A at x = 2.40, X at x = 7.20
ts33_lsup_se_1  19     68.947 um2  single-ended up-shifter; P1's 6.5 um gate runs across
                                   the NWell band and sets the width; A at x = 0.96,
                                   X at x = 8.64
ts33_isolo_1    26     94.349 um2  isolating up-shifter on the cross-coupled core, with the
                                   LV island and window of ts33_lsup_cc_1; A at x = 2.40,
                                   ISO at x = 8.64, X at x = 12.00
ts33_tap        4      14.515 um2  substrate tie 1.30 by 0.40 um, NWell tie 0.68 by 1.50 um
ts33_fill_1     1      3.629 um2   rails, VDDL rail, NWell band and ThickGateOx only
ts33_fill_2     2      7.258 um2   the same
ts33_fill_4     4      14.515 um2  the same
ts33_fill_8     8      29.030 um2  the same
==============  =====  ==========  ==========================================================

The inverters and the tap need four sites at least. An HV device with one gate is 1.08 (PMOS) to
1.13 um (NMOS) of Activ across, and with 0.31 um to each side that is more than three sites. The NWell
tie must sit 0.62 um inside the NWell on every side, and the end cap's outer side is a free NWell edge,
which again gives more than three sites. ts33_inv_2 uses two fingers because P+ Activ in the NWell band
can be 2.12 um wide at most. A fill cell alone is narrower than NW.a and TGO.f allow, which is fine
because it only ever stands between other row cells, whose NWell and ThickGateOx it joins.

The picture shows ts33_inv_1 to scale in y (x is stretched two times). Coordinates are in um.

::

     y
   7.78 +--------------------------------+  VDDH rail, Metal1 (7.34 to 7.78)
   7.56 |################################|  cell top, NWell and ThickGateOx end here
   7.22 |  : pSD                     :   |
   6.82 |  :  +---+ +-----+ +---+    :   |
        |  :  | S | |poly | | D |    :   |  HV PMOS, 2.0/0.40, P+ Activ 4.82 to 6.82
        |  :  | | | |     | | | |    :   |  S strapped up to VDDH
   4.82 |  :  +---+ |     | +---+    :   |
   4.42 |  :........|.....|...|......:   |
   4.20 |~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~|  NWell band starts
   4.00 |================================|  VDDL rail, Metal2 (3.56 to 4.00)
   3.56 |================================|
        |           |     |   | Y        |  Y column, Metal1, x = 1.29 to 1.59
   2.70 |  +-----+  |     |   |          |
        |  | A  o------   |   |          |  A pin, Metal1, x = 0.31 to 0.65, poly contact
   2.10 |  +-----+  |     |   |          |
   1.60 |     +---+ |     | +---+        |
        |     | S | |poly | | D |        |  HV NMOS, 1.0/0.45, N+ Activ 0.60 to 1.60
   0.60 |     +---+ +-----+ +---+        |  S strapped down to VSS
   0.00 |################################|  cell bottom
  -0.22 +--------------------------------+  VSS rail, Metal1 (-0.22 to 0.22)
        0       0.48     0.96    1.44    1.92  x
