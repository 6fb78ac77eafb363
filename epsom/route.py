import heapq
import itertools
import math
from dataclasses import dataclass, field

import klayout.db as db

from epsom.access import Point, grid_values, landing
from epsom.geometry import (Box, Spacing, contact_shapes, contact_strip, diffusion_boxes,
                            fixed_shapes, gate_areas, route_levels, row_extent)
from epsom.rules import nm

POWER_NETS = ("VGND", "VPWR")
# Width, spacing and area rules of each routing layer.
LIMITS = {"poly": ("poly.1a", "poly.2", None), "li1": ("li.1", "li.3", "li.6"),
          "met1": ("met1.1", "met1.2", "met1.6"), "mcon": (None, "ct.2", None)}


class RouteError(Exception):
    pass


class Unroutable(RouteError):
    pass


@dataclass
class Resource:
    name: tuple
    shapes: list
    cost: float
    neighbours: list = field(default_factory=list)
    conflicts: list = field(default_factory=list)
    blocked: set = field(default_factory=set)


@dataclass
class Routing:
    layers: dict
    iterations: int
    met1_segments: int
    wire_length: int
    wires: dict
    met1_area: int = 0
    met1_offered: bool = False
    met1_grid: str = None
    access: dict = field(default_factory=dict)
    contacts: list = field(default_factory=list)


