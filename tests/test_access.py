import pytest

from epsom import access
from epsom.geometry import Box, rails
from epsom.rules import nm

WIDTH = 2760


def cell(rules, **pins):
    """Fixed shapes of a cell WIDTH wide: its rails and, for each pin, li1 boxes (nm)."""
    fixed = {net: list(boxes) for net, boxes in rails(WIDTH, rules).items()}
    for net, boxes in pins.items():
        fixed[net] = [Box("li1", *box) for box in boxes]
    return fixed


def row(rules, j):
    t = rules["tracks"]
    return nm(t["met1_y_offset"]) + j * nm(t["met1_y_pitch"])


def mcon_half(rules):
    return rules.rule_nm("ct.1") // 2


# ONE PIN

def test_pad_that_just_holds_an_mcon_has_an_access_point(rules):
    y = row(rules, 3)
    half = mcon_half(rules)
    fixed = cell(rules, A=[(940, y - half, 1270, y + half)])
    points = access.candidates("A", fixed, rules, WIDTH)
    assert points
    assert all(p.y == y for p in points)


def test_pad_a_grid_step_short_has_none(rules):
    y = row(rules, 3)
    half = mcon_half(rules)
    fixed = cell(rules, A=[(940, y - half, 1270, y + half - rules.grid_nm)])
    assert access.candidates("A", fixed, rules, WIDTH) == []
    chosen, unserved = access.serve(fixed, ["A"], rules, WIDTH)
    assert unserved == ["A"] and chosen == {}


@pytest.mark.parametrize("wide", [True, False])
def test_pad_of_a_poly_contact_at_1160_holds_an_mcon_on_the_1190_row(rules, wide):
    from epsom.geometry import pad_li1
    pad = pad_li1(1105, 1160, wide, True, rules)
    assert pad.top >= 1275
    points = access.candidates("A", cell(rules, A=[(pad.left, pad.bottom, pad.right, pad.top)]),
                               rules, WIDTH)
    assert 1190 in {p.y for p in points}


def test_pin_without_li1_is_not_served(rules):
    chosen, unserved = access.serve(cell(rules), ["A"], rules, WIDTH)
    assert unserved == ["A"]


def test_landing_across_the_cell_side_is_refused(rules):
    y = row(rules, 3)
    half = mcon_half(rules)
    landing_half = half + rules.rule_nm("met1.5")
    margin = rules.rule_nm("met1.2") // 2
    inside = landing_half + margin
    for x, served in ((inside, True), (inside - rules.grid_nm, False)):
        fixed = cell(rules, A=[(x - half, y - half, x + half, y + half)])
        assert bool(access.candidates("A", fixed, rules, WIDTH)) is served


def test_landing_near_a_rail_is_refused(rules):
    half = mcon_half(rules)
    y = row(rules, 1)
    fixed = cell(rules, A=[(1000, 0 + 300, 1170, y + half)])
    assert {p.y for p in access.candidates("A", fixed, rules, WIDTH)} == {y}
    low = cell(rules, A=[(1000, row(rules, 0) - half, 1170, row(rules, 0) + half)])
    assert access.candidates("A", low, rules, WIDTH) == []


# PINS TOGETHER

def two_dots(rules, gap):
    """Pins A and B, each an mcon-sized li1 dot on one met1 row, their landings gap apart."""
    y = row(rules, 3)
    half = mcon_half(rules)
    landing = 2 * (half + rules.rule_nm("met1.5"))
    a = 600
    b = a + landing + gap
    return cell(rules, A=[(a - half, y - half, a + half, y + half)],
                B=[(b - half, y - half, b + half, y + half)])


@pytest.mark.parametrize("pins", [["A", "B"], ["B", "A"]])
def test_pins_whose_only_points_are_too_close_are_not_both_served(rules, pins):
    fixed = two_dots(rules, rules.rule_nm("met1.2") - rules.grid_nm)
    chosen, unserved = access.serve(fixed, pins, rules, WIDTH)
    assert len(chosen) == 1 and len(unserved) == 1


@pytest.mark.parametrize("pins", [["A", "B"], ["B", "A"]])
def test_pins_at_met1_spacing_are_both_served(rules, pins):
    fixed = two_dots(rules, rules.rule_nm("met1.2"))
    chosen, unserved = access.serve(fixed, pins, rules, WIDTH)
    assert sorted(chosen) == ["A", "B"] and unserved == []


def test_neighbouring_contact_strips_are_both_served(rules):
    half = mcon_half(rules)
    pitch = rules.rule_nm("licon.11a") * 2 + rules.rule_nm("licon.1") + nm(rules["devices"]["gate_length"])
    assert pitch == 420
    strips = {net: [(x - half, 345, x + half, 935)] for net, x in (("Y", 690), ("Z", 690 + pitch))}
    chosen, unserved = access.serve(cell(rules, **strips), ["Y", "Z"], rules, WIDTH)
    assert unserved == []
    assert chosen["Y"].x == 690 and chosen["Z"].x == 690 + pitch
    assert chosen["Y"].y != chosen["Z"].y


def test_a_pin_asked_on_one_side_takes_the_point_nearest_it(rules):
    y = row(rules, 3)
    half = mcon_half(rules)
    fixed = cell(rules, A=[(300, y - half, 2400, y + half)])
    left, _ = access.serve(fixed, ["A"], rules, WIDTH, {"A": "left"})
    right, _ = access.serve(fixed, ["A"], rules, WIDTH, {"A": "right"})
    assert left["A"].x < right["A"].x


def test_points_prefer_the_li1_track_to_the_centre(rules):
    y = row(rules, 3)
    half = mcon_half(rules)
    fixed = cell(rules, A=[(600, y - half, 1000, y + half)])
    chosen, _ = access.serve(fixed, ["A"], rules, WIDTH)
    assert chosen["A"].kind == "track row" and chosen["A"].x == 690


def test_moved_shapes_move_their_points(rules):
    y = row(rules, 3)
    half = mcon_half(rules)
    fixed = cell(rules, A=[(1000, y - half, 1170, y + half)])
    still = {p.x for p in access.candidates("A", fixed, rules, WIDTH)}
    moved = {p.x for p in access.candidates("A", fixed, rules, WIDTH, offset=50)}
    assert moved == {x + 50 for x in still}
