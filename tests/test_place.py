import copy
import math

import pytest

from conftest import CVSL, CVSL_NETLIST, areaid_box
from epsom import euler, place
from epsom.netlist import Device, parse
from epsom.rules import nm


def devices(*pairs):
    """Lower-row devices, one for each (drain, source) pair, gated by nets of their own."""
    return [Device(f"M{k}", "lower", "nfet_01v8", a, f"G{k}", b, "VNB", 420, 150, k + 1)
            for k, (a, b) in enumerate(pairs)]


STAR = devices(("a", "b"), ("b", "c"), ("b", "d"))
K4 = devices(("a", "b"), ("a", "c"), ("a", "d"), ("b", "c"), ("b", "d"), ("c", "d"))
PARALLEL = devices(("a", "b"), ("a", "b"))
APART = devices(("a", "b"), ("c", "d"))
GRAPHS = {"star": STAR, "k4": K4, "parallel": PARALLEL, "apart": APART}


# EULER TRAILS

def test_cvsl_nfet_row_is_one_trail(cvsl):
    lower = [d for d in cvsl.devices if d.row == "lower"]
    assert euler.least_trails(lower) == 1
    assert {len(cover) for cover in euler.trail_covers(lower)} == {1}


@pytest.mark.parametrize("row, trails", [
    (STAR, 2), (STAR[::-1], 2), (K4, 2), (K4[::-1], 2), (PARALLEL, 1), (APART, 2), (APART[::-1], 2),
], ids=["star", "star reversed", "k4", "k4 reversed", "parallel", "apart", "apart reversed"])
def test_covers_use_the_least_number_of_trails(row, trails):
    assert euler.least_trails(row) == trails
    covers = euler.trail_covers(row)
    assert covers
    assert {len(cover) for cover in covers} == {trails}


@pytest.mark.parametrize("row", GRAPHS.values(), ids=GRAPHS.keys())
def test_every_device_is_in_every_cover_once(row):
    for cover in euler.trail_covers(row):
        assert sorted(d.name for trail in cover for d, _, _ in trail) == sorted(d.name for d in row)


@pytest.mark.parametrize("row", GRAPHS.values(), ids=GRAPHS.keys())
def test_neighbours_in_a_trail_share_their_net(row):
    for cover in euler.trail_covers(row):
        for trail in cover:
            for device, left, right in trail:
                assert {left, right} == {device.drain, device.source}
            for (_, _, right), (_, left, _) in zip(trail, trail[1:]):
                assert right == left


def test_cvsl_covers_are_whole_and_joined(cvsl):
    lower = [d for d in cvsl.devices if d.row == "lower"]
    for cover in euler.trail_covers(lower):
        trail = cover[0]
        assert sorted(d.name for d, _, _ in trail) == sorted(d.name for d in lower)
        assert all(a[2] == b[1] for a, b in zip(trail, trail[1:]))


# PIN TRACKS

def test_placements_are_as_wide_as_their_pins_need(cvsl_placements, rules, cvsl_pins):
    site = nm(rules["template"]["site_width"])
    for placement in cvsl_placements:
        assert place.free_pin_tracks(placement, rules, cvsl_pins) >= len(cvsl_pins)
        assert len(placement.widenings) == placement.sites - placement.compacted_sites
        assert placement.width == placement.sites * site


def test_pins_that_fit_do_not_widen(cvsl_placements, rules, cvsl_pins):
    placement = copy.deepcopy(cvsl_placements[0])
    before = (placement.sites, placement.width, list(placement.widenings))
    result = place.with_pin_tracks(placement, rules, cvsl_pins, place.Geometry(rules))
    assert (result.sites, result.width, result.widenings) == before


def test_pins_that_outnumber_free_tracks_widen_by_whole_sites(cvsl_placements, rules, cvsl_pins):
    placement = copy.deepcopy(cvsl_placements[0])
    sites, recorded = placement.sites, len(placement.widenings)

    # There is one li1 pin track a site, so one pin more than there are sites never fits.
    pins = list(cvsl_pins) + [f"P{k}" for k in range(sites + 1 - len(cvsl_pins))]
    assert place.free_pin_tracks(placement, rules, pins) < len(pins)

    result = place.with_pin_tracks(placement, rules, pins, place.Geometry(rules))

    assert result.sites > sites
    assert result.width == result.sites * nm(rules["template"]["site_width"])
    assert len(result.widenings) - recorded == result.sites - sites
    assert place.free_pin_tracks(result, rules, pins) >= len(pins)


# GAPS AND ORDER

def stack(rules, first, second, middle):
    """Two nfets in series from Y to VGND, the upper one gated by A."""
    text = f""".SUBCKT stack A B Y M VGND VNB VPB VPWR
MN0 Y A {middle} VNB nfet_01v8 w={first} l=0.15
MN1 {middle} B VGND VNB nfet_01v8 w={second} l=0.15
.ENDS
"""
    return parse(text, "stack", rules)


# M is a port and needs a contact, while n1 is internal and needs none.
@pytest.mark.parametrize("first, second, middle, gap", [
    (0.65, 0.42, "n1", "shared_step"),
    (0.42, 0.65, "n1", "shared_step"),
    (0.42, 0.42, "n1", "shared_uncontacted"),
    (0.65, 0.65, "n1", "shared_uncontacted"),
    (0.42, 0.42, "M", "shared_contacted"),
])
def test_two_gate_stack_is_spaced_by_its_gap(rules, first, second, middle, gap):
    best = place.place(stack(rules, first, second, middle), rules, ["A", "B", "Y"])[0]
    edge = nm(rules["gaps"]["edge"])
    left, right = sorted(column.x - best.offset for column in best.columns)
    assert left == edge
    assert right - left == nm(rules["gaps"][gap])
    assert best.used_width == right + edge


