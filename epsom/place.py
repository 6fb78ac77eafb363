import itertools
import math
from dataclasses import dataclass, field

from epsom import access, euler
from epsom.geometry import fixed_shapes
from epsom.netlist import fold
from epsom.rules import nm

ROWS = ("lower", "upper")
RAILS = ("VGND", "VPWR")

# Search sizes, by count: arrangements of one row's trails, the best of them kept
# for the merge, merged placements whose pin access is checked, and the sites a
# placement may grow by to give a pin an access point.
ARRANGEMENTS = 400
ROW_CHOICES = 12
ACCESS_CHECKS = 48
ACCESS_SITES = 2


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
    access: dict = field(default_factory=dict)

    def summary(self):
        order = {row: [[g.device.name for g in strip] for strip in self.strips[row]] for row in ROWS}
        return {"sites": self.sites, "width_um": self.width / 1000, "rows": order,
                "contact_rows": self.contact_rows, "offset_um": self.offset / 1000,
                "access": {pin: {"x_um": p.x / 1000, "y_um": p.y / 1000, "kind": p.kind}
                           for pin, p in sorted(self.access.items())},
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
        self.li_half = r("li.1") // 2
        self.grid = rules.grid_nm
        self.end_inset = r("licon.11") + r("licon.1") // 2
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
        self.ends = set()
        contacted = {}
        for row in ROWS:
            nets = contacted.setdefault(row, set())
            for number, strip in enumerate(strips.get(row, [])):
                nets |= {strip[0].left, strip[-1].right}
                nets |= {gate.right for gate in strip[:-1] if use.needs_contact(gate.right)}
                for gate in strip:
                    self.strip_of[id(gate)] = number
                self.ends.add(id(strip[-1]))
        # Nets with diffusion contacts in both rows cross the band of poly contacts in
        # li1. In one contact row a gate net can cross through its own poly contact.
        self.crossing = (contacted["lower"] & contacted["upper"]) - set(RAILS)
        if not two_rows:
            self.crossing -= use.gates

    def crossings(self, state, column, x):
        """Crossing nets not yet given a crossing that have a contact column between the
        last gates and this column's, as (net, contact x, how far it moves as x moves by one)."""
        g = self.g
        last, _, crossed, _ = state
        found = []
        for row, gate in column.gates():
            before, before_x = last[row] or (None, None)
            if before is None or self.strip_of[id(before)] != self.strip_of[id(gate)]:
                found.append((gate.left, x - g.half_gate - g.end_inset, 1))
            elif self.use.needs_contact(gate.left):
                left, right = before_x + g.half_gate, x - g.half_gate
                found.append((gate.left, left + _on_grid((right - left) // 2, g.grid), 2))
        return [item for item in found if item[0] in self.crossing - crossed]

    def right_ends(self, state, column):
        """Crossing nets not yet given a crossing on the right ends of this column's strips."""
        crossed = state[2]
        return {gate.right for _, gate in column.gates()
                if id(gate) in self.ends and gate.right in self.crossing - crossed}

    def can_cross(self, state, column):
        return bool(self.crossings(state, column, 0) or self.right_ends(state, column))

    def start(self):
        g = self.g
        empty = (g.poly_to_edge - g.poly_space, None)
        return ({"lower": None, "upper": None}, {"lower": empty, "upper": empty}, frozenset(),
                -10**9)

    def contact_row(self, column):
        return "upper" if self.two_rows and column.lower is None else "lower"

    def step(self, state, column, mode="right", cross=False):
        """The state after one more column; sets the column's x and poly contact.

        In mode "right" the poly contact sits as far left as it can, which may still
        be right of the gate. In mode "left" the gate moves right if it must so that
        the contact sits at or left of it, which keeps the contact row clear for the
        next column. With cross, the crossing nets whose contacts lie beside this
        column cross the band of poly contacts there.
        """
        g = self.g
        last, contacts, crossed, reserved = state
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
        through = [r for r in ROWS if r != row and self.two_rows and column.lower and column.upper]
        for other in [row] + through:
            x = max(x, contacts[other][0] + g.poly_space + g.half_gate)
        # A net crosses the band of poly contacts in li1 down one of its own contact
        # columns, so the pads on either side keep li.3 from that wire.
        clearance = g.li_half + g.li_space + g.li_pad_half
        crossings, ends = [], set()
        if cross:
            for _, previous_pad in contacts.values():
                for _, crossing, slope in self.crossings(state, column, x):
                    if previous_pad is not None and crossing < previous_pad + clearance:
                        x += slope * (previous_pad + clearance - crossing)
            crossings = self.crossings(state, column, x)
            ends = self.right_ends(state, column)
        previous_right, previous_pad = contacts[row]
        least_pad = max(previous_right + g.poly_space + g.pad_half,
                        g.li_space // 2 + g.li_pad_half)
        if previous_pad is not None:
            least_pad = max(least_pad, previous_pad + 2 * g.li_pad_half + g.li_space)
        for crossing in [reserved] + [c for _, c, _ in crossings]:
            least_pad = max(least_pad, crossing + clearance)
        overhang = g.pad_half - g.half_gate
        if mode == "left" and not crossings:
            x = max(x, least_pad + overhang)
            pad = least_pad
        else:
            pad = max(least_pad, x - overhang)
        if ends:
            x = max(x, pad + clearance - g.half_gate - g.end_inset)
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
        for other in through:
            contacts[other] = (x + g.half_gate, contacts[other][1])
        crossed = crossed | {net for net, _, _ in crossings} | ends
        reserved = max([reserved] + [c for _, c, _ in crossings])
        return last, contacts, crossed, reserved

    def width(self, state):
        g = self.g
        last, contacts, _, _ = state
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
        last, contacts, _, reserved = state
        absent = -10**9
        key = tuple(last[row][1] if last[row] else absent for row in ROWS)
        for row in ROWS:
            right, pad = contacts[row]
            key += (right, absent if pad is None else pad)
        return key + (reserved,)


def compact(columns, strips, use, geometry, two_rows, moves=None):
    compactor = Compactor(strips, use, geometry, two_rows)
    state = compactor.start()
    for index, column in enumerate(columns):
        mode, cross = moves[index] if moves else ("right", False)
        state = compactor.step(state, column, mode, cross)
    return compactor.width(state)


def best_merge(strips, use, geometry, two_rows, beam=6):
    """Columns of both rows in the order of least width.

    A column holds one gate of each row at most, and two only when they are on the
    same net: the poly between the rows cannot be cut, since a cut column would need
    two poly contacts side by side in one contact row. The merge is a search over
    interleavings that keeps, for each pair of row positions, the few states that no
    other state beats in every coordinate. Each crossing net is given one crossing
    where the search finds it cheapest; a merge that gives every one is preferred.
    """
    lower = [g for s in strips["lower"] for g in s]
    upper = [g for s in strips["upper"] for g in s]
    if not lower and not upper:
        return [], 0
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
                    crosses = (False, True) if compactor.can_cross(state, Column(a, b)) else (False,)
                    for mode in ("right", "left"):
                        for cross in crosses:
                            new = compactor.step(state, Column(a, b), mode, cross)
                            _keep(frontier.setdefault((ni, nj), []),
                                  (new, chain + ((a, b, mode, cross),)), beam)
    finals = frontier.get((len(lower), len(upper)), [])
    whole = [item for item in finals if item[0][2] >= compactor.crossing]
    best = min(whole or finals, key=lambda item: compactor.width(item[0]))
    columns = [Column(a, b) for a, b, _, _ in best[1]]
    moves = [(mode, cross) for _, _, mode, cross in best[1]]
    return columns, compact(columns, strips, use, geometry, two_rows, moves)


def _keep(states, candidate, beam):
    key = Compactor.key(candidate[0])
    crossed = candidate[0][2]
    for state, _ in states:
        if state[2] >= crossed and all(o <= k for o, k in zip(Compactor.key(state), key)):
            return
    states[:] = [(s, c) for s, c in states
                 if not (crossed >= s[2] and all(k <= o for k, o in zip(key, Compactor.key(s))))]
    states.append(candidate)
    states.sort(key=lambda item: (-len(item[0][2]), max(Compactor.key(item[0]))))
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
    inset = g.end_inset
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


def with_access(placement, rules, pin_nets, sides, geometry):
    """Give every pin an access point, moving or widening the placement only for that.

    A placement whose pins are all served as placed is left alone. Otherwise it is
    tried moved right a grid step at a time within its slack, then a site wider at a
    time, up to ACCESS_SITES, and moved again. A pin that no move serves is an error
    that names it.
    """
    fixed = fixed_shapes(placement, rules)
    grid = rules.grid_nm
    chosen, unserved = access.serve(fixed, pin_nets, rules, placement.width, sides)
    if not unserved:
        placement.access = chosen
        return placement
    first = unserved
    for extra in range(ACCESS_SITES + 1):
        width = placement.width + extra * geometry.site
        for offset in range(0, width - placement.used_width + 1, grid):
            chosen, unserved = access.serve(fixed, pin_nets, rules, width, sides, offset)
            if unserved:
                continue
            if extra:
                placement.widenings.append(
                    f"pins {', '.join(first)} had no access point at {placement.sites} sites; "
                    f"{extra} more site{'s give' if extra > 1 else ' gives'} one")
                placement.sites += extra
                placement.width = width
            elif offset:
                placement.widenings.append(
                    f"pins {', '.join(first)} had no access point; moved right by "
                    f"{offset / 1000:g} um")
            shifted(placement, offset)
            placement.access = chosen
            return placement
    raise PlaceError(f"pin {', '.join(unserved)} has no access point that any move in x gives: "
                     f"no mcon fits its li1 at a candidate point with its met1 landing clear")


def place(subcircuit, rules, pin_nets, count=None, sides=None):
    """The best placements in order of sites, then of compacted width.

    Where the upper fingers allow two contact rows, placements with one row are
    kept too: two rows are narrower but leave no li1 channel across the middle.
    """
    geometry = Geometry(rules)
    fingers = fingers_of(subcircuit, rules)
    use = NetUse(subcircuit, fingers)
    keep = count or rules["router"]["placements"]
    modes = [2, 1] if geometry.two_rows(fingers) else [1]
    placements, errors = [], []
    for contact_rows in modes:
        share = keep // len(modes) if contact_rows == modes[0] else keep - len(placements)
        found = _placements(subcircuit, fingers, use, geometry, rules, contact_rows, pin_nets,
                            sides or {}, share, errors)
        placements += found
    if not placements:
        raise PlaceError(f"{subcircuit.name}: {errors[0] if errors else 'no placement'}")
    placements.sort(key=lambda p: (p.sites, p.used_width))
    return placements


def _placements(subcircuit, fingers, use, geometry, rules, contact_rows, pin_nets, sides, keep,
                errors):
    two_rows = contact_rows == 2
    npc = geometry.npc[contact_rows]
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
    candidates.sort(key=lambda item: (item[0], item[1]))
    placements = []
    for _, _, placement in candidates[:ACCESS_CHECKS]:
        try:
            placements.append(with_access(placement, rules, pin_nets, sides, geometry))
        except PlaceError as error:
            errors.append(str(error))
    placements.sort(key=lambda p: (p.sites, p.used_width))
    return placements[:keep]


def _other(row):
    return "upper" if row == "lower" else "lower"
