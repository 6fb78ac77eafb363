import itertools
import math
from dataclasses import dataclass, field

import networkx as nx

from epsom import euler
from epsom.geometry import Spacing, fixed_shapes, pin_segments
from epsom.netlist import fold
from epsom.rules import nm

ROWS = ("lower", "upper")

# Search sizes, by count: arrangements of one row's trails, the best of them kept
# for the merge, and merged placements whose pin tracks are checked.
ARRANGEMENTS = 400
ROW_CHOICES = 12
PIN_CHECKS = 48


class PlaceError(Exception):
    pass


@dataclass
class Gate:
    device: object
    row: str
    net: str
    left: str
    right: str
    width: int


@dataclass
class Column:
    lower: Gate = None
    upper: Gate = None
    x: int = 0
    pad_x: int = 0
    pad_row: str = "lower"
    pad_left: int = 0
    pad_right: int = 0

    @property
    def net(self):
        return (self.lower or self.upper).net

    def gates(self):
        return [(row, gate) for row, gate in (("lower", self.lower), ("upper", self.upper)) if gate]


@dataclass
class Region:
    row: str
    net: str
    left: int
    right: int
    contacted: bool
    width: int
    kind: str = "shared"
    contact_x: int = None


@dataclass
class Placement:
    strips: dict
    columns: list
    regions: list
    width: int
    sites: int
    compacted_sites: int
    contact_rows: int = 1
    npc: tuple = None
    contact_y: dict = None
    used_width: int = 0
    offset: int = 0
    widenings: list = field(default_factory=list)

    def summary(self):
        order = {row: [[g.device.name for g in strip] for strip in self.strips[row]] for row in ROWS}
        return {"sites": self.sites, "width_um": self.width / 1000, "rows": order,
                "contact_rows": self.contact_rows, "offset_um": self.offset / 1000,
                "columns": [{"x_um": c.x / 1000, "lower": c.lower.device.name if c.lower else None,
                             "upper": c.upper.device.name if c.upper else None,
                             "contact_x_um": c.pad_x / 1000, "contact_row": c.pad_row}
                            for c in self.columns]}


class NetUse:
    """How each net is used, which decides whether a shared diffusion needs a contact."""

    def __init__(self, subcircuit, fingers):
        self.ports = set(subcircuit.ports)
        self.gates = {d.gate for d in fingers}
        self.terminals = {}
        for device in fingers:
            for net in device.diffusion_nets():
                self.terminals[net] = self.terminals.get(net, 0) + 1

    def needs_contact(self, net):
        return net in self.ports or net in self.gates or self.terminals.get(net, 0) != 2


def fingers_of(subcircuit, rules):
    result = []
    for device in subcircuit.devices:
        result.extend(fold(device, rules))
    return result


# ROW ARRANGEMENTS

def _strips(trails, order, flips):
    strips = []
    for index, flip in zip(order, flips):
        trail = trails[index]
        if flip:
            trail = [(d, b, a) for d, a, b in reversed(trail)]
        strips.append([Gate(d, d.row, d.gate, a, b, d.width) for d, a, b in trail])
    return strips


def arrangements(fingers, row, limit):
    devices = [d for d in fingers if d.row == row]
    if not devices:
        return [[]]
    result, seen = [], set()
    for trails in euler.trail_covers(devices):
        for order in itertools.permutations(range(len(trails))):
            for flips in itertools.product((False, True), repeat=len(trails)):
                strips = _strips(trails, order, flips)
                key = tuple(tuple((g.device.name, g.left) for g in s) for s in strips)
                if key in seen:
                    continue
                seen.add(key)
                result.append(strips)
                if len(result) >= limit:
                    return result
    return result


# GAPS AND COMPACTION

