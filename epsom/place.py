import itertools
import math
from dataclasses import dataclass, field, replace

from epsom.arrange import ROWS, Gate, arrangement_key, matched, sequence
from epsom.geometry import gate_positions, separation
from epsom.rules import nm

RAILS = ("VGND", "VPWR")


class PlaceError(Exception):
    pass


@dataclass
class Column:
    lower: Gate = None
    upper: Gate = None
    x: int = 0
    pad_x: int = 0
    pad_joined: bool = False
    pads: list = field(default_factory=list)
    crossings: list = field(default_factory=list)

    @property
    def net(self):
        return (self.lower or self.upper).net

    @property
    def split(self):
        """Whether the column holds gates of two nets, its poly cut in the band."""
        return bool(self.lower and self.upper and self.lower.net != self.upper.net)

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
    sides: dict = field(default_factory=dict)
    gate_crossings: bool = False
    separations: list = field(default_factory=list)
    pins: frozenset = frozenset()
    search: dict = field(default_factory=dict)
    wire_estimate: int = 0

    def split_columns(self):
        return [column for column in self.columns if column.split]

    def summary(self):
        order = {row: [[g.device.name for g in strip] for strip in self.strips[row]] for row in ROWS}
        return {"sites": self.sites, "width_um": self.width / 1000, "rows": order,
                "contact_rows": self.contact_rows, "gate_crossings": self.gate_crossings,
                "split_columns": [{"x_um": c.x / 1000, "lower": c.lower.net, "upper": c.upper.net}
                                  for c in self.split_columns()],
                "columns": [{"x_um": c.x / 1000, "lower": c.lower.device.name if c.lower else None,
                             "upper": c.upper.device.name if c.upper else None}
                            for c in self.columns]}


class NetUse:
    """How each net is used, which decides whether a shared diffusion needs a contact."""

    def __init__(self, ports, fingers):
        self.ports = set(ports)
        self.gates = {d.gate for d in fingers}
        self.terminals = {}
        for device in fingers:
            for net in device.diffusion_nets():
                self.terminals[net] = self.terminals.get(net, 0) + 1

    def needs_contact(self, net):
        return net in self.ports or net in self.gates or self.terminals.get(net, 0) != 2


# GAPS AND COMPACTION

class Geometry:
    """Distances of the row template in nanometres."""

    def __init__(self, rules, gate_crossings=False):
        r = rules.rule_nm
        self.gate_crossings = gate_crossings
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
        # The router draws every contact's li1 as wide as its licon.
        self.li_pad_half = r("licon.1") // 2
        self.li_space = r("li.3")
        self.li_half = r("li.1") // 2
        self.grid = rules.grid_nm
        self.end_inset = r("licon.11a") + r("licon.1") // 2
        one = [nm(y) for y in t["one_row_contact_y"]]
        two = [nm(y) for y in t["two_row_contact_y"]]
        self.contact_rows = {1: {"lower": one[0], "upper": one[0]},
                             2: {"lower": two[0], "upper": two[1]}}
        self.npc = tuple(nm(y) for y in t["npc"])
        upper_licon_top = two[1] + r("licon.1") // 2
        self.two_row_width = nm(t["upper_diff_top"]) - upper_licon_top - r("licon.9")
        self.band_height = nm(t["upper_diff_top"]) - nm(t["lower_diff_bottom"])

        # Band heights that a split column needs for both its connections: two stacked
        # contacts, a contact and a jog passing it, or two jogs. The router stacks wide
        # contacts, whose pad and li1 are long in x as the kit's are, but a contact keeps
        # licon.9 from the upper row and a jog between neighbouring columns is drawn as
        # tall as a tall pad, so each is our own figure.
        half = r("licon.1") // 2
        low = half + r("licon.14")
        high = half + max(r("licon.14"), r("licon.9"))
        pad = half + r("licon.8")
        jog = half + r("licon.8a")
        stack = max(2 * pad + r("poly.2"), 2 * half + r("li.3"), r("licon.1") + r("licon.2"))
        self.split_stacked = low + stack + high
        self.split_jog = min(low, high) + pad + r("poly.2") + 2 * jog + r("poly.4")
        self.split_jogs = 2 * r("poly.4") + 4 * jog + r("poly.2")
        self.pad_pitch = max(2 * self.pad_half + self.poly_space,
                             2 * self.li_pad_half + self.li_space)

    def two_rows(self, fingers):
        """Whether every upper finger leaves room for poly contacts in an upper row."""
        return all(f.width <= self.two_row_width for f in fingers if f.row == "upper")

    def band(self, lower_width, upper_width):
        """Height of the middle band between fingers of these widths."""
        return self.band_height - lower_width - upper_width

    def gap(self, a, b, contacted):
        if a.right != b.left:
            return self.diffusion_break
        if a.width != b.width:
            return self.shared_step
        return self.shared_contacted if contacted else self.shared_uncontacted


