import argparse
import math
import sys
import traceback
from dataclasses import dataclass
from fractions import Fraction
from itertools import product
from pathlib import Path

import klayout.db as db

from epsom.netlist import KIT_PREFIX
from epsom.rules import RuleError, load


class SeparationError(Exception):
    pass


# DISTANCE

def _point_to_segment(point, start, end):
    """Squared distance from a point to a segment, exact for integer coordinates."""
    dx, dy = end.x - start.x, end.y - start.y
    px, py = point.x - start.x, point.y - start.y
    length = dx * dx + dy * dy
    along = px * dx + py * dy
    if length == 0 or along <= 0:
        return px * px + py * py
    if along >= length:
        qx, qy = point.x - end.x, point.y - end.y
        return qx * qx + qy * qy
    cross = px * dy - py * dx
    return Fraction(cross * cross, length)


def _side(a, b, c):
    value = (b.x - a.x) * (c.y - a.y) - (b.y - a.y) * (c.x - a.x)
    return (value > 0) - (value < 0)


def _segments_cross(first, second):
    a, b, c, d = first.p1, first.p2, second.p1, second.p2
    return (_side(a, b, c) * _side(a, b, d) < 0) and (_side(c, d, a) * _side(c, d, b) < 0)


def _segment_distance(first, second):
    if _segments_cross(first, second):
        return 0
    return min(_point_to_segment(first.p1, second.p1, second.p2),
               _point_to_segment(first.p2, second.p1, second.p2),
               _point_to_segment(second.p1, first.p1, first.p2),
               _point_to_segment(second.p2, first.p1, first.p2))


def least_distance(first, second):
    """Least edge-to-edge Euclidean distance between two regions, in database units.
    Regions that overlap or touch are 0 apart."""
    if first.is_empty() or second.is_empty():
        raise SeparationError("a region to measure is empty")
    if not (first & second).is_empty():
        return 0.0
    edges = list(second.edges().each())
    least = min(_segment_distance(a, b) for a in first.edges().each() for b in edges)
    return math.sqrt(least)


def on_grid(distance, grid):
    """A distance rounded down to the grid, so that a diagonal gap just short of a limit
    never prints as the limit itself."""
    return math.floor(distance / grid + 1e-9) * grid


# SCHEMATIC

class _SchematicDevices(db.NetlistSpiceReaderDelegate):
    """Transistors of the schematic as four-terminal MOS devices of their model's class.

    CDL gives w and l in um without a unit, SPICE in metres with a suffix. No drawn
    transistor is a thousandth of a micrometre, so a value under 1e-3 is taken as metres."""

    def element(self, circuit, element, name, model, value, nets, params):
        if element != "M" or len(nets) != 4:
            self.error(f"{element}{name} is not a four-terminal transistor")
        model = model.lower()
        model = model[len(KIT_PREFIX):] if model.startswith(KIT_PREFIX) else model
        if "W" not in params or "L" not in params:
            self.error(f"M{name} needs w and l")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model)
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = model
            netlist.add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        count = params.get("M", 1.0)
        for key, scale in (("W", count), ("L", 1.0)):
            length = params[key] * 1e6 if params[key] < 1e-3 else params[key]
            device.set_parameter(key, length * scale)
        return True


def read_schematic(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SeparationError(f"{path}: no such schematic")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(_SchematicDevices()))
    except RuntimeError as error:
        raise SeparationError(f"{path}: {error}")
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise SeparationError(f"{path}: no subcircuit named {cell}")

    # Subcircuits the cell calls are flattened into it, and every other one is dropped,
    # so that a library file compares as the one cell.
    called, pending = set(), [circuit]
    while pending:
        for child in pending.pop().each_child():
            if child.name not in called:
                called.add(child.name)
                pending.append(child)
    for other in list(netlist.each_circuit()):
        if other.name != circuit.name and other.name not in called:
            netlist.remove(other)
    for name in called:
        child = netlist.circuit_by_name(name)
        if not any(child.each_device()) and not any(child.each_subcircuit()):
            raise SeparationError(f"{path}: {cell} calls {name}, which holds no device")
        netlist.flatten_circuit(child)
    netlist.combine_devices()
    return netlist, circuit


# LAYOUT

@dataclass
class Extraction:
    extractor: object
    circuit: object
    diffusions: list
    dbu: float

    def diffusion_of(self, net):
        """The source and drain regions of a layout net."""
        region = db.Region()
        for layer in self.diffusions:
            region += self.extractor.shapes_of_net(net, layer, True)
        return region.merged()


def _gate_width(gate, diffusion):
    """The width of a gate polygon: half the length it shares with its source and drain."""
    return (db.Edges(gate) & diffusion.edges()).length() / 2


