"""Print a Liberty cell's simple attributes and each pin's, as a Tcl dict: cell {KEY VALUE ...} pins {PIN {KEY VALUE ...}}."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "char"))
from liberty_read import Library, LibertyError, text_of


def words(group):
    pairs = []
    for attribute in group.attributes:
        value = attribute.value
        if isinstance(value, list):
            continue
        pairs += [attribute.name, "{" + text_of(value) + "}"]
    return " ".join(pairs)


def main(path, name):
    library = Library(path)
    cell = library.cell(name)
    pins = []
    for pin in cell.get_groups("pin"):
        pins += [text_of(pin.args[0]), "{" + words(pin) + "}"]
    print(f"cell {{{words(cell)}}} pins {{{' '.join(pins)}}}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 tests/liberty_attributes.py LIBERTY CELL")
    try:
        main(*sys.argv[1:])
    except LibertyError as error:
        raise SystemExit(f"liberty_attributes: {error}")
