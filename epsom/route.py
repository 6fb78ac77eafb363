import itertools
from dataclasses import dataclass, field

import klayout.db as db
import numpy

# POWER_NETS, Resource, met1_rows and npc_drawn stand here for the modules and tests
# that import them from the router.
from epsom.geometry import Box, contact_shapes, npc_clashes, npc_drawn
from epsom.graph import POWER_NETS, Grid, Resource, RouteError, Unroutable, met1_rows
from epsom.shortest import book, cheapest

# Width, spacing and area rules of each routing layer.
LIMITS = {"poly": ("poly.1a", "poly.2", None), "li1": ("li.1", "li.3", "li.6"),
          "met1": ("met1.1", "met1.2", "met1.6"), "mcon": (None, "ct.2", None)}


class RunLimit(RouteError):
    pass


class Runs:
    """The PathFinder iterations spent on one cell, over its grids, repairs and
    widenings, against the rule table's count."""

    def __init__(self, rules):
        self.limit = rules["router"]["cell_iterations"]
        self.used = 0

    def spend(self):
        if self.used >= self.limit:
            raise RunLimit(f"reached the count of {self.limit} PathFinder iterations")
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
    counts: dict = field(default_factory=dict)
    spent: dict = field(default_factory=dict)


GRIDS = ((False, "on li1"), ("rows", "with met1 on its rows"),
         ("levels", "with met1 on every level"))


def route(placement, rules, runs=None, grids=GRIDS):
    """Negotiated-congestion routing (PathFinder) of every signal net of a placement.

    The nets are routed on li1 alone first. Only if that fails within the iteration
    count is met1 offered, so met1 appears only where li1 cannot route: first on the
    platform's met1 rows, then on every li1 level. Each iteration spends one of runs.
    A failure carries the sharing of the grid that came closest. Both a routing and a
    failure carry the best count of shared resources on each grid tried, and the
    iterations spent on each.
    """
    causes, closest, counts, spent = [], None, {}, {}
    for met1, words in grids:
        try:
            routing = _negotiate(Grid(placement, rules, met1=met1), rules, runs)
        except Unroutable as error:
            causes.append(f"{words}: {error}")
            counts[words] = error.shared
            spent[words] = error.iterations
            if error.shared is not None and (closest is None or error.shared < closest.shared):
                closest = error
                closest.grid = (met1, words)
        else:
            routing.counts = {**counts, words: 0}
            routing.spent = {**spent, words: routing.iterations}
            return routing
    if closest is None:
        failure = Unroutable("; ".join(causes))
    else:
        failure = Unroutable("; ".join(causes), closest.shared, closest.places, closest.grid,
                             closest.sharing)
    failure.counts = counts
    failure.spent = spent
    failure.iterations = sum(spent.values())
    raise failure


def _negotiate(grid, rules, runs=None):
    """PathFinder on one grid. Each iteration spends one of runs. The run ends when
    nothing is shared, after the rule table's stall count of iterations without a new
    best, or at its iteration count. A failure gives the best iteration's sharing."""
    router = rules["router"]
    numbered = Numbered(grid)
    history = numpy.zeros(len(numbered.names))
    present = router["present_factor"]
    nets = sorted(grid.terminals, key=lambda n: (-len(grid.terminals[n]), n))
    if not nets:
        return _finish(grid, {}, 0)
    usage = Usage(grid, numbered)
    paths = {}
    defects = {}
    known = {}
    closest = None
    involved = set(nets)
    best = stalled = iteration = 0
    while iteration < router["iterations"] and stalled < router["stall_iterations"]:
        if runs is not None:
            runs.spend()
        iteration += 1
        # The order of the nets turns each pass so that no pair settles into taking turns.
        turn = (iteration - 1) % len(nets)
        again = nets[turn:] + nets[:turn]
        # After the first pass only the nets on a shared resource or with a defect are
        # routed again. A net that another one bids for becomes shared and moves then.
        again = [net for net in again if net in involved]
        for net in again:
            # A net's own wiring never prices its search, so its last path stays counted
            # while it is routed again and only the change is booked.
            before = paths.get(net, set())
            try:
                paths[net] = _route_net(grid, net, usage, history, present,
                                        defects.get(net, ()), numbered)
            except Unroutable as error:
                error.iterations = iteration
                raise
            for name in before - paths[net]:
                usage.remove(name, net)
            for name in paths[net] - before:
                usage.add(name, net)
        shared, defects = _overused(grid, paths, usage, known)
        overused = shared.union(*defects.values())
        involved = {net for net, names in paths.items() if names & shared} | set(defects)
        if not overused:
            wires = {net: sorted(names) for net, names in paths.items()}
            return _finish(grid, wires, iteration)
        if closest is None or len(overused) < len(closest):
            closest, best, stalled = overused, iteration, 0
            sharing = [(name[0], _centre_x(grid.resources[name]), usage.nets_near(name))
                       for name in sorted(overused)]
        else:
            stalled += 1
        for name in overused:
            history[numbered.number[name]] += router["history_factor"]
        present *= router["present_growth"]
    places = sorted(_centre_x(grid.resources[name]) for name in closest)
    failure = Unroutable(f"{len(closest)} routing resources still shared at the best "
                         f"iteration ({best}) of {iteration}", len(closest), places, None, sharing)
    failure.iterations = iteration
    raise failure


