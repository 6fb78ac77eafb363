from dataclasses import dataclass, field

import numpy

from epsom.access import Point, landing
from epsom.geometry import (Box, Spacing, clear_of, contact_shapes, contact_strip, diffusion_boxes,
                            fixed_shapes, gate_areas, kept_places, met1_rows, npc_clashes,
                            poly_contacts, route_levels, row_extent)
from epsom.rules import nm

POWER_NETS = ("VGND", "VPWR")


class RouteError(Exception):
    pass


class Unroutable(RouteError):
    """A routing that did not close. shared counts the resources still overused in the
    iteration that came closest, places gives the x of each, and grid names the
    grid that came closest among those tried. sharing gives each of those resources as
    (kind, x, nets near it), counts the best count of each grid tried, iterations the
    PathFinder iterations spent and spent those of each grid tried."""

    def __init__(self, message, shared=None, places=(), grid=None, sharing=()):
        super().__init__(message)
        self.shared = shared
        self.places = list(places)
        self.grid = grid
        self.sharing = list(sharing)
        self.counts = {}
        self.iterations = 0
        self.spent = {}


@dataclass
class Resource:
    name: tuple
    shapes: list
    cost: float
    neighbours: list = field(default_factory=list)
    conflicts: list = field(default_factory=list)
    blocked: set = field(default_factory=set)


class Resources(dict):
    """Routing resources by name, each linked both ways to the resources it joins."""

    def add(self, name, shapes, cost):
        self[name] = Resource(name, shapes, cost)

    def link(self, a, b):
        self[a].neighbours.append(b)
        self[b].neighbours.append(a)


class Grid:
    """The routing graph of one placement: poly in the middle band, li1 and met1, joined
    by poly contacts and mcons, and the pins' access points."""

    def __init__(self, placement, rules, met1=True):
        self.rules = rules
        self.placement = placement
        self.met1 = met1
        self.resources = Resources()

        # Placed shapes
        self.diffusion = [box for boxes in diffusion_boxes(placement, rules).values()
                          for box in boxes]
        self.gates = gate_areas(placement, rules)
        self.licons = [licon for region in placement.regions if region.contacted
                       for licon in contact_strip(region, rules, placement)[0]]
        self.fixed = fixed_shapes(placement, rules)
        room = (self.diffusion, self.gates, self.licons, placement.npc, placement.width, rules)

        # Tracks and levels
        self.poly_xs = poly_tracks(placement, rules)
        self.xs = vertical_tracks(placement, rules, self.poly_xs)
        levels = route_levels(rules)
        # The levels that the compactor kept room on are tried at every column, so that
        # each kept place is a candidate wherever it fits.
        kept = {y for _, y in kept_places(placement)}
        self.heights = {x: sorted({y for y, _ in poly_contacts(x, sorted(set(levels) | kept),
                                                                *room)} - set(levels))
                        for x in self.poly_xs}
        self.ys = li1_levels(levels, self.heights, rules)
        # On "rows", met1 and its vias keep to the platform's rows, a met1 pitch apart.
        # On "levels", they stand on every li1 level, where a terminal that its
        # neighbours hem in may still reach met1, and rows closer than the met1 pitch
        # exclude each other by their conflicts.
        if met1 == "rows":
            self.rows = met1_rows(rules)
        else:
            self.rows = self.ys if met1 else []

        # Resources
        lattice(self.resources, self.xs, self.ys, self.rows, placement.width, rules)
        self.poly_nodes = band_poly(self.resources, self.poly_xs, self.ys, self.heights,
                                    self.diffusion, rules)
        self.gate_nodes = []
        for net, box, nodes in gate_poly(placement, self.poly_nodes, rules):
            self.fixed.setdefault(net, []).append(box)
            self.gate_nodes.append((net, nodes))
        # Contacts are sought again on the li1 laid around the ones off the levels, since
        # one may fit there too.
        candidates = {x: poly_contacts(x, sorted(set(self.ys) | kept), *room)
                      for x in self.poly_xs}
        self.npc = contacts(self.resources, candidates, self.ys, rules)
        self.access, self.points = access_points(self.resources, placement, self.xs, self.fixed,
                                                 rules)

        # Conflicts and terminals
        index = ConflictIndex(rules)
        index.conflicts(self.resources, self.npc, placement.npc)
        index.block(self.resources, self.fixed)
        self.terminals = terminals(placement, self.resources, self.ys, self.gate_nodes,
                                   self.access, rules)

    def usable(self, name, net):
        return self.resources[name].blocked <= {net}


