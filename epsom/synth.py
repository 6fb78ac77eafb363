import json
import tomllib
from pathlib import Path

from epsom import arrange, draw, place, route
from epsom.netlist import fingers, read
from epsom.rules import load, nm

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
GENERATOR_KEYS = {"cell", "pins", "sides", "separation"}
SIDES = ("left", "right", "any")


class SynthesisError(Exception):
    pass


def generator(path, subcircuit):
    """The generator file: pin order and sides."""
    signals = [p for p in subcircuit.ports if p not in SUPPLIES]
    if path is None or not Path(path).exists():
        raise SynthesisError(f"{subcircuit.name}: no generator file {path}")
    try:
        table = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise SynthesisError(f"{path}: {error}")
    unknown = set(table) - GENERATOR_KEYS
    if unknown:
        raise SynthesisError(f"{path}: unknown keys {sorted(unknown)}")
    if table.get("cell") != subcircuit.name:
        raise SynthesisError(f"{path}: cell = {table.get('cell')!r}, but the netlist is {subcircuit.name}")
    pins = table.get("pins")
    if not isinstance(pins, list) or sorted(pins) != sorted(signals):
        raise SynthesisError(f"{path}: pins must list the signal ports {sorted(signals)}")
    sides = table.get("sides", {})
    for pin, side in sides.items():
        if pin not in signals or side not in SIDES:
            raise SynthesisError(f"{path}: sides.{pin} = {side!r} is not a pin and one of {SIDES}")
    apart = []
    diffusion = {net for d in subcircuit.devices for net in d.diffusion_nets()}
    pairs = table.get("separation", [])
    if not isinstance(pairs, list):
        raise SynthesisError(f"{path}: separation must be a list of [[separation]] tables")
    for number, pair in enumerate(pairs, 1):
        if not isinstance(pair, dict):
            raise SynthesisError(f"{path}: separation {number} is not a [[separation]] table")
        nets, least = pair.get("nets"), pair.get("min_um")
        if set(pair) != {"nets", "min_um"} or not isinstance(nets, list) or len(nets) != 2:
            raise SynthesisError(f"{path}: separation {number} needs nets = [two nets] and min_um")
        if nets[0] == nets[1] or any(net not in diffusion for net in nets):
            raise SynthesisError(f"{path}: separation {number}: {nets} must be two different nets "
                                 f"with source or drain regions in {subcircuit.name}")
        if isinstance(least, bool) or not isinstance(least, (int, float)) or least <= 0:
            raise SynthesisError(f"{path}: separation {number}: min_um = {least!r} is not a "
                                 f"positive length")
        apart.append((nets[0], nets[1], nm(least)))
    return {"pins": pins, "sides": sides, "apart": apart}


def attempts(found, failures):
    """The layouts in the order they are routed, by width, as (number, sites, earlier).

    At each width from the least upward, the placements of that width come first in
    rank order, with earlier None. Every narrower placement that left sharing follows,
    spread to the width, the one whose latest layout came closest first, with earlier
    its (layout, failure). failures maps a placement number to its latest (layout,
    failure) and fills as attempts are made. Past the widest placement the widths go
    on while a placement is left to spread, so the cell's count of iterations ends them.
    """
    numbered = list(enumerate(found, 1))
    widest = max(p.sites for p in found)
    width = found[0].sites
    while True:
        for number, placement in numbered:
            if placement.sites == width:
                yield number, width, None
        narrower = [number for number, placement in numbered
                    if placement.sites < width and _spreadable(failures, number)]
        narrower.sort(key=lambda number: (failures[number][1].shared, number))
        for number in narrower:
            yield number, width, failures[number]
        if width >= widest and not any(_spreadable(failures, number) for number, _ in numbered):
            return
        width += 1


def _spreadable(failures, number):
    return number in failures and failures[number][1].shared is not None