class Compactor:
    """Least x of each column and poly contact, placed left to right.

    With two contact rows, a column that has only an upper gate takes its poly
    contact in the upper row; every other column takes it in the lower row, a column
    with both gates on one net runs its poly through the upper row, and a split column
    takes a contact in each row.
    """

    def __init__(self, strips, use, geometry, two_rows):
        self.use = use
        self.g = geometry
        self.two_rows = two_rows
        self.strip_of = {}
        self.ends = set()
        self.reach = {}
        contacted = {}
        for row in ROWS:
            nets = contacted.setdefault(row, set())
            for number, strip in enumerate(strips.get(row, [])):
                for index, gate in enumerate(strip):
                    beside = strip[max(0, index - 1):index + 2]
                    self.reach[id(gate)] = max(other.width for other in beside)
                nets |= {strip[0].left, strip[-1].right}
                nets |= {gate.right for gate in strip[:-1] if use.needs_contact(gate.right)}
                for gate in strip:
                    self.strip_of[id(gate)] = number
                self.ends.add(id(strip[-1]))
        # Nets with diffusion contacts in both rows cross the band of poly contacts in
        # li1. In one contact row a gate net may cross through its own poly contact,
        # unless the geometry asks for gaps for gate nets too.
        self.crossing = (contacted["lower"] & contacted["upper"]) - set(RAILS)
        if not two_rows and not geometry.gate_crossings:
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

    def can_pair(self, lower, upper):
        """Whether two gates may share a column: on one net always, on two nets where the
        band holds a connection for each half. Two contact rows always do."""
        if lower.net == upper.net or self.two_rows:
            return True
        return self.band(lower, upper) >= self.g.split_jogs

    def band(self, lower, upper):
        """Height of the band at a column of these gates. A wider finger beside either
        gate in its strip reaches poly.7 into the shared region, within licon.14 of a
        contact on the column, so the widest of the three sets each side."""
        return self.g.band(self.reach[id(lower)], self.reach[id(upper)])

    def start(self):
        g = self.g
        empty = (g.poly_to_edge - g.poly_space, None, ())
        return ({"lower": None, "upper": None}, {"lower": empty, "upper": empty}, frozenset(),
                -10**9)

    def contact_row(self, column):
        return "upper" if self.two_rows and column.lower is None else "lower"

    def places(self, contacts, column):
        """The contact rows of a column, each with the nets of its gates there from the
        bottom up, the nets that join the last contact of that row and the places for
        new contacts, each a set of nets; and the rows that its poly runs through.

        A split column in one contact row stacks its two contacts where the band holds
        them, lets a half join the last contact through a jog where the band holds the
        jog beside the other connection, and otherwise takes a second place beside the
        first, charged the pads' own pitch, which its halves reach by two jogs.
        """
        if not column.split:
            row = self.contact_row(column)
            through = [r for r in ROWS if r != row and self.two_rows and column.lower
                       and column.upper]
            net = column.net
            previous = contacts[row][2]
            # A gate of one row reaches a stacked pair only at the contact on its side.
            if column.lower and column.upper:
                joins = net in previous
            else:
                joins = bool(previous) and previous[0 if column.lower else -1] == net
            if joins:
                return {row: ([net], [net], [])}, through
            return {row: ([net], [], [frozenset((net,))])}, through
        nets = [column.lower.net, column.upper.net]
        if self.two_rows:
            found = {}
            for row, net in zip(ROWS, nets):
                joined = [net] if net in contacts[row][2] else []
                found[row] = ([net], joined, [] if joined else [frozenset((net,))])
            return found, []
        band = self.band(column.lower, column.upper)
        previous = contacts["lower"][2]
        joined = [net for net in nets if net in previous]
        # Two jogs to a stacked pair in the other order would cross.
        if len(joined) == 2 and (tuple(nets) != previous or band < self.g.split_jogs):
            joined = joined[:1]
        if len(joined) == 1 and band < self.g.split_jog:
            joined = []
        left = [net for net in nets if net not in joined]
        if len(left) == 2 and band < self.g.split_stacked:
            places = [frozenset((net,)) for net in left]
        else:
            places = [frozenset(left)] if left else []
        return {"lower": (nets, joined, places)}, []

    def step(self, state, column, mode="right", cross=False):
        """The state after one more column; sets the column's x and the places kept
        for its poly contacts.

        In mode "right" a contact sits as far left as it can, which may still be right
        of the gate. In mode "left" the gate moves right if it must so that the contact
        sits at or left of it, which keeps the contact row clear for the next column.
        With cross, the crossing nets whose contacts lie beside this column cross the
        band of poly contacts there.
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
        demands, through = self.places(contacts, column)
        row = self.contact_row(column)
        # A gate on the net of the last poly contact in its row joins that contact's
        # poly, as folded fingers do, and needs no contact of its own.
        for other in through:
            x = max(x, contacts[other][0] + g.poly_space + g.half_gate)
        for other, (_, joined, places) in demands.items():
            if places:
                x = max(x, contacts[other][0] + g.poly_space + g.half_gate)
            elif joined:
                x = max(x, contacts[other][0] - g.half_gate)
        # With two contact rows a net crosses the band of poly contacts in li1 down one
        # of its own contact columns, so the pads on either side keep li.3 from that
        # wire. With one row it crosses through a gap of li.3 + li.1 + li.3 between the
        # pads next to its contact column, reached along the levels above and below.
        clearance = g.li_half + g.li_space + g.li_pad_half
        crossings, ends = [], set()
        previous_pad = contacts[row][1]
        if cross and self.two_rows:
            for _, other_pad, _ in contacts.values():
                for _, crossing, slope in self.crossings(state, column, x):
                    if other_pad is not None and crossing < other_pad + clearance:
                        x += slope * (other_pad + clearance - crossing)
            crossings = self.crossings(state, column, x)
            ends = self.right_ends(state, column)
        elif cross:
            # Nets that cross at one column take gaps side by side, a wire and li.3 apart.
            pitch = 2 * g.li_half + g.li_space
            start = max(self.gap_after(previous_pad), reserved + pitch)
            # A gap right of a pad that the net's own contact column cannot pass would
            # ring that pad in with the net's wire, so none is given there.
            nets = sorted({net for net, contact, _ in self.crossings(state, column, x)
                           if previous_pad is None or contact >= previous_pad + clearance})
            crossings = [(net, start + k * pitch, 0) for k, net in enumerate(nets)]
            ends = self.right_ends(state, column)
        overhang = g.pad_half - g.half_gate
        least = {}
        for other, (_, _, places) in demands.items():
            if not places:
                continue
            right_before, pad_before, _ = contacts[other]
            least_pad = max(right_before + g.poly_space + g.pad_half,
                            g.li_space // 2 + g.li_pad_half)
            if pad_before is not None:
                least_pad = max(least_pad, pad_before + 2 * g.li_pad_half + g.li_space)
            for crossing in [reserved] + [c for _, c, _ in crossings]:
                least_pad = max(least_pad, crossing + clearance)
            least[other] = least_pad
            if mode == "left" and not crossings:
                x = max(x, least_pad + overhang)
        pads = {}
        for other, least_pad in least.items():
            first = least_pad if mode == "left" and not crossings else max(least_pad, x - overhang)
            count = len(demands[other][2])
            pads[other] = [first + k * g.pad_pitch for k in range(count)]
        pad = pads[row][-1] if row in pads else previous_pad
        if ends and self.two_rows:
            x = max(x, pad + clearance - g.half_gate - g.end_inset)
        column.x = x
        column.pad_x = pads[row][0] if row in pads else previous_pad
        column.pad_joined = not pads
        column.pads = [(place, other) for other in ROWS for place in pads.get(other, [])]
        if crossings and self.two_rows:
            crossings = self.crossings(state, column, x)
        column.crossings = [c for _, c, _ in crossings]
        if ends and self.two_rows:
            column.crossings.append(x + g.half_gate + g.end_inset)
        elif ends:
            ends = {net for net in ends if pad + clearance <= x + g.half_gate + g.end_inset}
            pitch = 2 * g.li_half + g.li_space
            start = max([self.gap_after(pad)] + [c + pitch for c in [reserved] + column.crossings])
            column.crossings += [start + k * pitch for k in range(len(ends))]
        last = dict(last)
        for gate_row, gate in column.gates():
            last[gate_row] = (gate, x)
        contacts = dict(contacts)
        for other, (nets, _, _) in demands.items():
            right = x + g.half_gate
            if other in pads:
                right = max(right, pads[other][-1] + g.pad_half)
            contacts[other] = (right, pads[other][-1] if other in pads else contacts[other][1],
                               tuple(nets))
        for other in through:
            contacts[other] = (x + g.half_gate, contacts[other][1], ())
        crossed = crossed | {net for net, _, _ in crossings} | ends
        reserved = max([reserved] + column.crossings)
        return last, contacts, crossed, reserved

    def gap_after(self, pad):
        """The centre of the li1 gap that a crossing takes right of a pad."""
        g = self.g
        if pad is None:
            return g.li_space // 2 + g.li_half
        return pad + g.li_pad_half + g.li_space + g.li_half

    def width(self, state):
        g = self.g
        last, contacts, _, reserved = state
        width = reserved + g.li_half + g.li_space // 2
        for previous_right, previous_pad, _ in contacts.values():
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
            right, pad, _ = contacts[row]
            key += (right, absent if pad is None else pad)
        return key + (reserved,)


def compact(columns, strips, use, geometry, two_rows, moves=None):
    compactor = Compactor(strips, use, geometry, two_rows)
    state = compactor.start()
    for index, column in enumerate(columns):
        mode, cross = moves[index] if moves else ("right", False)
        state = compactor.step(state, column, mode, cross)
    return compactor.width(state)


def best_merge(strips, use, geometry, two_rows, beam=6, split=True):
    """Columns of both rows in the order of least width: an alignment of the two rows'
    gate sequences, where a column holds a gate of one row, or one of each on one net,
    or one of each on two nets with its poly cut in the band.

    The merge is a search over alignments that keeps, for each pair of row positions,
    the few states that no other state beats in every coordinate. Each crossing net is
    given one crossing where the search finds it cheapest; the merge that gives the
    most is preferred, then the narrowest, then the one with the fewest split columns,
    since a column of one net saves a contact. Without split, columns hold one net.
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
                if (i < len(lower) and j < len(upper) and compactor.can_pair(lower[i], upper[j])
                        and (split or lower[i].net == upper[j].net)):
                    moves.append((i + 1, j + 1, (lower[i], upper[j])))
                if i < len(lower):
                    moves.append((i + 1, j, (lower[i], None)))
                if j < len(upper):
                    moves.append((i, j + 1, (None, upper[j])))
                for ni, nj, (a, b) in moves:
                    crosses = (False, True) if compactor.can_cross(state, Column(a, b)) else (False,)
                    for mode in ("right", "left"):
                        for cross in crosses:
                            new = compactor.step(state, Column(a, b), mode, cross)
                            _keep(frontier.setdefault((ni, nj), []),
                                  (new, chain + ((a, b, mode, cross),)), beam)
    finals = frontier.get((len(lower), len(upper)), [])
    best = min(finals, key=lambda item: (-len(item[0][2]), compactor.width(item[0]),
                                         _splits(item[1])))
    columns = [Column(a, b) for a, b, _, _ in best[1]]
    moves = [(mode, cross) for _, _, mode, cross in best[1]]
    width = compact(columns, strips, use, geometry, two_rows, moves)
    return _paired(columns), width


