import klayout.db as db
import pytest

from epsom import pcells
from epsom.geometry import (Box, Spacing, contact_shapes, contact_strip, licon_rows, poly_contacts,
                            route_levels, row_extent, stagger_level, wide_strips)
from epsom.netlist import parse
from epsom.place import Region
from epsom.rules import nm
from epsom.synth import placements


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


# WIDE STRIPS

STACK = """.SUBCKT stack A B M VGND VNB VPB VPWR Y
MN0 Y A M VNB nfet_01v8 w=0.42 l=0.15
MN1 M B VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
"""


@pytest.fixture(scope="module")
def stack_placement(rules):
    return placements(parse(STACK, "stack", rules), rules, ["A", "B", "Y"])[0]


def region_of(placement, net):
    return next(r for r in placement.regions if r.net == net and r.contacted)


def test_rail_contact_takes_li5_beside_its_licon_and_ends_level_with_it(stack_placement, rules):
    licons, li1 = contact_strip(region_of(stack_placement, "VGND"), rules, stack_placement)
    extension = rules.rule_nm("li.5")
    assert (li1.left, li1.right) == (licons[0].left - extension, licons[0].right + extension)
    assert (li1.bottom, li1.top) == (0, licons[0].top)


def test_strip_beside_a_wide_rail_contact_stays_narrow(stack_placement, rules):
    # M is a port but no pin here, so only its neighbour keeps its strip narrow.
    wide = wide_strips(stack_placement, rules)
    middle, rail = region_of(stack_placement, "M"), region_of(stack_placement, "VGND")
    assert rail.contact_x - middle.contact_x < rules.rule_nm("licon.1") + 2 * rules.rule_nm("li.5") \
        + rules.rule_nm("li.3")
    assert id(rail) in wide and id(middle) not in wide


def test_pin_contact_stays_narrow(stack_placement, rules):
    assert id(region_of(stack_placement, "Y")) not in wide_strips(stack_placement, rules)


def test_signal_strip_alone_is_wide_and_clear_of_the_rail(rules):
    placement = placements(parse(STACK, "stack", rules), rules, ["A", "B", "M"])[0]
    region = region_of(placement, "Y")
    licons, li1 = contact_strip(region, rules, placement)
    assert id(region) in wide_strips(placement, rules)
    rail_top = nm(rules["template"]["li1_rail_width"]) // 2
    assert li1.bottom - rail_top >= rules.rule_nm("li.3")
    assert (li1.bottom, li1.top) == (licons[0].bottom, licons[0].top)


# LEVELS

def test_li1_levels_run_every_half_pitch_clear_of_the_rails(rules):
    levels = route_levels(rules)
    assert levels[0] == 340 and levels[-1] == 2380
    assert all(b - a == 170 for a, b in zip(levels, levels[1:]))
    rail = nm(rules["template"]["li1_rail_width"]) // 2
    assert levels[0] - rules.rule_nm("li.1") // 2 - rail >= rules.rule_nm("li.3")


@pytest.mark.parametrize("wide", [False, True], ids=["tall", "wide"])
def test_poly_contact_is_drawn_as_its_shapes(rules, wide):
    pcells.register()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("PolyContact", pcells.LIBRARY, {"wide": wide})
    for box in contact_shapes(0, 0, rules, wide)[:3]:
        drawn = db.Region(cell.begin_shapes_rec(layout.find_layer(*rules.layer(box.layer))))
        assert drawn.bbox() == db.Box(box.left, box.bottom, box.right, box.top)


@pytest.mark.parametrize("wide, apart, clear", [
    (True, 480, True), (True, 475, False), (False, 540, True), (False, 535, False)],
    ids=["wide at 0.48", "wide under 0.48", "tall at 0.54", "tall under 0.54"])
def test_stacked_contacts_of_two_nets_keep_their_spacing(rules, wide, apart, clear):
    spacing = Spacing(rules)
    below = contact_shapes(0, 1000, rules, wide)
    above = contact_shapes(0, 1000 + apart, rules, wide)
    conflict = any(spacing.conflict(a, b) for a in below for b in above)
    assert conflict is not clear


def test_staggered_level_by_hand(rules):
    # Tall pads 0.33 um high and poly.2 set the level 0.54 um above the row at 1.16 um.
    # A contact there keeps licon.9 of 0.235 um from the upper diffusion, whose bottom is
    # then 1.70 + 0.085 + 0.235 = 2.02 um, 0.465 um under its top at 2.485 um.
    assert stagger_level(rules) == (1700, 465)


@pytest.mark.parametrize("width, fits", [(465, True), (470, False)],
                         ids=["widest upper finger", "a grid step wider"])
def test_contact_fits_the_staggered_level_beside_the_widest_upper_finger(rules, width, fits):
    level, _ = stagger_level(rules)
    bottom, top = row_extent("upper", width, rules)
    diffusion = [Box("diff", 0, bottom, 2000, top)]
    gates = [Box("poly", 925, bottom, 1075, top)]
    npc = tuple(nm(y) for y in rules["template"]["npc"])
    found = poly_contacts(1000, [1160, level], diffusion, gates, [], npc, 2000, rules)
    assert ((level, False) in found) is fits
    assert (1160, False) in found
