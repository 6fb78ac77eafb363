import math
from dataclasses import dataclass

from epsom.rules import nm


class ContactError(Exception):
    pass


@dataclass(frozen=True)
class Box:
    layer: str
    left: int
    bottom: int
    right: int
    top: int

    @staticmethod
    def around(layer, x, y, half_width, half_height):
        return Box(layer, x - half_width, y - half_height, x + half_width, y + half_height)

    def distance(self, other):
        """Edge-to-edge distance, negative or zero where the boxes overlap or touch."""
        dx = max(other.left - self.right, self.left - other.right)
        dy = max(other.bottom - self.top, self.bottom - other.top)
        if dx <= 0 and dy <= 0:
            return max(dx, dy)
        if dx <= 0:
            return dy
        if dy <= 0:
            return dx
        return (dx * dx + dy * dy) ** 0.5

    @property
    def area(self):
        return (self.right - self.left) * (self.top - self.bottom)


class Spacing:
    """Least spacing of each routing layer, from the rule table."""

    def __init__(self, rules):
        self.values = {"poly": rules.rule_nm("poly.2"), "li1": rules.rule_nm("li.3"),
                       "met1": rules.rule_nm("met1.2"), "mcon": rules.rule_nm("ct.2")}

    def conflict(self, a, b):
        if a.layer != b.layer or a.layer not in self.values:
            return False
        return a.distance(b) < self.values[a.layer]


def licon_rows(bottom, top, rules, from_top):
    """Bottoms of the licons that fit a diffusion from bottom to top."""
    size = rules.rule_nm("licon.1")
    pitch = size + rules.rule_nm("licon.2")
    margin = rules.rule_nm("licon.5c")
    count = (top - bottom - 2 * margin + rules.rule_nm("licon.2")) // pitch
    if count < 1:
        return []
    if from_top:
        return [top - margin - size - k * pitch for k in range(count)][::-1]
    return [bottom + margin + k * pitch for k in range(count)]


def row_extent(row, width, rules):
    t = rules["template"]
    if row == "lower":
        bottom = nm(t["lower_diff_bottom"])
        return bottom, bottom + width
    top = nm(t["upper_diff_top"])
    return top - width, top


def contact_shapes(x, y, rules, wide=False):
    """A poly contact's licon, poly pad, li1 and npc, as PolyContact draws them."""
    r = rules.rule_nm
    half = r("licon.1") // 2
    pad = (half + r("licon.8"), half + r("licon.8a"))
    li1 = (half, half + r("li.5"))
    if wide:
        pad, li1 = pad[::-1], li1[::-1]
    return (Box.around("licon", x, y, half, half),
            Box.around("poly", x, y, *pad),
            Box.around("li1", x, y, *li1),
            Box.around("npc", x, y, half + r("licon.15"), half + r("licon.15")))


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


def clear_of(box, boxes, space):
    return all(box.distance(other) >= space for other in boxes)


