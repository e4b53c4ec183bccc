"""Merge the routed DEF with the cells' GDS: python3 block/stream.py DEF GDS_DIR OUT.

Wiring and block pins come from the DEF through the kit's layer map, so pins land on
the kit's pin datatypes (MetalN 2) with their names on the text datatype (MetalN 25).
Each cell is taken from its own GDS, never from its LEF abstract.
"""
import glob
import os
import sys

import klayout.db as db


def main(def_path, gds_dir, out_path):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    cells = db.Layout()
    gds_files = sorted(glob.glob(os.path.join(gds_dir, "ts33_*.gds")))
    if not gds_files:
        raise SystemExit(f"stream: no cell GDS in {gds_dir}")
    for path in gds_files:
        cells.read(path)

    library_lef = os.path.abspath("build/lef/ts33.lef")
    if not os.path.isfile(library_lef):
        raise SystemExit(f"stream: no library LEF {library_lef}")
    config = db.LEFDEFReaderConfiguration()
    config.map_file = os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.map")
    config.lef_files = [os.path.join(kit, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"), library_lef]
    config.macro_layouts = [cells]
    # take every macro from its GDS; a macro without one is an error below
    config.macro_resolution_mode = 2
    config.produce_pin_names = True
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(def_path, options)
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit(f"stream: {def_path} gives {len(top)} top cells")
    empty = [cell.name for cell in layout.each_cell() if cell.name.startswith("ts33_") and cell.is_empty()]
    if empty:
        raise SystemExit(f"stream: no GDS for {', '.join(sorted(empty))}")
    layout.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 block/stream.py DEF GDS_DIR OUT")
    main(*sys.argv[1:])
