"""Load limits of Liberty files: max_transition on every input, max_capacitance of every output
at the load where the slow corner's transition reaches max_transition, and indices that reach both."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "char"))
from liberty_read import Library, LibertyError, number, text_of

TOLERANCE_PCT = 1.0
TRANSITIONS = ("rise_transition", "fall_transition")


def max_transition(library):
    given = library.one(library.group, "default_max_transition")
    if given is None:
        library.fail("gives no default_max_transition")
    return number(given, f"{library.path}: default_max_transition")


def reach(table, limit):
    """The least load, over the input slews, at which the table reaches limit by linear
    interpolation between the loads that bracket it; None where no row reaches it."""
    least = None
    for slew, row in zip(table.index_1, table.values):
        for j, value in enumerate(row):
            if value < limit:
                continue
            if j == 0:
                raise LibertyError(f"the transition {value} ns at the least load, slew {slew} ns, "
                                   f"is already past {limit} ns")
            low, high = table.index_2[j - 1], table.index_2[j]
            crossing = low + (limit - row[j - 1]) / (value - row[j - 1]) * (high - low)
            least = crossing if least is None else min(least, crossing)
            break
    return least


def output_limits(library, limit):
    """{(cell, output): load} from the transition tables."""
    found = {}
    for name in library.logic():
        for output in library.outputs(name):
            least = None
            for arc in library.arcs(name):
                if arc.output != output:
                    continue
                for kind in TRANSITIONS:
                    try:
                        load = reach(arc.tables[kind], limit)
                    except LibertyError as error:
                        library.fail(f"{arc.related} to {output} {kind}: {error}", name)
                    if load is not None and (least is None or load < least):
                        least = load
            if least is None:
                library.fail(f"no transition of {output} reaches max_transition {limit} ns within its load index", name)
            found[name, output] = least
    return found


def pin_value(library, name, pin_name, key):
    for pin in library.cell(name).get_groups("pin"):
        if text_of(pin.args[0]) == pin_name:
            given = library.one(pin, key, name)
            if given is None:
                library.fail(f"{pin_name} states no {key}", name)
            return number(given, f"{library.path}: {name}: {pin_name} {key}")
    library.fail(f"has no pin {pin_name}", name)


def check(slow_path, paths):
    """Problems as lines; the slow corner's Liberty sets the limits of every file."""
    slow = Library(slow_path)
    limit = max_transition(slow)
    expected = output_limits(slow, limit)
    problems = []
    for path in paths:
        library = slow if path == slow_path else Library(path)
        try:
            if max_transition(library) != limit:
                problems.append(f"{path}: default_max_transition {max_transition(library)} ns, "
                                f"not the slow corner's {limit} ns")
            for name in library.logic():
                for pin in library.inputs(name):
                    value = pin_value(library, name, pin, "max_transition")
                    if value != limit:
                        problems.append(f"{path}: {name}: {pin} max_transition {value} ns, not {limit} ns")
                for arc in library.arcs(name):
                    for kind, table in arc.tables.items():
                        if table.index_1[-1] < limit:
                            problems.append(f"{path}: {name}: {arc.related} to {arc.output} {kind} slew index stops at "
                                            f"{table.index_1[-1]} ns, short of max_transition {limit} ns")
                for output in library.outputs(name):
                    value = pin_value(library, name, output, "max_capacitance")
                    if (name, output) not in expected:
                        problems.append(f"{path}: {name}: {output} is not in the slow corner's Liberty")
                        continue
                    reference = expected[name, output]
                    if abs(value - reference) > TOLERANCE_PCT / 100 * reference:
                        problems.append(f"{path}: {name}: {output} max_capacitance {value} pF, but the slow "
                                        f"corner's transition reaches {limit} ns at {reference:.4g} pF")
                    for arc in library.arcs(name):
                        top = min(table.index_2[-1] for table in arc.tables.values())
                        if arc.output == output and top < value:
                            problems.append(f"{path}: {name}: {arc.related} to {output} load index stops at "
                                            f"{top} pF, short of max_capacitance {value} pF")
        except LibertyError as error:
            problems.append(str(error))
    return expected, problems


def main(arguments):
    if len(arguments) < 1:
        raise SystemExit("usage: python3 tests/load_limits.py SLOW_LIBERTY [LIBERTY ...]")
    slow_path = arguments[0]
    try:
        expected, problems = check(slow_path, [slow_path, *arguments[1:]])
    except LibertyError as error:
        raise SystemExit(f"load_limits: {error}")
    for line in problems:
        print(f"load_limits: {line}")
    if problems:
        raise SystemExit(1)
    for (name, output), load in expected.items():
        print(f"{name} {output} {load:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