def sharing_column(placement, places):
    """The index of the column nearest most of the places where sharing stayed, and
    whether most of them lie left of it."""
    xs = [column.x for column in placement.columns]
    if not xs or not places:
        raise SynthesisError("no column or no place of sharing to locate the repair at")
    near = {}
    for x in places:
        index = _nearest(xs, x)
        near.setdefault(index, []).append(x - xs[index])
    index = max(sorted(near), key=lambda k: len(near[k]))
    return index, sum(near[index]) < 0


def _nearest(xs, x):
    """The index of the column x nearest to x, the first of two equally near."""
    return min(range(len(xs)), key=lambda k: (abs(xs[k] - x), k))


def room_cuts(layout, failure):
    """The columns before which room goes for a failure on this layout: at the column
    where its sharing stayed, on the side where most of it lies first."""
    index, left = sharing_column(layout, failure.places)
    return (index, index + 1) if left else (index + 1, index)


def spread(placement, sites, earlier, rules, runs):
    """A placement laid out at a width of sites, with the rest of its room at the
    column where its latest layout's sharing stayed, routed on the grid that came
    closest there. Returns (layout, routing or None, the report's entry, failure)."""
    layout, failure = earlier
    cut = room_cuts(layout, failure)[0]
    wider = place.spread_at(placement, sites, cut, rules)
    entry = {"sites": sites, "from_sites": placement.sites, "column": cut + 1}
    routing, error = _route_on_closest(wider, failure, rules, runs, entry)
    return wider, routing, entry, error


def _route_on_closest(layout, failure, rules, runs, entry):
    """The layout routed on the grid that came closest for the failure, as (routing,
    None) or (None, error), with the grid, result and iterations noted in entry."""
    entry["grid"] = failure.grid[1]
    try:
        routing = route.route(layout, rules, runs, grids=[failure.grid])
    except route.Unroutable as error:
        entry.update(result=f"not routed: {error}", shared=error.shared,
                     iterations=error.iterations)
        return None, error
    entry.update(result="routed", iterations=routing.iterations)
    return routing, None


def repair(placement, failure, rules, runs):
    """The placement's spare room moved to the column where sharing stayed, on the side
    where most of it lies and then on the other, each routed again on the grid that
    came closest. Returns (placement, routing or None, steps for the report, and each
    layout routed in vain with its failure)."""
    room = place.spare_room(placement)
    least = rules.rule_nm("li.1") + rules.rule_nm("li.3")
    if room < least:
        return placement, None, [{"room_um": room / 1000,
                                  "result": f"no repair: the spare room is under the li1 "
                                            f"pitch of {least / 1000:g} um"}], []
    if failure.shared is None or not failure.places:
        return placement, None, [{"room_um": room / 1000,
                                  "result": f"no repair: no sharing to locate ({failure})"}], []
    cuts = room_cuts(placement, failure)
    index = min(cuts)
    steps, failed = [], []
    for cut in cuts:
        # Room after the last column leaves the layout as it failed.
        if cut == len(placement.columns):
            continue
        spread = place.with_room(placement, cut, room, rules)
        step = {"column": index + 1, "x_um": placement.columns[index].x / 1000,
                "side": "left" if cut == index else "right", "room_um": room / 1000}
        routing, error = _route_on_closest(spread, failure, rules, runs, step)
        steps.append(step)
        if routing is not None:
            return spread, routing, steps, failed
        failed.append((spread, error))
    return placement, None, steps, failed


def pin_widening(number, placement, pins, rules):
    """The report's entry for a placement widened to give its pins tracks, or None."""
    sites = place.pin_sites(len(pins), rules)
    if sites <= placement.compacted_sites:
        return None
    return {"placement": number, "sites": sites,
            "cause": f"{len(pins)} pins need {sites} sites for an li1 track or half-track "
                     f"each, against a compaction of {placement.compacted_sites}"}


