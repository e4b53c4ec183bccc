"""Print what a Liberty file holds for one cell, as a Tcl dict, read with liberty-parser."""
import sys

from liberty.parser import parse_liberty


def tcl(value):
    return "{" + str(value) + "}"


def main(path, name):
    with open(path) as handle:
        library = parse_liberty(handle.read())
    cells = [cell for cell in library.get_groups("cell") if cell.args[0].strip('"') == name]
    if len(cells) != 1:
        raise SystemExit(f"read_liberty: {len(cells)} cells named {name} in {path}")
    cell = cells[0]
    words = ["area", tcl(cell["area"]), "cell_leakage_power", tcl(cell["cell_leakage_power"])]
    leakage = []
    for group in cell.get_groups("leakage_power"):
        leakage += [tcl(str(group["when"]).strip('"')), tcl(group["related_pg_pin"]), tcl(group["value"])]
    words += ["leakage", tcl(" ".join(leakage))]
    pins = []
    for pin in cell.get_groups("pin"):
        pins += [pin.args[0].strip('"'), str(pin["direction"])]
        for timing in pin.get_groups("timing"):
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                table = timing.get_group(kind).get_array("values")
                rows = " ".join(tcl(" ".join(str(value) for value in row)) for row in table)
                words += [f"{pin.args[0]}/{kind}", tcl(rows)]
    words += ["pins", tcl(" ".join(pins))]
    print(" ".join(words))


if __name__ == "__main__":
    main(*sys.argv[1:])