def extract(gds, cell, rules):
    gds = Path(gds)
    if not gds.is_file():
        raise SeparationError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SeparationError(f"{gds}: {error}")
    top = layout.cell(cell)
    if top is None:
        raise SeparationError(f"{gds}: no cell named {cell}")

    def polygons(name):
        index = layout.find_layer(*rules.layer(name))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    def labels(*names):
        texts = db.Texts()
        for name in names:
            index = layout.find_layer(*rules.layer(name))
            if index is not None:
                texts += db.Texts(top.begin_shapes_rec(index))
        return texts

    # DERIVED LAYERS
    diff, poly, nwell = polygons("diff"), polygons("poly"), polygons("nwell")
    pwell = db.Region(top.bbox()) - nwell
    lower = (diff & polygons("nsdm")) - nwell
    upper = diff & polygons("psdm") & nwell
    lower_diffusion, upper_diffusion = lower - poly, upper - poly
    upper_gate = upper & poly & polygons("hvtp")

    # A gate narrower than the kit's models inside areaid.standardc is the kit's
    # special_nfet_01v8 or special_pfet_01v8_hvt, as Magic extracts it.
    devices = rules["devices"]
    least = devices["model_min_width"] / layout.dbu
    standard = polygons("areaid_sc")
    gates = {}
    for row, region, diffusion in (("lower", lower & poly, lower_diffusion),
                                   ("upper", upper_gate, upper_diffusion)):
        wide, narrow = db.Region(), db.Region()
        for gate in region.each_merged():
            alone = db.Region(gate)
            below = (_gate_width(gate, diffusion) < least - 1e-6
                     and not alone.inside(standard).is_empty())
            (narrow if below else wide).insert(gate)
        gates[row] = (wide, narrow)
    wide_gate, narrow_gate = gates["lower"]
    upper_gate, narrow_upper_gate = gates["upper"]

    # CONNECTIVITY
    extractor = db.LayoutToNetlist(cell, layout.dbu)
    layers = {
        "poly": poly, "licon": polygons("licon"), "li1": polygons("li1"),
        "mcon": polygons("mcon"), "met1": polygons("met1"), "nwell": nwell, "pwell": pwell,
        "lower_diffusion": lower_diffusion, "upper_diffusion": upper_diffusion,
        "wide_gate": wide_gate, "narrow_gate": narrow_gate, "upper_gate": upper_gate,
        "narrow_upper_gate": narrow_upper_gate,
    }
    for name, region in layers.items():
        extractor.register(region, name)
    texts = {
        "li1": labels("li1_label", "li1_pin"), "met1": labels("met1_label", "met1_pin"),
        "nwell": labels("nwell_label", "nwell_pin"), "pwell": labels("pwell_label", "pwell_pin"),
    }
    for name, collection in texts.items():
        extractor.register(collection, f"{name}_text")

    # DEVICES
    for model, gate, diffusion, well in (
            (devices["lower"], wide_gate, lower_diffusion, pwell),
            (devices["narrow_lower"], narrow_gate, lower_diffusion, pwell),
            (devices["upper"], upper_gate, upper_diffusion, nwell),
            (devices["narrow_upper"], narrow_upper_gate, upper_diffusion, nwell)):
        extractor.extract_devices(db.DeviceExtractorMOS4Transistor(model),
                                  {"SD": diffusion, "G": gate, "P": poly, "W": well})

    for name in layers:
        if not name.endswith("_gate"):
            extractor.connect(layers[name])
    for below, above in (("poly", "licon"), ("lower_diffusion", "licon"),
                         ("upper_diffusion", "licon"), ("licon", "li1"), ("li1", "mcon"),
                         ("mcon", "met1")):
        extractor.connect(layers[below], layers[above])
    for name, collection in texts.items():
        extractor.connect(layers[name], collection)
    extractor.extract_netlist()

    netlist = extractor.netlist()
    netlist.make_top_level_pins()
    netlist.combine_devices()
    circuit = netlist.circuit_by_name(cell)
    return Extraction(extractor, circuit, [lower_diffusion, upper_diffusion], layout.dbu)


# NET MAPPING

