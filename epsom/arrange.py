import itertools
from dataclasses import dataclass

from epsom import euler

ROWS = ("lower", "upper")


@dataclass
class Gate:
    device: object
    row: str
    net: str
    left: str
    right: str
    width: int


class Trails:
    """Each row's arrangements of trails: covers of its diffusion graph by the fewest
    trails, ordered and flipped into strips of gates."""

    def __init__(self, fingers, rules, apart=()):
        search = rules["search"]
        self.fingers = fingers
        self.apart = apart
        self.budget = search["separation_arrangements"]
        self.found = {row: arrangements(fingers, row, search["arrangements"]) for row in ROWS}

    def separating(self, row):
        return separating(self.fingers, row, self.apart, self.budget)

    def guided(self, row, target, limit):
        """Arrangements of one row that follow the other row's gate sequence."""
        return arrangements(self.fingers, row, limit, target)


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


def row_gates(strips):
    return [gate for strip in strips for gate in strip]


# ALIGNMENT

def align(first, second, free_split=lambda a, b: True):
    """The alignment of two rows' gate sequences into the fewest columns, then the
    fewest poly contacts, as (columns, contacts, pairs).

    A column holds a gate of one row, or one of each: on one net with one contact,
    or on two nets with two where free_split allows the pair.
    """
    n, m = len(first), len(second)
    best = [[None] * (m + 1) for _ in range(n + 1)]
    best[0][0] = (0, 0, ())
    for i in range(n + 1):
        for j in range(m + 1):
            here = best[i][j]
            if here is None:
                continue
            steps = []
            if i < n:
                steps.append((i + 1, j, 1, (first[i], None)))
            if j < m:
                steps.append((i, j + 1, 1, (None, second[j])))
            if i < n and j < m:
                a, b = first[i], second[j]
                if a.net == b.net:
                    steps.append((i + 1, j + 1, 1, (a, b)))
                elif free_split(a, b):
                    steps.append((i + 1, j + 1, 2, (a, b)))
            for ni, nj, contacts, pair in steps:
                candidate = (here[0] + 1, here[1] + contacts, here[2] + (pair,))
                if best[ni][nj] is None or candidate[:2] < best[ni][nj][:2]:
                    best[ni][nj] = candidate
    return best[n][m]


def matched(choices, others, count):
    """For each arrangement of one row, the count arrangements of the other row that
    align with it in the fewest columns and contacts, narrowest first among equals."""
    pairs = set()
    for index, (_, strips) in enumerate(choices):
        mine = row_gates(strips)
        scores = [align(mine, row_gates(strips_other))[:2] + (width,)
                  for width, strips_other in others]
        ranked = sorted(range(len(others)), key=lambda k: scores[k])
        pairs |= {(index, k) for k in ranked[:count]}
    return pairs


# ARRANGEMENTS

def arrangement_key(strips):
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
                key = arrangement_key(strips)
                if key in seen:
                    continue
                seen.add(key)
                result.append(strips)
                if len(result) >= limit:
                    return result
    return result


# SEPARATION PAIRS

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


def separating(fingers, row, apart, budget):
    """Arrangements of one row that may keep the separation pairs apart, at most
    budget of them: each cover first cut between the near regions of every pair, then
    at one or two inner nets of any kind.

    Merging with the other row only moves columns of one row further apart, so an
    arrangement whose own compaction keeps its pairs apart keeps them apart in every
    placement. The placer keeps those.
    """
    devices = [d for d in fingers if d.row == row]
    if not devices:
        return
    pairs = {frozenset((a, b)) for a, b, _ in apart}
    covers = euler.trail_covers(devices)
    seen, tried = set(), 0
    candidates = itertools.chain((_separating(trails, pairs) for trails in covers),
                                 (cut for trails in covers for cut in _cuts(trails, 2)))
    # Each cover gets an equal share of the count, so that one cover of many trails
    # cannot spend it all on its own orders.
    share = max(1, budget // (2 * len(covers)))
    for cover in candidates:
        mine = 0
        orders = itertools.product(itertools.permutations(range(len(cover))),
                                   itertools.product((False, True), repeat=len(cover)))
        for order, flips in orders:
            if mine >= share:
                break
            if tried >= budget:
                return
            strips = _strips(cover, order, flips)
            key = arrangement_key(strips)
            if key in seen:
                continue
            seen.add(key)
            tried += 1
            mine += 1
            yield strips
