"""The layout copy and the LVS database reader of tests/library_netlist.test.

python3 library_netlist_lvs.py rename GDS TOP OUT    every cell but TOP as layout_CELL
python3 library_netlist_lvs.py count LVSDB           pairs and unmatched pairs of the comparison
"""

import sys

import klayout.db as db


def rename(gds, top, out):
    layout = db.Layout()
    layout.read(gds)
    if layout.cell(top) is None:
        sys.exit(f"no cell {top} in {gds}")
    for cell in layout.each_cell():
        if cell.name != top:
            cell.name = "layout_" + cell.name
    layout.write(out)


def count(path):
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    if xref is None:
        sys.exit(f"no comparison in {path}")
    matched = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    circuits = devices = nets = 0
    circuits_off = devices_off = nets_off = 0
    for pair in xref.each_circuit_pair():
        circuits += 1
        circuits_off += pair.status() not in matched
        for device in xref.each_device_pair(pair):
            devices += 1
            devices_off += device.status() not in matched
        for net in xref.each_net_pair(pair):
            nets += 1
            nets_off += net.status() not in matched
    print(f"circuits {circuits} {circuits_off} devices {devices} {devices_off} nets {nets} {nets_off}")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "rename":
        rename(*sys.argv[2:])
    elif len(sys.argv) == 3 and sys.argv[1] == "count":
        count(sys.argv[2])
    else:
        sys.exit(__doc__.strip())
