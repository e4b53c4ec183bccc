"""One LV nMOS gate whose GatPoly reaches a Metal2 wire: python3 antenna_wire.py OUT.gds LENGTH_UM.

The gate is 1.0 by 0.13 um (0.13 um2) and has no diode on its net, so the kit's Ant.b
applies at a ratio of 200: Metal1 and Metal2 together may hold less than 26 um2. Metal1 is a
0.5 by 0.5 um pad and Metal2 a wire 0.5 um wide, so a wire of 51.52 um breaks Ant.b_Metal2
(ratio 200.08) and one of 51.48 um stays inside (199.92).
"""
import sys

import klayout.db as db

path, length = sys.argv[1], round(float(sys.argv[2]) * 1000)
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("antenna_wire")


def box(layer, left, bottom, right, top):
    cell.shapes(layout.layer(layer, 0)).insert(db.Box(left, bottom, right, top))


# gate
box(1, 0, 0, 1000, 1000)
box(5, 435, -180, 565, 1180)

# contact pad on field
box(5, 250, 1180, 750, 1680)
box(6, 420, 1350, 580, 1510)
box(8, 250, 1180, 750, 1680)

# wire
box(19, 405, 1335, 595, 1525)
box(10, 250, 1180, 750, 1180 + length)

layout.write(path)
