import heapq
from dataclasses import dataclass, field

import klayout.db as db

from epsom.access import grid_values
from epsom.geometry import Box, Spacing, contact_strip, fixed_shapes, route_levels
from epsom.rules import nm

POWER_NETS = ("VGND", "VPWR")
# Width, spacing and area rules of each routing layer.
LIMITS = {"li1": ("li.1", "li.3", "li.6"), "met1": ("met1.1", "met1.2", "met1.6"),
          "mcon": (None, "ct.2", None)}
# A pseudo-net that owns the reserved pin access landings, so that no net's met1 comes near them.
ACCESS = "<pin access>"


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


class Grid:
    """The routing graph of one placement: li1 and met1 nodes, wires and vias."""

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
        levels = route_levels(placement, rules)
        if met1 == "rows":
            self.ys = sorted(set(levels) | set(met1_rows(rules)))
            self.rows = met1_rows(rules)
        else:
            self.ys = levels
            self.rows = levels if met1 else []
        self.xs = self._tracks()
        self.fixed = fixed_shapes(placement, rules)
        self.landings = [point.met1 for point in placement.access.values()]
        self._build()
        self._conflicts()
        self._block()
        self.terminals = self._terminals()

    # TRACKS

    def _tracks(self):
        """Vertical tracks: contact columns, poly contacts, the compactor's crossings, gates
        and the platform's li1 tracks.

        A gate or li1 track within half an li1 width of another track is dropped,
        since the two could only carry one net.
        """
        rules = self.rules
        grid = rules.grid_nm
        near = rules.rule_nm("li.1") // 2
        edge = rules.rule_nm("li.3") // 2 + near
        t = rules["tracks"]
        xs = {r.contact_x for r in self.placement.regions if r.contacted}
        xs |= {c.pad_x for c in self.placement.columns}
        # A crossing sits li.3 from the pads on either side, so no other track may stand in.
        xs |= {x for c in self.placement.columns for x in c.crossings}
        extra = [c.x for c in self.placement.columns]
        extra += list(range(nm(t["li1_x_offset"]), self.placement.width, nm(t["li1_x_pitch"])))
        for x in extra:
            if x % grid or not edge <= x <= self.placement.width - edge:
                continue
            if all(abs(x - other) >= near for other in xs):
                xs.add(x)
        return sorted(xs)

    # RESOURCES

    def _add(self, name, shapes, cost):
        self.resources[name] = Resource(name, shapes, cost)

    def _link(self, a, b):
        self.resources[a].neighbours.append(b)
        self.resources[b].neighbours.append(a)

    def _build(self):
        router = self.rules["router"]
        li_half = self.rules.rule_nm("li.1") // 2
        m1_half = self.rules.rule_nm("met1.1") // 2
        mcon_half = self.rules.rule_nm("ct.1") // 2
        pad_long = mcon_half + self.rules.rule_nm("met1.5")
        pad_short = mcon_half + self.rules.rule_nm("met1.4")
        met1_cost = router["met1_cost"]
        for x in self.xs:
            for y in self.ys:
                self._add(("li1", x, y), [Box.around("li1", x, y, li_half, li_half)], 0.1)
            for y in self.rows:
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
            for y1, y2 in zip(self.rows, self.rows[1:]):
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
            for y in self.rows:
                self._add(("met1h", x1, x2, y), [Box("met1", x1, y - m1_half, x2, y + m1_half)],
                          length * met1_cost)
                self._link(("met1", x1, y), ("met1h", x1, x2, y))
                self._link(("met1h", x1, x2, y), ("met1", x2, y))

    def _conflicts(self):
        bin_width = 1000
        bins = {}
        for resource in self.resources.values():
            for box in resource.shapes:
                for k in range(box.left // bin_width - 1, box.right // bin_width + 2):
                    bins.setdefault(k, set()).add(resource.name)
        for resource in self.resources.values():
            candidates = set()
            for box in resource.shapes:
                for k in range(box.left // bin_width, box.right // bin_width + 1):
                    candidates |= bins.get(k, set())
            for other in candidates:
                if other == resource.name:
                    continue
                if self._close(resource.shapes, self.resources[other].shapes):
                    resource.conflicts.append(other)

    def _close(self, first, second):
        return any(self.spacing.conflict(a, b) for a in first for b in second)

    def _block(self):
        for resource in self.resources.values():
            for net, boxes in self.fixed.items():
                if self._close(resource.shapes, boxes):
                    resource.blocked.add(net)
            if self._close(resource.shapes, self.landings):
                resource.blocked.add(ACCESS)

    def usable(self, name, net):
        return self.resources[name].blocked <= {net}

    # TERMINALS

    def _terminals(self):
        """Groups of resources to join, by net: the li1 nodes on each contact strip and
        poly contact. A group is reached through any member."""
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
            groups.setdefault(region.net, []).append(members)
        for column in self.placement.columns:
            if column.pad_joined:
                continue
            name = ("li1", column.pad_x, self.placement.contact_y[column.pad_row])
            if name not in self.resources or not self.usable(name, column.net):
                raise Unroutable(f"poly contact of {column.net} at x = {column.pad_x / 1000} um "
                                 f"is blocked")
            groups.setdefault(column.net, []).append({name})
        for net in POWER_NETS:
            groups.pop(net, None)
        return {net: found for net, found in groups.items() if len(found) > 1}


def met1_rows(rules):
    """The platform's met1 rows between the lowest and highest routing levels, a met1
    pitch apart and on the rows of the pins' access points."""
    t = rules["tracks"]
    low, high = (nm(y) for y in (min(t["route_y"]), max(t["route_y"])))
    return grid_values(low, high, nm(t["met1_y_offset"]), nm(t["met1_y_pitch"]))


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
    usage = {}
    paths = {}
    for iteration in range(1, router["iterations"] + 1):
        # The order of the nets turns each pass so that no pair settles into taking turns.
        turn = (iteration - 1) % len(nets)
        again = nets[turn:] + nets[:turn]
        for net in again:
            for name in paths.get(net, ()):
                usage[name].discard(net)
            paths[net] = _route_net(grid, net, usage, history, present)
            for name in paths[net]:
                usage.setdefault(name, set()).add(net)
        overused = _overused(grid, paths, usage)
        if not overused:
            wires = {net: sorted(names) for net, names in paths.items()}
            return _finish(grid, wires, iteration)
        for name in overused:
            history[name] += router["history_factor"]
        present *= router["present_growth"]
    raise Unroutable(f"{len(overused)} routing resources still shared after "
                     f"{router['iterations']} iterations")


def _others(grid, name, net, usage):
    nets = set(usage.get(name, ()))
    for other in grid.resources[name].conflicts:
        nets |= usage.get(other, set())
    nets.discard(net)
    return len(nets)


def _route_net(grid, net, usage, history, present):
    groups = list(grid.terminals[net])
    tree = set(groups[0])
    remaining = groups[1:]
    while remaining:
        targets = {}
        for index, group in enumerate(remaining):
            for name in group:
                targets.setdefault(name, index)
        reached, path = _search(grid, net, tree, targets, usage, history, present)
        if reached is None:
            raise Unroutable(f"{net} cannot reach all its terminals")
        tree |= path
        tree |= remaining.pop(targets[reached])
    return tree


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
    boxes = [box for name in names for box in grid.resources[name].shapes]
    boxes += grid.fixed.get(net, [])
    markers = []
    for layer in LIMITS:
        narrow, close = _narrow_and_close(_region(boxes, layer), layer, rules)
        markers += [(layer, pair.bbox()) for pair in narrow.each()]
        markers += [(layer, pair.bbox()) for pair in close.each()]
    if not markers:
        return set()
    found = set()
    for name in names:
        for shape in grid.resources[name].shapes:
            for layer, marker in markers:
                box = Box(layer, marker.left, marker.bottom, marker.right, marker.top)
                if shape.layer == layer and shape.distance(box) <= 0:
                    found.add(name)
    return found


# FINISHING

def _finish(grid, wires, iterations):
    rules = grid.rules
    layers = {}
    for net in set(wires) | set(grid.fixed):
        boxes = [box for name in wires.get(net, ()) for box in grid.resources[name].shapes]
        boxes += grid.fixed.get(net, [])
        layers[net] = {}
        for layer in ("li1", "mcon", "met1"):
            layers[net][layer] = _region(boxes, layer)
        if net in wires:
            layers[net]["met1"] = _fill_area(layers[net]["met1"], rules)
    met1_segments, length = statistics(wires)
    met1_area = sum(layers[net]["met1"].area() for net in wires)
    routing = Routing(layers, iterations, met1_segments, length, wires, met1_area,
                      bool(grid.met1), grid.met1 or None)
    measure(routing, rules)
    return routing


def statistics(wires):
    """Met1 segments and total wire length (nm, centre line) of a routing."""
    met1_segments = sum(1 for names in wires.values() for name in names
                        if name[0] in ("met1h", "met1v"))
    length = 0
    for names in wires.values():
        for name in names:
            if name[0] in ("li1h", "met1h"):
                length += name[2] - name[1]
            elif name[0] in ("li1v", "met1v"):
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
        per_net = {net: layers[layer] for net, layers in routing.layers.items()}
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
    if errors:
        raise RouteError("router check failed: " + "; ".join(errors[:12]))
