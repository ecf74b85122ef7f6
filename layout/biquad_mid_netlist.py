import argparse
import math
import pathlib
import re
import sys
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from krel import synthesis  # noqa: E402

CIRCUIT = ROOT / "circuit"
CELL = "biquad_mid"
SOURCE = CIRCUIT / "biquad_mid.spice"
LIBRARY = [CIRCUIT / "ota.spice", CIRCUIT / "negres.spice"]
SIZES = CIRCUIT / "sizes.spice"
OUTPUT = CIRCUIT / "biquad_mid_drawn.spice"

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh")
CAPACITOR = "cap_cmim"
WIRE_LOAD = "cparasitic"
UNITS_PER_SIDE = 4        # cmim units per node side, drawn in a common-centroid row
DRAWN_GRID = 10e-9        # finger widths and lengths, so that the PCells place contacts

FUNCTIONS = {"max": max, "min": min, "floor": math.floor, "ceil": math.ceil,
             "sqrt": math.sqrt, "abs": abs, "int": int}


class NetlistError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    parameters: dict
    group: str
    kind: str = ""


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    body: list = field(default_factory=list)


# READING

def logical_lines(text):
    """Lines without comments, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {line}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def words(line):
    """Words of a line, with name=value pairs whole and braces kept together."""
    line = re.sub(r"\s*=\s*", "=", line)
    result, current, depth = [], "", 0
    for character in line:
        if character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                result.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise NetlistError(f"unbalanced braces in: {line}")
    if current:
        result.append(current)
    return result


def assignments(items):
    pairs = {}
    for item in items:
        if "=" not in item:
            raise NetlistError(f"{item!r} is not name=value")
        name, value = item.split("=", 1)
        pairs[name.lower()] = value
    return pairs


def read_subcircuits(path):
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    subcircuits, current = {}, None
    for line in logical_lines(path.read_text()):
        items = words(line)
        keyword = items[0].lower()
        if keyword == ".subckt":
            positional = [item for item in items[2:] if "=" not in item]
            current = Subcircuit(items[1].lower(), [p.lower() for p in positional],
                                 assignments(item for item in items[2:] if "=" in item))
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.body.append(items)
    if current is not None:
        raise NetlistError(f"{path}: {current.name} has no .ends")
    return subcircuits


def read_parameters(path):
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    scope = {}
    for line in logical_lines(path.read_text()):
        items = words(line)
        if items[0].lower() == ".param":
            for name, value in assignments(items[1:]).items():
                scope[name] = evaluate(value, scope)
    return scope


# EVALUATION

NUMBER = re.compile(r"(?<![A-Za-z_0-9.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![A-Za-z_0-9])",
                    re.IGNORECASE)


def evaluate(expression, scope):
    """Value of a SPICE number or {expression} in the given parameters."""
    text = expression.strip().strip("'")
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = text.lower()

    def number(match):
        return repr(float(match.group(1)) * synthesis.SUFFIXES.get(match.group(2) or "", 1.0))

    python = NUMBER.sub(number, text)
    for name in re.findall(r"[a-z_][a-z_0-9]*", python):
        if name not in scope and name not in FUNCTIONS and not re.fullmatch(r"e\d*", name):
            raise NetlistError(f"{name!r} in {expression!r} is not a known parameter")
    try:
        value = eval(python, {"__builtins__": {}}, {**FUNCTIONS, **scope})  # noqa: S307
    except Exception as error:
        raise NetlistError(f"cannot evaluate {expression!r}: {error}") from error
    return float(value)


def on_grid(value, grid=DRAWN_GRID):
    return round(value / grid) * grid


# FLATTENING

def flatten(items, scope, net_of, prefix, group, library):
    """Devices of one element line, with nets and sizes resolved."""
    name = items[0].lower()
    positional = [item for item in items[1:] if "=" not in item]
    given = assignments(item for item in items[1:] if "=" in item)
    model = positional[-1].lower()
    nodes = [net_of(node.lower()) for node in positional[:-1]]
    flat_name = prefix + name if not prefix else prefix + "_" + name[1:]
    if model in library:
        subcircuit = library[model]
        if len(nodes) != len(subcircuit.ports):
            raise NetlistError(f"{flat_name} gives {len(nodes)} nodes to {model} "
                               f"with {len(subcircuit.ports)} ports")
        inner = dict(scope)
        for key, value in subcircuit.defaults.items():
            inner[key] = evaluate(given[key], scope) if key in given else evaluate(value, inner)
        unknown = set(given) - set(subcircuit.defaults)
        if unknown:
            raise NetlistError(f"{flat_name} sets {sorted(unknown)}, which {model} does not take")
        ports = dict(zip(subcircuit.ports, nodes))

        def inner_net(net):
            return ports.get(net, f"{flat_name}_{net}")

        devices = []
        for line in subcircuit.body:
            if line[0].lower() == ".param":
                for key, value in assignments(line[1:]).items():
                    inner[key] = evaluate(value, inner)
            elif line[0].lower().startswith("x"):
                devices += flatten(line, inner, inner_net, flat_name, group or flat_name, library)
            elif line[0].startswith("."):
                raise NetlistError(f"{model}: {line[0]} is not handled")
            else:
                raise NetlistError(f"{model}: {line[0]} is not a subcircuit instance")
        for device in devices:
            device.kind = device.kind or model
        return devices
    values = {key: evaluate(value, scope) for key, value in given.items()}
    group = group or flat_name
    if model == WIRE_LOAD:
        return []
    if model in MOS:
        fingers = int(round(values.get("ng", 1)))
        finger = on_grid(values["w"] / fingers)
        values.update(w=finger * fingers, l=on_grid(values["l"]), ng=fingers)
        return [Device(flat_name, model, nodes, values, group)]
    if model in RESISTORS:
        values.update(w=on_grid(values["w"]), l=on_grid(values["l"]))
        return [Device(flat_name, model, nodes, values, group)]
    if model == CAPACITOR:
        if abs(values["w"] - values["l"]) > 1e-9:
            raise NetlistError(f"{flat_name} is not square")
        side = synthesis.cmim_side(synthesis.cmim_capacitance(values["w"]) / UNITS_PER_SIDE)
        return [Device(f"{flat_name}_{unit + 1}", model, nodes, {"w": side, "l": side}, group)
                for unit in range(UNITS_PER_SIDE)]
    raise NetlistError(f"{flat_name}: {model} is neither a kit device nor a subcircuit")


def drawn_cell(source=SOURCE):
    """Ports and devices of the drawn cell, in the order of its source netlist."""
    library = {}
    for path in LIBRARY:
        library.update(read_subcircuits(path))
    cells = read_subcircuits(source)
    if CELL not in cells:
        raise NetlistError(f"{source} has no subcircuit {CELL}")
    cell = cells[CELL]
    scope = {**read_parameters(SIZES)}
    devices = []
    for line in cell.body:
        if line[0].lower() == ".param":
            for key, value in assignments(line[1:]).items():
                scope[key] = evaluate(value, scope)
        else:
            devices += flatten(line, scope, lambda net: net, "", "", library)
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError("flattening gave two devices the same name")
    return cell.ports, devices


# WRITING

def microns(value):
    return f"{value * 1e6:.4f}".rstrip("0").rstrip(".") + "u"


def device_line(device):
    nodes = " ".join(device.nodes)
    p = device.parameters
    if device.model in MOS:
        return (f"{device.name} {nodes} {device.model} w={microns(p['w'])} l={microns(p['l'])} "
                f"ng={p['ng']}\n+ as={p['as'] * 1e12:.4g}p ad={p['ad'] * 1e12:.4g}p "
                f"ps={microns(p['ps'])} pd={microns(p['pd'])}")
    return f"{device.name} {nodes} {device.model} w={microns(p['w'])} l={microns(p['l'])}"


def drawn_text(ports, devices):
    lines = [f"* Generated by layout/biquad_mid_netlist.py from circuit/{SOURCE.name}, "
             "do not edit.",
             "* Middle biquad as drawn: explicit sizes, no wire loads, "
             f"each cmim in {UNITS_PER_SIDE} units", "",
             f".subckt {CELL} {' '.join(ports)}"]
    group = None
    for device in devices:
        if device.group != group:
            group = device.group
            lines += ["", f"* {group.upper()}"]
        lines.append(device_line(device))
    lines += ["", f".ends {CELL}"]
    return "\n".join(lines) + "\n"


# EXTRACTED WIRING

WIRED_NODES = ["v2", "x4", "v3"]


def node_wiring(text, node):
    """Wiring capacitance per side of a differential node in an extracted netlist, in F.

    A side is its net and its cmim lead. A capacitance between the two sides counts twice,
    since the differential signal swings both of its ends. Capacitance between a net and its
    own lead is left out."""
    sides = {"p": {f"{node}p", f"{node}p_lead"}, "n": {f"{node}n", f"{node}n_lead"}}
    totals, seen = {"p": 0.0, "n": 0.0}, set()
    for line in logical_lines(text):
        items = line.split()
        if not items[0].lower().startswith("c"):
            continue
        if len(items) < 4:
            raise NetlistError(f"capacitor line {line!r} is short")
        ends = {items[1].lower(), items[2].lower()}
        try:
            value = evaluate(items[3], {})
        except NetlistError as error:
            raise NetlistError(f"capacitor line {line!r}: {error}") from error
        for letter, other in (("p", "n"), ("n", "p")):
            mine = ends & sides[letter]
            if not mine or len(mine) == 2:
                continue
            seen |= mine
            totals[letter] += 2 * value if ends & sides[other] else value
    for letter in "pn":
        if not seen & sides[letter]:
            raise NetlistError(f"no wiring capacitance on {node}{letter}")
    return totals


def print_wiring(path):
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    text = path.read_text()
    for node in WIRED_NODES:
        wiring = node_wiring(text, node)
        print(f"wiring_{node}p_ff = {wiring['p'] * 1e15:.1f}")
        print(f"wiring_{node}n_ff = {wiring['n'] * 1e15:.1f}")


def main():
    parser = argparse.ArgumentParser(description="Write the drawn middle biquad's schematic, "
                                     "or print the wiring of its nodes in an extracted netlist.")
    parser.add_argument("--source", type=pathlib.Path, default=SOURCE)
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--wiring", type=pathlib.Path, metavar="EXTRACTED")
    arguments = parser.parse_args()
    if arguments.wiring:
        print_wiring(arguments.wiring)
        return
    ports, devices = drawn_cell(arguments.source)
    arguments.output.write_text(drawn_text(ports, devices))
    print(f"Wrote {arguments.output}: {len(devices)} devices")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"biquad_mid_netlist: {error}", file=sys.stderr)
        sys.exit(1)
