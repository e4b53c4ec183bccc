"""Runs an example deck of doc/using.rst at one point of a cell's grid in the typical Liberty.

python3 doc/examples/run_deck.py DECK CELL, from the project's root after make, with PDK_ROOT set.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "char"))
from liberty_read import Library, LibertyError

LIBERTY = "build/lib/ts33_typ_1p2V_3p3V_25C.lib"
# second input slew, second load
POINT = (1, 1)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    pass


def grid_point(cell):
    """Slew (ns), load (pF) and {table: ns} at POINT of the cell's one arc."""
    library = Library(LIBERTY)
    arcs = library.arcs(cell)
    if len(arcs) != 1:
        raise RunError(f"{LIBERTY}: {cell} has {len(arcs)} arcs, and this runner takes a cell with one")
    tables = arcs[0].tables
    first = tables["cell_rise"]
    if len(first.index_1) <= POINT[0] or len(first.index_2) <= POINT[1]:
        raise RunError(f"{LIBERTY}: {cell} has no grid point {POINT}")
    slew, load = first.index_1[POINT[0]], first.index_2[POINT[1]]
    for kind, table in tables.items():
        if (table.index_1[POINT[0]], table.index_2[POINT[1]]) != (slew, load):
            raise RunError(f"{LIBERTY}: {cell}: {kind} has another index than cell_rise")
    return slew, load, {kind: table.values[POINT[0]][POINT[1]] for kind, table in tables.items()}


def run(deck, cell):
    deck = Path(deck)
    try:
        text = deck.read_text()
    except OSError as error:
        raise RunError(f"cannot read the deck {deck}: {error}")
    measures = re.findall(r"^\.meas\s+tran\s+(\w+)", text, re.MULTILINE | re.IGNORECASE)
    if not measures:
        raise RunError(f"{deck} holds no .meas tran line")
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise RunError("PDK_ROOT is not set, so ngspice cannot find the kit's models")
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise RunError(f"no ngspice start-up file of the kit at {init}")
    slew, load, liberty = grid_point(cell)

    # ngspice reads .spiceinit from the folder that it runs in
    folder = Path("build/examples") / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, folder / ".spiceinit")
    shutil.copy(deck, folder / deck.name)
    (folder / "grid.sp").write_text(
        f"* index_1[{POINT[0]}] and index_2[{POINT[1]}] of {cell} in {LIBERTY}\n"
        f".param slew={slew:g}n load={load:g}p\n")
    log = folder / f"{deck.stem}.log"
    log.unlink(missing_ok=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2")).returncode
    output = log.read_text()
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if status != 0 or errors:
        reason = errors[0] if errors else f"exit status {status}"
        raise RunError(f"ngspice failed on {folder / deck.name}: {reason}")

    figures = {}
    for name in measures:
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s", output, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise RunError(f"ngspice gave {len(found)} values for {name}, see {log}")
        figures[name] = float(found[0])

    lines = [f"{cell}, input slew {slew:g} ns, load {load:g} pF", "figure           ngspice (ps)  Liberty (ps)"]
    for name, seconds in figures.items():
        table = f"{liberty[name] * 1e3:.2f}" if name in liberty else "-"
        lines.append(f"{name:<16} {seconds * 1e12:<13.2f} {table}")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 doc/examples/run_deck.py DECK CELL")
    try:
        run(*sys.argv[1:])
    except (LibertyError, RunError) as error:
        raise SystemExit(f"run_deck: {error}")
