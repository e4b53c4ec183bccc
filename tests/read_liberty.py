"""Print what a Liberty file holds for one cell, as a Tcl dict, read with liberty-parser."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "char"))
from liberty_read import Library, LibertyError, DELAYS, ENERGIES


def tcl(value):
    return "{" + str(value) + "}"


def rows(table):
    return " ".join(tcl(" ".join(repr(value) for value in row)) for row in table.values)


def main(path, name):
    library = Library(path)
    cell = library.cell(name)
    words = ["area", tcl(library.one(cell, "area", name)),
             "cell_leakage_power", tcl(library.one(cell, "cell_leakage_power", name))]
    leakage = []
    for group in cell.get_groups("leakage_power"):
        leakage += [tcl(str(library.one(group, key, name)).strip('"')) for key in ("when", "value")]
    words += ["leakage", tcl(" ".join(leakage))]
    if name in library.logic():
        library.leakage(name)
        for arc in library.arcs(name):
            for kind in DELAYS:
                table = " ".join(tcl(" ".join(str(value) for value in row)) for row in arc.tables[kind].values)
                words += [f"{arc.output}/{kind}", tcl(table)]
        # energies in pJ with loads in pF, each table by its arc, with its indices
        library.unit("capacitive_load_unit", "1,pf")
        library.unit("voltage_unit", "1V")
        for arc in library.arcs(name, energy=True):
            for kind in ENERGIES:
                table = arc.energies[kind]
                key = f"{arc.related}/{arc.output}/{kind}"
                words += [key, tcl(rows(table)),
                          f"{key}/index_1", tcl(" ".join(repr(value) for value in table.index_1)),
                          f"{key}/index_2", tcl(" ".join(repr(value) for value in table.index_2))]
    pins = []
    for pin, direction in library.pins(name).items():
        pins += [pin, direction]
    words += ["pins", tcl(" ".join(pins))]
    print(" ".join(words))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 tests/read_liberty.py LIBERTY CELL")
    try:
        main(*sys.argv[1:])
    except LibertyError as error:
        raise SystemExit(f"read_liberty: {error}")
