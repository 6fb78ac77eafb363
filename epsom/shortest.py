import numba
import numpy


# QUEUE
# A binary heap of (cost, node) in two arrays, ordered by cost and then node. Entries move
# along a path of the heap and the new one is written once, at its place.

@numba.njit(cache=True)
def _before(cost, node, other_cost, other_node):
    return cost < other_cost or (cost == other_cost and node < other_node)


@numba.njit(cache=True)
def _push(costs, nodes, size, cost, node):
    at = size
    while at > 0:
        parent = (at - 1) >> 1
        if _before(costs[parent], nodes[parent], cost, node):
            break
        costs[at] = costs[parent]
        nodes[at] = nodes[parent]
        at = parent
    costs[at] = cost
    nodes[at] = node
    return size + 1


@numba.njit(cache=True)
def _pop(costs, nodes, size):
    cost, node = costs[0], nodes[0]
    size -= 1
    last_cost, last_node = costs[size], nodes[size]
    at = 0
    while True:
        child = 2 * at + 1
        if child >= size:
            break
        other = child + 1
        if other < size and _before(costs[other], nodes[other], costs[child], nodes[child]):
            child = other
        if not _before(costs[child], nodes[child], last_cost, last_node):
            break
        costs[at] = costs[child]
        nodes[at] = nodes[child]
        at = child
    costs[at] = last_cost
    nodes[at] = last_node
    return cost, node, size


# SEARCH

@numba.njit(cache=True)
def _price(base, history, crowd, mine, faulty, present, node):
    near = crowd[node] - (mine[node] > 0) + faulty[node]
    return base[node] * (1 + history[node]) * (1 + present * near)


@numba.njit(cache=True)
def cheapest(indptr, indices, usable, base, history, crowd, mine, faulty, present, starts,
             free, goals, previous):
    """The goal reached first from the starts, or -1, with previous[node] the node before
    each on its cheapest path and -1 at a start. Nodes leave the queue in the order of
    cost, then of number. A start that is not free pays its own price."""
    size = len(base)
    distance = numpy.full(size, numpy.inf)
    previous[:] = -1
    costs = numpy.empty(len(indices) + len(starts) + 1)
    nodes = numpy.empty(len(indices) + len(starts) + 1, dtype=numpy.int64)
    queued = 0
    for k in range(len(starts)):
        node = starts[k]
        if not usable[node]:
            continue
        if free[k]:
            distance[node] = 0.0
        else:
            distance[node] = _price(base, history, crowd, mine, faulty, present, node)
        queued = _push(costs, nodes, queued, distance[node], node)
    while queued > 0:
        cost, node, queued = _pop(costs, nodes, queued)
        if cost > distance[node]:
            continue
        if goals[node]:
            return node
        for edge in range(indptr[node], indptr[node + 1]):
            other = indices[edge]
            if not usable[other]:
                continue
            total = cost + _price(base, history, crowd, mine, faulty, present, other)
            if total < distance[other]:
                distance[other] = total
                previous[other] = node
                queued = _push(costs, nodes, queued, total, other)
    return -1


# USAGE

@numba.njit(cache=True)
def book(indptr, indices, node, counts, crowd, sign):
    """One use of a node by a net added (sign 1) or taken away (sign -1): the net's count
    at the node and at each node that conflicts with it, and the crowd of nets near each."""
    for edge in range(indptr[node], indptr[node + 1]):
        other = indices[edge]
        if sign > 0:
            if counts[other] == 0:
                crowd[other] += 1
            counts[other] += 1
        else:
            counts[other] -= 1
            if counts[other] == 0:
                crowd[other] -= 1
