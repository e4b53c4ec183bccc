"""Liberty files read with liberty-parser and checked for what our views and benches take from them."""
import math
import re
from collections import namedtuple
from itertools import product
from pathlib import Path

from liberty.parser import parse_liberty

DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")
UNITS_PW = {"W": 1e12, "mW": 1e9, "uW": 1e6, "nW": 1e3, "pW": 1.0, "fW": 1e-3}

Table = namedtuple("Table", "index_1 index_2 values")
Arc = namedtuple("Arc", "related output tables energies")


class LibertyError(Exception):
    pass


def text_of(value):
    return str(value).strip().strip('"').strip()


def number(value, what):
    try:
        result = float(text_of(value))
    except (TypeError, ValueError):
        raise LibertyError(f"{what} is '{value}', not a number")
    if not math.isfinite(result):
        raise LibertyError(f"{what} is {text_of(value)}, not a finite number")
    return result


def numbers(text, what):
    words = [word.strip() for word in text_of(text).replace("\\\n", "").split(",")]
    return [number(word, what) for word in words]


def write_atomic(path, text):
    """Write under a scratch name and rename, so that a failed run leaves no partial file."""
    scratch = f"{path}.partial"
    try:
        Path(scratch).write_text(text)
        Path(scratch).replace(path)
    except OSError as error:
        Path(scratch).unlink(missing_ok=True)
        raise LibertyError(f"cannot write {path}: {error}")


def state_when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