AOI21 = """.SUBCKT aoi21 A1 A2 B1 Y VGND VNB VPB VPWR
MN0 Y A1 n1 VNB nfet_01v8 w=0.42 l=0.15
MN1 n1 A2 VGND VNB nfet_01v8 w=0.42 l=0.15
MN2 Y B1 VGND VNB nfet_01v8 w=0.42 l=0.15
MP0 p1 A1 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP1 p1 A2 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP2 Y B1 p1 VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS
"""


def reversed_devices(text):
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("M")]
    others = [line for line in lines if not line.startswith("M")]
    return "\n".join(others[:-1] + devices[::-1] + others[-1:]) + "\n"


# The pin-track term makes the AOI21's placements differ in width.
def test_placements_come_narrowest_first(rules):
    placements = place.place(parse(AOI21, "aoi21", rules), rules, ["A1", "A2", "B1", "Y"], count=50)
    widths = [(p.sites, p.used_width) for p in placements]
    assert widths == sorted(widths)
    assert len({sites for sites, _ in widths}) > 1


@pytest.mark.parametrize("text, cell, pins", [
    (CVSL_NETLIST.read_text(), CVSL, ["A", "A_N", "B", "B_N", "Y", "Y_N"]),
    (AOI21, "aoi21", ["A1", "A2", "B1", "Y"]),
], ids=["cvsl", "aoi21"])
def test_device_order_of_the_schematic_does_not_change_the_best_width(rules, text, cell, pins):
    forward = parse(text, cell, rules)
    backward = parse(reversed_devices(text), cell, rules)
    assert [d.name for d in backward.devices] == [d.name for d in forward.devices][::-1]
    first = place.place(forward, rules, pins)[0]
    second = place.place(backward, rules, pins)[0]
    assert (second.sites, second.used_width) == (first.sites, first.used_width)


# COMPACTION BY HAND

def test_cvsl_columns_and_width_by_hand(cvsl_placements, synthesised, rules):
    placement = cvsl_placements[0]
    gaps = {key: nm(value) for key, value in rules["gaps"].items()}
    rule = rules.rule_nm
    half_gate = nm(rules["devices"]["gate_length"]) // 2
    poly_pad = (rule("licon.1") + 2 * rule("licon.8")) // 2
    li_pad = (rule("licon.1") + 2 * rule("li.5")) // 2
    li_pitch = 2 * li_pad + rule("li.3")
    site = nm(rules["template"]["site_width"])

    def after_pad(pad):
        """Least x of a gate whose poly clears the poly pad before it."""
        return pad + poly_pad + rule("poly.2") + half_gate

    def next_pad(pad, gate):
        """Least centre of a poly contact after the contact and gate of the column before."""
        bar_right = max(pad + poly_pad, gate + half_gate)
        return max(pad + li_pitch, bar_right + rule("poly.2") + poly_pad)

    # The first poly contact of each contact row keeps half of li.3 to the cell edge, so
    # that it clears the contact of an abutting cell. Its poly runs right to its gate.
    first_pad = rule("li.3") // 2 + li_pad

    # upper row, contacts in the upper contact row
    mmp0, mmp0_pad = gaps["edge"], first_pad
    mmp1 = max(mmp0 + gaps["shared_contacted"], after_pad(mmp0_pad))
    mmp1_pad = next_pad(mmp0_pad, mmp0)

    # lower row, contacts in the lower contact row
    mmn2, mmn2_pad = gaps["edge"], first_pad
    mmn3 = max(mmn2 + gaps["shared_contacted"], after_pad(mmn2_pad))
    mmn3_pad = next_pad(mmn2_pad, mmn2)
    mmn1 = max(mmn3 + gaps["shared_step"], after_pad(mmn3_pad))
    mmn1_pad = next_pad(mmn3_pad, mmn3)
    mmn0 = max(mmn1 + gaps["shared_uncontacted"], after_pad(mmn1_pad))
    mmn0_pad = next_pad(mmn1_pad, mmn1)

    # cell edge margins of the last gates, the last poly contact and its li1 pad
    width = max(mmn0 + gaps["edge"], mmp1 + gaps["edge"],
                mmn0_pad + poly_pad + nm(rules["template"]["poly_to_edge"]),
                mmn0_pad + li_pad + rule("li.3") // 2)

    # The contacted Y_N gap sets MMN3 and the 0.42 to 0.65 um step sets MMN1, but the
    # poly contact of MMN1 sets MMN0 ahead of the uncontacted sndA gap.
    assert mmn3 == mmn2 + gaps["shared_contacted"]
    assert mmn1 == mmn3 + gaps["shared_step"]
    assert mmn0 == after_pad(mmn1_pad) > mmn1 + gaps["shared_uncontacted"]

    columns = [(c.upper or c.lower).device.name for c in placement.columns]
    assert columns == ["MMP0", "MMP1", "MMN2", "MMN3", "MMN1", "MMN0"]
    assert [c.x - placement.offset for c in placement.columns] == [
        mmp0, mmp1, mmn2, mmn3, mmn1, mmn0]
    assert [c.pad_x - placement.offset for c in placement.columns] == [
        mmp0_pad, mmp1_pad, mmn2_pad, mmn3_pad, mmn1_pad, mmn0_pad]
    assert placement.used_width == width
    assert placement.compacted_sites == math.ceil(width / site)

    # The pin-track term widens by whole sites and records each one.
    assert placement.width == (placement.compacted_sites + len(placement.widenings)) * site
    box = areaid_box(synthesised.gds, rules)
    assert (box.left, box.bottom, box.right) == (0, 0, placement.width)

