from dataclasses import dataclass

from epsom.geometry import Box, Spacing
from epsom.rules import nm


class AccessError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    net: str
    x: int
    y: int
    kind: str
    mcon: Box
    met1: Box


def landing(x, y, rules):
    """The mcon and its met1 landing as the block router drops them (L1M1_PR, met1 wide in x)."""
    half = rules.rule_nm("ct.1") // 2
    mcon = Box.around("mcon", x, y, half, half)
    met1 = Box.around("met1", x, y, half + rules.rule_nm("met1.5"), half + rules.rule_nm("met1.4"))
    return mcon, met1


def grid_values(low, high, offset, pitch):
    first = offset + -(-(low - offset) // pitch) * pitch
    return list(range(first, high + 1, pitch))


def candidates(net, fixed, rules, width, offset=0):
    """Access points of a pin on its own li1 shapes, moved right by offset.

    x lies on an li1 track, an li1 half-track or the shape's centre, y on a met1 row
    or the shape's centre, as OpenROAD's pin access takes them in the sky130hd
    platform. The mcon lies inside the shape, and its met1 landing keeps met1.2 from
    other nets' met1 and from the cell's sides.
    """
    t = rules["tracks"]
    half_track = nm(t["li1_x_pitch"]) // 2
    x_offset = nm(t["li1_x_offset"]) % half_track
    y_offset, y_pitch = nm(t["met1_y_offset"]), nm(t["met1_y_pitch"])
    space = rules.rule_nm("met1.2")
    others = [moved(b, offset) for owner, boxes in fixed.items() if owner != net
              for b in boxes if b.layer == "met1"]
    spacing = Spacing(rules)
    points = {}
    for shape in fixed.get(net, []):
        if shape.layer != "li1":
            continue
        box = moved(shape, offset)
        centre_x = (box.left + box.right) // 2
        centre_y = (box.bottom + box.top) // 2
        xs = [(x, "track" if (x - nm(t["li1_x_offset"])) % (2 * half_track) == 0 else "half-track")
              for x in grid_values(box.left, box.right, x_offset, half_track)]
        xs.append((centre_x, "centre"))
        ys = [(y, "row") for y in grid_values(box.bottom, box.top, y_offset, y_pitch)]
        ys.append((centre_y, "centre"))
        for x, x_kind in xs:
            for y, y_kind in ys:
                mcon, met1 = landing(x, y, rules)
                if not (box.left <= mcon.left and mcon.right <= box.right
                        and box.bottom <= mcon.bottom and mcon.top <= box.top):
                    continue
                if met1.left < space // 2 or met1.right > width - space // 2:
                    continue
                if any(spacing.conflict(met1, other) for other in others):
                    continue
                points.setdefault((x, y), Point(net, x, y, f"{x_kind} {y_kind}", mcon, met1))
    return list(points.values())


def moved(box, offset):
    return Box(box.layer, box.left + offset, box.bottom, box.right + offset, box.top)


def _preference(point, side, width):
    grid_rank = {"track row": 0, "half-track row": 1, "centre row": 2}.get(point.kind, 3)
    lean = {"left": point.x, "right": width - point.x}.get(side, 0)
    return (lean, grid_rank, point.y, point.x)


def choose(options, rules, sides, width):
    """One access point for each pin, no two landings closer than met1.2.

    Returns the chosen points by pin and the pins that no choice serves.
    """
    spacing = Spacing(rules)
    unserved = sorted(pin for pin, points in options.items() if not points)
    pins = sorted((pin for pin in options if options[pin]), key=lambda p: (len(options[p]), p))
    ordered = {pin: sorted(options[pin], key=lambda p: _preference(p, sides.get(pin), width))
               for pin in pins}
    chosen = {}
    steps = 0
    limit = rules["search"]["choice_steps"]

    def fits(point):
        return all(not spacing.conflict(point.met1, other.met1) for other in chosen.values())

    def search(index):
        nonlocal steps
        if index == len(pins):
            return True
        pin = pins[index]
        for point in ordered[pin]:
            steps += 1
            if steps > limit:
                raise AccessError(f"no choice of access points found within {limit} steps")
            if fits(point):
                chosen[pin] = point
                if search(index + 1):
                    return True
                del chosen[pin]
        return False

    if search(0):
        return chosen, unserved
    # The pins a greedy pass leaves without a point are the ones named.
    chosen.clear()
    for pin in pins:
        point = next((p for p in ordered[pin] if fits(p)), None)
        if point is None:
            unserved.append(pin)
        else:
            chosen[pin] = point
    return chosen, sorted(unserved)


def serve(fixed, pins, rules, width, sides=None, offset=0):
    options = {pin: candidates(pin, fixed, rules, width, offset) for pin in pins}
    return choose(options, rules, sides or {}, width)
