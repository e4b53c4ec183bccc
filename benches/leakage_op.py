#!/usr/bin/env python3
"""Liberty leakage per state against a plain ngspice .op set up from each state's `when` alone."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
from liberty_read import Library, LibertyError, number, state_when

LIMIT_PCT = 5.0
FLOOR_PW = 0.001
FLOOR_MISS_PW = 0.05
FAILURE = re.compile(r"^\s*error|\serror[: ]|aborted|singular matrix|timestep too small|iteration limit|"
                     r"no such vector|not found|could not find|unable to open|unknown subckt|cannot open", re.I)


class BenchError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the {what} {path}: {error}")


def text_of(value):
    return str(value).strip().strip('"').strip()


# Cells with their supplies, input supplies and leakage per state (pW, the total over supplies)
def leakage_cells(library):
    logic = library.logic()
    found = {}
    for name, cell in library.cells.items():
        if name not in logic:
            if cell.get_groups("leakage_power"):
                library.fail("has leakage_power groups but no output with a function", name)
            continue
        supplies, grounds = [], []
        for pin in cell.get_groups("pg_pin"):
            kind = library.one(pin, "pg_type", name)
            if kind is None:
                library.fail(f"pg_pin {text_of(pin.args[0])} has no pg_type", name)
            kind = text_of(kind)
            (grounds if "ground" in kind else supplies).append(text_of(pin.args[0]))
        directions = library.pins(name)
        inputs, others = {}, []
        for pin in cell.get_groups("pin"):
            pin_name = text_of(pin.args[0])
            if directions[pin_name] == "input":
                supply = library.one(pin, "related_power_pin", name)
                if supply is None:
                    library.fail(f"input {pin_name} has no related_power_pin", name)
                inputs[pin_name] = text_of(supply)
            else:
                others.append(pin_name)
        states = library.leakage(name)
        found[name] = dict(supplies=supplies, grounds=grounds, inputs=inputs, others=others, states=states)
    if not found:
        library.fail("has no cell with an output that has a function")
    return found


# Port order of every subckt, following .include lines
def subckt_ports(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return {}
    seen.add(path)
    text = re.sub(r"\n\+", " ", read_text(path, "netlist"))
    ports = {}
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
        elif keyword in (".include", ".inc") and len(words) > 1:
            other = Path(words[1].strip("'\""))
            ports.update(subckt_ports(other if other.is_absolute() else path.parent / other, seen))
    return ports


def state_code(state):
    return "_".join(f"{pin}{level}" for pin, level in state) or "none"


def deck_lines(name, cell, ports, state, volts, header, netlist):
    levels = dict(state)
    lines = [f"* leakage_op: {name} when {state_when(state)}, plain .op with no .nodeset",
             f'.include "{header}"', f'.include "{netlist}"']
    nodes = []
    for port in ports:
        if port in cell["grounds"]:
            nodes.append("0")
        elif port in cell["supplies"]:
            lines.append(f"v{port} {port} 0 {volts[port]}")
            nodes.append(port)
        elif port in cell["inputs"]:
            level = volts[cell["inputs"][port]] if levels[port] else 0
            lines.append(f"v{port} {port} 0 {level}")
            nodes.append(port)
        elif port in cell["others"]:
            nodes.append(port)
        else:
            raise BenchError(f"{name}: the subckt's port {port} is neither a pin nor a pg_pin in the Liberty")
    lines.append(f"xdut {' '.join(nodes)} {name}")
    lines += [".control", "set num_threads=1", "op"]
    for supply in cell["supplies"]:
        lines += [f"let i_{supply} = i(v{supply})", f'echo "result i_{supply} $&i_{supply}"']
    lines += [".endc", ".end"]
    return lines


def run_ngspice(folder, deck, environment):
    log = folder / (Path(deck).stem + ".log")
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=environment)
    except OSError as error:
        raise BenchError(f"ngspice could not run {folder / deck}: {error}")
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {folder / deck} (exit {done.returncode}): {bad[0] if bad else 'see ' + str(log)}")
    results = {}
    for match in re.finditer(r"(?m)^result (\w+) (\S+)\s*$", text):
        results[match[1]] = match[2]
    return results, log


# The kit's start-up file loads the OSDI models. signoff gives its own through SPICE_USERINIT_DIR,
# which ngspice passes over when the run folder holds one, so it is copied only outside signoff.
def spice_environment(folder):
    environment = dict(os.environ)
    if environment.get("SPICE_USERINIT_DIR"):
        return environment
    if not environment.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
    init = Path(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    try:
        shutil.copyfile(init, folder / ".spiceinit")
    except OSError as error:
        raise BenchError(f"cannot copy the kit's {init}: {error}")
    environment["PDK"] = "ihp-sg13g2"
    return environment


def error_pct(simulated, liberty):
    difference = abs(simulated - liberty)
    # below 1 fW a ratio means nothing, so a miss of FLOOR_MISS_PW is scaled to the limit
    if abs(liberty) < FLOOR_PW:
        error = difference / FLOOR_MISS_PW * LIMIT_PCT
    else:
        error = difference / abs(liberty) * 100.0
    if not math.isfinite(error):
        raise BenchError(f"the error of {simulated} pW against {liberty} pW is not a finite number")
    return error


def worst_errors(rows):
    """{cell: greatest error} over (cell, error) rows."""
    worst = {}
    for name, error in rows:
        worst[name] = error if name not in worst else max(worst[name], error)
    return worst


def bench(liberty, netlist, header, vdd, vddl, folder):
    library = Library(liberty)
    for path, what in ((netlist, "netlist"), (header, "header")):
        read_text(path, what)
    cells = leakage_cells(library)
    ports = subckt_ports(netlist)
    missing = [name for name in cells if name.lower() not in ports]
    if missing:
        raise BenchError(f"the netlist {netlist} has no subckt for {', '.join(missing)}")
    # every cell of the netlist with a signal port must have its states in the Liberty
    supplies = {text_of(pin.args[0]) for cell in library.cells.values() for pin in cell.get_groups("pg_pin")}
    unlisted = [name for name, port_list in ports.items()
                if name not in {cell.lower() for cell in cells} and set(port_list) - supplies]
    if unlisted:
        raise BenchError(f"the netlist {netlist} holds {', '.join(unlisted)}, which {liberty} gives no leakage for")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = spice_environment(folder)
    volts = {"VDDH": vdd, "VDDL": vddl}

    rows = ["cell,when,liberty_pw,op_pw,error_pct"]
    errors = []
    for name, cell in cells.items():
        unknown = [supply for supply in cell["supplies"] + list(cell["inputs"].values()) if supply not in volts]
        if unknown:
            raise BenchError(f"{name}: no voltage is known for the supply {unknown[0]}")
        for state, expected in cell["states"].items():
            deck = f"{name}_{state_code(state)}.sp"
            lines = deck_lines(name, cell, ports[name.lower()], state,
                               volts, Path(header).resolve(), Path(netlist).resolve())
            (folder / deck).write_text("\n".join(lines) + "\n")
            results, log = run_ngspice(folder, deck, environment)

            power = 0.0
            for supply in cell["supplies"]:
                current = results.get(f"i_{supply}")
                if current is None:
                    raise BenchError(f"ngspice gave no current for {supply} in {log}")
                power -= number(current, f"the current of {supply} in {log}") * volts[supply] * 1e12
            error = error_pct(power, expected)
            errors.append((name, error))
            rows.append(f"{name},{state_when(state)},{expected:.6g},{power:.6g},{error:.4g}")

    (folder / "states.csv").write_text("\n".join(rows) + "\n")
    worst = worst_errors(errors)
    print(f"worst_error_pct = {max(worst.values()):.4g}")
    for name, error in worst.items():
        print(f"{name}_error_pct = {error:.4g}")


def arguments():
    parser = argparse.ArgumentParser(description="Liberty leakage per state against a plain .op")
    parser.add_argument("--liberty")
    parser.add_argument("--netlist")
    parser.add_argument("--header")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddl", type=float)
    parser.add_argument("--folder")
    given = parser.parse_args()

    environment = os.environ
    if given.liberty is None and environment.get("SIGNOFF_CORNER"):
        given.liberty = str(ROOT / "build" / "lib" / f"ts33_{environment['SIGNOFF_CORNER']}.lib")
    for key, name in (("netlist", "NETLIST"), ("header", "HEADER"), ("folder", "DIR"), ("vdd", "VDD"), ("vddl", "VDDL")):
        if getattr(given, key) is None and environment.get(f"SIGNOFF_{name}"):
            value = environment[f"SIGNOFF_{name}"]
            setattr(given, key, number(value, f"SIGNOFF_{name}") if key in ("vdd", "vddl") else value)
    unset = [key for key in ("liberty", "netlist", "header", "vdd", "vddl", "folder") if getattr(given, key) is None]
    if unset:
        raise BenchError(f"no {', '.join(unset)} given, by option or by signoff's environment")
    return given


def main():
    try:
        given = arguments()
        bench(given.liberty, given.netlist, given.header, given.vdd, given.vddl, given.folder)
    except (BenchError, LibertyError) as error:
        print(f"leakage_op: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