def _centre_x(resource):
    box = resource.shapes[0]
    return (box.left + box.right) // 2


class Numbered:
    """A grid's resources numbered in the order of their names, with their neighbours,
    their conflicts and costs as arrays for the compiled search and their blockages by
    number. The numbers keep the names' order, which breaks ties between equal costs in
    the search's queue."""

    def __init__(self, grid):
        self.names = sorted(grid.resources)
        self.number = {name: index for index, name in enumerate(self.names)}
        resources = [grid.resources[name] for name in self.names]
        self.links = _packed([[self.number[other] for other in r.neighbours]
                              for r in resources])
        # Each resource with those it conflicts with, as a use of it books them all
        self.reach = _packed([[index] + [self.number[other] for other in r.conflicts]
                              for index, r in enumerate(resources)])
        self.base = numpy.array([r.cost for r in resources], dtype=numpy.float64)
        self.blocked = {index: frozenset(r.blocked) for index, r in enumerate(resources)
                        if r.blocked}
        self._usable = {}

    def usable(self, net):
        """Whether each resource is free of other nets' fixed shapes, by number."""
        if net not in self._usable:
            usable = numpy.ones(len(self.names), dtype=numpy.bool_)
            for index, blocked in self.blocked.items():
                usable[index] = blocked <= {net}
            self._usable[net] = usable
        return self._usable[net]


def _packed(lists):
    """Lists of numbers by number as (starts, numbers), the compressed rows of a sparse
    matrix, for the compiled search."""
    starts = numpy.zeros(len(lists) + 1, dtype=numpy.int64)
    starts[1:] = numpy.cumsum([len(found) for found in lists])
    numbers = numpy.array(list(itertools.chain.from_iterable(lists)), dtype=numpy.int64)
    return starts, numbers


class Usage(dict):
    """The nets on each resource, and for each net how many of its resources stand on or
    conflict with each resource, so that a crowd is counted without a walk. crowd holds
    the number of nets near each resource, by number."""

    def __init__(self, grid, numbered=None):
        super().__init__()
        self.numbered = numbered or Numbered(grid)
        self.near = {}
        self.crowd = numpy.zeros(len(self.numbered.names), dtype=numpy.int64)

    def add(self, name, net):
        self.setdefault(name, set()).add(net)
        counts = self.near.get(net)
        if counts is None:
            counts = self.near[net] = numpy.zeros(len(self.crowd), dtype=numpy.int64)
        book(*self.numbered.reach, self.numbered.number[name], counts, self.crowd, 1)

    def remove(self, name, net):
        self[name].discard(net)
        book(*self.numbered.reach, self.numbered.number[name], self.near[net], self.crowd, -1)

    def nets_near(self, name):
        """The nets that use a resource or one that conflicts with it."""
        index = self.numbered.number[name]
        return sorted(net for net, counts in self.near.items() if counts[index] > 0)

    def others(self, index, net):
        """How many other nets use a resource, given by number, or one that conflicts
        with it."""
        counts = self.near.get(net)
        return int(self.crowd[index]) - int(counts is not None and counts[index] > 0)


def _others(grid, name, net, usage):
    """How many other nets use a resource or one that conflicts with it."""
    if isinstance(usage, Usage):
        return usage.others(usage.numbered.number[name], net)
    nets = set(usage.get(name, ()))
    for other in grid.resources[name].conflicts:
        nets |= usage.get(other, set())
    nets.discard(net)
    return len(nets)


