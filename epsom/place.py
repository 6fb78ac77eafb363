import bisect
import itertools
import math
from dataclasses import dataclass, field, replace

from epsom.arrange import ROWS, Gate, arrangement_key, matched, sequence
from epsom.geometry import (FreeTracks, gate_positions, separation, stagger_level,
                            strips_with_regions)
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
    busiest: int = None

    def split_columns(self):
        return [column for column in self.columns if column.split]

    def summary(self):
        order = {row: [[g.device.name for g in strip] for strip in self.strips[row]] for row in ROWS}
        return {"sites": self.sites, "width_um": self.width / 1000, "rows": order,
                "contact_rows": self.contact_rows, "gate_crossings": self.gate_crossings,
                "busiest_column": self.busiest,
                "staggered_contacts": [x / 1000 for column in self.columns
                                       for x, row in column.pads
                                       if self.contact_rows == 1 and row == "upper"],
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
        self.stagger_y, self.stagger_width = stagger_level(rules)
        self.contact_rows = {1: {"lower": one[0], "upper": self.stagger_y},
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
        self.free_tracks = {}

    def tracks(self, two_rows):
        """Free tracks at a cut, with the contact levels of one or of two contact rows.
        The staggered level of one row is left out, since only some columns use it, and
        the placer counts a placement's cuts again with it where it is used."""
        rows = 2 if two_rows else 1
        if rows not in self.free_tracks:
            levels = set(self.contact_rows[rows].values()) if two_rows else {
                self.contact_rows[1]["lower"]}
            self.free_tracks[rows] = FreeTracks(self.rules, levels)
        return self.free_tracks[rows]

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

    With one contact row and stagger, a column that has only an upper gate may take its
    contact on the staggered level above the row where its fingers leave room, and then
    neither its poly nor its pad comes near the row. Every other upper gate runs its
    poly through the staggered level.
    """

    def __init__(self, strips, use, geometry, two_rows, stagger=False):
        self.use = use
        self.g = geometry
        self.two_rows = two_rows
        self.stagger = stagger and not two_rows and geometry.stagger_width > 0
        g = geometry
        self.clearance = g.li_half + g.li_space + g.li_pad_half
        self.pitch = 2 * g.li_half + g.li_space
        self.overhang = g.pad_half - g.half_gate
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

    def crossings(self, state, column, x, gates=None):
        """Crossing nets not yet given a crossing that have a contact column between the
        last gates and this column's, as (net, contact x, how far it moves as x moves by one)."""
        g = self.g
        last, _, crossed, _ = state
        found = []
        for row, gate in gates or column.gates():
            before, before_x = last[row] or (None, None)
            if before is None or self.strip_of[id(before)] != self.strip_of[id(gate)]:
                found.append((gate.left, x - g.half_gate - g.end_inset, 1))
            elif self.use.needs_contact(gate.left):
                left, right = before_x + g.half_gate, x - g.half_gate
                found.append((gate.left, left + _on_grid((right - left) // 2, g.grid), 2))
        return [item for item in found if item[0] in self.crossing - crossed]

    def right_ends(self, state, column, gates=None):
        """Crossing nets not yet given a crossing on the right ends of this column's strips."""
        crossed = state[2]
        return {gate.right for _, gate in gates or column.gates()
                if id(gate) in self.ends and gate.right in self.crossing - crossed}

    def can_cross(self, state, column, gates=None):
        gates = gates or column.gates()
        return bool(self.crossings(state, column, 0, gates)
                    or self.right_ends(state, column, gates))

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

    def contact_row(self, column, level=None):
        if self.two_rows:
            return "upper" if column.lower is None else "lower"
        return level or "lower"

    def can_stagger(self, column):
        """Whether a column may take its contact on the staggered level of one row."""
        return (self.stagger and column.lower is None and column.upper is not None
                and self.reach[id(column.upper)] <= self.g.stagger_width)

    def places(self, contacts, column, row="lower"):
        """The contact rows of a column, each with the nets of its gates there from the
        bottom up, the nets that join the last contact of that row and the places for
        new contacts, each a set of nets; and the rows that its poly runs through.

        A split column in one contact row stacks its two contacts where the band holds
        them, lets a half join the last contact through a jog where the band holds the
        jog beside the other connection, and otherwise takes a second place beside the
        first, charged the pads' own pitch, which its halves reach by two jogs.
        """
        levels = self.two_rows or self.stagger
        if not column.split:
            through = ["upper"] if levels and row == "lower" and column.upper else []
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
        through = ["upper"] if levels else []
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
        return {"lower": (nets, joined, places)}, through

    def step(self, state, column, mode="right", cross=False, level=None):
        """The state after one more column; sets the column's x and the places kept
        for its poly contacts.

        In mode "right" a contact sits as far left as it can, which may still be right
        of the gate. In mode "left" the gate moves right if it must so that the contact
        sits at or left of it, which keeps the contact row clear for the next column.
        With cross, the crossing nets whose contacts lie beside this column cross the
        band of poly contacts there. level "upper" puts the contact of a column that
        can_stagger on the staggered level.
        """
        g = self.g
        last, contacts, crossed, reserved = state
        gates = column.gates()
        x = 0
        strip_of = self.strip_of
        for row, gate in gates:
            if last[row] is None:
                x = max(x, g.edge)
                continue
            before, before_x = last[row]
            if strip_of[id(before)] != strip_of[id(gate)]:
                gap = g.diffusion_break
            else:
                gap = g.gap(before, gate, self.use.needs_contact(gate.left))
            x = max(x, before_x + gap)
        # Columns stand left to right. Contacts on two levels leave the rows' gates free
        # of each other, and a column of one row could otherwise stand left of the last.
        for row in ROWS:
            if last[row] is not None and last[row][1] > x:
                x = last[row][1]
        if level == "upper" and not self.can_stagger(column):
            raise PlaceError("a column that cannot stagger its contact was given the "
                             "staggered level")
        row = self.contact_row(column, level)
        demands, through = self.places(contacts, column, row)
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
        clearance = self.clearance
        crossings, ends = [], set()
        previous_pad = contacts[row][1]
        # A crossing wire runs through both levels of one row, so it passes the last pad
        # of either.
        if self.stagger:
            previous_pad = max((pad for _, pad, _ in contacts.values() if pad is not None),
                               default=None)
        if cross and self.two_rows:
            for _, other_pad, _ in contacts.values():
                for _, crossing, slope in self.crossings(state, column, x, gates):
                    if other_pad is not None and crossing < other_pad + clearance:
                        x += slope * (other_pad + clearance - crossing)
            crossings = self.crossings(state, column, x, gates)
            ends = self.right_ends(state, column, gates)
        elif cross:
            # Nets that cross at one column take gaps side by side, a wire and li.3 apart.
            pitch = self.pitch
            start = max(self.gap_after(previous_pad), reserved + pitch)
            # A gap right of a pad that the net's own contact column cannot pass would
            # ring that pad in with the net's wire, so none is given there.
            nets = sorted({net for net, contact, _ in self.crossings(state, column, x, gates)
                           if previous_pad is None or contact >= previous_pad + clearance})
            crossings = [(net, start + k * pitch, 0) for k, net in enumerate(nets)]
            ends = self.right_ends(state, column, gates)
        overhang = self.overhang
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
        if self.stagger and previous_pad is not None:
            pad = max(pad, previous_pad)
        if ends and self.two_rows:
            x = max(x, pad + clearance - g.half_gate - g.end_inset)
        column.x = x
        column.pad_x = pads[row][0] if row in pads else previous_pad
        column.pad_joined = not pads
        column.pads = [(place, other) for other in ROWS for place in pads.get(other, [])]
        if crossings and self.two_rows:
            crossings = self.crossings(state, column, x, gates)
        column.crossings = [c for _, c, _ in crossings]
        if ends and self.two_rows:
            column.crossings.append(x + g.half_gate + g.end_inset)
        elif ends:
            ends = {net for net in ends if pad + clearance <= x + g.half_gate + g.end_inset}
            pitch = self.pitch
            start = max([self.gap_after(pad)] + [c + pitch for c in [reserved] + column.crossings])
            column.crossings += [start + k * pitch for k in range(len(ends))]
        last = dict(last)
        for gate_row, gate in gates:
            last[gate_row] = (gate, x)
        contacts = dict(contacts)
        for other, (nets, _, _) in demands.items():
            right = x + g.half_gate
            if other in pads:
                right = max(right, pads[other][-1] + g.pad_half)
            contacts[other] = (right, pads[other][-1] if other in pads else contacts[other][1],
                               tuple(nets))
        for other in through:
            right = x + g.half_gate
            # The upper contact of a split column may stand as high as the staggered level.
            if column.split and not self.two_rows and "lower" in pads:
                right = max(right, pads["lower"][-1] + g.pad_half)
            contacts[other] = (right, contacts[other][1], ())
        if crossings or ends:
            crossed = crossed | {net for net, _, _ in crossings} | ends
        if column.crossings:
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


def compact(columns, strips, use, geometry, two_rows, moves=None, stagger=False):
    compactor = Compactor(strips, use, geometry, two_rows, stagger)
    state = compactor.start()
    for index, column in enumerate(columns):
        mode, cross, level = moves[index] if moves else ("right", False, None)
        state = compactor.step(state, column, mode, cross, level)
    return compactor.width(state)


def best_merge(strips, use, geometry, two_rows, beam=6, split=True, bounded=True,
               stagger=False):
    """Columns of both rows in the order of least width: an alignment of the two rows'
    gate sequences, where a column holds a gate of one row, or one of each on one net,
    or one of each on two nets with its poly cut in the band.

    The merge is a search over alignments that keeps, for each pair of row positions,
    the few states that no other state beats in every coordinate. Each crossing net is
    given one crossing where the search finds it cheapest; the merge that gives the
    most is preferred, then the fewest sites, the fewest nets across its busiest cut,
    the narrowest, and the one with the fewest split columns, since a column of one net
    saves a contact, then the fewest contacts on the staggered level. Without split,
    columns hold one net, and without stagger every contact stands on its row.

    The nets across the cut after a pair of row positions depend on those positions
    alone, so when bounded no column is added beside a cut that carries more nets than
    it has free tracks, and None is returned where every merge meets such a cut.
    """
    lower = [g for s in strips["lower"] for g in s]
    upper = [g for s in strips["upper"] for g in s]
    if not lower and not upper:
        return [], 0
    compactor = Compactor(strips, use, geometry, two_rows, stagger)
    crossings = Crossings(strips, _contacted_by_use(strips, use))
    tracks = geometry.tracks(two_rows)
    frontier = {(0, 0): [_kept(compactor.start(), (), 0, 0)]}
    for total in range(len(lower) + len(upper)):
        for i in range(max(0, total - len(upper)), min(total, len(lower)) + 1):
            j = total - i
            for state, chain, busiest, _, _, splits, _ in frontier.pop((i, j), []):
                moves = []
                if (i < len(lower) and j < len(upper) and compactor.can_pair(lower[i], upper[j])
                        and (split or lower[i].net == upper[j].net)):
                    moves.append((i + 1, j + 1, (lower[i], upper[j])))
                if i < len(lower):
                    moves.append((i + 1, j, (lower[i], None)))
                if j < len(upper):
                    moves.append((i, j + 1, (None, upper[j])))
                for ni, nj, (a, b) in moves:
                    most = busiest
                    if chain:
                        before = chain[-1]
                        count = crossings.count(i, j)
                        free = tracks.free(
                            max(crossings.width("lower", before[0], i), crossings.width("lower", a, i)),
                            max(crossings.width("upper", before[1], j), crossings.width("upper", b, j)))
                        if bounded and count > free:
                            continue
                        most = max(most, count)
                    column = Column(a, b)
                    crosses = (False, True) if compactor.can_cross(state, column) else (False,)
                    levels = (None, "upper") if compactor.can_stagger(column) else (None,)
                    split_here = splits + (1 if a and b and a.net != b.net else 0)
                    for mode, cross, level in itertools.product(("right", "left"), crosses, levels):
                        new = compactor.step(state, Column(a, b), mode, cross, level)
                        _keep(frontier.setdefault((ni, nj), []),
                              _kept(new, chain + ((a, b, mode, cross, level),), most, split_here),
                              beam)
    finals = frontier.get((len(lower), len(upper)), [])
    if not finals:
        return None

    def order(item):
        width = compactor.width(item[0])
        return (-len(item[0][2]), _sites(width, geometry), item[2], width, _splits(item[1]),
                _staggered(item[1]))

    best = min(finals, key=order)
    columns = [Column(a, b) for a, b, _, _, _ in best[1]]
    moves = [move[2:] for move in best[1]]
    width = compact(columns, strips, use, geometry, two_rows, moves, stagger)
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
    return sum(1 for a, b, *_ in chain if a and b and a.net != b.net)


def _staggered(chain):
    return sum(1 for *_, level in chain if level)


def _kept(state, chain, busiest, splits):
    """A merge as the search keeps it: (state, chain, busiest cut so far, dominance key,
    beam order, split columns, sum of the key). The keys are made once here, since a
    merge is compared with every kept one at its pair of row positions."""
    key = Compactor.key(state) + (splits,)
    return (state, chain, busiest, key, (-len(state[2]), max(key[:-1]), splits, busiest),
            splits, sum(key))


def _keep(states, candidate, beam):
    """Adds a candidate merge unless a kept one beats it in every coordinate and the
    count of split columns among them, and drops those that it beats. Of two merges
    equal in all of these the one with the smaller busiest cut is kept. The busiest cut
    is no coordinate of its own, since merges that differ only there would crowd
    narrower ones out of the beam. states stay in beam order.

    A merge that beats another has crossed at least its nets and has no greater sum of
    its key, so a merge short of either is not compared."""
    crossed, key, total = candidate[0][2], candidate[3], candidate[6]
    size = len(crossed)
    for item in states:
        if (item[6] <= total and len(item[0][2]) >= size
                and _beats(item, crossed, key, candidate[2])):
            return
    states[:] = [item for item in states
                 if item[6] < total or len(item[0][2]) > size
                 or not _beats(candidate, item[0][2], item[3], item[2])]
    bisect.insort_right(states, candidate, key=lambda item: item[4])
    del states[beam:]


def _beats(item, crossed, key, busiest):
    """Whether a kept merge beats one with the given crossed nets, key and busiest cut."""
    if not item[0][2] >= crossed:
        return False
    mine = item[3]
    for a, b in zip(mine, key):
        if a > b:
            return False
    if mine == key and item[0][2] == crossed:
        return item[2] <= busiest
    return True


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


def pin_tracks(sites, rules):
    """The li1 tracks and half-tracks strictly inside a cell of the given sites, where
    OpenROAD's pin access looks for points first. Those on the cell's sides are shared
    with the neighbours."""
    t = rules["tracks"]
    half_track = nm(t["li1_x_pitch"]) // 2
    first = nm(t["li1_x_offset"]) % half_track or half_track
    width = sites * nm(rules["template"]["site_width"])
    return len(range(first, width, half_track))


def pin_sites(pins, rules):
    """The fewest sites that give every pin an li1 track or half-track of its own."""
    sites = 1
    while pin_tracks(sites, rules) < pins:
        sites += 1
    return sites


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
        crowded = [e for e in errors if "busiest column" in e]
        reason = (unmet or crowded or errors or ["no placement"])[0]
        raise PlaceError(f"{name}: {reason}")
    placements.sort(key=rank)
    return placements


def _placements(trails, found, use, geometry, rules, contact_rows, pin_nets, sides, keep,
                errors, apart=(), preferred=None):
    """Placements of one contact-row mode. Each row's narrowest arrangements are merged
    with the narrowest of the other row and with those whose gate sequences share the
    most with them, so that a gate net takes one column in both rows where it can.

    An arrangement that alone puts more nets across a cut than any merge could leave
    tracks free there is dropped, and so is every placement with a cut over its free
    tracks."""
    two_rows = contact_rows == 2
    npc = geometry.npc
    search = rules["search"]
    tracks = geometry.tracks(two_rows)
    narrowest = {row: min((f.width for f in trails.fingers if f.row == row), default=0)
                 for row in ROWS}
    refused = {row: [] for row in ROWS}

    def width_of(row, strips):
        gates = [gate for strip in strips for gate in strip]
        columns = [Column(**{row: gate}) for gate in gates]
        return compact(columns, {row: strips, _other(row): []}, use, geometry,
                       two_rows) if gates else 0

    def crowding(row, strips):
        """Whether an arrangement may still keep within the free tracks once merged."""
        worst = _row_crossings(row, strips, use, tracks, narrowest[_other(row)])
        if worst[0] > worst[1]:
            refused[row].append(worst)
            return False
        return True

    # Arrangements that keep the separation pairs apart on their own come first, then
    # the narrowest of the others, which may meet the constraint once merged.
    scored, count = {}, search["row_choices"]
    for row in ROWS:
        first = (preferred or {}).get(row, set())
        # The row's own count does not order arrangements of equal width. The merge adds
        # the other row's terminals, and ordering by it lost the kit's a21oi_2 circuit its
        # 7-site placements.
        items = [(arrangement_key(strips) not in first, width_of(row, strips), len(strips),
                  strips) for strips in found[row] if crowding(row, strips)]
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
                    if crowding(row, guided):
                        scored[row].append((width_of(row, guided), guided))

    pairs = {(i, k) for i in range(len(choices["lower"])) for k in range(len(choices["upper"]))}
    pairs |= matched(choices["lower"], scored["upper"], search["matches"])
    pairs |= {(i, k) for k, i in matched(choices["upper"], scored["lower"], search["matches"])}

    candidates, over, blocked, seen = [], [], [], set()

    def admit(strips, columns, width):
        key = tuple((c.lower.device.name if c.lower else "",
                     c.upper.device.name if c.upper else "", c.x) for c in columns)
        if key in seen:
            return
        seen.add(key)
        compacted = _sites(width, geometry)
        sites = max(compacted, pin_sites(len(pin_nets), rules))
        regions = diffusion_regions(columns, strips, use, geometry)
        placement = Placement(strips, columns, regions, sites * geometry.site, sites, compacted,
                              contact_rows, npc, dict(geometry.contact_rows[contact_rows]),
                              width, gate_crossings=geometry.gate_crossings,
                              pins=frozenset(pin_nets))
        measured = cuts(placement, rules)
        placement.busiest = max((nets for nets, _ in measured), default=0)
        # Pairing columns at one x may narrow the band beside them, so the merge's own
        # bound does not settle this.
        worst = _worst(measured) if measured else None
        if worst and worst[0] > worst[1]:
            over.append((placement, worst))
            return
        placement.separations = [(a, b, separation(placement, rules, a, b), least)
                                 for a, b, least in apart]
        placement.wire_estimate = wire_estimate(placement)
        candidates.append(placement)

    for i, k in sorted(pairs):
        strips = {"lower": scored["lower"][i][1], "upper": scored["upper"][k][1]}
        narrow = any(gate.width <= geometry.stagger_width for strip in strips["upper"]
                     for gate in strip)
        staggers = (False, True) if narrow and not two_rows else (False,)
        for split, stagger in itertools.product((True, False), staggers):
            merged = best_merge(strips, use, geometry, two_rows, split=split, stagger=stagger)
            if merged is None:
                if not stagger:
                    blocked.append((strips, split))
            elif not stagger:
                admit(strips, *merged)
            # Contacts on two levels let a column of each row stand at one x, which makes
            # a split column, so a merge without split keeps none of those.
            elif (any(row == "upper" for column in merged[0] for _, row in column.pads)
                  and (split or not any(column.split for column in merged[0]))):
                admit(strips, *merged)
    if not candidates:
        # Merges over the bound are made only when nothing else is found. They give the
        # message, and pairing may still bring one of them within the bound.
        for strips, split in blocked:
            admit(strips, *best_merge(strips, use, geometry, two_rows, split=split,
                                      bounded=False))
        empty = [row for row in ROWS if not scored[row]]
        if over and not candidates:
            errors.append(_crowded(over))
        elif empty:
            errors.append(_crowded_row(empty[0], refused[empty[0]]))
    candidates.sort(key=rank)
    if apart and candidates:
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
    """Width in sites, then nets across the busiest cut, then columns that need two
    contacts, then estimated wire."""
    if placement.busiest is None:
        raise PlaceError("a placement whose busiest column is not counted cannot be ranked")
    return (placement.sites, placement.busiest, len(placement.split_columns()),
            placement.wire_estimate, placement.used_width)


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


# BUSIEST COLUMN

class Crossings:
    """The signal nets across each cut of a merge of two rows, a cut standing after i
    gates of the lower row and j of the upper one.

    A net crosses a cut where it has a terminal on each side. Its terminals are its
    gates and its contacted diffusion regions, and its pin is not one. A strip's end
    region stands at its gate, and a region between two gates stands between their
    columns, so a cut between those columns has it on neither side. contacted(row,
    strip, region) says whether a region of a strip, counted from its left end, is
    contacted.
    """

    def __init__(self, strips, contacted):
        self.gates = {row: [gate for strip in strips[row] for gate in strip] for row in ROWS}
        self.strip_of = {id(gate): number for row in ROWS
                         for number, strip in enumerate(strips[row]) for gate in strip}
        self.sides = {}
        for row in ROWS:
            count = len(self.gates[row])
            left = [set() for _ in range(count + 1)]
            right = [set() for _ in range(count + 1)]
            for net, first, last in _terminals(row, strips[row], contacted):
                for k in range(last + 1, count + 1):
                    left[k].add(net)
                for k in range(first + 1):
                    right[k].add(net)
            self.sides[row] = (left, right)
        self.known = {}

    def count(self, i, j):
        if (i, j) not in self.known:
            (lower_left, lower_right), (upper_left, upper_right) = (self.sides[r] for r in ROWS)
            crossing = (lower_left[i] | upper_left[j]) & (lower_right[i] | upper_right[j])
            self.known[(i, j)] = len(crossing)
        return self.known[(i, j)]

    def width(self, row, gate, consumed):
        """The width of one row's diffusion at a column: its gate's, or where the column
        holds no gate of that row, the narrower of the two gates of one strip that the
        region running past it lies between, else none."""
        if gate is not None:
            return gate.width
        gates = self.gates[row]
        if 0 < consumed < len(gates):
            before, after = gates[consumed - 1], gates[consumed]
            if self.strip_of[id(before)] == self.strip_of[id(after)]:
                return min(before.width, after.width)
        return 0


def _terminals(row, strips, contacted):
    """One row's signal terminals as (net, first gate, last gate), gates counted along
    the row."""
    found, start = [], 0
    for number, strip in enumerate(strips):
        last = start + len(strip) - 1
        nets = [strip[0].left] + [gate.right for gate in strip]
        for index, net in enumerate(nets):
            if not contacted(row, number, index):
                continue
            if index == 0:
                found.append((net, start, start))
            elif index == len(strip):
                found.append((net, last, last))
            else:
                found.append((net, start + index - 1, start + index))
        found += [(gate.net, start + k, start + k) for k, gate in enumerate(strip)]
        start = last + 1
    return [item for item in found if item[0] not in RAILS]


def _contacted_by_use(strips, use):
    """Whether a region is contacted, as diffusion_regions decides it."""
    def contacted(row, number, index):
        strip = strips[row][number]
        return index in (0, len(strip)) or use.needs_contact(strip[index].left)
    return contacted


def cuts(placement, rules, tracks=None):
    """Each cut between neighbouring columns, left to right, as (signal nets across it,
    free tracks there). The band at a cut is taken between the wider fingers of its two
    columns in each row, and a contact level that any column uses is taken at every
    cut."""
    if not placement.columns:
        raise PlaceError("a placement without columns has no cuts to count")
    if not placement.contact_y:
        raise PlaceError("a placement without contact levels has no free tracks to count")
    if tracks is None:
        levels = {placement.contact_y["lower"]}
        levels |= {placement.contact_y[row] for column in placement.columns
                   for _, row in column.pads}
        if placement.contact_rows == 2:
            levels |= set(placement.contact_y.values())
        tracks = FreeTracks(rules, levels)
    flags, numbers = {}, {row: 0 for row in ROWS}
    for row, strip, regions in strips_with_regions(placement):
        nets = [strip[0].left] + [gate.right for gate in strip]
        if [region.net for region in regions] != nets:
            raise PlaceError(f"the {row} regions of a placement do not follow its strips")
        flags[(row, numbers[row])] = [region.contacted for region in regions]
        numbers[row] += 1
    if len(placement.regions) != sum(len(f) for f in flags.values()):
        raise PlaceError("a placement holds regions outside its strips")
    crossings = Crossings(placement.strips, lambda row, number, index: flags[(row, number)][index])

    consumed = {row: 0 for row in ROWS}
    widths, after = [], []
    for column in placement.columns:
        if not column.gates():
            raise PlaceError(f"the column at x = {column.x} holds no gate")
        widths.append({row: crossings.width(row, getattr(column, row), consumed[row])
                       for row in ROWS})
        for row, gate in column.gates():
            gates = crossings.gates[row]
            if consumed[row] >= len(gates) or gates[consumed[row]] is not gate:
                raise PlaceError(f"the column at x = {column.x} holds a {row} gate out of "
                                 f"its row's order")
            consumed[row] += 1
        after.append((consumed["lower"], consumed["upper"]))
    if any(consumed[row] != len(crossings.gates[row]) for row in ROWS):
        raise PlaceError("a gate of the placement's strips stands in no column")
    return [(crossings.count(*after[k]),
             tracks.free(*(max(widths[k][row], widths[k + 1][row]) for row in ROWS)))
            for k in range(len(widths) - 1)]


def _worst(found):
    """The cut furthest over its free tracks, the busiest first among equals."""
    return max(found, key=lambda cut: (cut[0] - cut[1], cut[0]))


def _row_crossings(row, strips, use, tracks, narrowest):
    """The cut of a row arranged alone that is furthest over the most tracks any merge
    could leave free there, as (nets, tracks).

    Merging only adds the other row's terminals to either side, so a cut of the merge
    between two gates of this row carries at least the nets that the row alone puts
    there. Where the merge stands both gates beside that cut, the wider of them bounds
    its band. Otherwise one column beside it holds only a gate of the other row, no
    narrower than that row's narrowest finger, while this row's diffusion there is the
    region between the two gates, or none at a diffusion break.
    """
    other = _other(row)
    crossings = Crossings({row: strips, other: []}, _contacted_by_use({row: strips}, use))
    gates = crossings.gates[row]

    def free(this, that):
        return tracks.free(this, that) if row == "lower" else tracks.free(that, this)

    found = []
    for k in range(1, len(gates)):
        before, after = gates[k - 1], gates[k]
        joined = crossings.strip_of[id(before)] == crossings.strip_of[id(after)]
        least = min(before.width, after.width) if joined else 0
        most = max(free(least, narrowest), free(max(before.width, after.width), 0))
        found.append((crossings.count(k, 0) if row == "lower" else crossings.count(0, k), most))
    return _worst(found) if found else (0, free(0, 0))


def _crowded(over):
    """Why no placement keeps within the free tracks: the best one's cut furthest over."""
    best = min(over, key=lambda item: (item[1][0] - item[1][1], item[0].busiest))
    count, free = best[1]
    return (f"no placement keeps its busiest column within the free tracks (the best of "
            f"{len(over)} placements carries {_nets(count)} across a cut where {free} tracks "
            f"are free)")


def _crowded_row(row, refused):
    """Why no arrangement of a row is kept: the one least over its free tracks."""
    count, free = min(refused, key=lambda cut: (cut[0] - cut[1], cut[0]))
    return (f"no {row} row arrangement keeps its busiest column within the free tracks (the "
            f"best of {len(refused)} carries {_nets(count)} across a cut where at most {free} "
            f"tracks are free)")


def _nets(count):
    return f"{count} net" if count == 1 else f"{count} nets"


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
    rooms = [0] * len(columns)
    rooms[index] = room
    return _shifted(placement, rooms, rules)


def _shifted(placement, rooms, rules):
    """The placement with rooms[k] added before column k. Cuts lie midway between
    columns, the first at the left edge, and a diffusion region across a cut grows."""
    columns = placement.columns
    cuts = [0] + [(a.x + b.x) // 2 for a, b in zip(columns, columns[1:])]

    def shift(x, inclusive=True):
        return sum(room for cut, room in zip(cuts, rooms) if cut < x or inclusive and cut == x)

    moved = []
    total = 0
    for column, room in zip(columns, rooms):
        total += room
        moved.append(replace(column, x=column.x + total, pad_x=column.pad_x + total,
                             pads=[(x + total, row) for x, row in column.pads],
                             crossings=[x + total for x in column.crossings]))
    grid = rules.grid_nm
    regions = []
    for region in placement.regions:
        left, right = shift(region.left), shift(region.right, inclusive=False)
        if left == right:
            contact = None if region.contact_x is None else region.contact_x + left
        else:
            width = region.right + right - region.left - left
            contact = None if region.contact_x is None else (
                region.left + left + _on_grid(width // 2, grid))
        regions.append(replace(region, left=region.left + left, right=region.right + right,
                               contact_x=contact))
    spread = replace(placement, columns=moved, regions=regions,
                     used_width=placement.used_width + sum(rooms))
    spread.separations = [(a, b, separation(spread, rules, a, b), least)
                          for a, b, _, least in placement.separations]
    spread.wire_estimate = wire_estimate(spread)
    return spread


def widened(placement, sites, rules):
    """The same placement in a cell wider by the given number of sites."""
    site = nm(rules["template"]["site_width"])
    return replace(placement, regions=[replace(r) for r in placement.regions],
                   width=placement.width + sites * site, sites=placement.sites + sites)


def spread_at(placement, sites, index, rules):
    """The placement laid out at a width of sites. The sites added are spread evenly
    over every gap between columns, in steps of the grid, and what is left of them
    with the spare room goes before the column of this index, or stays at the right
    edge for the last index."""
    columns = placement.columns
    if sites < placement.sites:
        raise PlaceError(f"a placement of {placement.sites} sites cannot be laid out at {sites}")
    if not 0 <= index <= len(columns):
        raise PlaceError(f"no column {index} in a placement of {len(columns)}")
    wider = widened(placement, sites - placement.sites, rules)
    grid = rules.grid_nm
    added = (sites - placement.sites) * nm(rules["template"]["site_width"])
    gaps = len(columns) - 1
    even = (added // gaps) // grid * grid if gaps > 0 else 0
    rooms = [0] + [even] * gaps
    if index < len(columns):
        rooms[index] += spare_room(wider) - even * gaps
    if not any(rooms):
        return placement if sites == placement.sites else wider
    return _shifted(wider, rooms, rules)


def layouts_at(placement, sites, rules):
    """The layouts of a placement at a width of sites, as (index, placement): the
    added sites spread evenly and the rest of the room at each column in turn. The
    synthesiser's widening and the exhaustive search take their layouts from here."""
    for index in range(len(placement.columns) + 1):
        yield index, spread_at(placement, sites, index, rules)


def room_layouts(placement, rules):
    """The placement with all its spare room at each column in turn, as (index,
    placement); the synthesiser's repair chooses among them and an exhaustive search
    routes every one."""
    yield from layouts_at(placement, placement.sites, rules)
