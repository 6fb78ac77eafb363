import itertools
import math
from dataclasses import dataclass, field

from epsom import euler
from epsom.geometry import gate_positions, separation
from epsom.netlist import fold
from epsom.rules import nm

ROWS = ("lower", "upper")
RAILS = ("VGND", "VPWR")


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
    pad_right: int = 0
    pad_joined: bool = False
    crossings: list = field(default_factory=list)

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
    sides: dict = field(default_factory=dict)
    gate_crossings: bool = False
    separations: list = field(default_factory=list)
    pins: frozenset = frozenset()
    search: dict = field(default_factory=dict)

    def summary(self):
        order = {row: [[g.device.name for g in strip] for strip in self.strips[row]] for row in ROWS}
        return {"sites": self.sites, "width_um": self.width / 1000, "rows": order,
                "contact_rows": self.contact_rows, "gate_crossings": self.gate_crossings,
                "columns": [{"x_um": c.x / 1000, "lower": c.lower.device.name if c.lower else None,
                             "upper": c.upper.device.name if c.upper else None}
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


def sequence(strips):
    return [gate.net for strip in strips for gate in strip]


def shared_gates(first, second):
    """Length of the longest common subsequence of two gate sequences: how many
    columns the two rows could share."""
    previous = [0] * (len(second) + 1)
    for a in first:
        current = [0]
        for index, b in enumerate(second):
            current.append(previous[index] + 1 if a == b else max(previous[index + 1], current[-1]))
        previous = current
    return previous[-1]


def matched(choices, others, count):
    """For each arrangement of one row, the count arrangements of the other row whose
    gate sequences share the most with it, narrowest first among equals."""
    pairs = set()
    for index, (_, strips) in enumerate(choices):
        mine = sequence(strips)
        ranked = sorted(range(len(others)),
                        key=lambda k: (-shared_gates(mine, sequence(others[k][1])), others[k][0]))
        pairs |= {(index, k) for k in ranked[:count]}
    return pairs


def _arrangement_key(strips):
    return tuple(tuple((g.device.name, g.left) for g in strip) for strip in strips)


def arrangements(fingers, row, limit, target=None):
    devices = [d for d in fingers if d.row == row]
    if not devices:
        return [[]]
    result, seen = [], set()
    for trails in euler.trail_covers(devices, target=target):
        for order in itertools.permutations(range(len(trails))):
            for flips in itertools.product((False, True), repeat=len(trails)):
                strips = _strips(trails, order, flips)
                key = _arrangement_key(strips)
                if key in seen:
                    continue
                seen.add(key)
                result.append(strips)
                if len(result) >= limit:
                    return result
    return result


def _cuts(trails, most):
    """Covers with up to most extra diffusion breaks, each at an inner net of a
    trail, fewest breaks first."""
    points = [(t, k) for t, trail in enumerate(trails) for k in range(1, len(trail))]
    for count in range(most + 1):
        for chosen in itertools.combinations(points, count):
            result = []
            for t, trail in enumerate(trails):
                edges = [0] + sorted(k for u, k in chosen if u == t) + [len(trail)]
                result += [trail[a:b] for a, b in zip(edges, edges[1:])]
            yield result


def _region_nets(trail):
    return [trail[0][1]] + [right for _, _, right in trail]


def _separating(trails, pairs, near=3):
    """The cover with each trail cut between the regions of a separation pair that
    stand within near regions of each other."""
    pieces = []
    for trail in trails:
        queue = [trail]
        while queue:
            piece = queue.pop(0)
            nets = _region_nets(piece)
            close = [(i, j) for i in range(len(nets))
                     for j in range(i + 2, min(len(nets), i + near + 1))
                     if frozenset((nets[i], nets[j])) in pairs]
            if not close:
                pieces.append(piece)
                continue
            i, j = close[0]
            cut = (i + j) // 2
            queue[:0] = [piece[:cut], piece[cut:]]
    return pieces


def separated(fingers, row, apart, fits, limit, budget):
    """Arrangements of one row whose own compaction keeps the separation pairs apart.

    Merging with the other row only moves columns of one row further apart, so such
    an arrangement keeps its pairs in the same row apart in every placement. Each
    cover is first cut between the near regions of every pair, then at one or two
    inner nets of any kind, and at most budget arrangements are tried.
    """
    devices = [d for d in fingers if d.row == row]
    pairs = {frozenset((a, b)) for a, b, _ in apart}
    covers = euler.trail_covers(devices)
    result, seen, tried = [], set(), 0
    candidates = itertools.chain((_separating(trails, pairs) for trails in covers),
                                 (cut for trails in covers for cut in _cuts(trails, 2)))
    # Each cover gets an equal share of the count, so that one cover of many trails
    # cannot spend it all on its own orders.
    share = max(1, budget // (2 * len(covers)))
    for cover in candidates:
        if tried >= budget or len(result) >= limit:
            break
        mine = 0
        orders = itertools.product(itertools.permutations(range(len(cover))),
                                   itertools.product((False, True), repeat=len(cover)))
        for order, flips in orders:
            if mine >= share or tried >= budget or len(result) >= limit:
                break
            strips = _strips(cover, order, flips)
            key = _arrangement_key(strips)
            if key in seen:
                continue
            seen.add(key)
            tried += 1
            mine += 1
            if fits(row, strips):
                result.append(strips)
    return result[:limit]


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

    def start(self):
        g = self.g
        empty = (g.poly_to_edge - g.poly_space, None, None)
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
        # A gate on the net of the last poly contact in its row joins that contact's
        # poly, as folded fingers do, and needs no contact of its own.
        joined = contacts[row][2] == column.net
        for other in through if joined else [row] + through:
            x = max(x, contacts[other][0] + g.poly_space + g.half_gate)
        if joined:
            x = max(x, contacts[row][0] - g.half_gate)
        # With two contact rows a net crosses the band of poly contacts in li1 down one
        # of its own contact columns, so the pads on either side keep li.3 from that
        # wire. With one row it crosses through a gap of li.3 + li.1 + li.3 between the
        # pads next to its contact column, reached along the levels above and below.
        clearance = g.li_half + g.li_space + g.li_pad_half
        crossings, ends = [], set()
        previous_right, previous_pad, _ = contacts[row]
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
        if joined:
            pad = previous_pad
        else:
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
        if ends and self.two_rows:
            x = max(x, pad + clearance - g.half_gate - g.end_inset)
        column.x = x
        column.pad_x = pad
        column.pad_row = row
        column.pad_joined = joined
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
        if joined:
            column.pad_right = x + g.half_gate
        else:
            column.pad_right = max(x + g.half_gate, pad + g.pad_half)
        last = dict(last)
        for gate_row, gate in column.gates():
            last[gate_row] = (gate, x)
        contacts = dict(contacts)
        contacts[row] = (column.pad_right, pad, column.net)
        for other in through:
            contacts[other] = (x + g.half_gate, contacts[other][1], None)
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


def best_merge(strips, use, geometry, two_rows, beam=6):
    """Columns of both rows in the order of least width.

    A column holds one gate of each row at most, and two only when they are on the
    same net: the poly between the rows cannot be cut, since a cut column would need
    two poly contacts side by side in one contact row. The merge is a search over
    interleavings that keeps, for each pair of row positions, the few states that no
    other state beats in every coordinate. Each crossing net is given one crossing
    where the search finds it cheapest; the merge that gives the most is preferred.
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
                if i < len(lower) and j < len(upper) and lower[i].net == upper[j].net:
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
    best = min(finals, key=lambda item: (-len(item[0][2]), compactor.width(item[0])))
    columns = [Column(a, b) for a, b, _, _ in best[1]]
    moves = [(mode, cross) for _, _, mode, cross in best[1]]
    width = compact(columns, strips, use, geometry, two_rows, moves)
    return _paired(columns), width


def _paired(columns):
    """Columns with a joined gate of the other row at the same x made one column."""
    result = []
    for column in columns:
        before = result[-1] if result else None
        if (before and column.pad_joined and column.x == before.x and column.net == before.net
                and not (before.lower and column.lower) and not (before.upper and column.upper)):
            before.lower = before.lower or column.lower
            before.upper = before.upper or column.upper
            before.crossings += column.crossings
            continue
        result.append(column)
    return result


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


def place(subcircuit, rules, pin_nets, count=None, sides=None, apart=()):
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
    fingers = fingers_of(subcircuit, rules)
    use = NetUse(subcircuit, fingers)
    keep = count or rules["router"]["placements"]
    limit = rules["search"]["arrangements"]
    found = {row: arrangements(fingers, row, limit) for row in ROWS}
    preferred = {}
    if apart:
        fits = _row_separation(use, Geometry(rules), rules, apart)
        for row in ROWS:
            apart_alone = separated(fingers, row, apart, fits, limit,
                                    rules["search"]["separation_arrangements"])
            preferred[row] = {_arrangement_key(strips) for strips in apart_alone}
            found[row] = apart_alone + [strips for strips in found[row]
                                        if _arrangement_key(strips) not in preferred[row]]
    rows = [2, 1] if Geometry(rules).two_rows(fingers) else [1]
    both = [{net for f in fingers if f.row == row for net in f.diffusion_nets()} for row in ROWS]
    gate_crossings = [False, True] if (both[0] & both[1] & use.gates) - set(RAILS) else [False]
    modes = [(contact_rows, cross) for contact_rows in rows
             for cross in (gate_crossings if contact_rows == 1 else [False])]
    placements, errors = [], []
    for number, (contact_rows, cross) in enumerate(modes):
        share = -(-(keep - len(placements)) // (len(modes) - number))
        geometry = Geometry(rules, cross)
        placements += _placements(fingers, found, use, geometry, rules, contact_rows, pin_nets,
                                  sides or {}, share, errors, apart, preferred)
    if not placements:
        unmet = [e for e in errors if e.startswith("no placement meets the separation")]
        reason = (unmet or errors or ["no placement"])[0]
        raise PlaceError(f"{subcircuit.name}: {reason}")
    placements.sort(key=lambda p: (p.sites, not p.gate_crossings, p.used_width))
    return placements


def _placements(fingers, found, use, geometry, rules, contact_rows, pin_nets, sides, keep,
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
        items = [(_arrangement_key(strips) not in first, width_of(row, strips), len(strips),
                  strips) for strips in found[row]]
        items.sort(key=lambda item: item[:3])
        kept = [k for k, item in enumerate(items) if not item[0]][:count]
        kept += [k for k, item in enumerate(items) if item[0]][:count]
        order = kept + [k for k in range(len(items)) if k not in set(kept)]
        scored[row] = [(items[k][1], items[k][3]) for k in order]
    choices = {row: scored[row][:2 * count if preferred else count] for row in ROWS}

    # Arrangements of each row walked in the order of the other row's choices.
    for row in ROWS:
        seen = {_arrangement_key(strips) for _, strips in scored[row]}
        for _, strips in choices[_other(row)]:
            for guided in arrangements(fingers, row, search["matches"], sequence(strips)):
                if _arrangement_key(guided) not in seen:
                    seen.add(_arrangement_key(guided))
                    scored[row].append((width_of(row, guided), guided))

    pairs = {(i, k) for i in range(len(choices["lower"])) for k in range(len(choices["upper"]))}
    pairs |= matched(choices["lower"], scored["upper"], search["matches"])
    pairs |= {(i, k) for k, i in matched(choices["upper"], scored["lower"], search["matches"])}

    candidates, seen = [], set()
    for i, k in sorted(pairs):
        strips = {"lower": scored["lower"][i][1], "upper": scored["upper"][k][1]}
        columns, width = best_merge(strips, use, geometry, two_rows)
        key = tuple((c.lower.device.name if c.lower else "", c.upper.device.name if c.upper else "",
                     c.x) for c in columns)
        if key in seen:
            continue
        seen.add(key)
        sites = _sites(width, geometry)
        regions = diffusion_regions(columns, strips, use, geometry)
        placement = Placement(strips, columns, regions, sites * geometry.site, sites, sites,
                              contact_rows, npc, dict(geometry.contact_rows[contact_rows]), width,
                              gate_crossings=geometry.gate_crossings, pins=frozenset(pin_nets))
        placement.separations = [(a, b, separation(placement, rules, a, b), least)
                                 for a, b, least in apart]
        candidates.append((sites, width, placement))
    candidates.sort(key=lambda item: (item[0], item[1]))
    if apart:
        every = candidates
        candidates = [item for item in every
                      if all(found >= least for _, _, found, least in item[2].separations)]
        if not candidates:
            errors.append(_unmet(every, apart))
    counts = {"arrangements": {row: len(found[row]) for row in ROWS}, "merged": len(pairs)}
    placements = []
    for _, _, placement in candidates[:keep]:
        placement.search = counts
        placement.sides = dict(sides)
        placements.append(placement)
    return placements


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
            best = max(item[2].separations[index][2] for item in candidates)
            reached = f"the best of {len(candidates)} placements reaches {best / 1000:.3f} um"
        else:
            reached = "no placement was compacted to measure"
        words.append(f"{a} and {b} at least {least / 1000:g} um apart ({reached})")
    return "no placement meets the separation of " + "; ".join(words)


def _other(row):
    return "upper" if row == "lower" else "lower"
