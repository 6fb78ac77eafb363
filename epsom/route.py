import heapq
import itertools
from dataclasses import dataclass, field

import klayout.db as db

# POWER_NETS, Resource, met1_rows and npc_drawn stand here for the modules and tests
# that import them from the router.
from epsom.geometry import Box, contact_shapes, npc_clashes, npc_drawn
from epsom.graph import POWER_NETS, Grid, Resource, RouteError, Unroutable, met1_rows

# Width, spacing and area rules of each routing layer.
LIMITS = {"poly": ("poly.1a", "poly.2", None), "li1": ("li.1", "li.3", "li.6"),
          "met1": ("met1.1", "met1.2", "met1.6"), "mcon": (None, "ct.2", None)}


class RunLimit(RouteError):
    pass


class Runs:
    """The routing runs spent on one cell, PathFinder runs and repair steps alike,
    against the rule table's count."""

    def __init__(self, rules):
        self.limit = rules["router"]["routing_runs"]
        self.used = 0

    def spend(self):
        if self.used >= self.limit:
            raise RunLimit(f"reached the count of {self.limit} routing runs")
        self.used += 1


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


GRIDS = ((False, "on li1"), ("rows", "with met1 on its rows"),
         ("levels", "with met1 on every level"))


def route(placement, rules, runs=None, grids=GRIDS):
    """Negotiated-congestion routing (PathFinder) of every signal net of a placement.

    The nets are routed on li1 alone first. Only if that fails within the iteration
    count is met1 offered, so met1 appears only where li1 cannot route: first on the
    platform's met1 rows, then on every li1 level. Each grid tried spends one of runs.
    A failure carries the sharing of the grid that came closest.
    """
    causes, closest = [], None
    for met1, words in grids:
        if runs is not None:
            runs.spend()
        try:
            return _negotiate(Grid(placement, rules, met1=met1), rules)
        except Unroutable as error:
            causes.append(f"{words}: {error}")
            if error.shared is not None and (closest is None or error.shared < closest.shared):
                closest = error
                closest.grid = (met1, words)
    if closest is None:
        raise Unroutable("; ".join(causes))
    raise Unroutable("; ".join(causes), closest.shared, closest.places, closest.grid)


def _negotiate(grid, rules):
    router = rules["router"]
    history = {name: 0.0 for name in grid.resources}
    present = router["present_factor"]
    nets = sorted(grid.terminals, key=lambda n: (-len(grid.terminals[n]), n))
    if not nets:
        return _finish(grid, {}, 0)
    usage = Usage(grid)
    paths = {}
    defects = {}
    closest = None
    for iteration in range(1, router["iterations"] + 1):
        # The order of the nets turns each pass so that no pair settles into taking turns.
        turn = (iteration - 1) % len(nets)
        again = nets[turn:] + nets[:turn]
        for net in again:
            for name in paths.get(net, ()):
                usage.remove(name, net)
            paths[net] = _route_net(grid, net, usage, history, present, defects.get(net, ()))
            for name in paths[net]:
                usage.add(name, net)
        shared, defects = _overused(grid, paths, usage)
        overused = shared.union(*defects.values())
        if not overused:
            wires = {net: sorted(names) for net, names in paths.items()}
            return _finish(grid, wires, iteration)
        if closest is None or len(overused) < len(closest):
            closest = overused
        for name in overused:
            history[name] += router["history_factor"]
        present *= router["present_growth"]
    places = sorted(_centre_x(grid.resources[name]) for name in closest)
    raise Unroutable(f"{len(overused)} routing resources still shared after "
                     f"{router['iterations']} iterations", len(closest), places)


def _centre_x(resource):
    box = resource.shapes[0]
    return (box.left + box.right) // 2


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


def _route_net(grid, net, usage, history, present, defects=()):
    """The resources that join a net's terminal groups. Searches start from every member
    of a group already joined, but only the resources on a path are used, so a strip's
    other nodes and a pin's other access points stay free.

    defects are the resources where the net's own wiring left a notch, a neck or a
    clash in the last pass. They cost the net as another net's use would, so that it
    pays more for them as the present factor grows and does not keep them to the end."""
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
        reached, path = _search(grid, net, sources, targets, usage, history, present, defects,
                                used)
        if reached is None:
            raise Unroutable(f"{net} cannot reach all its terminals")
        used |= path
        sources |= path
        members, whole = remaining.pop(targets[reached])
        if whole:
            sources |= members
    return used


def _search(grid, net, sources, targets, usage, history, present, defects=(), used=()):
    """The cheapest path from sources to a target, as (target reached, resources).

    A source that the net does not use yet pays for itself as any step does, since a
    terminal node that another net needs would otherwise never cost the net anything
    and the two would share it to the end."""
    distance = {}
    previous = {}
    queue = []

    def step(name):
        resource = grid.resources[name]
        crowd = _others(grid, name, net, usage) + (name in defects)
        return resource.cost * (1 + history[name]) * (1 + present * crowd)

    for name in sorted(sources):
        if grid.usable(name, net):
            distance[name] = 0.0 if name in used else step(name)
            heapq.heappush(queue, (distance[name], name))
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
            total = cost + step(other)
            if total < distance.get(other, float("inf")):
                distance[other] = total
                previous[other] = name
                heapq.heappush(queue, (total, other))
    return None, None


def _overused(grid, paths, usage):
    """Resources shared with another net, and by net those where the net's own wiring
    would leave a notch, a neck or two vias too close."""
    shared, defects = set(), {}
    for net, names in paths.items():
        for name in names:
            if _others(grid, name, net, usage):
                shared.add(name)
        found = _defects(grid, net, names)
        if found:
            defects[net] = found
    return shared, defects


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