class Geometry:
    """Distances of the row template in nanometres."""

    def __init__(self, rules):
        r = rules.rule_nm
        t = rules["template"]
        g = rules["gaps"]
        self.rules = rules
        self.site = nm(t["site_width"])
        self.half_gate = nm(rules["devices"]["gate_length"]) // 2
        self.shared_uncontacted = nm(g["shared_uncontacted"])
        self.shared_contacted = nm(g["shared_contacted"])
        self.shared_step = nm(g["shared_step"])
        self.diffusion_break = nm(g["diffusion_break"])
        self.edge = nm(g["edge"])
        self.end_extension = self.edge - nm(t["diff_to_edge"]) - self.half_gate
        self.poly_space = r("poly.2")
        self.poly_to_edge = nm(t["poly_to_edge"])
        self.pad_half = (r("licon.1") + 2 * r("licon.8")) // 2
        self.li_pad_half = r("licon.1") // 2 + r("li.5")
        self.li_space = r("li.3")
        one = [nm(y) for y in t["one_row_contact_y"]]
        two = [nm(y) for y in t["two_row_contact_y"]]
        self.contact_rows = {1: {"lower": one[0], "upper": one[0]},
                             2: {"lower": two[0], "upper": two[1]}}
        self.npc = {1: tuple(nm(y) for y in t["npc_one_row"]),
                    2: tuple(nm(y) for y in t["npc_two_rows"])}
        upper_licon_top = two[1] + r("licon.1") // 2
        self.two_row_width = nm(t["upper_diff_top"]) - upper_licon_top - r("licon.9")

    def two_rows(self, fingers):
        """Whether every upper finger leaves room for poly contacts in an upper row."""
        return all(f.width <= self.two_row_width for f in fingers if f.row == "upper")

    def gap(self, a, b, contacted):
        if a.right != b.left:
            return self.diffusion_break
        if a.width != b.width:
            return self.shared_step
        return self.shared_contacted if contacted else self.shared_uncontacted


