import copy

import pytest

from epsom.geometry import contact_strip, licon_rows, pad_shapes, row_extent
from epsom.place import Region


def strip(placement, rules, row, net, width):
    region = Region(row, net, 0, 400, True, width, contact_x=500)
    return contact_strip(region, rules, placement)


def all_rows(rules, row, width):
    bottom, top = row_extent(row, width, rules)
    return licon_rows(bottom, top, rules, from_top=False)


@pytest.mark.parametrize("row, rail, width", [("lower", "VGND", 650), ("upper", "VPWR", 1000)])
def test_rail_contact_keeps_the_licons_nearest_its_rail(cvsl_placements, rules, row, rail, width):
    placement = cvsl_placements[0]
    licons, li1 = strip(placement, rules, row, rail, width)
    keep = rules["template"]["rail_licons"]
    assert len(licons) == keep < len(all_rows(rules, row, width))
    height = int(rules["template"]["height"] * 1000)
    if row == "lower":
        assert li1.bottom == 0 and licons[0].bottom == min(b for b in all_rows(rules, row, width))
    else:
        assert li1.top == height


@pytest.mark.parametrize("contact_rows", [1, 2])
def test_signal_contacts_keep_li3_from_the_pads_beside_them(cvsl_placements, rules, contact_rows):
    placement = copy.deepcopy(next(p for p in cvsl_placements if p.contact_rows == contact_rows))
    column = placement.columns[0]
    space = rules.rule_nm("li.3")
    upper_width = 1000 if contact_rows == 1 else 420
    for row, width in (("upper", upper_width), ("lower", 650)):
        region = Region(row, "Y", 0, 400, True, width, contact_x=column.pad_x)
        licons, li1 = contact_strip(region, rules, placement)
        _, pad = pad_shapes(column, placement, rules)
        assert li1.distance(pad) >= space


def test_only_pads_beside_the_column_shorten_its_strip(cvsl_placements, rules):
    placement = copy.deepcopy(next(p for p in cvsl_placements if p.contact_rows == 1))
    column = placement.columns[0]
    column.pad_wide = False
    far = max(c.pad_x for c in placement.columns) + 2000
    near = Region("lower", "Y", 0, 400, True, 650, contact_x=column.pad_x)
    away = Region("lower", "Y", 0, 400, True, 650, contact_x=far)
    _, beside = contact_strip(near, rules, placement)
    _, alone = contact_strip(away, rules, placement)
    placement.columns = []
    _, bare = contact_strip(away, rules, placement)
    assert alone == bare
    assert beside.top < alone.top


def test_pads_take_li5_above_and_below_and_reach_the_met1_row(cvsl_placements, rules):
    placement = copy.deepcopy(next(p for p in cvsl_placements if p.contact_rows == 1))
    column = placement.columns[0]
    licon, li1 = pad_shapes(column, placement, rules)
    extension = rules.rule_nm("li.5")
    assert (licon.bottom, licon.top) == (1075, 1245)
    assert (li1.bottom, li1.top) == (licon.bottom - extension, 1325)
    assert (li1.left, li1.right) == (licon.left, licon.right)
    assert li1.area >= rules.rule("li.6") * 1e6 - 1
