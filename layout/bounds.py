"""Check that a cell's GDS stays inside the box that its LEF gives: python3 layout/bounds.py GDS LEF.

Only Metal1 may reach past the top and bottom edges, by half the 0.44 um rail that the row template
centres on each edge. Every layer is read from the written GDS, because Magic grows pSD, ThickGateOx
and the pin and text shapes only then.
"""
import os
import re
import sys

import klayout.db as db

METAL1 = 8
RAIL_REACH_UM = 0.22


class BoundsError(Exception):
    pass


def layer_names(path):
    """{(layer, datatype): name} from the kit's KLayout layer properties."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BoundsError(f"cannot read the layer properties {path}: {error}")
    names = {(int(layer), int(datatype)): name for name, layer, datatype
             in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)}
    if not names:
        raise BoundsError(f"{path} names no layers")
    return names


def lef_box(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BoundsError(f"cannot read the LEF {path}: {error}")
    match = re.search(rf"MACRO {cell}\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.S)
    if not match:
        raise BoundsError(f"{path} gives no SIZE for {cell}")
    return float(match[1]), float(match[2])


def outside(gds, lef, names):
    """Lines naming every layer of the GDS's top cell that reaches past the LEF's box."""
    # KLayout reads LEF, DEF and OASIS as well, so the GDS header is asked for
    try:
        with open(gds, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise BoundsError(f"cannot read the GDS {gds}: {error}")
    if header != b"\x00\x06\x00\x02":
        raise BoundsError(f"{gds} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise BoundsError(f"cannot read the GDS {gds}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BoundsError(f"{gds} has {len(tops)} top cells, not one")
    cell = tops[0]
    width, height = lef_box(lef, cell.name)
    unit = layout.dbu
    right, top, reach = (round(value / unit) for value in (width, height, RAIL_REACH_UM))

    faults = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        box = cell.bbox_per_layer(index)
        if box.empty():
            continue
        margin = reach if info.layer == METAL1 else 0
        if box.left < 0 or box.bottom < -margin or box.right > right or box.top > top + margin:
            name = names.get((info.layer, info.datatype), "layer")
            spans = " ".join(f"{value * unit:.3f}" for value in (box.left, box.bottom, box.right, box.top))
            faults.append(f"{name} {info.layer}/{info.datatype} spans {spans}")
    return cell.name, width, height, faults


def main(gds, lef):
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    name, width, height, faults = outside(gds, lef, layer_names(lyp))
    if faults:
        raise BoundsError(f"{name} reaches past its box 0 0 {width:.3f} {height:.3f}: {'; '.join(faults)}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/bounds.py GDS LEF")
    try:
        main(*sys.argv[1:])
    except BoundsError as error:
        raise SystemExit(f"bounds: {error}")
