import copy

import pytest

from epsom.geometry import contact_strip, licon_rows, pad_shapes, pad_span, row_extent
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
def test_signal_contacts_keep_li3_from_the_pads(cvsl_placements, rules, contact_rows):
    placement = next(p for p in cvsl_placements if p.contact_rows == contact_rows)
    pad_bottom, pad_top = pad_span(placement, rules)
    space = rules.rule_nm("li.3")
    upper_width = 1000 if contact_rows == 1 else 420
    _, upper = strip(placement, rules, "upper", "Y", upper_width)
    _, lower = strip(placement, rules, "lower", "Y", 650)
    assert upper.bottom - pad_top >= space
    assert pad_bottom - lower.top >= space


def test_pads_reach_the_met1_row_above_their_licon(cvsl_placements, rules):
    placement = copy.deepcopy(next(p for p in cvsl_placements if p.contact_rows == 1))
    column = placement.columns[0]
    licon, li1 = pad_shapes(column, placement, rules)
    assert (licon.bottom, licon.top) == (1075, 1245)
    assert li1.bottom == licon.bottom and li1.top == 1325
    assert li1.right - li1.left == licon.right - licon.left + 2 * rules.rule_nm("li.5")
