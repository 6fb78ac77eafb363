import json
import math
import tomllib
from dataclasses import replace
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


def widened(placement, sites, rules):
    """The same placement in a cell wider by the given number of sites."""
    site = nm(rules["template"]["site_width"])
    regions = [replace(r) for r in placement.regions]
    return replace(placement, regions=regions, width=placement.width + sites * site,
                   sites=placement.sites + sites)


def attempts(found, rules, failures):
    """The placements in the order they are routed, as (number, placement, failure).

    Every placement of the least width comes first, then those compacted to one site
    more. The least-width placements that came closest to routing follow widened by a
    site, as many as the rule table's widened_repairs, each with the failure it met at
    the least width, so that its room goes straight to where that sharing stayed. The
    wider placements follow in their own order. failures maps a placement number to
    its failure and fills as attempts are made.
    """
    least = found[0].sites
    numbered = list(enumerate(found, 1))
    for number, placement in numbered:
        if placement.sites in (least, least + 1):
            yield number, placement, None
    narrowest = [item for item in numbered if item[1].sites == least]
    narrowest.sort(key=lambda item: (_shared(failures.get(item[0])), item[0]))
    for number, placement in narrowest[:rules["router"]["widened_repairs"]]:
        yield number, widened(placement, 1, rules), failures.get(number)
    for number, placement in numbered:
        if placement.sites > least + 1:
            yield number, placement, None


def _shared(failure):
    return math.inf if failure is None or failure.shared is None else failure.shared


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
    index, left = sharing_column(placement, failure.places)
    steps, failed = [], []
    for cut in (index, index + 1) if left else (index + 1, index):
        # Room after the last column leaves the layout as it failed.
        if cut == len(placement.columns):
            continue
        spread = place.with_room(placement, cut, room, rules)
        step = {"column": index + 1, "x_um": placement.columns[index].x / 1000,
                "side": "left" if cut == index else "right", "room_um": room / 1000,
                "grid": failure.grid[1]}
        try:
            routing = route.route(spread, rules, runs, grids=[failure.grid])
        except route.Unroutable as error:
            step["result"] = f"not routed: {error}"
            step["shared"] = error.shared
            steps.append(step)
            failed.append((spread, error))
            continue
        step["result"] = "routed"
        steps.append(step)
        return spread, routing, steps, failed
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
    runs = route.Runs(rules)
    widenings, repairs, failures, tried_grids = [], [], {}, []
    routing = chosen = None
    closest = None
    tried = 0

    def note(number, layout, failure):
        nonlocal closest
        if failure.shared is not None and (closest is None or failure.shared < closest[2].shared):
            closest = (number, layout, failure)

    try:
        for number, candidate, earlier in attempts(found, rules, failures):
            tried += 1
            if earlier is not None and earlier.shared is not None:
                failure = earlier
            else:
                # Every placement of the least width has failed on li1 alone before a
                # wider one is routed, so the wider ones go straight to met1.
                grids = route.GRIDS if candidate.sites == found[0].sites else route.GRIDS[1:]
                try:
                    routing = route.route(candidate, rules, runs, grids)
                except route.Unroutable as error:
                    failure = error
                    note(number, candidate, error)
                    tried_grids.append({"placement": number, "sites": candidate.sites,
                                        "shared": error.counts})
                    widenings.append({"placement": number, "sites": candidate.sites,
                                      "cause": f"not routed: {error}"})
                    if candidate.sites == found[number - 1].sites:
                        failures[number] = error
                else:
                    tried_grids.append({"placement": number, "sites": candidate.sites,
                                        "shared": routing.counts})
                    chosen = candidate
                    break
            candidate, routing, steps, failed = repair(candidate, failure, rules, runs)
            for layout, error in failed:
                note(number, layout, error)
            repairs += [{"placement": number, "sites": candidate.sites, **step} for step in steps]
            if routing is not None:
                chosen = candidate
                break
    except route.RunLimit as limit:
        raise _failed(cell, out, str(limit), found, widenings, repairs, tried_grids, closest,
                      tried, runs)
    if chosen is None:
        raise _failed(cell, out, "no placement could be routed", found, widenings, repairs,
                      tried_grids, closest, tried, runs)
    pinned = pin_widening(number, chosen, pins, rules)
    if pinned:
        widenings.insert(0, pinned)
    if chosen.sites > found[number - 1].sites:
        widenings.append({"placement": number, "sites": chosen.sites,
                          "cause": "one more site after no placement of the least width "
                                   "could be routed"})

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
                   "routing_runs": runs.used, "chosen_placement": number},
        "router": {"iterations": routing.iterations, "met1_offered": routing.met1_offered,
                   "met1_grid": routing.met1_grid,
                   "met1_segments": routing.met1_segments,
                   "met1_area_um2": round(routing.met1_area / 1e6, 4),
                   "wire_length_um": routing.wire_length / 1000},
    }
    (out / f"{cell}.json").write_text(json.dumps(report, indent=2) + "\n")
    return report, gds


def _failed(cell, out, reason, found, widenings, repairs, tried_grids, closest, tried, runs):
    """The report of a synthesis that routed no placement, written as NAME.json, and the
    error to raise, which gives the best count of shared resources."""
    report = {
        "cell": cell,
        "routed": False,
        "error": reason,
        "compacted_sites": found[0].compacted_sites,
        "widenings": widenings,
        "repairs": repairs,
        "placements": _placements_report(found),
        "attempts": tried_grids,
        "closest": None,
        "search": {**found[0].search, "placements": len(found), "routing_attempts": tried,
                   "routing_runs": runs.used},
    }
    best = ""
    if closest is not None:
        number, layout, failure = closest
        report["closest"] = {"placement": number, "sites": layout.sites,
                             "grid": failure.grid[1], "shared": failure.shared,
                             "sharing": where_shared(layout, failure.sharing)}
        best = (f"; the closest, placement {number} at {layout.sites} sites {failure.grid[1]}, "
                f"left {failure.shared} routing resources shared at its best iteration")
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.json"
    path.write_text(json.dumps(report, indent=2) + "\n")
    error = SynthesisError(f"{cell}: {reason}{best}; report in {path}; " +
                           "; ".join(w["cause"] for w in widenings))
    error.report = report
    return error
