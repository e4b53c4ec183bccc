#!/usr/bin/env python3
"""A design mapped by Yosys's abc onto Liberty cells, judged against the dont_use cells of a ts33 Liberty."""
import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "char"))
from liberty_read import Library, LibertyError, text_of

LOW_SUPPLY = "VDDL"


class MapError(Exception):
    pass


def dont_use(library):
    return [name for name, cell in library.cells.items()
            if text_of(library.one(cell, "dont_use", name) or "").lower() == "true"]


def needing_dont_use(library):
    """Cells that synthesis must never place: those with an input in the VDDL domain, and
    those with no output function (tap and fill)."""
    names = []
    for name, cell in library.cells.items():
        low = [text_of(pin.args[0]) for pin in cell.get_groups("pin")
               if text_of(library.one(pin, "direction", name) or "") == "input"
               and text_of(library.one(pin, "related_power_pin", name) or "") == LOW_SUPPLY]
        if low or not library.outputs(name):
            names.append(name)
    return names


def attribute_misses(path):
    library = Library(path)
    unused = dont_use(library)
    return [f"{path}: {name} must be dont_use : true" for name in needing_dont_use(library) if name not in unused]


def mapped_cells(path):
    """{instance: cell type} of the netlist's one module that is no blackbox."""
    try:
        design = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise MapError(f"cannot read the netlist {path}: {error}")
    except ValueError as error:
        raise MapError(f"{path} cannot be read as a Yosys JSON netlist: {error}")
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise MapError(f"{path} holds no modules")
    tops = [module for module in modules.values()
            if isinstance(module, dict) and not str(module.get("attributes", {}).get("blackbox", "0")).strip("0")]
    if len(tops) != 1:
        raise MapError(f"{path} holds {len(tops)} modules that are no blackbox, not one")
    cells = tops[0].get("cells")
    if not isinstance(cells, dict) or any(not isinstance(cell, dict) or "type" not in cell for cell in cells.values()):
        raise MapError(f"{path}: the module's cells cannot be read")
    return {instance: cell["type"] for instance, cell in cells.items()}


def judge(netlist, reference):
    """Misses as messages: a dont_use cell of the reference, a cell left unmapped, or no cell at all."""
    unused = dont_use(reference)
    cells = mapped_cells(netlist)
    if not cells:
        return [f"{netlist}: the map holds no cell"]
    misses = []
    for instance, kind in sorted(cells.items()):
        if kind.startswith("$"):
            misses.append(f"{netlist}: {instance} is left as {kind}, not a Liberty cell")
        elif kind in unused:
            misses.append(f"{netlist}: the map places {kind} ({instance}), which is dont_use in {reference.path}")
    return misses


def run_map(folder, design, top, liberties, program):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    # Yosys keeps the Liberty files, converted for ABC, in TMPDIR by path and by mtime to the
    # second, so a copy rewritten at one path could be mapped from the old conversion
    scratch = folder / "tmp"
    scratch.mkdir(parents=True)
    netlist = folder / "mapped.json"
    lines = [f'read_liberty -lib "{Path(liberty).resolve()}"' for liberty in liberties]
    lines += [f'read_verilog "{Path(design).resolve()}"', f"synth -top {top} -flatten",
              "abc " + " ".join(f'-liberty "{Path(liberty).resolve()}"' for liberty in liberties),
              "opt_clean", f'write_json "{netlist.resolve()}"', ""]
    script = folder / "map.ys"
    script.write_text("\n".join(lines))
    try:
        done = subprocess.run([program, "-q", "-s", str(script.resolve())], cwd=folder,
                              env=dict(os.environ, TMPDIR=str(scratch.resolve())),
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise MapError(f"cannot run Yosys ({program}): {error}")
    log = folder / "yosys.log"
    log.write_text(done.stdout)
    last = " | ".join(line.strip() for line in done.stdout.splitlines()[-3:] if line.strip())
    if done.returncode != 0:
        netlist.unlink(missing_ok=True)
        raise MapError(f"Yosys exited with {done.returncode} on {script}, see {log}: {last}")
    warnings = [line.strip() for line in done.stdout.splitlines() if line.lower().startswith("warning")]
    if warnings:
        raise MapError(f"Yosys warns on {script}, see {log}: {warnings[0]}")
    return netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    map_command = commands.add_parser("map", help="map DESIGN in FOLDER onto the Liberty files, then judge")
    map_command.add_argument("folder")
    map_command.add_argument("design")
    map_command.add_argument("liberties", nargs="+", metavar="LIBERTY")
    map_command.add_argument("--top", required=True)
    map_command.add_argument("--reference", required=True, help="the ts33 Liberty whose dont_use cells are judged")
    map_command.add_argument("--yosys", default="yosys")
    judge_command = commands.add_parser("judge", help="judge mapped netlists (Yosys JSON)")
    judge_command.add_argument("reference")
    judge_command.add_argument("netlists", nargs="+", metavar="NETLIST")
    attributes_command = commands.add_parser("attributes", help="check the dont_use attribute of each Liberty")
    attributes_command.add_argument("liberties", nargs="+", metavar="LIBERTY")
    arguments = parser.parse_args()

    try:
        if arguments.command == "attributes":
            check, cases = attribute_misses, arguments.liberties
            passed = "every cell that needs it is dont_use"
        else:
            reference = Library(arguments.reference)
            cases = arguments.netlists if arguments.command == "judge" else [
                run_map(arguments.folder, arguments.design, arguments.top, arguments.liberties, arguments.yosys)]
            check = lambda netlist: judge(netlist, reference)
            passed = f"no dont_use cell of {reference.path} is placed"
    except (LibertyError, MapError) as error:
        raise SystemExit(f"yosys_map: {error}")

    # each case stands alone, so that one run of the judge covers several
    failed = False
    for case in cases:
        try:
            misses = check(case)
        except (LibertyError, MapError) as error:
            misses = [str(error)]
        print("\n".join(f"yosys_map: {miss}" for miss in misses or [f"{case}: {passed}"]))
        failed = failed or bool(misses)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
