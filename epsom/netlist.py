import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from epsom.rules import nm

KIT_PREFIX = "sky130_fd_pr__"
SCALE = {"": 1.0, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3}
IGNORED_PARAMETERS = {"sa", "sb", "sd", "topography", "area", "perim", "ad", "as", "pd", "ps",
                      "nrd", "nrs"}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    row: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int
    line: int

    def diffusion_nets(self):
        return (self.drain, self.source)


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    path: str


def _where(path, number):
    return f"{path}:{number}"


def _logical_lines(text, path):
    """Join continuation lines; yield (first line number, text)."""
    current = None
    start = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"{_where(path, number)}: continuation with nothing to continue")
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


def _length(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{where}: cannot read the length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def _row(model, width, where, name, rules):
    """The row of a device, and a width its model covers."""
    devices = rules["devices"]
    narrow = {devices["narrow_lower"]: "lower", devices["narrow_upper"]: "upper"}
    if model in narrow:
        least, below = nm(devices["drc_min_width"]), nm(devices["model_min_width"])
        if not least <= width < below:
            raise NetlistError(f"{where}: {name} is a {model} of {width / 1000:g} um; it is drawn "
                               f"from {least / 1000:g} um up to, not including, {below / 1000:g} um")
        return narrow[model]
    rows = {devices["lower"]: "lower", devices["upper"]: "upper"}
    if model not in rows:
        raise NetlistError(f"{where}: {name} is a {model}, which the synthesiser does not draw "
                           f"(only {devices['lower']}, {devices['narrow_lower']}, "
                           f"{devices['upper']} and {devices['narrow_upper']})")
    return rows[model]


def _device(fields, number, path, rules):
    where = _where(path, number)
    name = fields[0]
    if name[0].lower() not in "mx":
        raise NetlistError(f"{where}: {name} is not a transistor, which is all the synthesiser draws")
    positional = [f for f in fields[1:] if "=" not in f]
    parameters = [f for f in fields[1:] if "=" in f]
    if len(positional) != 5:
        raise NetlistError(f"{where}: {name} needs drain, gate, source, bulk and a model")
    drain, gate, source, bulk, model = positional
    model = model[len(KIT_PREFIX):] if model.startswith(KIT_PREFIX) else model
    devices = rules["devices"]
    values = {}
    for parameter in parameters:
        key, _, value = parameter.partition("=")
        key = key.lower()
        if key in IGNORED_PARAMETERS:
            continue
        if key in ("mult", "nf") and value == "1":
            continue
        if key not in ("w", "l", "m") or not value:
            raise NetlistError(f"{where}: {name} has a parameter the reader does not know: {parameter}")
        values[key] = value
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{where}: {name} needs w and l")
    width = nm(_length(values["w"], where))
    length = nm(_length(values["l"], where))
    count = values.get("m", "1")
    if not count.isdigit() or int(count) < 1:
        raise NetlistError(f"{where}: {name} has m={count}, which is not a whole number of devices")
    if length != nm(devices["gate_length"]):
        raise NetlistError(f"{where}: {name} has l={length / 1000:g} um; only "
                           f"{devices['gate_length']} um gates are drawn")
    row = _row(model, width, where, name, rules)
    base = Device(name, row, model, drain, gate, source, bulk, width, length, number)
    try:
        fold(base, rules)
    except NetlistError as error:
        raise NetlistError(f"{where}: {error}")
    if int(count) == 1:
        return [base]
    return [replace(base, name=f"{name}_m{k}") for k in range(int(count))]


def read(path, cell, rules):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist")
    return parse(text, cell, rules, str(path))


def parse(text, cell, rules, path="<netlist>"):
    """The subcircuit named cell. Only its own lines are read as devices, so a library
    file such as the kit's CDL may hold devices that the synthesiser does not draw."""
    found = {}
    current = None
    for number, line in _logical_lines(text, path):
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        head = fields[0].lower()
        where = _where(path, number)
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {current[0].name}")
            if len(fields) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            ports = [f for f in fields[2:] if "=" not in f]
            current = (Subcircuit(fields[1], ports, [], path), [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            found[current[0].name] = current
            current = None
        elif head in (".end", ".global"):
            continue
        elif current is not None and head[0].isalpha():
            current[1].append((number, fields))
        else:
            raise NetlistError(f"{where}: the reader does not understand this line: {line}")
    if current is not None:
        raise NetlistError(f"{path}: .SUBCKT {current[0].name} has no .ENDS")
    if cell not in found:
        raise NetlistError(f"{path}: no subcircuit named {cell}")
    subcircuit, lines = found[cell]
    for number, fields in lines:
        subcircuit.devices.extend(_device(fields, number, path, rules))
    if not subcircuit.devices:
        raise NetlistError(f"{path}: {cell} has no transistors")
    return subcircuit


def fingers(subcircuit, rules):
    """Every device of a subcircuit folded to fit its row."""
    return [finger for device in subcircuit.devices for finger in fold(device, rules)]


def fold(device, rules):
    """Split a device into the fewest equal fingers that fit its row, each on the grid."""
    devices = rules["devices"]
    limit = nm(devices[f"{device.row}_max_width"])
    least = nm(devices["model_min_width"])
    if device.model in (devices["narrow_lower"], devices["narrow_upper"]):
        least = nm(devices["drc_min_width"])
    grid = rules.grid_nm
    if device.width < least:
        raise NetlistError(f"{device.name} is {device.width / 1000:g} um wide; "
                           f"the kit's models start at {least / 1000:g} um")
    if device.width % grid:
        raise NetlistError(f"{device.name} is {device.width / 1000:g} um wide, off the "
                           f"{grid / 1000:g} um grid")
    count = math.ceil(device.width / limit)
    if device.width < count * least:
        raise NetlistError(f"{device.name} is {device.width / 1000:g} um wide: one finger is over "
                           f"the {limit / 1000:g} um row limit and {count} fingers would be under "
                           f"{least / 1000:g} um, so no legal fold exists")
    # Equal fingers are rounded to the grid, so the drawn total may differ from the
    # schematic by half a grid step a finger, well inside LVS's tolerance.
    finger = int(round(device.width / count / grid)) * grid
    if count == 1:
        return [device]
    return [replace(device, name=f"{device.name}_f{k}", width=finger) for k in range(count)]
