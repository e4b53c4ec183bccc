# Places library_lef_cells.v on the LEFs of an unsorted Python glob of lef/, run in the views' folder
# NETLIST=... LIBERTY=... openroad -python -no_init -no_splash library_lef_place.py
import glob
import os

import openroad

openroad.set_thread_count(1)
tech = openroad.Tech()
tech.readLef(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"))
for lef in glob.glob("lef/*.lef"):
    print(f"library_lef: reading {lef}", flush=True)
    tech.readLef(lef)
tech.readLiberty(os.environ["LIBERTY"])
design = openroad.Design(tech)
design.readVerilog(os.environ["NETLIST"])
design.link("library_lef_cells")

# evalTclString gives no sign of a Tcl error, so the steps run under catch
steps = os.path.join(os.path.dirname(os.path.abspath(__file__)), "library_lef_steps.tcl")
if design.evalTclString(f"catch {{source {{{steps}}}}} message") != "0":
    raise SystemExit(f"library_lef: {design.evalTclString('set message')}")