def _paired(columns):
    """A gate of one row and a gate of the other at the same x made one column: a
    joined gate on the column's net, or a gate of another net, which splits it."""
    result = []
    for column in columns:
        before = result[-1] if result else None
        if (before and column.x == before.x and not (before.lower and column.lower)
                and not (before.upper and column.upper)
                and (column.net != before.net or column.pad_joined)):
            before.lower = before.lower or column.lower
            before.upper = before.upper or column.upper
            before.pads += column.pads
            before.pad_joined = before.pad_joined and column.pad_joined
            before.crossings += column.crossings
            continue
        result.append(column)
    return result


def _splits(chain):
    return sum(1 for a, b, _, _ in chain if a and b and a.net != b.net)


def _keep(states, candidate, beam):
    """Adds a candidate (state, chain) unless a kept one beats it in every coordinate,
    the count of split columns among them, and drops those that it beats."""
    def key(item):
        return Compactor.key(item[0]) + (_splits(item[1]),)

    mine = key(candidate)
    crossed = candidate[0][2]
    for item in states:
        if item[0][2] >= crossed and all(o <= k for o, k in zip(key(item), mine)):
            return
    states[:] = [item for item in states
                 if not (crossed >= item[0][2] and all(k <= o for k, o in zip(mine, key(item))))]
    states.append(candidate)
    states.sort(key=lambda item: (-len(item[0][2]), max(Compactor.key(item[0])), _splits(item[1])))
    del states[beam:]