class Library:
    def __init__(self, path):
        self.path = str(path)
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LibertyError(f"cannot read the Liberty {path}: {error}")
        try:
            self.group = parse_liberty(text)
        except Exception as error:
            first = str(error).splitlines()[0] if str(error).strip() else type(error).__name__
            raise LibertyError(f"{path} cannot be read as Liberty: {first}")
        if getattr(self.group, "group_name", "") != "library":
            raise LibertyError(f"{path} holds no Liberty library group")
        self.cells = {}
        for cell in self.group.get_groups("cell"):
            name = text_of(cell.args[0]) if cell.args else ""
            if not name:
                raise LibertyError(f"{path}: a cell has no name")
            if name in self.cells:
                raise LibertyError(f"{path}: two cells are named {name}")
            self.cells[name] = cell

    def fail(self, problem, cell=None):
        raise LibertyError(f"{self.path}: {cell}: {problem}" if cell else f"{self.path}: {problem}")

    def one(self, group, key, cell=None):
        """The attribute's value, or None when it is not given."""
        values = group.get_attributes(key)
        if len(values) > 1:
            self.fail(f"{key} is given {len(values)} times in one {group.group_name} group", cell)
        return values[0] if values else None

    def unit(self, attribute, expected):
        given = self.one(self.group, attribute)
        text = ",".join(text_of(part) for part in given) if isinstance(given, list) else text_of(given)
        if given is None or text.replace(" ", "").lower() != expected.lower():
            self.fail(f"{attribute} is '{text if given is not None else 'not given'}', not {expected}")

    def leakage_scale(self):
        """The factor from leakage_power_unit to pW."""
        unit = self.one(self.group, "leakage_power_unit")
        match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([munpf]?W)", text_of(unit)) if unit is not None else None
        if not match:
            self.fail(f"gives no leakage_power_unit that can be read ('{unit}')")
        return float(match[1]) * UNITS_PW[match[2]]

    def cell(self, name):
        if name not in self.cells:
            self.fail(f"has no cell {name}")
        return self.cells[name]

    def pins(self, name):
        """{pin: direction} in the file's order."""
        found = {}
        for pin in self.cell(name).get_groups("pin"):
            pin_name = text_of(pin.args[0]) if pin.args else ""
            if not pin_name or pin_name in found:
                self.fail(f"a pin is unnamed or named twice ('{pin_name}')", name)
            direction = self.one(pin, "direction", name)
            if direction is None:
                self.fail(f"pin {pin_name} has no direction", name)
            found[pin_name] = text_of(direction)
        return found

    def inputs(self, name):
        return [pin for pin, direction in self.pins(name).items() if direction == "input"]

    def outputs(self, name):
        """Outputs with a function."""
        directions = self.pins(name)
        return [text_of(pin.args[0]) for pin in self.cell(name).get_groups("pin")
                if directions[text_of(pin.args[0])] == "output" and self.one(pin, "function", name) is not None]

    def logic(self):
        """Cells with an output that has a function, in the file's order; tap and fill have no pins."""
        names = []
        for name in self.cells:
            if self.outputs(name):
                names.append(name)
            elif self.pins(name):
                self.fail("has signal pins but no output with a function", name)
        return names

    def table(self, group, kind, name, what):
        tables = group.get_groups(kind)
        if len(tables) != 1:
            self.fail(f"{what} has {len(tables)} {kind} tables", name)
        table = tables[0]
        where = f"{what} {kind}"
        indices = []
        for key in ("index_1", "index_2"):
            given = self.one(table, key, name)
            if not isinstance(given, list) or len(given) != 1:
                self.fail(f"{where} gives no {key} of its own", name)
            index = numbers(given[0], f"{self.path}: {name}: {where} {key}")
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                self.fail(f"{where} {key} does not increase", name)
            indices.append(index)
        rows = self.one(table, "values", name)
        if not isinstance(rows, list):
            rows = [] if rows is None else [rows]
        values = [numbers(row, f"{self.path}: {name}: a value of {where}") for row in rows]
        shape = (len(values), max((len(row) for row in values), default=0))
        if shape != (len(indices[0]), len(indices[1])) or any(len(row) != shape[1] for row in values):
            counts = ", ".join(str(len(row)) for row in values) or "no"
            self.fail(f"{where} holds {len(values)} rows of {counts} values under a "
                      f"{len(indices[0])} by {len(indices[1])} index", name)
        return Table(indices[0], indices[1], values)

    def arcs(self, name, energy=False):
        """Exactly one timing group per input and output, in the file's order; with energy, also
        exactly one internal_power group per arc."""
        inputs = self.inputs(name)
        outputs = self.outputs(name)
        arcs = {}
        energies = {}
        for pin in self.cell(name).get_groups("pin"):
            pin_name = text_of(pin.args[0])
            for timing in pin.get_groups("timing"):
                related = self.one(timing, "related_pin", name)
                related = None if related is None else text_of(related)
                if pin_name not in outputs:
                    self.fail(f"{pin_name} has a timing group but is not an output with a function", name)
                if related not in inputs:
                    self.fail(f"a timing group of {pin_name} is related to '{related}', which is not an input", name)
                if (related, pin_name) in arcs:
                    self.fail(f"{related} to {pin_name} has two timing groups", name)
                what = f"{related} to {pin_name}"
                arcs[related, pin_name] = {kind: self.table(timing, kind, name, what) for kind in DELAYS}
            # input pins' own internal_power is no arc
            if not energy or pin_name not in outputs:
                continue
            for power in pin.get_groups("internal_power"):
                related = self.one(power, "related_pin", name)
                related = None if related is None else text_of(related)
                if related not in inputs:
                    self.fail(f"an internal_power group of {pin_name} is related to '{related}', "
                              "which is not an input to an output", name)
                if (related, pin_name) in energies:
                    self.fail(f"{related} to {pin_name} has two internal_power groups", name)
                what = f"{related} to {pin_name} internal_power"
                energies[related, pin_name] = {kind: self.table(power, kind, name, what) for kind in ENERGIES}

        for output in outputs:
            for related in inputs:
                if (related, output) not in arcs:
                    self.fail(f"has no timing arc from {related} to {output}", name)
                if energy and (related, output) not in energies:
                    self.fail(f"{related} to {output} has no internal_power group", name)
        return [Arc(related, output, tables, energies.get((related, output)))
                for (related, output), tables in arcs.items()]

    def parse_when(self, when, inputs, name):
        levels = {}
        for term in re.split(r"[&*]", when):
            match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
            if not match:
                self.fail(f"cannot read the when '{when}': only pins and !pins joined by & are allowed", name)
            pin = match[2]
            if pin not in inputs:
                self.fail(f"the when '{when}' names {pin}, which is not an input", name)
            if pin in levels:
                self.fail(f"the when '{when}' names {pin} twice", name)
            levels[pin] = 0 if match[1] else 1
        unset = [pin for pin in inputs if pin not in levels]
        if unset:
            self.fail(f"the when '{when}' leaves {', '.join(unset)} unset", name)
        return tuple((pin, levels[pin]) for pin in inputs)

    def leakage(self, name):
        """{state: pW} with states as ((pin, level), ...) in the inputs' order, in the file's order
        of first appearance. Each group holds one state's total over every supply, so a group
        per supply pin (related_pg_pin) is refused, as is a missing or repeated state or one
        below 0."""
        inputs = self.inputs(name)
        scale = self.leakage_scale()
        groups = self.cell(name).get_groups("leakage_power")
        if not groups:
            self.fail("has no leakage_power group", name)
        states = {}
        for group in groups:
            when, supply, value = (self.one(group, key, name) for key in ("when", "related_pg_pin", "value"))
            if when is None:
                self.fail("has a leakage_power group with no when", name)
            when = text_of(when)
            state = self.parse_when(when, inputs, name)
            if supply is not None:
                self.fail(f"the leakage_power group when '{when}' is for {text_of(supply)} alone, "
                          "not the state's total", name)
            if state in states:
                self.fail(f"two leakage_power groups when '{when}'", name)
            if value is None:
                self.fail(f"the leakage_power group when '{when}' has no value", name)
            watts = number(value, f"{self.path}: {name}: leakage when '{when}'")
            if watts < 0:
                self.fail(f"leakage when '{when}' is {text_of(value)}, below 0", name)
            states[state] = watts * scale

        for levels in product((0, 1), repeat=len(inputs)):
            state = tuple(zip(inputs, levels))
            if state not in states:
                self.fail(f"has no leakage_power group when '{state_when(state)}'", name)
        return states

    def cell_leakage(self, name):
        """cell_leakage_power in pW of a cell with states. Our Liberty writer gives the greatest
        state's total, and it writes both to six significant digits, so they must agree to six.
        It is kept out of leakage() because the leakage_op tests build Liberty without one."""
        states = self.leakage(name)
        given = self.one(self.cell(name), "cell_leakage_power", name)
        if given is None:
            self.fail("has leakage_power groups but no cell_leakage_power", name)
        total = number(given, f"{self.path}: {name}: cell_leakage_power")
        if total < 0:
            self.fail(f"cell_leakage_power is {text_of(given)}, below 0", name)
        total *= self.leakage_scale()
        worst = max(states, key=states.get)
        if f"{total:.6g}" != f"{states[worst]:.6g}":
            self.fail(f"cell_leakage_power is {total:.6g} pW, not the greatest state's "
                      f"{states[worst]:.6g} pW (when '{state_when(worst)}')", name)
        return total