class Compactor:
    """Least x of each column and poly contact, placed left to right.

    With two contact rows, a column that has only an upper gate takes its poly
    contact in the upper row; every other column takes it in the lower row, and a
    column with both gates runs its poly through the upper row.
    """

    def __init__(self, strips, use, geometry, two_rows):
        self.use = use
        self.g = geometry
        self.two_rows = two_rows
        self.strip_of = {}
        for row in ROWS:
            for number, strip in enumerate(strips.get(row, [])):
                for gate in strip:
                    self.strip_of[id(gate)] = number

    def start(self):
        g = self.g
        empty = (g.poly_to_edge - g.poly_space, None)
        return {"lower": None, "upper": None}, {"lower": empty, "upper": empty}

    def contact_row(self, column):
        return "upper" if self.two_rows and column.lower is None else "lower"

    def step(self, state, column, mode="right"):
        """The state after one more column; sets the column's x and poly contact.

        In mode "right" the poly contact sits as far left as it can, which may still
        be right of the gate. In mode "left" the gate moves right if it must so that
        the contact sits at or left of it, which keeps the contact row clear for the
        next column.
        """
        g = self.g
        last, contacts = state
        x = 0
        for row, gate in column.gates():
            if last[row] is None:
                x = max(x, g.edge)
                continue
            before, before_x = last[row]
            if self.strip_of[id(before)] != self.strip_of[id(gate)]:
                gap = g.diffusion_break
            else:
                gap = g.gap(before, gate, self.use.needs_contact(gate.left))
            x = max(x, before_x + gap)
        row = self.contact_row(column)
        crossed = [r for r in ROWS if r != row and self.two_rows and column.lower and column.upper]
        for other in [row] + crossed:
            x = max(x, contacts[other][0] + g.poly_space + g.half_gate)
        previous_right, previous_pad = contacts[row]
        least_pad = max(previous_right + g.poly_space + g.pad_half,
                        g.li_space // 2 + g.li_pad_half)
        if previous_pad is not None:
            least_pad = max(least_pad, previous_pad + 2 * g.li_pad_half + g.li_space)
        overhang = g.pad_half - g.half_gate
        if mode == "left":
            x = max(x, least_pad + overhang)
            pad = least_pad
        else:
            pad = max(least_pad, x - overhang)
        column.x = x
        column.pad_x = pad
        column.pad_row = row
        column.pad_left = min(x - g.half_gate, pad - g.pad_half)
        column.pad_right = max(x + g.half_gate, pad + g.pad_half)
        last = dict(last)
        for gate_row, gate in column.gates():
            last[gate_row] = (gate, x)
        contacts = dict(contacts)
        contacts[row] = (column.pad_right, pad)
        for other in crossed:
            contacts[other] = (x + g.half_gate, contacts[other][1])
        return last, contacts

    def width(self, state):
        g = self.g
        last, contacts = state
        width = 0
        for previous_right, previous_pad in contacts.values():
            width = max(width, previous_right + g.poly_to_edge)
            if previous_pad is not None:
                width = max(width, previous_pad + g.li_pad_half + g.li_space // 2)
        for row in ROWS:
            if last[row] is not None:
                width = max(width, last[row][1] + g.edge)
        return width

    @staticmethod
    def key(state):
        last, contacts = state
        absent = -10**9
        key = tuple(last[row][1] if last[row] else absent for row in ROWS)
        for row in ROWS:
            right, pad = contacts[row]
            key += (right, absent if pad is None else pad)
        return key


def compact(columns, strips, use, geometry, two_rows, modes=None):
    compactor = Compactor(strips, use, geometry, two_rows)
    state = compactor.start()
    for index, column in enumerate(columns):
        state = compactor.step(state, column, modes[index] if modes else "right")
    return compactor.width(state)


def best_merge(strips, use, geometry, two_rows, beam=6):
    """Columns of both rows in the order of least width.

    A column holds one gate of each row at most, and two only when they are on the
    same net: the poly between the rows cannot be cut, since a cut column would need
    two poly contacts side by side in one contact row. The merge is a search over
    interleavings that keeps, for each pair of row positions, the few states that no
    other state beats in every coordinate.
    """
    lower = [g for s in strips["lower"] for g in s]
    upper = [g for s in strips["upper"] for g in s]
    compactor = Compactor(strips, use, geometry, two_rows)
    frontier = {(0, 0): [(compactor.start(), ())]}
    for total in range(len(lower) + len(upper)):
        for i in range(max(0, total - len(upper)), min(total, len(lower)) + 1):
            j = total - i
            for state, chain in frontier.pop((i, j), []):
                moves = []
                if i < len(lower):
                    moves.append((i + 1, j, (lower[i], None)))
                if j < len(upper):
                    moves.append((i, j + 1, (None, upper[j])))
                if i < len(lower) and j < len(upper) and lower[i].net == upper[j].net:
                    moves.append((i + 1, j + 1, (lower[i], upper[j])))
                for ni, nj, (a, b) in moves:
                    for mode in ("right", "left"):
                        new = compactor.step(state, Column(a, b), mode)
                        _keep(frontier.setdefault((ni, nj), []),
                              (new, chain + ((a, b, mode),)), beam)
        if total == len(lower) + len(upper) - 1:
            break
    finals = frontier.get((len(lower), len(upper)), [])
    if not lower and not upper:
        return [], 0
    best = min(finals, key=lambda item: (compactor.width(item[0]), item[1].__len__()))
    columns = [Column(a, b) for a, b, _ in best[1]]
    modes = [mode for _, _, mode in best[1]]
    return columns, compact(columns, strips, use, geometry, two_rows, modes)


def _keep(states, candidate, beam):
    key = Compactor.key(candidate[0])
    for state, _ in states:
        other = Compactor.key(state)
        if all(o <= k for o, k in zip(other, key)):
            return
    states[:] = [(s, c) for s, c in states
                 if not all(k <= o for k, o in zip(key, Compactor.key(s)))]
    states.append(candidate)
    states.sort(key=lambda item: max(Compactor.key(item[0])))
    del states[beam:]


def diffusion_regions(columns, strips, use, geometry):
    g = geometry
    x_of = {}
    for column in columns:
        for row, gate in column.gates():
            x_of[id(gate)] = column.x
    regions = []
    for row in ROWS:
        for strip in strips[row]:
            first, last = strip[0], strip[-1]
            left_edge = x_of[id(first)] - g.half_gate
            regions.append(Region(row, first.left, left_edge - g.end_extension, left_edge,
                                  True, first.width, "left end"))
            for a, b in zip(strip, strip[1:]):
                regions.append(Region(row, a.right, x_of[id(a)] + g.half_gate,
                                      x_of[id(b)] - g.half_gate, use.needs_contact(a.right),
                                      min(a.width, b.width)))
            right_edge = x_of[id(last)] + g.half_gate
            regions.append(Region(row, last.right, right_edge, right_edge + g.end_extension,
                                  True, last.width, "right end"))
    inset = g.rules.rule_nm("licon.11") + g.rules.rule_nm("licon.1") // 2
    for region in regions:
        if not region.contacted:
            continue
        # An end region's licons sit next to its gate, at licon.11 from the poly.
        if region.kind == "left end":
            region.contact_x = region.right - inset
        elif region.kind == "right end":
            region.contact_x = region.left + inset
        else:
            region.contact_x = region.left + _on_grid((region.right - region.left) // 2,
                                                      g.rules.grid_nm)
    return regions


def _on_grid(value, grid):
    return value - value % grid


def _sites(width, geometry):
    return max(1, math.ceil(width / geometry.site))


def free_pin_tracks(placement, rules, pin_nets):
    """How many pins can each have a pin track of its own, clear of other nets' contacts."""
    fixed = fixed_shapes(placement, rules)
    spacing = Spacing(rules)
    graph = nx.Graph()
    for x, _, _, box in pin_segments(placement, rules):
        for net in pin_nets:
            clear = all(not spacing.conflict(box, other)
                        for owner, boxes in fixed.items() if owner != net for other in boxes)
            if clear:
                graph.add_edge(("pin", net), ("track", x))
    pins = [("pin", net) for net in pin_nets if ("pin", net) in graph]
    matching = nx.bipartite.maximum_matching(graph, top_nodes=pins) if pins else {}
    return sum(1 for node in matching if node[0] == "pin")


def shifted(placement, offset):
    """The placement moved right by offset inside its outline."""
    for column in placement.columns:
        column.x += offset
        column.pad_x += offset
        column.pad_left += offset
        column.pad_right += offset
    for region in placement.regions:
        region.left += offset
        region.right += offset
        if region.contact_x is not None:
            region.contact_x += offset
    placement.offset += offset
    return placement


def with_pin_tracks(placement, rules, pin_nets, geometry):
    """Widen a placement by whole sites until every pin has a free pin track.

    At each width the placement is also tried moved right by quarter sites within
    its slack, since that moves the pin tracks against the contact columns.
    """
    step = geometry.site // 4 - (geometry.site // 4) % rules.grid_nm
    while True:
        slack = placement.width - placement.used_width
        best = None
        for offset in range(0, slack + 1, step):
            shifted(placement, offset - placement.offset)
            free = free_pin_tracks(placement, rules, pin_nets)
            if best is None or free > best[0]:
                best = (free, offset)
            if free >= len(pin_nets):
                return placement
        shifted(placement, best[1] - placement.offset)
        placement.widenings.append(f"{len(pin_nets)} pins but at most {best[0]} free pin "
                                   f"tracks at {placement.sites} sites")
        if placement.sites > placement.compacted_sites + len(pin_nets):
            raise PlaceError("pins cannot all reach a pin track")
        placement.sites += 1
        placement.width += geometry.site


def place(subcircuit, rules, pin_nets, count=None):
    """The best placements in order of sites, then of compacted width."""
    geometry = Geometry(rules)
    fingers = fingers_of(subcircuit, rules)
    use = NetUse(subcircuit, fingers)
    two_rows = geometry.two_rows(fingers)
    contact_rows = 2 if two_rows else 1
    npc = geometry.npc[contact_rows]
    keep = count or rules["router"]["placements"]
    per_row = {}
    for row in ROWS:
        scored = []
        for strips in arrangements(fingers, row, ARRANGEMENTS):
            gates = [gate for strip in strips for gate in strip]
            columns = [Column(**{row: gate}) for gate in gates]
            width = compact(columns, {row: strips, _other(row): []}, use, geometry,
                            two_rows) if gates else 0
            scored.append((width, len(strips), strips))
        scored.sort(key=lambda item: (item[0], item[1]))
        per_row[row] = [item[2] for item in scored[:ROW_CHOICES]]

    candidates, seen = [], set()
    for lower, upper in itertools.product(per_row["lower"], per_row["upper"]):
        strips = {"lower": lower, "upper": upper}
        columns, width = best_merge(strips, use, geometry, two_rows)
        key = tuple((c.lower.device.name if c.lower else "", c.upper.device.name if c.upper else "",
                     c.x) for c in columns)
        if key in seen:
            continue
        seen.add(key)
        regions = diffusion_regions(columns, strips, use, geometry)
        sites = _sites(width, geometry)
        placement = Placement(strips, columns, regions, sites * geometry.site, sites, sites,
                              contact_rows, npc, dict(geometry.contact_rows[contact_rows]), width)
        candidates.append((sites, width, placement))
    if not candidates:
        raise PlaceError(f"{subcircuit.name}: no placement")
    candidates.sort(key=lambda item: (item[0], item[1]))
    placements = [with_pin_tracks(item[2], rules, pin_nets, geometry)
                  for item in candidates[:PIN_CHECKS]]
    placements.sort(key=lambda p: (p.sites, p.used_width))
    return placements[:keep]


def _other(row):
    return "upper" if row == "lower" else "lower"