def placements(subcircuit, rules, pins, count=None, sides=None, apart=()):
    """Fold, trails and placement, in that order: the best placements first."""
    folded = fingers(subcircuit, rules)
    trails = arrange.Trails(folded, rules, apart)
    return place.place(trails, subcircuit.name, subcircuit.ports, rules, pins, count=count,
                       sides=sides, apart=apart)


def where_shared(placement, sharing):
    """Where the sharing of a failed routing stayed: resources by kind and nearest
    column, each with how many there are and the nets near them, most first."""
    xs = [column.x for column in placement.columns]
    groups = {}
    for kind, x, nets in sharing:
        index = _nearest(xs, x) if xs else None
        group = groups.setdefault((kind, index), {"resources": 0, "nets": set()})
        group["resources"] += 1
        group["nets"] |= set(nets)
    found = [{"kind": kind, "column": None if index is None else index + 1,
              "x_um": None if index is None else xs[index] / 1000,
              "resources": group["resources"], "nets": sorted(group["nets"])}
             for (kind, index), group in groups.items()]
    return sorted(found, key=lambda g: (-g["resources"], g["column"] or 0, g["kind"]))


def _placements_report(found):
    return [{"number": number, "sites": p.sites, "compacted_um": p.used_width / 1000,
             "busiest_column": p.busiest,
             "split_columns": [c.x / 1000 for c in p.split_columns()]}
            for number, p in enumerate(found, 1)]


def synthesise(netlist, cell, out, generator_path=None, rules=None):
    """Synthesis of one cell: its GDS and NAME.json under out. A cell that ends without
    a routed placement still writes NAME.json, with where its sharing stayed, and
    raises a SynthesisError that gives the best count of shared resources."""
    rules = rules or load()
    subcircuit = read(netlist, cell, rules)
    generator_path = generator_path or Path(netlist).with_suffix(".toml")
    options = generator(generator_path, subcircuit)
    pins = options["pins"]
    out = Path(out)

    found = placements(subcircuit, rules, pins, sides=options["sides"], apart=options["apart"])
    least = found[0].sites
    runs = route.Runs(rules)
    widenings, repairs, spreads, failures, tried_grids = [], [], [], {}, []
    routing = chosen = None
    closest = None
    tried = 0
    reached = least

    def note(number, layout, failure):
        nonlocal closest
        if failure.shared is None:
            return
        failures[number] = (layout, failure)
        if closest is None or failure.shared < closest[2].shared:
            closest = (number, layout, failure)

    try:
        for number, sites, earlier in attempts(found, failures):
            tried += 1
            if sites > reached:
                widenings.append({"sites": sites, "cause": _no_layout(reached, closest)})
                reached = sites
            candidate = found[number - 1]
            if earlier is not None:
                layout, routing, entry, error = spread(candidate, sites, earlier, rules, runs)
                spreads.append({"placement": number, **entry})
                if routing is not None:
                    chosen = layout
                    break
                note(number, layout, error)
                continue
            # Every placement of the least width has failed on li1 alone before a wider
            # one is routed, so the wider ones go straight to met1.
            grids = route.GRIDS if sites == least else route.GRIDS[1:]
            try:
                routing = route.route(candidate, rules, runs, grids)
            except route.Unroutable as error:
                failure = error
                note(number, candidate, error)
                tried_grids.append({"placement": number, "sites": sites,
                                    "shared": error.counts, "iterations": error.spent,
                                    "result": f"not routed: {error}"})
            else:
                tried_grids.append({"placement": number, "sites": sites,
                                    "shared": routing.counts, "iterations": routing.spent,
                                    "result": "routed"})
                chosen = candidate
                break
            candidate, routing, steps, failed = repair(candidate, failure, rules, runs)
            for layout, error in failed:
                note(number, layout, error)
            repairs += [{"placement": number, "sites": sites, **step} for step in steps]
            if routing is not None:
                chosen = candidate
                break
    except route.RunLimit as limit:
        raise _failed(cell, out, str(limit), found, widenings, repairs, spreads, tried_grids,
                      closest, tried, runs)
    if chosen is None:
        raise _failed(cell, out, "no placement could be routed", found, widenings, repairs,
                      spreads, tried_grids, closest, tried, runs)
    pinned = pin_widening(number, chosen, pins, rules)
    if pinned:
        widenings.insert(0, pinned)

    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{cell}.gds"
    draw.draw(cell, chosen, routing, rules, gds)
    report = {
        "cell": cell,
        "routed": True,
        "width_sites": chosen.sites,
        "width_um": round(chosen.width / 1000, 3),
        "compacted_sites": found[0].compacted_sites,
        "chosen_compacted_sites": chosen.compacted_sites,
        "widenings": widenings,
        "repairs": repairs,
        "spreads": spreads,
        "separations": [{"nets": [a, b], "min_um": least / 1000, "achieved_um": round(found / 1000, 3)}
                        for a, b, found, least in chosen.separations],
        "placement": chosen.summary(),
        "placements": _placements_report(found),
        "attempts": tried_grids,
        "access": {pin: {"x_um": p.x / 1000, "y_um": p.y / 1000, "kind": p.kind}
                   for pin, p in sorted(routing.access.items())},
        "poly_contacts": [{"net": net, "x_um": x / 1000, "y_um": y / 1000, "wide": wide}
                          for net, x, y, wide in routing.contacts],
        "search": {**chosen.search, "placements": len(found), "routing_attempts": tried,
                   "iterations": runs.used, "chosen_placement": number},
        "router": {"iterations": routing.iterations, "met1_offered": routing.met1_offered,
                   "met1_grid": routing.met1_grid,
                   "met1_segments": routing.met1_segments,
                   "met1_area_um2": round(routing.met1_area / 1e6, 4),
                   "wire_length_um": routing.wire_length / 1000},
    }
    (out / f"{cell}.json").write_text(json.dumps(report, indent=2) + "\n")
    return report, gds