def _route_net(grid, net, usage, history, present, defects=(), numbered=None):
    """The resources that join a net's terminal groups. Searches start from every member
    of a group already joined, but only the resources on a path are used, so a strip's
    other nodes and a pin's other access points stay free.

    defects are the resources where the net's own wiring left a notch, a neck or a
    clash in the last pass. They cost the net as another net's use would, so that it
    pays more for them as the present factor grows and does not keep them to the end."""
    numbered = numbered or Numbered(grid)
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
                                used, numbered)
        if reached is None:
            raise Unroutable(f"{net} cannot reach all its terminals")
        used |= path
        sources |= path
        members, whole = remaining.pop(targets[reached])
        if whole:
            sources |= members
    return used


def _search(grid, net, sources, targets, usage, history, present, defects=(), used=(),
            numbered=None):
    """The cheapest path from sources to a target, as (target reached, resources).

    Nodes leave the queue in the order of cost, then of name. history is an array by
    number or, in a test, a dict by name.

    A source that the net does not use yet pays for itself as any step does, since a
    terminal node that another net needs would otherwise never cost the net anything
    and the two would share it to the end."""
    numbered = numbered or Numbered(grid)
    names, number = numbered.names, numbered.number
    size = len(names)
    if isinstance(history, dict):
        history = [history[name] for name in names]
    history = numpy.asarray(history, dtype=numpy.float64)
    faulty = numpy.zeros(size, dtype=numpy.int64)
    for name in defects:
        faulty[number[name]] = 1
    if isinstance(usage, Usage):
        crowd = usage.crowd
        mine = usage.near.get(net)
        if mine is None:
            mine = numpy.zeros(size, dtype=numpy.int64)
    else:
        crowd = numpy.array([_others(grid, name, net, usage) for name in names],
                            dtype=numpy.int64)
        mine = numpy.zeros(size, dtype=numpy.int64)
    starts = numpy.array(sorted(number[name] for name in sources), dtype=numpy.int64)
    free = numpy.array([names[index] in used for index in starts], dtype=numpy.bool_)
    goals = numpy.zeros(size, dtype=numpy.bool_)
    for name in targets:
        goals[number[name]] = True
    previous = numpy.empty(size, dtype=numpy.int64)
    reached = cheapest(*numbered.links, numbered.usable(net), numbered.base, history, crowd,
                       mine, faulty, float(present), starts, free, goals, previous)
    if reached < 0:
        return None, None
    path = set()
    at = reached
    while previous[at] >= 0:
        path.add(names[at])
        at = previous[at]
    path.add(names[at])
    return names[reached], path


def _overused(grid, paths, usage, known=None):
    """Resources shared with another net, and by net those where the net's own wiring
    would leave a notch, a neck or two vias too close. known keeps the defects of each
    net's wiring found so far, since most nets keep their wiring from pass to pass."""
    shared, defects = set(), {}
    known = {} if known is None else known
    for net, names in paths.items():
        shared.update(name for name in names if _others(grid, name, net, usage))
        wiring = (net, frozenset(names))
        if wiring not in known:
            known[wiring] = _defects(grid, net, names)
        found = known[wiring]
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
    # so are two whose npc would close into a narrow piece. Two vias of one net closer
    # than ct.2 are one as well, since overlapping or touching mcons merge into one
    # longer than ct.1, which no spacing check of the merged shapes sees.
    contacts = [name for name in names if name[0] == "contact"]
    close = _closer_than(grid, contacts, rules.rule_nm("licon.2"))
    close |= _closer_than(grid, [name for name in names if name[0] == "via"],
                          rules.rule_nm("ct.2"))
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


def _closer_than(grid, names, space):
    """Those of the named resources whose first shapes come closer than space to another's."""
    return {name for a, b in itertools.combinations(names, 2)
            if grid.resources[a].shapes[0].distance(grid.resources[b].shapes[0]) < space
            for name in (a, b)}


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
    # An mcon is one ct.1 square, so a merged piece of any other shape is two that met.
    size = rules.rule_nm("ct.1")
    mcons = db.Region()
    for layers in routing.layers.values():
        mcons += layers.get("mcon", db.Region())
    for piece in mcons.merged().each():
        box = piece.bbox()
        if not piece.is_box() or box.width() != size or box.height() != size:
            errors.append(f"ct.1: mcon of {box.width() / 1000} x {box.height() / 1000} um at "
                          f"{box.center()}")
    licons = [(net, contact_shapes(x, y, rules)[0]) for net, x, y, _ in routing.contacts]
    for (a, first), (b, second) in itertools.combinations(licons, 2):
        if first.distance(second) < rules.rule_nm("licon.2"):
            errors.append(f"licon.2: poly contacts of {a} and {b} closer than "
                          f"{rules.rule('licon.2')} um at {first.left}, {first.bottom}")
    if errors:
        raise RouteError("router check failed: " + "; ".join(errors[:12]))
