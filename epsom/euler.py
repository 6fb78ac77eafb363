import itertools

import networkx as nx


def diffusion_graph(devices):
    graph = nx.MultiGraph()
    for device in devices:
        graph.add_edge(device.drain, device.source, key=device.name, device=device)
    return graph


def _rotations(graph, target=None):
    """Copies of a graph with its edges added in turned orders, which lead the Euler
    walk down other branches and so give other trails. With a target sequence of
    gate nets, the one order that follows it."""
    edges = sorted(graph.edges(keys=True, data=True), key=lambda e: e[2])
    if target is not None:
        edges = _following(edges, target)
        copy = nx.MultiGraph()
        copy.add_nodes_from(sorted(graph.nodes))
        for a, b, key, data in edges:
            copy.add_edge(a, b, key=key, **data)
        yield copy
        return
    for turn in range(len(edges)):
        copy = nx.MultiGraph()
        copy.add_nodes_from(sorted(graph.nodes))
        for a, b, key, data in edges[turn:] + edges[:turn]:
            copy.add_edge(a, b, key=key, **data)
        yield copy


def _following(edges, target):
    """Edges in the order in which their gate nets first stand in the target, each
    occurrence of a net taken by one edge."""
    positions = {}
    for index, net in enumerate(target):
        positions.setdefault(net, []).append(index)
    ranked = []
    for a, b, key, data in edges:
        queue = positions.get(data["device"].gate, [])
        ranked.append((queue.pop(0) if queue else len(target), key, (a, b, key, data)))
    return [edge for _, _, edge in sorted(ranked, key=lambda item: (item[0], item[1]))]


def _pairings(nodes, limit):
    """Perfect matchings of an even list of vertices, in a fixed order, at most limit of them."""
    if not nodes:
        yield []
        return
    first, rest = nodes[0], nodes[1:]
    count = 0
    for index, partner in enumerate(rest):
        remaining = rest[:index] + rest[index + 1:]
        for tail in _pairings(remaining, limit):
            yield [(first, partner)] + tail
            count += 1
            if count >= limit:
                return


def _component_covers(graph, limit, target=None):
    """Covers of one connected component by the fewest trails."""
    odd = sorted(node for node, degree in graph.degree() if degree % 2)
    covers = []
    seen = set()
    for pairing, turned in itertools.product(_pairings(odd, limit), _rotations(graph, target)):
        augmented = nx.MultiGraph(turned)
        # Each pair of odd vertices but one gets a virtual edge; the trail cover is the
        # Euler circuit (or path) cut at those edges.
        virtual = pairing[1:] if pairing else []
        for number, (a, b) in enumerate(virtual):
            augmented.add_edge(a, b, key=f"~{number}", device=None)
        starts = [pairing[0][0]] if pairing else sorted(graph.nodes)
        for start in starts:
            if pairing:
                walk = list(nx.eulerian_path(augmented, source=start, keys=True))
            else:
                walk = list(nx.eulerian_circuit(augmented, source=start, keys=True))
            trails, current = [], []
            for a, b, key in walk:
                device = augmented.edges[a, b, key]["device"]
                if device is None:
                    if current:
                        trails.append(current)
                    current = []
                else:
                    current.append((device, a, b))
            if current:
                trails.append(current)
            signature = tuple(sorted(tuple(d.name for d, _, _ in t) for t in trails))
            if signature not in seen:
                seen.add(signature)
                covers.append(trails)
            if len(covers) >= limit:
                return covers
    return covers


def trail_covers(devices, limit=24, target=None):
    """Alternative covers of a row's diffusion graph by the fewest trails.

    A trail is a list of (device, left net, right net) in walking order, so
    neighbouring devices share the net between them. Given the other row's gate
    sequence as target, the Euler walk takes edges in its order (the method of
    Uehara and van Cleemput), so the trails tend to follow it.
    """
    if not devices:
        return [[]]
    graph = diffusion_graph(devices)
    per_component = []
    for nodes in sorted(nx.connected_components(graph), key=lambda c: sorted(c)):
        per_component.append(_component_covers(graph.subgraph(nodes).copy(), limit, target))
    covers = []
    for combination in itertools.product(*per_component):
        covers.append([trail for cover in combination for trail in cover])
        if len(covers) >= limit:
            break
    return covers


def least_trails(devices):
    """The fewest trails that cover a row's diffusion graph."""
    graph = diffusion_graph(devices)
    total = 0
    for nodes in nx.connected_components(graph):
        odd = sum(1 for node in nodes if graph.degree(node) % 2)
        total += max(1, odd // 2)
    return total