# TRACKS AND LEVELS

def poly_tracks(placement, rules):
    """Columns where poly may stand in the band: the gates and the places that the
    compactor kept for their contacts."""
    half = rules.rule_nm("poly.1a") // 2
    edge = nm(rules["template"]["poly_to_edge"]) + half
    xs = {c.x for c in placement.columns}
    xs |= {x for c in placement.columns for x, _ in c.pads}
    return sorted(x for x in xs if edge <= x <= placement.width - edge)


def vertical_tracks(placement, rules, poly_xs):
    """Vertical tracks: contact columns, the compactor's contact places and crossings,
    gates and the platform's li1 tracks.

    A gate or li1 track within half an li1 width of another track is dropped,
    since the two could only carry one net.
    """
    grid = rules.grid_nm
    near = rules.rule_nm("li.1") // 2
    edge = rules.rule_nm("li.3") // 2 + near
    t = rules["tracks"]
    xs = {r.contact_x for r in placement.regions if r.contacted}
    xs |= {x for c in placement.columns for x, _ in c.pads}
    # A crossing sits li.3 from the places kept for contacts on either side, so no
    # other track may stand in.
    xs |= {x for c in placement.columns for x in c.crossings}
    # Contacts stand on the gate columns, so every column is a track.
    xs |= set(poly_xs)
    extra = list(range(nm(t["li1_x_offset"]), placement.width, nm(t["li1_x_pitch"])))
    extra += list(range(nm(t["li1_x_offset"]) // 2, placement.width, nm(t["li1_x_pitch"]) // 2))
    for x in extra:
        if x % grid or not edge <= x <= placement.width - edge:
            continue
        if all(abs(x - other) >= near for other in xs):
            xs.add(x)
    return sorted(xs)


def li1_levels(levels, heights, rules):
    """The li1 levels, and li1 just clear below and above the contacts off the levels,
    taken together where they stand within an li1 width of each other."""
    clear = (contact_shapes(0, 0, rules)[2].top + rules.rule_nm("li.3")
             + rules.rule_nm("li.1") // 2)
    extra = set()
    for low, high in _clusters(sorted({y for ys in heights.values() for y in ys}),
                               rules.rule_nm("li.1")):
        extra |= {low - clear, high + clear}
    return sorted(set(levels) | {y for y in extra if levels[0] <= y <= levels[-1]})


def _clusters(values, reach):
    """Runs of sorted values each within reach of the one before, as (first, last)."""
    runs = []
    for value in values:
        if runs and value - runs[-1][1] <= reach:
            runs[-1] = (runs[-1][0], value)
        else:
            runs.append((value, value))
    return runs


# LI1 AND MET1

def near_side(box, space, width):
    return box.left < space // 2 or box.right > width - space // 2


def lattice(resources, xs, ys, rows, width, rules):
    """li1 nodes on every track and level and met1 nodes with their vias on the met1 rows,
    joined by wires between neighbouring nodes."""
    router = rules["router"]
    li_half = rules.rule_nm("li.1") // 2
    m1_half = rules.rule_nm("met1.1") // 2
    mcon_half = rules.rule_nm("ct.1") // 2
    pad_long = mcon_half + rules.rule_nm("met1.5")
    pad_short = mcon_half + rules.rule_nm("met1.4")
    met1_space = rules.rule_nm("met1.2")
    mcon_space = rules.rule_nm("ct.2")
    met1_cost = router["met1_cost"]

    # met1 and mcon keep half of their spacing from the cell sides, so that every
    # cell abuts every other.
    def clear_of_sides(x, y):
        pad = Box.around("met1", x, y, pad_long, pad_short)
        mcon = Box.around("mcon", x, y, mcon_half, mcon_half)
        return not near_side(pad, met1_space, width) and not near_side(mcon, mcon_space, width)

    columns = {x: [y for y in rows if clear_of_sides(x, y)] for x in xs}
    for x in xs:
        for y in ys:
            resources.add(("li1", x, y), [Box.around("li1", x, y, li_half, li_half)], 0.1)
        for y in columns[x]:
            resources.add(("met1", x, y), [Box.around("met1", x, y, m1_half, m1_half)], 0.1)
            resources.add(("via", x, y), [Box.around("mcon", x, y, mcon_half, mcon_half),
                                          Box.around("met1", x, y, pad_long, pad_short)],
                          router["via_cost"])
            resources.link(("li1", x, y), ("via", x, y))
            resources.link(("via", x, y), ("met1", x, y))
        for y1, y2 in zip(ys, ys[1:]):
            length = (y2 - y1) / 1000
            resources.add(("li1v", x, y1, y2), [Box("li1", x - li_half, y1, x + li_half, y2)],
                          length)
            resources.link(("li1", x, y1), ("li1v", x, y1, y2))
            resources.link(("li1v", x, y1, y2), ("li1", x, y2))
        for y1, y2 in zip(columns[x], columns[x][1:]):
            length = (y2 - y1) / 1000
            resources.add(("met1v", x, y1, y2), [Box("met1", x - m1_half, y1, x + m1_half, y2)],
                          length * met1_cost * 2)
            resources.link(("met1", x, y1), ("met1v", x, y1, y2))
            resources.link(("met1v", x, y1, y2), ("met1", x, y2))
    for x1, x2 in zip(xs, xs[1:]):
        length = (x2 - x1) / 1000
        for y in ys:
            resources.add(("li1h", x1, x2, y), [Box("li1", x1, y - li_half, x2, y + li_half)],
                          length)
            resources.link(("li1", x1, y), ("li1h", x1, x2, y))
            resources.link(("li1h", x1, x2, y), ("li1", x2, y))
        for y in set(columns[x1]) & set(columns[x2]):
            resources.add(("met1h", x1, x2, y), [Box("met1", x1, y - m1_half, x2, y + m1_half)],
                          length * met1_cost)
            resources.link(("met1", x1, y), ("met1h", x1, x2, y))
            resources.link(("met1h", x1, x2, y), ("met1", x2, y))


# POLY

def band_poly(resources, poly_xs, ys, heights, diffusion, rules):
    """Poly nodes in the band, poly along each gate column and each place kept for a
    contact, and jogs between neighbouring columns, each keeping poly.4 from all
    diffusion. Returns the nodes' boxes by (x, y)."""
    half = rules.rule_nm("poly.1a") // 2
    space = rules.rule_nm("poly.4")
    cost = rules["router"]["poly_cost"]
    nodes = {}
    for x in poly_xs:
        for y in sorted(set(ys) | set(heights[x])):
            box = Box.around("poly", x, y, half, half)
            if clear_of(box, diffusion, space):
                nodes[(x, y)] = box
                resources.add(("poly", x, y), [box], 0.1)
    for x in poly_xs:
        column = sorted(y for px, y in nodes if px == x)
        for y1, y2 in zip(column, column[1:]):
            box = Box("poly", x - half, y1, x + half, y2)
            if clear_of(box, diffusion, space):
                resources.add(("polyv", x, y1, y2), [box], cost * (y2 - y1) / 1000)
                resources.link(("poly", x, y1), ("polyv", x, y1, y2))
                resources.link(("polyv", x, y1, y2), ("poly", x, y2))
    # A jog shorter than a pad, poly.2 and a gate leaves a notch between a pad at its
    # end and the gate's poly, so it is drawn as tall as the pad.
    pad_half = rules.rule_nm("licon.1") // 2 + rules.rule_nm("licon.8a")
    short = (rules.rule_nm("licon.1") // 2 + rules.rule_nm("licon.8") + rules.rule_nm("poly.2")
             + half)
    for x1, x2 in zip(poly_xs, poly_xs[1:]):
        for y in sorted({y for px, y in nodes if px == x1}):
            if (x2, y) not in nodes:
                continue
            tall = pad_half if x2 - x1 < short else half
            box = Box("poly", x1 - half, y - tall, x2 + half, y + tall)
            if clear_of(box, diffusion, space):
                resources.add(("polyh", x1, x2, y), [box], cost * (x2 - x1) / 1000)
                resources.link(("poly", x1, y), ("polyh", x1, x2, y))
                resources.link(("polyh", x1, x2, y), ("poly", x2, y))
    return nodes


def gate_poly(placement, poly_nodes, rules):
    """Each gate's poly from its diffusion to the first poly node of its column, or
    across the band where both rows' gates of a column are on one net, as (net, box,
    nodes). The nodes it reaches are the gate's terminal. A split column's two halves
    each reach their own node, and the poly between them is free for either net as far
    as poly.2 allows."""
    half = rules.rule_nm("poly.1a") // 2
    found = []
    for column in placement.columns:
        gates = dict(column.gates())
        lower = row_extent("lower", gates["lower"].width, rules)[1] if "lower" in gates else None
        upper = row_extent("upper", gates["upper"].width, rules)[0] if "upper" in gates else None
        band = sorted(y for x, y in poly_nodes if x == column.x
                      and (lower is None or y > lower) and (upper is None or y < upper))
        if not band:
            raise Unroutable(f"gate of {column.net} at x = {column.x / 1000} um has no "
                             f"poly node in the band")
        if column.split:
            if band[-1] - band[0] < rules.rule_nm("poly.2") + 2 * half:
                raise Unroutable(f"split column at x = {column.x / 1000} um has no room "
                                 f"in the band for its cut")
            stubs = [(gates["lower"].net, lower, band[0], band[:1]),
                     (gates["upper"].net, band[-1], upper, band[-1:])]
        elif lower is not None and upper is not None:
            stubs = [(column.net, lower, upper, band)]
        elif lower is not None:
            stubs = [(column.net, lower, band[0], band[:1])]
        else:
            stubs = [(column.net, band[-1], upper, band[-1:])]
        for net, bottom, top, members in stubs:
            box = Box("poly", column.x - half, bottom, column.x + half, top)
            found.append((net, box, {("poly", column.x, y) for y in members}))
    return found


# POLY CONTACTS

def contacts(resources, candidates, ys, rules):
    """A poly contact at every candidate (by x, then by (y, wide)) whose li1 covers an li1
    node, joined to its poly node and those li1 nodes. A wide contact's pad and li1 are
    lower, so two stack closer in a split column, as the kit's do. Returns each
    contact's drawn npc."""
    cost = rules["router"]["contact_cost"]
    reach = rules.rule_nm("li.5")
    npc = {}
    for x, found in sorted(candidates.items()):
        for (y, wide), drawn in sorted(found.items()):
            licon, pad, li1, _ = contact_shapes(x, y, rules, wide)
            lis = [("li1", x, level) for level in ys
                   if abs(level - y) <= (0 if wide else reach) and ("li1", x, level) in resources]
            if not lis:
                continue
            name = ("contact", x, y, "wide") if wide else ("contact", x, y)
            resources.add(name, [licon, pad, li1, drawn], cost)
            npc[name] = drawn
            for other in [("poly", x, y)] + lis:
                resources.link(other, name)
    return npc


# PIN ACCESS

def access_points(resources, placement, xs, fixed, rules):
    """Each pin's access points: an mcon and the block router's met1 landing on an
    li1 node on any routing track, as the centre of a vertical li1 piece, and a met1
    row, clear of the rails and half of met1.2 from the cell sides. Points on li1
    tracks cost least, then half-tracks. The landing is never drawn. Returns the
    points' names by pin and each point by name."""
    t = rules["tracks"]
    half_track = nm(t["li1_x_pitch"]) // 2
    offset = nm(t["li1_x_offset"]) % half_track
    spacing = Spacing(rules)
    space = rules.rule_nm("met1.2")
    rails = [b for net in POWER_NETS for b in fixed.get(net, []) if b.layer == "met1"]
    sides = placement.sides
    width = placement.width
    access = {}
    points = {}
    for pin in sorted(placement.pins):
        for x in xs:
            for y in met1_rows(rules):
                if ("li1", x, y) not in resources:
                    continue
                mcon, met1 = landing(x, y, rules)
                if near_side(met1, space, width):
                    continue
                if any(spacing.conflict(met1, rail) for rail in rails):
                    continue
                lean = {"left": x, "right": width - x}.get(sides.get(pin), 0) / max(width, 1)
                if (x - nm(t["li1_x_offset"])) % (2 * half_track) == 0:
                    kind, cost = "track row", 0.1
                elif (x - offset) % half_track == 0:
                    kind, cost = "half-track row", 0.15
                else:
                    kind, cost = "centre row", 0.2
                name = ("access", pin, x, y)
                points[name] = Point(pin, x, y, kind, mcon, met1)
                resources.add(name, [mcon, met1], cost + lean)
                resources.link(("li1", x, y), name)
                access.setdefault(pin, set()).add(name)
    return access, points


# CONFLICTS AND BLOCKAGES

class ConflictIndex:
    """Shapes of one layer sorted by their left edges, so that each is tested only
    against those whose left edge lies before its own right edge plus the layer's
    spacing, in a few array operations rather than a walk over every pair."""

    def __init__(self, rules):
        self.rules = rules
        self.spacing = Spacing(rules).values

    def pairs(self, items):
        """Index pairs (i, j), i < j, of (owner, box) items whose boxes on one layer come
        closer than its spacing, edge to edge (overlapping and touching boxes included)."""
        by_layer = {}
        for number, (_, box) in enumerate(items):
            if box.layer in self.spacing:
                by_layer.setdefault(box.layer, []).append(number)
        found = []
        for layer, numbers in sorted(by_layer.items()):
            numbers = numpy.array(numbers, dtype=numpy.int64)
            edges = _edges(items[n][1] for n in numbers)
            order = numpy.argsort(edges[:, 0], kind="stable")
            numbers, edges = numbers[order], edges[order]
            space = self.spacing[layer]
            # Every later box whose left edge is short of this one's right edge plus
            # the spacing is a candidate; an earlier one is a candidate from its side.
            ends = numpy.searchsorted(edges[:, 0], edges[:, 2] + space, side="left")
            counts = numpy.maximum(ends - numpy.arange(len(edges)) - 1, 0)
            first = numpy.repeat(numpy.arange(len(edges)), counts)
            starts = numpy.repeat(numpy.cumsum(counts) - counts, counts)
            second = first + 1 + numpy.arange(len(first)) - starts
            close = _closer(edges[first], edges[second], space)
            found.append(numpy.stack([numbers[first[close]], numbers[second[close]]], axis=1))
        if not found:
            return numpy.zeros((0, 2), dtype=numpy.int64)
        return numpy.concatenate(found)

    def conflicts(self, resources, npc, strip):
        """Pairs of resources whose shapes on one layer come closer than its spacing, and
        pairs of contacts whose npc would close into a piece narrower than npc.1."""
        names = sorted(resources)
        number = {name: index for index, name in enumerate(names)}
        items = [(number[r.name], box) for r in resources.values() for box in r.shapes]
        owners = numpy.array([owner for owner, _ in items], dtype=numpy.int64)
        pairs = owners[self.pairs(items)]
        pairs = pairs[pairs[:, 0] != pairs[:, 1]]
        # Each pair both ways as one number, first owner major, so that one sort leaves
        # every resource's conflicts together and in the order of their names.
        count = len(names)
        keys = numpy.sort(numpy.concatenate([pairs[:, 0] * count + pairs[:, 1],
                                             pairs[:, 1] * count + pairs[:, 0]]))
        keys = keys[numpy.concatenate([[True], keys[1:] != keys[:-1]])]
        firsts, seconds = keys // count, keys % count
        objects = numpy.empty(count, dtype=object)
        for index, name in enumerate(names):
            objects[index] = name
        bounds = numpy.searchsorted(firsts, numpy.arange(count + 1)).tolist()
        for index, name in enumerate(names):
            resources[name].conflicts = objects[seconds[bounds[index]:bounds[index + 1]]].tolist()
        for a, b in npc_clashes(npc, strip, self.rules):
            resources[a].conflicts.append(b)
            resources[b].conflicts.append(a)

    def block(self, resources, fixed):
        """Each resource's blocked set: the nets whose fixed shapes it comes too close to.
        There are few fixed shapes, so each layer's resource shapes are tested against
        all of that layer's fixed shapes at once."""
        shapes = {}
        for name, resource in resources.items():
            for box in resource.shapes:
                if box.layer in self.spacing:
                    shapes.setdefault(box.layer, []).append((name, box))
        for layer, nets in sorted(_by_layer(fixed).items()):
            if layer not in shapes:
                continue
            space = self.spacing[layer]
            close = _closer(_edges(box for _, box in shapes[layer])[:, None, :],
                            _edges(box for _, box in nets)[None, :, :], space)
            for i, j in numpy.argwhere(close).tolist():
                resources[shapes[layer][i][0]].blocked.add(nets[j][0])


def _by_layer(fixed):
    found = {}
    for net, boxes in fixed.items():
        for box in boxes:
            found.setdefault(box.layer, []).append((net, box))
    return found


def _closer(a, b, space):
    """Whether boxes a and b, arrays of (left, bottom, right, top), come closer than space
    edge to edge, as Box.distance measures it. Overlapping and touching boxes do."""
    dx = numpy.maximum(numpy.maximum(b[..., 0] - a[..., 2], a[..., 0] - b[..., 2]), 0)
    dy = numpy.maximum(numpy.maximum(b[..., 1] - a[..., 3], a[..., 1] - b[..., 3]), 0)
    return dx * dx + dy * dy < space * space


def _edges(boxes):
    return numpy.array([(b.left, b.bottom, b.right, b.top) for b in boxes],
                       dtype=numpy.int64).reshape(-1, 4)


# TERMINALS

def terminals(placement, resources, ys, gate_nodes, access, rules):
    """Groups of resources to join, by net, each as (members, whole): the li1 nodes on
    each contact strip, the poly nodes of each gate and the access points of each
    pin. A group is reached through any member. A whole group joins the net's tree
    with all its members, a pin's access points only with the one reached."""

    def usable(name, net):
        return resources[name].blocked <= {net}

    groups = {}
    li_half = rules.rule_nm("li.1") // 2
    for region in placement.regions:
        if not region.contacted or region.net in POWER_NETS:
            continue
        _, strip = contact_strip(region, rules, placement)
        members = {("li1", region.contact_x, y) for y in ys
                   if y + li_half > strip.bottom and y - li_half < strip.top
                   and ("li1", region.contact_x, y) in resources
                   and usable(("li1", region.contact_x, y), region.net)}
        if not members:
            raise Unroutable(f"contact of {region.net} at x = {region.contact_x / 1000} um "
                             f"reaches no routing node")
        groups.setdefault(region.net, []).append((members, True))
    for net, nodes in gate_nodes:
        members = {name for name in nodes if usable(name, net)}
        if not members:
            raise Unroutable(f"gate of {net} at x = {sorted(nodes)[0][1] / 1000} um "
                             f"reaches no poly node")
        groups.setdefault(net, []).append((members, True))
    for pin in sorted(placement.pins):
        if pin not in groups:
            raise Unroutable(f"pin {pin} has no contact or gate in the cell to reach")
        points = {name for name in access.get(pin, ()) if usable(name, pin)}
        if not points:
            raise Unroutable(f"pin {pin} has no access point: no li1 track or half-track "
                             f"meets a met1 row with its landing clear")
        groups.setdefault(pin, []).append((points, False))
    for net in POWER_NETS:
        groups.pop(net, None)
    return {net: found for net, found in groups.items() if len(found) > 1}