def diffusion_regions(columns, strips, use, geometry):
    g = geometry
    x_of = gate_positions(columns)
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
        # An end region's licons sit next to its gate, at licon.11a from the poly.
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


def place(trails, name, ports, rules, pin_nets, count=None, sides=None, apart=()):
    """The best placements in order of sites, then of compacted width.

    The compactor keeps room for the poly contacts that the router places. Where the
    upper fingers leave the band room for two contact levels, placements spaced for
    two levels are kept beside those spaced for one: two are narrower but leave less
    room for li1 across the middle. With one level, gate nets that also cross between
    the rows are compacted both through their own contacts and through gaps of their
    own.

    apart holds (net, net, least distance in nm) for the separation constraint: no
    placement whose diffusion of one net comes nearer the other's is returned.
    """
    fingers = trails.fingers
    use = NetUse(ports, fingers)
    keep = count or rules["router"]["placements"]
    limit = rules["search"]["arrangements"]
    found = dict(trails.found)
    preferred = {}
    if apart:
        fits = _row_separation(use, Geometry(rules), rules, apart)
        for row in ROWS:
            kept = (strips for strips in trails.separating(row) if fits(row, strips))
            apart_alone = list(itertools.islice(kept, limit))
            preferred[row] = {arrangement_key(strips) for strips in apart_alone}
            found[row] = apart_alone + [strips for strips in found[row]
                                        if arrangement_key(strips) not in preferred[row]]
    rows = [2, 1] if Geometry(rules).two_rows(fingers) else [1]
    both = [{net for f in fingers if f.row == row for net in f.diffusion_nets()} for row in ROWS]
    gate_crossings = [False, True] if (both[0] & both[1] & use.gates) - set(RAILS) else [False]
    modes = [(contact_rows, cross) for contact_rows in rows
             for cross in (gate_crossings if contact_rows == 1 else [False])]
    placements, errors = [], []
    for number, (contact_rows, cross) in enumerate(modes):
        share = -(-(keep - len(placements)) // (len(modes) - number))
        geometry = Geometry(rules, cross)
        placements += _placements(trails, found, use, geometry, rules, contact_rows, pin_nets,
                                  sides or {}, share, errors, apart, preferred)
    if not placements:
        unmet = [e for e in errors if e.startswith("no placement meets the separation")]
        reason = (unmet or errors or ["no placement"])[0]
        raise PlaceError(f"{name}: {reason}")
    placements.sort(key=rank)
    return placements


def _placements(trails, found, use, geometry, rules, contact_rows, pin_nets, sides, keep,
                errors, apart=(), preferred=None):
    """Placements of one contact-row mode. Each row's narrowest arrangements are merged
    with the narrowest of the other row and with those whose gate sequences share the
    most with them, so that a gate net takes one column in both rows where it can."""
    two_rows = contact_rows == 2
    npc = geometry.npc
    search = rules["search"]
    def width_of(row, strips):
        gates = [gate for strip in strips for gate in strip]
        columns = [Column(**{row: gate}) for gate in gates]
        return compact(columns, {row: strips, _other(row): []}, use, geometry,
                       two_rows) if gates else 0

    # Arrangements that keep the separation pairs apart on their own come first, then
    # the narrowest of the others, which may meet the constraint once merged.
    scored, count = {}, search["row_choices"]
    for row in ROWS:
        first = (preferred or {}).get(row, set())
        items = [(arrangement_key(strips) not in first, width_of(row, strips), len(strips),
                  strips) for strips in found[row]]
        items.sort(key=lambda item: item[:3])
        kept = [k for k, item in enumerate(items) if not item[0]][:count]
        kept += [k for k, item in enumerate(items) if item[0]][:count]
        order = kept + [k for k in range(len(items)) if k not in set(kept)]
        scored[row] = [(items[k][1], items[k][3]) for k in order]
    choices = {row: scored[row][:2 * count if preferred else count] for row in ROWS}

    # Arrangements of each row walked in the order of the other row's choices.
    for row in ROWS:
        seen = {arrangement_key(strips) for _, strips in scored[row]}
        for _, strips in choices[_other(row)]:
            for guided in trails.guided(row, sequence(strips), search["matches"]):
                if arrangement_key(guided) not in seen:
                    seen.add(arrangement_key(guided))
                    scored[row].append((width_of(row, guided), guided))

    pairs = {(i, k) for i in range(len(choices["lower"])) for k in range(len(choices["upper"]))}
    pairs |= matched(choices["lower"], scored["upper"], search["matches"])
    pairs |= {(i, k) for k, i in matched(choices["upper"], scored["lower"], search["matches"])}

    candidates, seen = [], set()
    for i, k in sorted(pairs):
        strips = {"lower": scored["lower"][i][1], "upper": scored["upper"][k][1]}
        for split in (True, False):
            columns, width = best_merge(strips, use, geometry, two_rows, split=split)
            key = tuple((c.lower.device.name if c.lower else "",
                         c.upper.device.name if c.upper else "", c.x) for c in columns)
            if key in seen:
                continue
            seen.add(key)
            sites = _sites(width, geometry)
            regions = diffusion_regions(columns, strips, use, geometry)
            placement = Placement(strips, columns, regions, sites * geometry.site, sites, sites,
                                  contact_rows, npc, dict(geometry.contact_rows[contact_rows]),
                                  width, gate_crossings=geometry.gate_crossings,
                                  pins=frozenset(pin_nets))
            placement.separations = [(a, b, separation(placement, rules, a, b), least)
                                     for a, b, least in apart]
            placement.wire_estimate = wire_estimate(placement)
            candidates.append(placement)
    candidates.sort(key=rank)
    if apart:
        every = candidates
        candidates = [item for item in every
                      if all(found >= least for _, _, found, least in item.separations)]
        if not candidates:
            errors.append(_unmet(every, apart))
    # Half the places go to placements without split columns, so that a cell whose
    # split placements all fail to route still has the placements of one-net columns.
    whole = [p for p in candidates if not p.split_columns()]
    chosen = candidates[:keep - min(len(whole), keep // 2)]
    taken = {id(p) for p in chosen}
    chosen += [p for p in whole if id(p) not in taken][:keep - len(chosen)]
    counts = {"arrangements": {row: len(found[row]) for row in ROWS}, "merged": len(pairs)}
    for placement in chosen:
        placement.search = counts
        placement.sides = dict(sides)
    return sorted(chosen, key=rank)


def rank(placement):
    """Width in sites, then columns that need two contacts, then estimated wire."""
    return (placement.sites, len(placement.split_columns()), placement.wire_estimate,
            placement.used_width)


def wire_estimate(placement):
    """Sum over signal nets of the x extent of their contacted regions and gates."""
    xs = {}
    for region in placement.regions:
        if region.contacted:
            xs.setdefault(region.net, []).append(region.contact_x)
    for column in placement.columns:
        for _, gate in column.gates():
            xs.setdefault(gate.net, []).append(column.x)
    return sum(max(found) - min(found) for net, found in xs.items() if net not in RAILS)


def _row_separation(use, geometry, rules, apart):
    """Whether one row's arrangement, compacted alone, keeps apart every pair that
    has diffusion in that row."""
    def fits(row, strips):
        gates = [gate for strip in strips for gate in strip]
        if not gates:
            return True
        columns = [Column(**{row: gate}) for gate in gates]
        alone = {row: strips, _other(row): []}
        compact(columns, alone, use, geometry, False)
        regions = diffusion_regions(columns, alone, use, geometry)
        sketch = Placement(alone, columns, regions, 0, 0, 0)
        return all(separation(sketch, rules, a, b) >= least for a, b, least in apart)
    return fits


def _unmet(candidates, apart):
    """Why no candidate meets the separation constraint: each pair's best distance."""
    words = []
    for index, (a, b, least) in enumerate(apart):
        if candidates:
            best = max(item.separations[index][2] for item in candidates)
            reached = f"the best of {len(candidates)} placements reaches {best / 1000:.3f} um"
        else:
            reached = "no placement was compacted to measure"
        words.append(f"{a} and {b} at least {least / 1000:g} um apart ({reached})")
    return "no placement meets the separation of " + "; ".join(words)


def _other(row):
    return "upper" if row == "lower" else "lower"


# SPARE ROOM

def spare_room(placement):
    """The room within the placement's sites that its columns do not use, in nm."""
    return placement.width - placement.used_width


def with_room(placement, index, room, rules):
    """The placement with room added before its column of this index, every column
    from there on moved right, and a diffusion region across the cut lengthened.
    Index 0 moves the whole placement right; the last index adds nothing."""
    columns = placement.columns
    if not 0 <= index <= len(columns):
        raise PlaceError(f"no column {index} in a placement of {len(columns)}")
    if room < 0 or room > spare_room(placement):
        raise PlaceError(f"room of {room} nm exceeds the spare room of "
                         f"{spare_room(placement)} nm")
    if index == len(columns) or room == 0:
        return placement
    cut = columns[index].x if index == 0 else (columns[index - 1].x + columns[index].x) // 2
    moved = []
    for number, column in enumerate(columns):
        shift = room if number >= index else 0
        moved.append(replace(column, x=column.x + shift, pad_x=column.pad_x + shift,
                             pads=[(x + shift, row) for x, row in column.pads],
                             crossings=[x + shift for x in column.crossings]))
    grid = rules.grid_nm
    regions = []
    for region in placement.regions:
        if region.left >= cut:
            regions.append(replace(region, left=region.left + room, right=region.right + room,
                                   contact_x=None if region.contact_x is None
                                   else region.contact_x + room))
        elif region.right <= cut:
            regions.append(replace(region))
        else:
            right = region.right + room
            middle = None if region.contact_x is None else region.left + _on_grid(
                (right - region.left) // 2, grid)
            regions.append(replace(region, right=right, contact_x=middle))
    spread = replace(placement, columns=moved, regions=regions,
                     used_width=placement.used_width + room)
    spread.separations = [(a, b, separation(spread, rules, a, b), least)
                          for a, b, _, least in placement.separations]
    spread.wire_estimate = wire_estimate(spread)
    return spread


def room_layouts(placement, rules):
    """The placement with all its spare room at each column in turn, as (index,
    placement); the synthesiser's repair chooses among them and an exhaustive search
    routes every one."""
    room = spare_room(placement)
    for index in range(len(placement.columns) + 1):
        yield index, with_room(placement, index, room, rules)