def _no_layout(sites, closest):
    """Why the synthesis went past a width: no layout of it routed."""
    cause = f"no layout of {sites} sites routed"
    if closest is not None:
        number, layout, failure = closest
        cause += (f"; the closest so far, placement {number} at {layout.sites} sites "
                  f"{failure.grid[1]}, left {failure.shared} resources shared")
    return cause


def _failed(cell, out, reason, found, widenings, repairs, spreads, tried_grids, closest, tried,
            runs):
    """The report of a synthesis that routed no placement, written as NAME.json, and the
    error to raise, which gives the best count of shared resources."""
    report = {
        "cell": cell,
        "routed": False,
        "error": reason,
        "compacted_sites": found[0].compacted_sites,
        "widenings": widenings,
        "repairs": repairs,
        "spreads": spreads,
        "placements": _placements_report(found),
        "attempts": tried_grids,
        "separations": [{"nets": [a, b], "min_um": least / 1000, "achieved_um": None}
                        for a, b, _, least in found[0].separations],
        "closest": None,
        "search": {**found[0].search, "placements": len(found), "routing_attempts": tried,
                   "iterations": runs.used},
    }
    best = ""
    if closest is not None:
        number, layout, failure = closest
        report["closest"] = {"placement": number, "sites": layout.sites,
                             "grid": failure.grid[1], "shared": failure.shared,
                             "sharing": where_shared(layout, failure.sharing)}
        best = (f"; the closest, placement {number} at {layout.sites} sites {failure.grid[1]}, "
                f"left {failure.shared} routing resources shared at its best iteration")
    elif tried_grids:
        first = tried_grids[0]
        best = f"; placement {first['placement']} at {first['sites']} sites {first['result']}"
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.json"
    path.write_text(json.dumps(report, indent=2) + "\n")
    error = SynthesisError(f"{cell}: {reason}{best}; report in {path}; " +
                           "; ".join(w["cause"] for w in widenings))
    error.report = report
    return error