def poly_contacts(x, levels, diffusion, gates, licons, npc, width, rules):
    """The poly contacts that keep their rules at x, tall and wide, by (y, wide), each
    with the npc that it draws.

    A contact keeps its licon licon.14 from diffusion and licon.9 from the upper row's,
    its pad poly.4 from diffusion and poly_to_edge from the sides, and its npc npc.4
    from every gate and licon.4 from every diffusion licon. Contacts are tried on every
    one of levels and at the lowest and highest height of each stretch of the column
    between the first and last level where one fits, since a band between wide fingers
    may hold a contact only off the levels.
    """
    r = rules.rule_nm
    edge = nm(rules["template"]["poly_to_edge"])
    middle = nm(rules["template"]["height"]) // 2
    upper = [box for box in diffusion if box.bottom > middle]

    def fits(y, wide):
        licon, pad, _, drawn = contact_shapes(x, y, rules, wide)
        if pad.left < edge or pad.right > width - edge:
            return None
        if not (clear_of(licon, diffusion, r("licon.14")) and clear_of(pad, diffusion, r("poly.4"))
                and clear_of(licon, upper, r("licon.9"))):
            return None
        drawn = npc_drawn(drawn, npc, width, rules)
        if drawn is None:
            return None
        if not (clear_of(drawn, gates, r("npc.4")) and clear_of(drawn, licons, r("licon.4"))):
            return None
        return drawn

    # Free stretches of the column
    half = r("licon.1") // 2
    pad = (half + r("licon.8"), half + r("licon.8a"))
    reach = half + r("licon.15")
    limits = [((half, half), diffusion, r("licon.14")),
              ((half, half), upper, r("licon.9")),
              (pad, diffusion, r("poly.4")),
              ((reach, reach), gates, r("npc.4")),
              ((reach, reach), licons, r("licon.4"))]
    free = [(levels[0], levels[-1])]
    for (half_x, half_y), boxes, rule in limits:
        for box in boxes:
            gap = max(box.left - (x + half_x), (x - half_x) - box.right, 0)
            if gap >= rule:
                continue
            rise = math.sqrt(rule * rule - gap * gap)
            low, high = box.bottom - half_y - rise, box.top + half_y + rise
            free = [piece for a, b in free
                    for piece in ((a, min(b, low)), (max(a, high), b)) if piece[0] <= piece[1]]

    # Two contacts of one stretch closer than a licon and licon.2 could not both be
    # used, so a short stretch gives its middle only.
    grid = rules.grid_nm
    apart = r("licon.1") + r("licon.2")
    heights = set(levels)
    for a, b in free:
        low, high = math.ceil(a / grid) * grid, math.floor(b / grid) * grid
        if high - low >= apart:
            heights |= {low, high}
        elif low <= high:
            heights.add(low + (high - low) // 2 // grid * grid)

    found = {}
    for y in sorted(heights):
        for wide in (False, True):
            drawn = fits(y, wide)
            if drawn is not None:
                found[(y, wide)] = drawn
    return found


def stagger_level(rules):
    """The staggered contact level of one contact row, and the widest upper finger
    beside which a contact there keeps its rules, in nm.

    A contact on the level clears one on the row by poly.2 between tall pads and li.3
    between their li1, and keeps licon.14, licon.9 and npc.4 from the upper gate.
    """
    r = rules.rule_nm
    t = rules["template"]
    grid = rules.grid_nm
    half = r("licon.1") // 2
    rise = max(2 * (half + r("licon.8a")) + r("poly.2"), 2 * (half + r("li.5")) + r("li.3"))
    level = -(-(nm(t["one_row_contact_y"][0]) + rise) // grid) * grid
    widest = nm(t["upper_diff_top"]) - level - half - max(
        r("licon.14"), r("licon.9"), r("licon.15") + r("npc.4"))
    return level, widest // grid * grid


def kept_places(placement):
    """Each place that the compactor kept for a poly contact, as (x, y)."""
    return [(x, placement.contact_y[row]) for column in placement.columns
            for x, row in column.pads]


def kept_pads(placement, rules):
    """The li1 of a contact at each place that the compactor kept for one.

    Every contacted region of a placement asks for these, on each grid it is routed
    on, so they are kept on the placement with the rules they were made with."""
    kept = getattr(placement, "kept_pads", None)
    if kept is None or kept[0] is not rules:
        kept = (rules, tuple(contact_shapes(x, y, rules)[2] for x, y in kept_places(placement)))
        placement.kept_pads = kept
    return kept[1]


def _pads_near(region, placement, rules):
    """The kept contacts' li1 that a strip of this region's column could come within li.3 of."""
    reach = rules.rule_nm("licon.1") + rules.rule_nm("li.3")
    return [pad for pad in kept_pads(placement, rules)
            if abs((pad.left + pad.right) // 2 - region.contact_x) < reach]


def contact_strip(region, rules, placement):
    """The licons and the li1 strip of a contacted diffusion region.

    A rail net's licons sit toward its rail and its strip runs into it. Any other
    net's licons sit toward the middle of the cell. The licons stop where their li1
    would come within li.3 of a contact at a place that the compactor kept for one
    beside the column, of the rail li1, or where they would come within licon.4 of the
    npc band. A region that wide_strips
    picks holds one licon toward its rail under li1 that takes li.5 in x, as the
    kit's contacts do, so that its li1 ends level with the licon and wires pass
    between it and the poly contacts.
    """
    rows = _licon_rows(region, rules, placement)
    t = rules["template"]
    height = nm(t["height"])
    size = rules.rule_nm("licon.1")
    half = size // 2
    extension = rules.rule_nm("li.5")
    on_rail = region.net == RAIL_OF[region.row]
    side = 0
    if id(region) in wide_strips(placement, rules):
        rows = _toward_rail(region, rules, placement)
        side = extension
        strip_bottom, strip_top = rows[0], rows[-1] + size
    else:
        strip_bottom, strip_top = rows[0] - extension, rows[-1] + size + extension
    if on_rail and region.row == "lower":
        strip_bottom = 0
    if on_rail and region.row == "upper":
        strip_top = height
    licons = [Box("licon", region.contact_x - half, y, region.contact_x + half, y + size)
              for y in rows]
    strip = Box("li1", region.contact_x - half - side, strip_bottom,
                region.contact_x + half + side, strip_top)
    return licons, strip


RAIL_OF = {"lower": "VGND", "upper": "VPWR"}


def _licon_rows(region, rules, placement, toward_rail=False, extension=None):
    bottom, top = row_extent(region.row, region.width, rules)
    on_rail = region.net == RAIL_OF[region.row]
    toward_top = (region.row == "upper") == (on_rail or toward_rail)
    size = rules.rule_nm("licon.1")
    if extension is None:
        extension = rules.rule_nm("li.5")
    space = rules.rule_nm("li.3")
    margin = rules.rule_nm("licon.5c")
    pads = _pads_near(region, placement, rules)
    if pads and region.row == "upper":
        bottom = max(bottom, max(p.top for p in pads) + space + extension - margin)
    if pads and region.row == "lower":
        top = min(top, min(p.bottom for p in pads) - space - extension + margin)
    rows = licon_rows(bottom, top, rules, from_top=toward_top)
    t = rules["template"]
    height = nm(t["height"])
    rail_half = nm(t["li1_rail_width"]) // 2
    if not on_rail:
        rows = [y for y in rows
                if y - extension >= rail_half + space
                and y + size + extension <= height - rail_half - space]
    # licon.4 keeps diffusion licons clear of the npc band.
    npc = placement.npc
    clearance = rules.rule_nm("licon.4")
    rows = [y for y in rows if y + size + clearance <= npc[0] or y - clearance >= npc[1]]
    if not rows:
        raise ContactError(f"{region.net}: no licon fits the {region.row} diffusion clear of the "
                           f"rail, the kept contacts and the npc band")
    if on_rail:
        keep = t["rail_licons"]
        rows = rows[-keep:] if region.row == "upper" else rows[:keep]
    return rows


def _toward_rail(region, rules, placement):
    """The one licon of a wide strip, nearest the rail that its li1 keeps li.3 from."""
    rows = _licon_rows(region, rules, placement, toward_rail=True, extension=0)
    return rows[-1:] if region.row == "upper" else rows[:1]


def wide_strips(placement, rules):
    """The contacted regions whose strips take li.5 in x.

    A region qualifies where its strip holds one licon either way, so no licon is
    lost, and where its net is no pin, whose access point a short strip beside the
    rail could not hold. Two wide strips closer than a strip's width and li.3 would
    leave a notch or a short between them, so one of them stays narrow. Rail
    contacts are taken first, since a narrow one blocks the wires of every net, where
    a narrow strip of a signal net blocks only the others around its own terminal.
    """
    reach = rules.rule_nm("licon.1") + 2 * rules.rule_nm("li.5") + rules.rule_nm("li.3")
    chosen = set()
    for row in ("lower", "upper"):
        contacted = sorted((r for r in placement.regions if r.row == row and r.contacted),
                           key=lambda r: (r.net != RAIL_OF[row], r.contact_x))
        taken = []
        for region in contacted:
            if region.net in placement.pins or len(_licon_rows(region, rules, placement)) != 1:
                continue
            try:
                _toward_rail(region, rules, placement)
            except ContactError:
                continue
            if any(abs(region.contact_x - x) < reach for x in taken):
                continue
            chosen.add(id(region))
            taken.append(region.contact_x)
    return chosen


def rails(width, rules):
    t = rules["template"]
    height = nm(t["height"])
    met1_half = nm(t["met1_rail_width"]) // 2
    li1_half = nm(t["li1_rail_width"]) // 2
    mcon_half = rules.rule_nm("ct.1") // 2
    pitch = nm(t["rail_mcon_pitch"])
    offset = nm(t["rail_mcon_offset"])
    shapes = {"VGND": [], "VPWR": []}
    for net, y in (("VGND", 0), ("VPWR", height)):
        shapes[net].append(Box("met1", 0, y - met1_half, width, y + met1_half))
        shapes[net].append(Box("li1", 0, y - li1_half, width, y + li1_half))
        for x in range(offset, width, pitch):
            shapes[net].append(Box.around("mcon", x, y, mcon_half, mcon_half))
    return shapes


def fixed_shapes(placement, rules):
    """Routing-layer shapes that the placement fixes, by net."""
    shapes = {}
    for net, boxes in rails(placement.width, rules).items():
        shapes.setdefault(net, []).extend(boxes)
    for region in placement.regions:
        if region.contacted:
            _, strip = contact_strip(region, rules, placement)
            shapes.setdefault(region.net, []).append(strip)
    return shapes


def grid_values(low, high, offset, pitch):
    first = offset + -(-(low - offset) // pitch) * pitch
    return list(range(first, high + 1, pitch))


def met1_rows(rules):
    """The platform's met1 rows whose wires keep met1.2 from the rails, a met1 pitch
    apart and on the rows of the pins' access points."""
    t, template = rules["tracks"], rules["template"]
    clearance = (nm(template["met1_rail_width"]) // 2 + rules.rule_nm("met1.2")
                 + rules.rule_nm("met1.1") // 2)
    return grid_values(clearance, nm(template["height"]) - clearance, nm(t["met1_y_offset"]),
                       nm(t["met1_y_pitch"]))


class FreeTracks:
    """The tracks that nets may take across a cut between two columns: every met1 row,
    and each li1 level whose wire lies inside the middle band there and keeps li.3
    from the li1 of a poly contact on every contact level that the compactor keeps.

    The band at a cut runs from the top of the wider lower finger of its two columns
    to the bottom of the wider upper finger, the part of both columns' bands that
    neither column's diffusion takes.
    """

    def __init__(self, rules, contact_levels):
        if not contact_levels:
            raise ValueError("free tracks need the contact levels that the compactor keeps")
        t = rules["template"]
        self.bottom = nm(t["lower_diff_bottom"])
        self.top = nm(t["upper_diff_top"])
        self.half = rules.rule_nm("li.1") // 2
        self.met1 = len(met1_rows(rules))
        space = rules.rule_nm("li.3")
        pads = [contact_shapes(0, y, rules)[2] for y in sorted(contact_levels)]
        self.levels = [y for y in route_levels(rules)
                       if all(Box("li1", pad.left, y - self.half, pad.right, y + self.half)
                              .distance(pad) >= space for pad in pads)]
        self.known = {}

    def free(self, lower_width, upper_width):
        """Free tracks at a cut whose widest fingers have these widths, zero for a row
        with no diffusion there."""
        key = (lower_width, upper_width)
        if key not in self.known:
            low = self.bottom + lower_width + self.half
            high = self.top - upper_width - self.half
            self.known[key] = self.met1 + sum(1 for y in self.levels if low <= y <= high)
        return self.known[key]


def route_levels(rules):
    """Heights of the routing nodes: every li1 level whose wire keeps li.3 from the
    rails' li1."""
    t = rules["template"]
    pitch = nm(rules["tracks"]["li1_level_pitch"])
    clearance = nm(t["li1_rail_width"]) // 2 + rules.rule_nm("li.3") + rules.rule_nm("li.1") // 2
    first = -(-clearance // pitch) * pitch
    return list(range(first, nm(t["height"]) - clearance + 1, pitch))


def gate_areas(placement, rules):
    """The gate of every finger: its poly over its diffusion."""
    half = nm(rules["devices"]["gate_length"]) // 2
    boxes = []
    for column in placement.columns:
        for row, gate in column.gates():
            bottom, top = row_extent(row, gate.width, rules)
            boxes.append(Box("gate", column.x - half, bottom, column.x + half, top))
    return boxes


def gate_positions(columns):
    """The x of every gate, by the gate's identity."""
    return {id(gate): column.x for column in columns for _, gate in column.gates()}


def strips_with_regions(placement):
    """Each row's strips with their diffusion regions, one more region than gates."""
    for row in ("lower", "upper"):
        found = [r for r in placement.regions if r.row == row]
        cursor = 0
        for strip in placement.strips[row]:
            yield row, strip, found[cursor:cursor + len(strip) + 1]
            cursor += len(strip) + 1


def diffusion_boxes(placement, rules):
    """The drawn source and drain diffusion of each net, as TransistorStack draws it.

    Between fingers of unequal width the narrower diffusion runs the whole region and
    the wider one reaches poly.7 into it from its own gate.
    """
    half = nm(rules["devices"]["gate_length"]) // 2
    reach = rules.rule_nm("poly.7")
    x_of = gate_positions(placement.columns)
    boxes = {}
    for row, strip, regions in strips_with_regions(placement):
        widths = [strip[0].width] + [min(a.width, b.width) for a, b in zip(strip, strip[1:])]
        widths.append(strip[-1].width)
        for index, region in enumerate(regions):
            bottom, top = row_extent(row, widths[index], rules)
            net_boxes = boxes.setdefault(region.net, [])
            net_boxes.append(Box("diff", region.left, bottom, region.right, top))
            if 0 < index < len(strip):
                before, after = strip[index - 1], strip[index]
                if before.width > after.width:
                    bottom, top = row_extent(row, before.width, rules)
                    edge = x_of[id(before)] + half
                    net_boxes.append(Box("diff", edge, bottom, edge + reach, top))
                elif after.width > before.width:
                    bottom, top = row_extent(row, after.width, rules)
                    edge = x_of[id(after)] - half
                    net_boxes.append(Box("diff", edge - reach, bottom, edge, top))
    return boxes


def separation(placement, rules, first, second):
    """Least edge-to-edge distance between the diffusion of two nets, in nm; infinite
    where one of them has none."""
    boxes = diffusion_boxes(placement, rules)
    return min((a.distance(b) for a in boxes.get(first, []) for b in boxes.get(second, [])),
               default=math.inf)