class NetMap:
    """Schematic nets to layout nets, from klayout.db's netlist comparer.

    Where the schematic has a symmetry that no label breaks, the comparer matches one of
    several equal nets by an arbitrary choice and warns. We then try every layout net so
    matched in a forced comparison and keep each assignment that still matches, so that
    a pair is measured at its worst. Layout nets are known by their cluster id, which
    extraction makes unique."""

    def __init__(self, extraction, schematic, cell):
        self.layout = extraction.circuit
        self.schematic = schematic
        self.cell = cell
        clusters = [net.cluster_id for net in self.layout.each_net()]
        if len(set(clusters)) != len(clusters):
            raise SeparationError(f"{cell}: layout nets share a cluster id")
        equal, reference = self._compare([])
        if not equal:
            raise SeparationError(f"{cell}: the layout does not match the schematic "
                                  f"({self._differences(reference)})")
        self.matched, self.uncertain, self.equals = {}, set(), []
        for pair in reference.each_net_pair(self.layout):
            layout_net, schematic_net = pair.first(), pair.second()
            if layout_net is None or schematic_net is None:
                continue
            self.matched[schematic_net.name] = layout_net.cluster_id
            if pair.status() != db.NetlistCrossReference.Match:
                self.uncertain.add(schematic_net.name)
                self.equals.append(layout_net.cluster_id)

    def _compare(self, forced):
        comparer = db.NetlistComparer()
        for cluster, schematic_name in forced:
            comparer.same_nets(self.layout.net_by_cluster_id(cluster),
                               self.schematic.net_by_name(schematic_name))
        reference = db.NetlistCrossReference()
        try:
            equal = comparer.compare(self.layout.netlist(), self.schematic.netlist(), reference)
        except RuntimeError as error:
            raise SeparationError(f"{self.cell}: the netlist comparer stopped: {error}")
        return equal, reference

    def _differences(self, reference):
        unmatched = (db.NetlistCrossReference.Mismatch, db.NetlistCrossReference.NoMatch)
        words = []
        for kind, pairs in (("net", reference.each_net_pair(self.layout)),
                            ("device", reference.each_device_pair(self.layout))):
            for pair in pairs:
                if pair.status() not in unmatched:
                    continue
                if pair.second() is not None:
                    words.append(f"schematic {kind} {pair.second().expanded_name()}")
                else:
                    words.append(f"layout {kind} {pair.first().expanded_name()}")
        if not words:
            return "no circuit pair was compared"
        shown = ", ".join(sorted(words)[:8])
        return f"unmatched: {shown}" + (", ..." if len(words) > 8 else "")

    def schematic_name(self, name):
        net = self.schematic.net_by_name(name)
        if net is None:
            raise SeparationError(f"{self.cell}: net {name} is not in the schematic")
        return net.name

    def layout_pairs(self, first, second):
        """Every pair of layout nets that may stand for two schematic nets."""
        names = [self.schematic_name(first), self.schematic_name(second)]
        for name, given in zip(names, (first, second)):
            if name not in self.matched:
                raise SeparationError(f"{self.cell}: net {given} has no layout net")
        choices = [self.equals if name in self.uncertain else [self.matched[name]]
                   for name in names]
        forced = names[0] in self.uncertain or names[1] in self.uncertain
        pairs = []
        for a, b in product(*choices):
            if a == b:
                continue
            if forced and not self._compare([(a, names[0]), (b, names[1])])[0]:
                continue
            pairs.append((self.layout.net_by_cluster_id(a), self.layout.net_by_cluster_id(b)))
        if not pairs:
            raise SeparationError(f"{self.cell}: nets {first} and {second} cannot be mapped "
                                  f"to the layout")
        return pairs


# CHECK

def run(gds, cell, schematic, pairs, figure, rules=None):
    """Each pair's least source or drain distance and the least of them all, in um."""
    rules = rules or load()
    if not pairs:
        raise SeparationError("no pair of nets to measure")
    extraction = extract(gds, cell, rules)
    netlist, circuit = read_schematic(schematic, cell)
    nets = NetMap(extraction, circuit, cell)
    grid = round(rules["grid"] / extraction.dbu)

    figures = {}
    for first, second in pairs:
        name = f"{first}_{second}_um"
        if name in figures or name == figure:
            raise SeparationError(f"figure {name} is named twice")
        distances = []
        for a, b in nets.layout_pairs(first, second):
            regions = []
            for net, given in ((a, first), (b, second)):
                region = extraction.diffusion_of(net)
                if region.is_empty():
                    raise SeparationError(f"{cell}: net {given} has no source or drain region")
                regions.append(region)
            distances.append(least_distance(*regions))
        figures[name] = round(on_grid(min(distances), grid) * extraction.dbu, 3)
    figures[figure] = min(figures.values())
    return figures


def _pair(text):
    names = text.split(",")
    if len(names) != 2 or not all(names) or names[0] == names[1]:
        raise argparse.ArgumentTypeError(f"{text!r} is not two different nets, as in X1,X3")
    return tuple(names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epsom.separation")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True, help="CDL or SPICE file with the subcircuit")
    parser.add_argument("--pair", type=_pair, action="append", default=[],
                        help="two nets, as in X1,X3; give one or more")
    parser.add_argument("--min-um", type=float, required=True)
    parser.add_argument("--figure", required=True, help="name of the least over all pairs")
    arguments = parser.parse_args(argv)

    try:
        if not math.isfinite(arguments.min_um) or arguments.min_um <= 0:
            raise SeparationError(f"--min-um {arguments.min_um} is not a positive distance")
        figures = run(arguments.gds, arguments.cell, arguments.schematic, arguments.pair,
                      arguments.figure)
    except (SeparationError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    # Any other failure is an error of the check too. Python's own exit status for it
    # would be 1, which reads as a pair under the limit.
    except Exception:
        traceback.print_exc()
        return 2

    status = 0
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
        if name != arguments.figure and value < arguments.min_um - 1e-9:
            print(f"{name}: {value:.3f} um is under the limit of {arguments.min_um:g} um",
                  file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