class Grid:
    """The routing graph of one placement: poly in the middle band, li1 and met1, joined
    by poly contacts and mcons, and the pins' access points."""

    # Side of the square bins (nm) in which conflicts and blockages are sought.
    BIN = 500

    def __init__(self, placement, rules, met1=True):
        self.rules = rules
        self.placement = placement
        self.met1 = met1
        self.spacing = Spacing(rules)
        self.resources = {}
        # On "rows", met1 and its vias keep to the platform's rows, a met1 pitch apart.
        # On "levels", they stand on every li1 level, where a terminal that its
        # neighbours hem in may still reach met1, and rows closer than the met1 pitch
        # exclude each other by their conflicts.
        self.ys = route_levels(rules)
        self.xs = self._tracks()
        self.diffusion = [box for boxes in diffusion_boxes(placement, rules).values()
                          for box in boxes]
        middle = nm(rules["template"]["height"]) // 2
        self.upper_diffusion = [box for box in self.diffusion if box.bottom > middle]
        self.gates = gate_areas(placement, rules)
        self.licons = [licon for region in placement.regions if region.contacted
                       for licon in contact_strip(region, rules, placement)[0]]
        self.fixed = fixed_shapes(placement, rules)
        self.poly_xs = self._poly_tracks()
        levels = set(self.ys)
        self.heights = {x: [y for y in self._contact_heights(x) if y not in levels]
                        for x in self.poly_xs}
        # li1 also runs just clear below and above the contacts off the levels, taken
        # together where they stand within an li1 width of each other.
        clear = (contact_shapes(0, 0, rules)[2].top + rules.rule_nm("li.3")
                 + rules.rule_nm("li.1") // 2)
        extra = set()
        for low, high in _clusters(sorted({y for ys in self.heights.values() for y in ys}),
                                   rules.rule_nm("li.1")):
            extra |= {low - clear, high + clear}
        self.ys = sorted(levels | {y for y in extra if self.ys[0] <= y <= self.ys[-1]})
        if met1 == "rows":
            self.rows = met1_rows(rules)
        else:
            self.rows = self.ys if met1 else []
        self.poly_nodes = {}
        self.gate_nodes = []
        self.npc = {}
        self._build()
        self._poly()
        self._gate_poly()
        self._contacts()
        self._access()
        self._conflicts()
        self._block()
        self.terminals = self._terminals()

    # TRACKS

    def _tracks(self):
        """Vertical tracks: contact columns, the compactor's contact places and crossings,
        gates and the platform's li1 tracks.

        A gate or li1 track within half an li1 width of another track is dropped,
        since the two could only carry one net.
        """
        rules = self.rules
        grid = rules.grid_nm
        near = rules.rule_nm("li.1") // 2
        edge = rules.rule_nm("li.3") // 2 + near
        t = rules["tracks"]
        xs = {r.contact_x for r in self.placement.regions if r.contacted}
        xs |= {x for c in self.placement.columns for x, _ in c.pads}
        # A crossing sits li.3 from the places kept for contacts on either side, so no
        # other track may stand in.
        xs |= {x for c in self.placement.columns for x in c.crossings}
        # Contacts stand on the gate columns, so every column is a track.
        xs |= set(self._poly_tracks())
        extra = list(range(nm(t["li1_x_offset"]), self.placement.width, nm(t["li1_x_pitch"])))
        extra += list(range(nm(t["li1_x_offset"]) // 2, self.placement.width,
                            nm(t["li1_x_pitch"]) // 2))
        for x in extra:
            if x % grid or not edge <= x <= self.placement.width - edge:
                continue
            if all(abs(x - other) >= near for other in xs):
                xs.add(x)
        return sorted(xs)

    def _poly_tracks(self):
        """Columns where poly may stand in the band: the gates and the places that the
        compactor kept for their contacts."""
        half = self.rules.rule_nm("poly.1a") // 2
        edge = nm(self.rules["template"]["poly_to_edge"]) + half
        xs = {c.x for c in self.placement.columns}
        xs |= {x for c in self.placement.columns for x, _ in c.pads}
        return sorted(x for x in xs if edge <= x <= self.placement.width - edge)

    # RESOURCES

    def _add(self, name, shapes, cost):
        self.resources[name] = Resource(name, shapes, cost)

    def _link(self, a, b):
        self.resources[a].neighbours.append(b)
        self.resources[b].neighbours.append(a)

    def _near_side(self, box, space):
        return box.left < space // 2 or box.right > self.placement.width - space // 2

    def _build(self):
        router = self.rules["router"]
        li_half = self.rules.rule_nm("li.1") // 2
        m1_half = self.rules.rule_nm("met1.1") // 2
        mcon_half = self.rules.rule_nm("ct.1") // 2
        pad_long = mcon_half + self.rules.rule_nm("met1.5")
        pad_short = mcon_half + self.rules.rule_nm("met1.4")
        met1_space = self.rules.rule_nm("met1.2")
        mcon_space = self.rules.rule_nm("ct.2")
        met1_cost = router["met1_cost"]
        # met1 and mcon keep half of their spacing from the cell sides, so that every
        # cell abuts every other.
        rows = {x: [y for y in self.rows
                    if not self._near_side(Box.around("met1", x, y, pad_long, pad_short), met1_space)
                    and not self._near_side(Box.around("mcon", x, y, mcon_half, mcon_half),
                                            mcon_space)]
                for x in self.xs}
        for x in self.xs:
            for y in self.ys:
                self._add(("li1", x, y), [Box.around("li1", x, y, li_half, li_half)], 0.1)
            for y in rows[x]:
                self._add(("met1", x, y), [Box.around("met1", x, y, m1_half, m1_half)], 0.1)
                self._add(("via", x, y), [Box.around("mcon", x, y, mcon_half, mcon_half),
                                          Box.around("met1", x, y, pad_long, pad_short)],
                          router["via_cost"])
                self._link(("li1", x, y), ("via", x, y))
                self._link(("via", x, y), ("met1", x, y))
            for y1, y2 in zip(self.ys, self.ys[1:]):
                length = (y2 - y1) / 1000
                self._add(("li1v", x, y1, y2), [Box("li1", x - li_half, y1, x + li_half, y2)], length)
                self._link(("li1", x, y1), ("li1v", x, y1, y2))
                self._link(("li1v", x, y1, y2), ("li1", x, y2))
            for y1, y2 in zip(rows[x], rows[x][1:]):
                length = (y2 - y1) / 1000
                self._add(("met1v", x, y1, y2), [Box("met1", x - m1_half, y1, x + m1_half, y2)],
                          length * met1_cost * 2)
                self._link(("met1", x, y1), ("met1v", x, y1, y2))
                self._link(("met1v", x, y1, y2), ("met1", x, y2))
        for x1, x2 in zip(self.xs, self.xs[1:]):
            length = (x2 - x1) / 1000
            for y in self.ys:
                self._add(("li1h", x1, x2, y), [Box("li1", x1, y - li_half, x2, y + li_half)], length)
                self._link(("li1", x1, y), ("li1h", x1, x2, y))
                self._link(("li1h", x1, x2, y), ("li1", x2, y))
            for y in set(rows[x1]) & set(rows[x2]):
                self._add(("met1h", x1, x2, y), [Box("met1", x1, y - m1_half, x2, y + m1_half)],
                          length * met1_cost)
                self._link(("met1", x1, y), ("met1h", x1, x2, y))
                self._link(("met1h", x1, x2, y), ("met1", x2, y))

    def _clear_of_diffusion(self, box, rule):
        space = self.rules.rule_nm(rule)
        return all(box.distance(d) >= space for d in self.diffusion)

    def _poly(self):
        """Poly nodes in the band, poly along each gate column and each place kept for a
        contact, and jogs between neighbouring columns, each keeping poly.4 from all
        diffusion."""
        rules = self.rules
        half = rules.rule_nm("poly.1a") // 2
        cost = rules["router"]["poly_cost"]
        for x in self.poly_xs:
            for y in sorted(set(self.ys) | set(self.heights[x])):
                box = Box.around("poly", x, y, half, half)
                if self._clear_of_diffusion(box, "poly.4"):
                    self.poly_nodes[(x, y)] = box
                    self._add(("poly", x, y), [box], 0.1)
        for x in self.poly_xs:
            column = sorted(y for px, y in self.poly_nodes if px == x)
            for y1, y2 in zip(column, column[1:]):
                box = Box("poly", x - half, y1, x + half, y2)
                if self._clear_of_diffusion(box, "poly.4"):
                    self._add(("polyv", x, y1, y2), [box], cost * (y2 - y1) / 1000)
                    self._link(("poly", x, y1), ("polyv", x, y1, y2))
                    self._link(("polyv", x, y1, y2), ("poly", x, y2))
        # A jog shorter than a pad, poly.2 and a gate leaves a notch between a pad at its
        # end and the gate's poly, so it is drawn as tall as the pad.
        pad_half = rules.rule_nm("licon.1") // 2 + rules.rule_nm("licon.8a")
        short = (rules.rule_nm("licon.1") // 2 + rules.rule_nm("licon.8") + rules.rule_nm("poly.2")
                 + half)
        for x1, x2 in zip(self.poly_xs, self.poly_xs[1:]):
            for y in sorted({y for px, y in self.poly_nodes if px == x1}):
                if (x2, y) not in self.poly_nodes:
                    continue
                tall = pad_half if x2 - x1 < short else half
                box = Box("poly", x1 - half, y - tall, x2 + half, y + tall)
                if self._clear_of_diffusion(box, "poly.4"):
                    self._add(("polyh", x1, x2, y), [box], cost * (x2 - x1) / 1000)
                    self._link(("poly", x1, y), ("polyh", x1, x2, y))
                    self._link(("polyh", x1, x2, y), ("poly", x2, y))

    def _gate_poly(self):
        """Each gate's poly from its diffusion to the first poly node of its column, or
        across the band where both rows' gates of a column are on one net. The nodes it
        reaches are the gate's terminal. A split column's two halves each reach their
        own node, and the poly between them is free for either net as far as poly.2
        allows."""
        half = self.rules.rule_nm("poly.1a") // 2
        for column in self.placement.columns:
            gates = dict(column.gates())
            lower = row_extent("lower", gates["lower"].width, self.rules)[1] if "lower" in gates else None
            upper = row_extent("upper", gates["upper"].width, self.rules)[0] if "upper" in gates else None
            band = sorted(y for x, y in self.poly_nodes if x == column.x
                          and (lower is None or y > lower) and (upper is None or y < upper))
            if not band:
                raise Unroutable(f"gate of {column.net} at x = {column.x / 1000} um has no "
                                 f"poly node in the band")
            if column.split:
                if band[-1] - band[0] < self.rules.rule_nm("poly.2") + 2 * half:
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
                self.fixed.setdefault(net, []).append(
                    Box("poly", column.x - half, bottom, column.x + half, top))
                self.gate_nodes.append((net, {("poly", column.x, y) for y in members}))

    def _contact_fits(self, x, y, wide=False):
        """The contact's drawn npc where a contact at (x, y) keeps its rules, else None:
        its licon licon.14 from diffusion and licon.9 from the upper row's, its pad
        poly.4 from diffusion and poly_to_edge from the sides, and its npc npc.4 from
        every gate and licon.4 from every diffusion licon."""
        rules = self.rules
        r = rules.rule_nm
        width = self.placement.width
        edge = nm(rules["template"]["poly_to_edge"])
        licon, pad, _, npc = contact_shapes(x, y, rules, wide)
        if pad.left < edge or pad.right > width - edge:
            return None
        if not (self._clear_of_diffusion(licon, "licon.14")
                and self._clear_of_diffusion(pad, "poly.4")):
            return None
        if any(licon.distance(d) < r("licon.9") for d in self.upper_diffusion):
            return None
        npc = npc_drawn(npc, self.placement.npc, width, rules)
        if npc is None:
            return None
        if any(npc.distance(g) < r("npc.4") for g in self.gates):
            return None
        if any(npc.distance(c) < r("licon.4") for c in self.licons):
            return None
        return npc

    def _contact_heights(self, x):
        """The lowest and highest height of each stretch of a column where a contact fits,
        since a band between wide fingers may hold a contact only off the li1 levels."""
        r = self.rules.rule_nm
        half = r("licon.1") // 2
        pad = (half + r("licon.8"), half + r("licon.8a"))
        npc = half + r("licon.15")
        limits = [((half, half), self.diffusion, r("licon.14")),
                  ((half, half), self.upper_diffusion, r("licon.9")),
                  (pad, self.diffusion, r("poly.4")),
                  ((npc, npc), self.gates, r("npc.4")),
                  ((npc, npc), self.licons, r("licon.4"))]
        free = [(self.ys[0], self.ys[-1])]
        for (half_x, half_y), boxes, rule in limits:
            for box in boxes:
                gap = max(box.left - (x + half_x), (x - half_x) - box.right, 0)
                if gap >= rule:
                    continue
                reach = math.sqrt(rule * rule - gap * gap)
                low, high = box.bottom - half_y - reach, box.top + half_y + reach
                free = [piece for a, b in free
                        for piece in ((a, min(b, low)), (max(a, high), b)) if piece[0] <= piece[1]]
        grid = self.rules.grid_nm
        # Two contacts of one stretch closer than a licon and licon.2 could not both
        # be used, so a short stretch gives its middle only.
        apart = r("licon.1") + r("licon.2")
        heights = set()
        for a, b in free:
            low, high = math.ceil(a / grid) * grid, math.floor(b / grid) * grid
            if high - low >= apart:
                heights |= {low, high}
            elif low <= high:
                heights.add(low + (high - low) // 2 // grid * grid)
        return sorted(y for y in heights if self._contact_fits(x, y) is not None
                      or self._contact_fits(x, y, wide=True) is not None)

    def _contacts(self):
        """A poly contact at every poly node where one fits, tall or wide. It joins the
        li1 nodes that its li1 covers. A wide contact's pad and li1 are lower, so two
        stack closer in a split column, as the kit's do."""
        rules = self.rules
        r = rules.rule_nm
        cost = rules["router"]["contact_cost"]
        reach = r("li.5")
        for (x, y) in sorted(self.poly_nodes):
            for wide in (False, True):
                npc = self._contact_fits(x, y, wide)
                if npc is None:
                    continue
                licon, pad, li1, _ = contact_shapes(x, y, rules, wide)
                lis = [("li1", x, level) for level in self.ys
                       if abs(level - y) <= (0 if wide else reach)
                       and ("li1", x, level) in self.resources]
                if not lis:
                    continue
                name = ("contact", x, y, "wide") if wide else ("contact", x, y)
                self._add(name, [licon, pad, li1, npc], cost)
                self.npc[name] = npc
                for other in [("poly", x, y)] + lis:
                    self._link(other, name)

    def _access(self):
        """Each pin's access points: an mcon and the block router's met1 landing on an
        li1 node on any routing track, as the centre of a vertical li1 piece, and a met1
        row, clear of the rails and half of met1.2 from the cell sides. Points on li1
        tracks cost least, then half-tracks. The landing is never drawn."""
        rules = self.rules
        t = rules["tracks"]
        half_track = nm(t["li1_x_pitch"]) // 2
        offset = nm(t["li1_x_offset"]) % half_track
        space = rules.rule_nm("met1.2")
        rails = [b for net in POWER_NETS for b in self.fixed.get(net, []) if b.layer == "met1"]
        sides = self.placement.sides
        width = self.placement.width
        self.access = {}
        self.points = {}
        for pin in sorted(self.placement.pins):
            for x in self.xs:
                for y in met1_rows(rules):
                    if ("li1", x, y) not in self.resources:
                        continue
                    mcon, met1 = landing(x, y, rules)
                    if self._near_side(met1, space):
                        continue
                    if any(self.spacing.conflict(met1, rail) for rail in rails):
                        continue
                    lean = {"left": x, "right": width - x}.get(sides.get(pin), 0) / max(width, 1)
                    if (x - nm(t["li1_x_offset"])) % (2 * half_track) == 0:
                        kind, cost = "track row", 0.1
                    elif (x - offset) % half_track == 0:
                        kind, cost = "half-track row", 0.15
                    else:
                        kind, cost = "centre row", 0.2
                    name = ("access", pin, x, y)
                    self.points[name] = Point(pin, x, y, kind, mcon, met1)
                    self._add(name, [mcon, met1], cost + lean)
                    self._link(("li1", x, y), name)
                    self.access.setdefault(pin, set()).add(name)

    def _index(self, items):
        """(owner, box) pairs by layer and square bin, each box in every bin within its
        layer's spacing."""
        spacing = self.spacing.values
        index = {}
        for owner, box in items:
            if box.layer in spacing:
                for key in self._bins(box, spacing[box.layer]):
                    index.setdefault(key, []).append((owner, box))
        return index

    def _bins(self, box, margin):
        size = self.BIN
        for i in range((box.left - margin) // size, (box.right + margin) // size + 1):
            for j in range((box.bottom - margin) // size, (box.top + margin) // size + 1):
                yield box.layer, i, j

    def _near(self, index, shapes):
        """The owners in an index of every box closer to one of shapes than its layer's
        spacing."""
        spacing = self.spacing.values
        found = set()
        for box in shapes:
            if box.layer not in spacing:
                continue
            for key in self._bins(box, 0):
                for owner, other in index.get(key, ()):
                    if owner not in found and box.distance(other) < spacing[box.layer]:
                        found.add(owner)
        return found

    def _conflicts(self):
        """Pairs of resources whose shapes on one layer come closer than its spacing, and
        pairs of contacts whose npc would close into a piece narrower than npc.1."""
        index = self._index((r.name, box) for r in self.resources.values() for box in r.shapes)
        for resource in self.resources.values():
            resource.conflicts = sorted(self._near(index, resource.shapes) - {resource.name})
        for a, b in npc_clashes(self.npc, self.placement.npc, self.rules):
            self.resources[a].conflicts.append(b)
            self.resources[b].conflicts.append(a)

    def _block(self):
        index = self._index((net, box) for net, boxes in self.fixed.items() for box in boxes)
        for resource in self.resources.values():
            resource.blocked |= self._near(index, resource.shapes)

    def usable(self, name, net):
        return self.resources[name].blocked <= {net}

    # TERMINALS

    def _terminals(self):
        """Groups of resources to join, by net, each as (members, whole): the li1 nodes on
        each contact strip, the poly nodes of each gate and the access points of each
        pin. A group is reached through any member. A whole group joins the net's tree
        with all its members, a pin's access points only with the one reached."""
        groups = {}
        li_half = self.rules.rule_nm("li.1") // 2
        for region in self.placement.regions:
            if not region.contacted or region.net in POWER_NETS:
                continue
            _, strip = contact_strip(region, self.rules, self.placement)
            members = {("li1", region.contact_x, y) for y in self.ys
                       if y + li_half > strip.bottom and y - li_half < strip.top
                       and ("li1", region.contact_x, y) in self.resources
                       and self.usable(("li1", region.contact_x, y), region.net)}
            if not members:
                raise Unroutable(f"contact of {region.net} at x = {region.contact_x / 1000} um "
                                 f"reaches no routing node")
            groups.setdefault(region.net, []).append((members, True))
        for net, nodes in self.gate_nodes:
            members = {name for name in nodes if self.usable(name, net)}
            if not members:
                raise Unroutable(f"gate of {net} at x = {sorted(nodes)[0][1] / 1000} um "
                                 f"reaches no poly node")
            groups.setdefault(net, []).append((members, True))
        for pin in sorted(self.placement.pins):
            if pin not in groups:
                raise Unroutable(f"pin {pin} has no contact or gate in the cell to reach")
            points = {name for name in self.access.get(pin, ()) if self.usable(name, pin)}
            if not points:
                raise Unroutable(f"pin {pin} has no access point: no li1 track or half-track "
                                 f"meets a met1 row with its landing clear")
            groups.setdefault(pin, []).append((points, False))
        for net in POWER_NETS:
            groups.pop(net, None)
        return {net: found for net, found in groups.items() if len(found) > 1}


def _clusters(values, reach):
    """Runs of sorted values each within reach of the one before, as (first, last)."""
    runs = []
    for value in values:
        if runs and value - runs[-1][1] <= reach:
            runs[-1] = (runs[-1][0], value)
        else:
            runs.append((value, value))
    return runs


def npc_clashes(npc, strip, rules):
    """Pairs among contacts (name to drawn npc) whose npc the drawing would close into
    a piece narrower than npc.1: npc within npc.2 of another's beside it but overlapping
    it by less than npc.1, or within npc.2 across a corner. npc joined to the strip is
    joined through it."""
    space, least = rules.rule_nm("npc.2"), rules.rule_nm("npc.1")
    bottom, top = strip
    items = sorted(npc.items(), key=lambda item: item[1].left)
    found = []
    for i, (a, first) in enumerate(items):
        for b, second in items[i + 1:]:
            if second.left - first.right >= space:
                break
            joined = [box.bottom <= top and box.top >= bottom for box in (first, second)]
            if all(joined):
                continue
            dx = max(second.left - first.right, first.left - second.right)
            dy = max(second.bottom - first.top, first.bottom - second.top)
            if dx >= space or dy >= space or (dx <= 0 and dy <= 0):
                continue
            if (dx > 0 and dy > 0) or (dx > 0 and -dy < least) or (dy > 0 and -dx < least):
                found.append((a, b))
    return found


def npc_drawn(npc, strip, width, rules):
    """A contact's npc as it is drawn, or None where it cannot be.

    npc closer to the strip than npc.2 is filled up to it, and npc that stands out of
    the strip within npc.2 of a cell side is run out to that side, so that it merges
    with an abutted cell's npc there instead of facing it. An island of npc near a side
    cannot be drawn.
    """
    space = rules.rule_nm("npc.2")
    bottom, top = strip
    gap = max(bottom - npc.top, npc.bottom - top)
    if 0 < gap < space:
        npc = Box("npc", npc.left, min(npc.bottom, top), npc.right, max(npc.top, bottom))
    elif gap > 0:
        return None if npc.left < space or npc.right > width - space else npc
    if npc.top > top or npc.bottom < bottom:
        left = 0 if npc.left < space else npc.left
        right = width if npc.right > width - space else npc.right
        npc = Box("npc", left, npc.bottom, right, npc.top)
    return npc if npc.left >= 0 and npc.right <= width else None


def met1_rows(rules):
    """The platform's met1 rows clear of the rails, as the placer counts them too."""
    from epsom import geometry
    return geometry.met1_rows(rules)


def route(placement, rules):
    """Negotiated-congestion routing (PathFinder) of every signal net of a placement.

    The nets are routed on li1 alone first. Only if that fails within the iteration
    count is met1 offered, so met1 appears only where li1 cannot route: first on the
    platform's met1 rows, then on every li1 level.
    """
    causes = []
    for met1, words in ((False, "on li1"), ("rows", "with met1 on its rows"),
                        ("levels", "with met1 on every level")):
        try:
            return _negotiate(Grid(placement, rules, met1=met1), rules)
        except Unroutable as error:
            causes.append(f"{words}: {error}")
    raise Unroutable("; ".join(causes))


def _negotiate(grid, rules):
    router = rules["router"]
    history = {name: 0.0 for name in grid.resources}
    present = router["present_factor"]
    nets = sorted(grid.terminals, key=lambda n: (-len(grid.terminals[n]), n))
    if not nets:
        return _finish(grid, {}, 0)
    usage = Usage(grid)
    paths = {}
    for iteration in range(1, router["iterations"] + 1):
        # The order of the nets turns each pass so that no pair settles into taking turns.
        turn = (iteration - 1) % len(nets)
        again = nets[turn:] + nets[:turn]
        for net in again:
            for name in paths.get(net, ()):
                usage.remove(name, net)
            paths[net] = _route_net(grid, net, usage, history, present)
            for name in paths[net]:
                usage.add(name, net)
        overused = _overused(grid, paths, usage)
        if not overused:
            wires = {net: sorted(names) for net, names in paths.items()}
            return _finish(grid, wires, iteration)
        for name in overused:
            history[name] += router["history_factor"]
        present *= router["present_growth"]
    raise Unroutable(f"{len(overused)} routing resources still shared after "
                     f"{router['iterations']} iterations")


class Usage(dict):
    """The nets on each resource, and for each resource how many resources of each net
    stand on it or conflict with it, so that a crowd is counted without a walk."""

    def __init__(self, grid):
        super().__init__()
        self.grid = grid
        self.near = {}

    def add(self, name, net):
        self.setdefault(name, set()).add(net)
        for other in [name] + self.grid.resources[name].conflicts:
            counts = self.near.setdefault(other, {})
            counts[net] = counts.get(net, 0) + 1

    def remove(self, name, net):
        self[name].discard(net)
        for other in [name] + self.grid.resources[name].conflicts:
            counts = self.near[other]
            counts[net] -= 1
            if not counts[net]:
                del counts[net]


def _others(grid, name, net, usage):
    """How many other nets use a resource or one that conflicts with it."""
    if isinstance(usage, Usage):
        counts = usage.near.get(name, {})
        return len(counts) - (net in counts)
    nets = set(usage.get(name, ()))
    for other in grid.resources[name].conflicts:
        nets |= usage.get(other, set())
    nets.discard(net)
    return len(nets)


def _route_net(grid, net, usage, history, present):
    """The resources that join a net's terminal groups. Searches start from every member
    of a group already joined, but only the resources on a path are used, so a strip's
    other nodes and a pin's other access points stay free."""
    # A pin's access points are never the start, since only the one reached joins.
    groups = sorted(grid.terminals[net], key=lambda group: not group[1])
    sources = set(groups[0][0])
    remaining = groups[1:]
    used = set()
    while remaining:
        targets = {}
        for index, (members, _) in enumerate(remaining):
            for name in members:
                targets.setdefault(name, index)
        reached, path = _search(grid, net, sources, targets, usage, history, present)
        if reached is None:
            raise Unroutable(f"{net} cannot reach all its terminals")
        used |= path
        sources |= path
        members, whole = remaining.pop(targets[reached])
        if whole:
            sources |= members
    return used


def _search(grid, net, sources, targets, usage, history, present):
    distance = {}
    previous = {}
    queue = []
    for name in sorted(sources):
        if grid.usable(name, net):
            distance[name] = 0.0
            heapq.heappush(queue, (0.0, name))
    while queue:
        cost, name = heapq.heappop(queue)
        if cost > distance.get(name, float("inf")):
            continue
        if name in targets:
            reached, path = name, set()
            while name in previous:
                path.add(name)
                name = previous[name]
            path.add(name)
            return reached, path
        for other in grid.resources[name].neighbours:
            if not grid.usable(other, net):
                continue
            resource = grid.resources[other]
            crowd = _others(grid, other, net, usage)
            step = resource.cost * (1 + history[other]) * (1 + present * crowd)
            total = cost + step
            if total < distance.get(other, float("inf")):
                distance[other] = total
                previous[other] = name
                heapq.heappush(queue, (total, other))
    return None, None


def _overused(grid, paths, usage):
    """Resources shared with another net, and those where a net's own wiring would leave a
    notch, a neck or two vias too close."""
    overused = set()
    for net, names in paths.items():
        for name in names:
            if _others(grid, name, net, usage):
                overused.add(name)
        overused |= _defects(grid, net, names)
    return overused


def _defects(grid, net, names):
    """The resources of one net that lie at a width or spacing error of the net's own shapes."""
    rules = grid.rules
    boxes = [box for name in names if name[0] != "access" for box in grid.resources[name].shapes]
    boxes += grid.fixed.get(net, [])
    markers = []
    for layer in LIMITS:
        narrow, close = _narrow_and_close(_region(boxes, layer), layer, rules)
        markers += [(layer, pair.bbox()) for pair in narrow.each()]
        markers += [(layer, pair.bbox()) for pair in close.each()]
    # Two contacts of one net closer than licon.2, or overlapping, are a defect too, and
    # so are two whose npc would close into a narrow piece.
    contacts = [name for name in names if name[0] == "contact"]
    space = rules.rule_nm("licon.2")
    close = {name for a, b in itertools.combinations(contacts, 2)
             if grid.resources[a].shapes[0].distance(grid.resources[b].shapes[0]) < space
             for name in (a, b)}
    pairs = npc_clashes({c: grid.npc[c] for c in contacts}, grid.placement.npc, rules)
    close |= {name for pair in pairs for name in pair}
    if not markers:
        return close
    found = set()
    for name in names:
        for shape in grid.resources[name].shapes:
            for layer, marker in markers:
                box = Box(layer, marker.left, marker.bottom, marker.right, marker.top)
                if shape.layer == layer and shape.distance(box) <= 0:
                    found.add(name)
    return found | close


# FINISHING

def _finish(grid, wires, iterations):
    rules = grid.rules
    layers = {}
    for net in set(wires) | set(grid.fixed):
        # An access point's mcon and landing are the block router's, never drawn here.
        boxes = [box for name in wires.get(net, ()) if name[0] != "access"
                 for box in grid.resources[name].shapes]
        boxes += grid.fixed.get(net, [])
        layers[net] = {}
        for layer in LIMITS:
            layers[net][layer] = _region(boxes, layer)
        if net in wires:
            layers[net]["met1"] = _fill_area(layers[net]["met1"], rules)
    met1_segments, length = statistics(wires)
    met1_area = sum(layers[net]["met1"].area() for net in wires)
    access = {}
    for names in wires.values():
        points = sorted(name for name in names if name[0] == "access")
        if points:
            access[points[0][1]] = grid.points[points[0]]
    contacts = sorted((net, name[1], name[2], len(name) > 3) for net, names in wires.items()
                      for name in names if name[0] == "contact")
    routing = Routing(layers, iterations, met1_segments, length, wires, met1_area,
                      bool(grid.met1), grid.met1 or None, access, contacts)
    measure(routing, rules)
    return routing


def statistics(wires):
    """Met1 segments and total wire length (nm, centre line) of a routing."""
    met1_segments = sum(1 for names in wires.values() for name in names
                        if name[0] in ("met1h", "met1v"))
    length = 0
    for names in wires.values():
        for name in names:
            if name[0] in ("li1h", "met1h", "polyh"):
                length += name[2] - name[1]
            elif name[0] in ("li1v", "met1v", "polyv"):
                length += name[3] - name[2]
    return met1_segments, length


def _fill_area(region, rules):
    """Lengthen met1 pieces under the minimum area along their longer side."""
    least = rules.rule("met1.6") * 1e6
    grid = rules.grid_nm
    result = region.dup()
    for polygon in region.each():
        if polygon.area() >= least:
            continue
        box = polygon.bbox()
        if box.width() >= box.height():
            need = -(-int(least) // box.height()) - box.width()
            grow = -(-need // 2 // grid) * grid
            result.insert(db.Box(box.left - grow, box.bottom, box.right + grow, box.top))
        else:
            need = -(-int(least) // box.width()) - box.height()
            grow = -(-need // 2 // grid) * grid
            result.insert(db.Box(box.left, box.bottom - grow, box.right, box.top + grow))
    return result.merged()


def _region(boxes, layer):
    region = db.Region()
    for box in boxes:
        if box.layer == layer:
            region.insert(db.Box(box.left, box.bottom, box.right, box.top))
    return region.merged()


def _narrow_and_close(region, layer, rules):
    """Edge pairs of a layer's shapes under its width rule and under its spacing rule."""
    width_rule, space_rule, _ = LIMITS[layer]
    narrow = region.width_check(rules.rule_nm(width_rule)) if width_rule else db.EdgePairs()
    return narrow, region.space_check(rules.rule_nm(space_rule))


def measure(routing, rules):
    """The router's own check of its wires against the rule table, before anything is written."""
    errors = []
    for layer, (width_rule, space_rule, area_rule) in LIMITS.items():
        per_net = {net: layers.get(layer, db.Region()) for net, layers in routing.layers.items()}
        merged = db.Region()
        for region in per_net.values():
            merged += region
        merged.merge()
        narrow, close = _narrow_and_close(merged, layer, rules)
        if width_rule:
            errors += [f"{width_rule}: {layer} narrower than {rules.rule(width_rule)} um at "
                       f"{e.first.p1}" for e in narrow.each()]
        errors += [f"{space_rule}: {layer} closer than {rules.rule(space_rule)} um at {e.first.p1}"
                   for e in close.each()]
        if area_rule:
            least = rules.rule(area_rule) * 1e6
            errors += [f"{area_rule}: {layer} area {p.area() / 1e6:.4f} um2 at {p.bbox().center()}"
                       for p in merged.each() if p.area() < least]
        names = sorted(per_net)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                touching = per_net[a] & per_net[b]
                if not touching.is_empty() or not per_net[a].interacting(per_net[b]).is_empty():
                    errors.append(f"short on {layer} between {a} and {b} near "
                                  f"{per_net[a].interacting(per_net[b]).bbox().center()}")
    licons = [(net, contact_shapes(x, y, rules)[0]) for net, x, y, _ in routing.contacts]
    for (a, first), (b, second) in itertools.combinations(licons, 2):
        if first.distance(second) < rules.rule_nm("licon.2"):
            errors.append(f"licon.2: poly contacts of {a} and {b} closer than "
                          f"{rules.rule('licon.2')} um at {first.left}, {first.bottom}")
    if errors:
        raise RouteError("router check failed: " + "; ".join(errors[:12]))
