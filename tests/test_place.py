import copy
import itertools
import json
import math
from pathlib import Path

import pytest

from conftest import CVSL, CVSL_NETLIST, ROOT, TWO_INVERTERS
from fixtures import placements as fixture_placements
from epsom import arrange, euler, geometry, place, route
from epsom.netlist import Device, fingers, parse, read
from epsom.rules import Rules, nm
from epsom.synth import placements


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


# WIDTH

def test_placements_fill_whole_sites(cvsl_placements, rules):
    site = nm(rules["template"]["site_width"])
    for placement in cvsl_placements:
        assert placement.width == placement.sites * site >= placement.used_width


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
    best = placements(stack(rules, first, second, middle), rules, ["A", "B", "Y"])[0]
    edge = nm(rules["gaps"]["edge"])
    left, right = sorted(column.x for column in best.columns)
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


def test_placements_come_narrowest_first(rules):
    found = placements(parse(AOI21, "aoi21", rules), rules, ["A1", "A2", "B1", "Y"], count=50)
    ranks = [place.rank(p) for p in found]
    assert ranks == sorted(ranks)
    assert len({rank[0] for rank in ranks}) > 1


@pytest.mark.parametrize("text, cell, pins", [
    (CVSL_NETLIST.read_text(), CVSL, ["A", "A_N", "B", "B_N", "Y", "Y_N"]),
    (AOI21, "aoi21", ["A1", "A2", "B1", "Y"]),
], ids=["cvsl", "aoi21"])
def test_device_order_of_the_schematic_does_not_change_the_best_width(rules, text, cell, pins):
    forward = parse(text, cell, rules)
    backward = parse(reversed_devices(text), cell, rules)
    assert [d.name for d in backward.devices] == [d.name for d in forward.devices][::-1]
    first = placements(forward, rules, pins)[0]
    second = placements(backward, rules, pins)[0]
    assert (second.sites, second.used_width) == (first.sites, first.used_width)


# COMPACTION BY HAND

NAND2 = ROOT / "tests" / "cases" / "gates" / "nand2.cdl"


def test_nand2_pads_leave_y_its_crossing_by_hand(rules):
    placement = placements(read(NAND2, "nand2", rules), rules, ["A", "B", "Y"])[0]
    gaps = {key: nm(value) for key, value in rules["gaps"].items()}
    rule = rules.rule_nm
    half_gate = nm(rules["devices"]["gate_length"]) // 2
    poly_pad = (rule("licon.1") + 2 * rule("licon.8")) // 2
    li_pad = rule("licon.1") // 2
    site = nm(rules["template"]["site_width"])

    # Both gates share a column with their pfet; Y is contacted between them above.
    first, second = gaps["edge"], gaps["edge"] + gaps["shared_contacted"]
    # The first pad keeps poly_to_edge, which is further in than li.3 from the side.
    first_pad = max(nm(rules["template"]["poly_to_edge"]) + poly_pad, rule("li.3") // 2 + li_pad)
    # Y crosses the band of poly contacts through a gap of li.3 + li.1 + li.3 right of
    # the first pad, so the second pad stands past it. Without Y it would sit at the
    # poly limit.
    crossing = first_pad + li_pad + rule("li.3") + rule("li.1") // 2
    clearance = rule("li.1") // 2 + rule("li.3") + li_pad
    without = max(first_pad + 2 * li_pad + rule("li.3"),
                  max(first_pad + poly_pad, first + half_gate) + rule("poly.2") + poly_pad)
    second_pad = crossing + clearance
    assert second_pad > without
    width = max(second + gaps["edge"], second_pad + li_pad + rule("li.3") // 2,
                second_pad + poly_pad + nm(rules["template"]["poly_to_edge"]))

    assert [c.x for c in placement.columns] == [first, second]
    assert [c.pad_x for c in placement.columns] == [first_pad, second_pad]
    assert placement.used_width == width
    assert placement.sites == math.ceil(width / site) == 3


# ROW ORDERS CHOSEN TOGETHER

# The pull-ups are listed out of the series order on purpose.
SERIES = ["Y", "n1", "n2", "n3", "VGND"]
NAND4 = "\n".join(
    [".SUBCKT nand4 A B C D VGND VNB VPB VPWR Y"]
    + [f"MP{k} Y {gate} VPWR VPB pfet_01v8_hvt w=1.0 l=0.15" for k, gate in enumerate("DBAC")]
    + [f"MN{k} {SERIES[k]} {gate} {SERIES[k + 1]} VNB nfet_01v8 w=0.65 l=0.15"
       for k, gate in enumerate("ABCD")]
    + [".ENDS nand4", ""])


def test_four_input_nand_lines_its_parallel_row_up_with_the_series_row(rules):
    placement = placements(parse(NAND4, "nand4", rules), rules, ["A", "B", "C", "D", "Y"])[0]
    assert len(placement.columns) == 4
    assert all(c.lower and c.upper and c.lower.net == c.upper.net for c in placement.columns)


def row_gates(row, nets):
    return [arrange.Gate(None, row, net, "", "", 420) for net in nets]


@pytest.mark.parametrize("first, second, columns", [
    ("ABCD", "ABCD", 4), ("ABCD", "DCBA", 7), ("ABCD", "BADC", 6), ("BADC", "ABCD", 6),
    ("AB", "ABCD", 4), ("", "AB", 2)])
def test_alignment_of_one_net_columns_shares_the_longest_common_order(first, second, columns):
    found, contacts, _ = arrange.align(row_gates("lower", first), row_gates("upper", second),
                                       lambda a, b: False)
    assert found == contacts == columns


def test_alignment_with_split_columns_by_hand(rules):
    # Lower A B C against upper B A C: splitting the first two columns gives three
    # columns and five contacts, one-net columns alone give four columns and four.
    lower, upper = row_gates("lower", "ABC"), row_gates("upper", "BAC")
    columns, contacts, pairs = arrange.align(lower, upper)
    assert (columns, contacts) == (3, 5)
    assert [(a.net, b.net) for a, b in pairs] == [("A", "B"), ("B", "A"), ("C", "C")]
    assert arrange.align(lower, upper, lambda a, b: False)[:2] == (4, 4)


# FOLDED DEVICES

FOLDED = """.SUBCKT inv4 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8 w=2.6 l=0.15
MP0 Y A VPWR VPB pfet_01v8_hvt w=4.0 l=0.15
.ENDS inv4
"""


def test_fingers_of_one_gate_share_one_poly_contact(rules):
    placement = placements(parse(FOLDED, "inv4", rules), rules, ["A", "Y"])[0]
    assert sum(1 for c in placement.columns if not c.pad_joined) == 1
    assert len(placement.columns) == 4


def test_four_fingers_route_with_their_shared_regions_joined(rules):
    placement = placements(parse(FOLDED, "inv4", rules), rules, ["A", "Y"])[0]
    routing = route.route(placement, rules)
    contacts = [r for r in placement.regions if r.net == "Y" and r.contacted]
    assert len(contacts) >= 4
    assert not routing.met1_offered
    assert routing.layers["Y"]["li1"].merged().count() == 1



def test_separation_just_met_keeps_the_best_placement(rules):
    subcircuit = parse(TWO_INVERTERS, "pair", rules)
    pins = ["A", "B", "Y1", "Y2"]
    best = placements(subcircuit, rules, pins)[0]
    reached = math.floor(geometry.separation(best, rules, "Y1", "Y2"))
    met = placements(subcircuit, rules, pins, apart=[("Y1", "Y2", reached)])[0]
    assert met.sites == best.sites
    assert met.separations[0][2] >= reached


def test_separation_just_unmet_by_the_best_placement_moves_the_nets_apart(rules):
    subcircuit = parse(TWO_INVERTERS, "pair", rules)
    pins = ["A", "B", "Y1", "Y2"]
    best = placements(subcircuit, rules, pins)[0]
    least = math.floor(geometry.separation(best, rules, "Y1", "Y2")) + rules.grid_nm
    found = placements(subcircuit, rules, pins, apart=[("Y1", "Y2", least)])
    assert found
    # Placements with a split column are among them and keep the limit too.
    assert any(placement.split_columns() for placement in found)
    for placement in found:
        assert geometry.separation(placement, rules, "Y1", "Y2") >= least
        assert placement.separations == [("Y1", "Y2", placement.separations[0][2], least)]


def test_separation_no_placement_meets_is_an_error_naming_the_pair(rules):
    subcircuit = parse(TWO_INVERTERS, "pair", rules)
    with pytest.raises(place.PlaceError, match="separation of Y1 and Y2 at least 50 um"):
        placements(subcircuit, rules, ["A", "B", "Y1", "Y2"], apart=[("Y1", "Y2", 50000)])


def test_diffusion_boxes_of_unequal_fingers_reach_poly7_into_the_region(rules):
    best = placements(stack(rules, 0.65, 0.42, "n1"), rules, ["A", "B", "Y"])[0]
    boxes = geometry.diffusion_boxes(best, rules)["n1"]
    reach = rules.rule_nm("poly.7")
    assert sorted(box.right - box.left for box in boxes)[0] == reach
    assert len({box.top - box.bottom for box in boxes}) == 2


@pytest.mark.parametrize("case", ["xor2", "aoi22", "tgmux2"])
def test_crossing_gaps_stand_apart_and_clear_of_every_pad(rules, case):
    netlist = ROOT / "tests" / "cases" / "gates" / f"{case}.cdl"
    subcircuit = read(netlist, case, rules)
    pins = [p for p in subcircuit.ports if p not in ("VGND", "VNB", "VPB", "VPWR")]
    pitch = rules.rule_nm("li.1") + rules.rule_nm("li.3")
    for placement in placements(subcircuit, rules, pins):
        if placement.contact_rows != 1:
            continue
        geometry_ = place.Geometry(rules)
        clearance = geometry_.li_half + geometry_.li_space + geometry_.li_pad_half
        gaps = sorted(x for column in placement.columns for x in column.crossings)
        assert all(b - a >= pitch for a, b in zip(gaps, gaps[1:]))
        pads = [c.pad_x for c in placement.columns if not c.pad_joined]
        assert all(abs(gap - pad) >= clearance for gap in gaps for pad in pads)


def test_met1_rows_are_the_platform_rows_clear_of_the_rails(rules):
    assert route.met1_rows(rules) == [510, 850, 1190, 1530, 1870, 2210]


def test_met1_runs_along_its_rows_only_on_the_rows_grid(rules):
    nand2 = ROOT / "tests" / "cases" / "gates" / "nand2.cdl"
    placement = placements(read(nand2, "nand2", rules), rules, ["A", "B", "Y"])[0]
    rows = route.Grid(placement, rules, met1="rows")
    levels = route.Grid(placement, rules, met1="levels")
    assert {name[3] for name in rows.resources if name[0] == "met1h"} == set(route.met1_rows(rules))
    assert {name[3] for name in levels.resources if name[0] == "met1h"} == set(levels.ys)


def test_separation_of_a_net_without_diffusion_is_unbounded(rules):
    best = placements(parse(TWO_INVERTERS, "pair", rules), rules, ["A", "B", "Y1", "Y2"])[0]
    assert geometry.separation(best, rules, "Y1", "nokit") == math.inf


# SPLIT COLUMNS

def inverter_strips(upper_order, lower_width=420, upper_width=420):
    """Two inverters on A and B, the lower row in the order A, B and the upper row in
    the order given, each row one strip through its rail."""
    lower = [Device("MN0", "lower", "nfet_01v8", "Y1", "A", "VGND", "VNB", lower_width, 150, 1),
             Device("MN1", "lower", "nfet_01v8", "Y2", "B", "VGND", "VNB", lower_width, 150, 2)]
    upper = {"A": Device("MP0", "upper", "pfet_01v8_hvt", "Y1", "A", "VPWR", "VPB", upper_width,
                         150, 3),
             "B": Device("MP1", "upper", "pfet_01v8_hvt", "Y2", "B", "VPWR", "VPB", upper_width,
                         150, 4)}
    first, second = (upper[net] for net in upper_order)
    strips = {"lower": [[arrange.Gate(lower[0], "lower", "A", "Y1", "VGND", lower_width),
                         arrange.Gate(lower[1], "lower", "B", "VGND", "Y2", lower_width)]],
              "upper": [[arrange.Gate(first, "upper", first.gate, first.drain, "VPWR", upper_width),
                         arrange.Gate(second, "upper", second.gate, "VPWR", second.drain,
                                      upper_width)]]}
    use = place.NetUse(["A", "B", "Y1", "Y2", "VGND", "VNB", "VPB", "VPWR"],
                       lower + list(upper.values()))
    return strips, use


def test_inverters_in_crossed_order_share_split_columns(rules):
    strips, use = inverter_strips("BA")
    geometry_ = place.Geometry(rules)
    columns, width = place.best_merge(strips, use, geometry_, True)
    _, whole = place.best_merge(strips, use, geometry_, True, split=False)
    assert len(columns) == 2
    assert all(column.split for column in columns)
    assert width < whole


def test_inverters_in_one_order_keep_columns_of_one_net(rules):
    strips, use = inverter_strips("AB")
    geometry_ = place.Geometry(rules)
    columns, width = place.best_merge(strips, use, geometry_, True)
    assert not any(column.split for column in columns)
    assert width == place.best_merge(strips, use, geometry_, True, split=False)[1]


def merged_width(rules, lower_net, upper_net, lower_width, upper_width):
    strips, use = inverter_strips("AB", lower_width, upper_width)
    lower = strips["lower"][0][0 if lower_net == "A" else 1]
    upper = strips["upper"][0][0 if upper_net == "A" else 1]
    alone = {"lower": [[lower]], "upper": [[upper]]}
    column = place.Column(lower, upper)
    return place.compact([column], alone, use, place.Geometry(rules), False), column


@pytest.mark.parametrize("lower_width, upper_width, free", [
    (420, 420, True), (650, 640, False), (420, 755, True), (420, 760, False)],
    ids=["band 1.41", "band 0.96", "band 1.075 just holds two contacts", "band 1.07"])
def test_split_column_is_free_only_where_its_band_holds_two_contacts(rules, lower_width,
                                                                     upper_width, free):
    geometry_ = place.Geometry(rules)
    split, column = merged_width(rules, "A", "B", lower_width, upper_width)
    whole, _ = merged_width(rules, "A", "A", lower_width, upper_width)
    assert (geometry_.band(lower_width, upper_width) >= geometry_.split_stacked) == free
    assert (split == whole) == free
    if not free:
        assert len(column.pads) == 2


def test_split_column_in_a_band_of_0_60_um_is_never_made(rules):
    geometry_ = place.Geometry(rules)
    strips, use = inverter_strips("BA", 650, 1000)
    compactor = place.Compactor(strips, use, geometry_, False)
    assert compactor.band(strips["lower"][0][0], strips["upper"][0][0]) == 600
    assert not compactor.can_pair(strips["lower"][0][0], strips["upper"][0][0])
    columns, _ = place.best_merge(strips, use, geometry_, False)
    assert not any(column.split for column in columns)
    assert len(columns) == 3


def test_equal_widths_rank_the_split_placement_after_in_both_orders(rules):
    geometry_ = place.Geometry(rules)
    found = []
    for order, two_rows, split in (("BA", True, True), ("AB", False, False)):
        strips, use = inverter_strips(order)
        columns, width = place.best_merge(strips, use, geometry_, two_rows, split=split)
        regions = place.diffusion_regions(columns, strips, use, geometry_)
        found.append(place.Placement(strips, columns, regions, 5 * geometry_.site, 5, 5,
                                     used_width=width))
    with_split, without = found
    assert with_split.split_columns() and not without.split_columns()
    # Both are given one busiest count and the split placement the shorter wire, so
    # that only its split column ranks it after.
    with_split.busiest = without.busiest = 4
    with_split.wire_estimate, without.wire_estimate = 1000, 2000
    assert sorted([with_split, without], key=place.rank) == [without, with_split]
    assert sorted([without, with_split], key=place.rank) == [without, with_split]


def test_dice_trails_break_between_its_pairs(rules):
    path = ROOT / "cells" / "epsom_hd__dicep_1.cdl"
    subcircuit = read(path, "epsom_hd__dicep_1", rules)
    apart = [("X1", "X3", 1500), ("X2", "X4", 1500)]
    trails = arrange.Trails(fingers(subcircuit, rules), rules, apart)
    pairs = {frozenset(pair[:2]) for pair in apart}
    for row in arrange.ROWS:
        first = next(trails.separating(row))
        for strip in first:
            nets = [strip[0].left] + [gate.right for gate in strip]
            for i, j in itertools.combinations(range(len(nets)), 2):
                if j - i <= 3:
                    assert frozenset((nets[i], nets[j])) not in pairs


# BUSIEST COLUMN

def with_tracks(rules, **values):
    table = copy.deepcopy(rules.table)
    table["tracks"].update(values)
    return Rules(rules.path, table)


def inverter_placement(rules, order, two_rows):
    geometry_ = place.Geometry(rules)
    strips, use = inverter_strips(order)
    columns, width = place.best_merge(strips, use, geometry_, two_rows)
    regions = place.diffusion_regions(columns, strips, use, geometry_)
    rows = 2 if two_rows else 1
    return place.Placement(strips, columns, regions, 5 * geometry_.site, 5, 5, rows,
                           geometry_.npc, dict(geometry_.contact_rows[rows]), width)


def test_free_tracks_by_hand(rules):
    # Beside the six met1 rows, 0.42 um fingers leave the li1 levels at 1.70 and 1.87 um
    # li.3 clear of a contact's li1 at 1.16. Two contact levels, or 1.00 um and 0.65 um
    # fingers, leave none.
    one = geometry.FreeTracks(rules, {1160})
    two = geometry.FreeTracks(rules, {1190, 1730})
    assert (one.free(420, 420), two.free(420, 420), one.free(650, 1000)) == (8, 6, 6)


def test_crossed_inverters_carry_every_signal_net_across_their_cut(rules):
    # Each of A, B, Y1 and Y2 has a gate or an end region at both columns, so all four
    # cross. In one order each net keeps to its own column.
    crossed = inverter_placement(rules, "BA", True)
    assert len(crossed.split_columns()) == 2
    assert place.cuts(crossed, rules) == [(4, 6)]
    assert place.cuts(inverter_placement(rules, "AB", False), rules) == [(0, 8)]


def test_busiest_cut_at_its_bound_is_kept_and_one_over_is_refused(rules):
    # Between 0.65 um and 1.00 um fingers no li1 level is free, so the met1 rows alone
    # bound the cut that Y crosses.
    subcircuit = parse(NAND4, "nand4", rules)
    pins = ["A", "B", "C", "D", "Y"]
    one, none = with_tracks(rules, met1_y_pitch=2.0), with_tracks(rules, met1_y_pitch=10.0)
    assert len(route.met1_rows(one)) == 1 and route.met1_rows(none) == []
    kept = placements(subcircuit, one, pins)
    assert kept[0].busiest == 1
    assert (1, 1) in place.cuts(kept[0], one)
    assert all(nets <= free for p in kept for nets, free in place.cuts(p, one))
    with pytest.raises(place.PlaceError, match="carries 1 net across a cut where 0 tracks"):
        placements(subcircuit, none, pins)


def test_equal_widths_rank_the_smaller_busiest_column_first_in_both_orders(rules):
    quiet, busy = inverter_placement(rules, "BA", True), inverter_placement(rules, "AB", True)
    # The quieter placement has the split columns, the longer wire and the larger
    # width, so that only its count ranks it first.
    quiet.busiest, busy.busiest = 3, 4
    quiet.wire_estimate, busy.wire_estimate = 2000, 1000
    quiet.used_width, busy.used_width = busy.used_width + 1, busy.used_width
    assert quiet.split_columns() and not busy.split_columns()
    assert sorted([quiet, busy], key=place.rank) == [quiet, busy]
    assert sorted([busy, quiet], key=place.rank) == [quiet, busy]


def test_placement_without_columns_is_an_error_not_an_empty_count(rules):
    garbled = inverter_placement(rules, "AB", False)
    garbled.columns = []
    with pytest.raises(place.PlaceError, match="without columns"):
        place.cuts(garbled, rules)
    with pytest.raises(place.PlaceError, match="not counted"):
        place.rank(garbled)


# STAGGERED CONTACTS

def device_gate(name, row, left, net, right, width=420):
    """A gate of its own device in one row, its diffusion nets left and right."""
    model = "nfet_01v8" if row == "lower" else "pfet_01v8_hvt"
    device = Device(name, row, model, left, net, right, "VNB" if row == "lower" else "VPB",
                    width, 150, 1)
    return arrange.Gate(device, row, net, left, right, width)


def pullup_strips(width):
    """Four parallel pfets on A to D in one upper strip, VPWR and Y alternating between
    them, so that every region is contacted and the gates stand 0.42 um apart."""
    nets = ["VPWR", "Y", "VPWR", "Y", "VPWR"]
    strip = [device_gate(f"MP{k}", "upper", nets[k], gate, nets[k + 1], width)
             for k, gate in enumerate("ABCD")]
    use = place.NetUse(["A", "B", "C", "D", "Y", "VGND", "VNB", "VPB", "VPWR"],
                       [gate.device for gate in strip])
    return {"lower": [], "upper": [strip]}, use


@pytest.mark.parametrize("width, staggered", [(465, True), (470, False)],
                         ids=["band just holds the stagger", "a grid step shorter"])
def test_neighbouring_contacts_stagger_where_the_band_holds_them(rules, width, staggered):
    # Unstaggered, each pad keeps the pads' pitch from the last, and the fourth gate
    # moves right to clear the third one's pad.
    geometry_ = place.Geometry(rules)
    assert geometry_.stagger_width == 465
    strips, use = pullup_strips(width)
    _, plain = place.best_merge(strips, use, geometry_, False)
    columns, found = place.best_merge(strips, use, geometry_, False, stagger=True)
    steps = [b.x - a.x for a, b in zip(columns, columns[1:])]
    levels = {row for column in columns for _, row in column.pads}
    pitch = nm(rules["gaps"]["shared_contacted"])
    if staggered:
        assert steps == [pitch] * 3
        assert levels == {"lower", "upper"}
        assert found == plain - 60
    else:
        assert steps[-1] > pitch
        assert levels == {"lower"}
        own = [x for column in columns for x, _ in column.pads]
        assert min(b - a for a, b in zip(own, own[1:])) == geometry_.pad_pitch
        assert found == plain


def test_staggered_level_is_refused_to_a_column_that_cannot_take_it(rules):
    strips, use = pullup_strips(470)
    compactor = place.Compactor(strips, use, place.Geometry(rules), False, stagger=True)
    column = place.Column(None, strips["upper"][0][0])
    assert not compactor.can_stagger(column)
    with pytest.raises(place.PlaceError, match="staggered level"):
        compactor.step(compactor.start(), column, level="upper")


NARROW_NAND4 = NAND4.replace("w=1.0", "w=0.42").replace("w=0.65", "w=0.42")


def test_every_kept_contact_place_is_a_router_candidate(rules):
    found = placements(parse(NARROW_NAND4, "nand4", rules), rules, ["A", "B", "C", "D", "Y"])
    staggered = [p for p in found if p.summary()["staggered_contacts"]]
    assert staggered
    two_rows = [p for p in found if p.contact_rows == 2]
    assert two_rows
    for placement in staggered[:2] + two_rows[:1]:
        grid = route.Grid(placement, rules)
        candidates = {name[1:3] for name in grid.resources if name[0] == "contact"}
        kept = set(geometry.kept_places(placement))
        levels = {y for _, y in kept}
        if placement.contact_rows == 2:
            assert levels <= {1190, 1730}
        else:
            assert levels == {1160, 1700}
        assert kept <= candidates


def test_staggered_pair_fed_by_a_jog_routes(rules):
    # The split column at the left takes N low and M high. K's upper gate stands a pad
    # and poly.2 right of M's contact on the staggered level, and N's lower gate a
    # shared step right of the split column, 0.075 um from K, as the kit's dlxtp_1 pair
    # at 3.07 and 3.145 um stands. N's lower gate joins its contact through a jog.
    geometry_ = place.Geometry(rules)

    lower = [device_gate("MN0", "lower", "VGND", "N", "x"),
             device_gate("MN1", "lower", "x", "N", "Y", 640)]
    upper = [device_gate("MP0", "upper", "VPWR", "M", "q"),
             device_gate("MP1", "upper", "q", "K", "Y")]
    strips = {"lower": [lower], "upper": [upper]}
    use = place.NetUse(["K", "M", "N", "Y", "VGND", "VNB", "VPB", "VPWR"],
                       [g.device for g in lower + upper])
    columns = [place.Column(lower[0], upper[0]), place.Column(None, upper[1]),
               place.Column(lower[1], None)]
    moves = [("right", False, None), ("right", False, "upper"), ("right", False, None)]
    width = place.compact(columns, strips, use, geometry_, False, moves, stagger=True)
    split, high, low = columns
    assert low.x - high.x == 75
    assert low.pad_joined and [row for _, row in high.pads] == ["upper"]
    sites = math.ceil(width / geometry_.site)
    regions = place.diffusion_regions(columns, strips, use, geometry_)
    placement = place.Placement(strips, columns, regions, sites * geometry_.site, sites, sites, 1,
                                geometry_.npc, dict(geometry_.contact_rows[1]), width,
                                pins=frozenset(["K", "M", "N", "Y"]))
    routing = route.route(placement, rules)
    assert {net for net, *_ in routing.contacts} == {"K", "M", "N"}


@pytest.mark.parametrize("order", ["AB", "BA"])
def test_equal_widths_keep_contacts_off_the_staggered_level_in_both_orders(rules, order):
    # Two gates a contacted pitch apart fit the pads' pitch as narrowly as a stagger.
    geometry_ = place.Geometry(rules)
    strips, use = pullup_strips(420)
    gates = {gate.net: gate for gate in strips["upper"][0][:2]}
    two = {"lower": [], "upper": [[gates[net] for net in order]]}
    columns, width = place.best_merge(two, use, geometry_, False, stagger=True)
    assert width == place.best_merge(two, use, geometry_, False)[1]
    assert {row for column in columns for _, row in column.pads} == {"lower"}


@pytest.mark.parametrize("lower_pad, upper_pad", [(100, 200), (200, 100)])
def test_crossing_keeps_clear_of_the_last_pad_on_either_level(rules, lower_pad, upper_pad):
    # A state with the last pads of the two levels at unequal x; Y crosses the band
    # beside the next column and must pass right of both.
    geometry_ = place.Geometry(rules)
    lower = device_gate("MN0", "lower", "Y", "A", "VGND")
    upper = device_gate("MP0", "upper", "VPWR", "B", "Y")
    strips = {"lower": [[lower]], "upper": [[upper]]}
    use = place.NetUse(["A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"], [lower.device, upper.device])
    compactor = place.Compactor(strips, use, geometry_, False, stagger=True)
    state = ({"lower": None, "upper": (upper, 1000)},
             {"lower": (300, lower_pad, ("C",)), "upper": (300, upper_pad, ("B",))},
             frozenset(), -10**9)
    column = place.Column(lower, None)
    compactor.step(state, column, "right", cross=True)
    assert column.crossings == [max(lower_pad, upper_pad) + compactor.gap_after(0)]


@pytest.mark.parametrize("before, mode", [(600, "right"), (None, "left")],
                         ids=["pad right of the gate", "pad left of the gate"])
def test_split_column_keeps_the_staggered_level_clear_to_its_pad(rules, before, mode):
    geometry_ = place.Geometry(rules)
    strips, use = inverter_strips("BA")
    compactor = place.Compactor(strips, use, geometry_, False, stagger=True)
    state = compactor.start()
    if before is not None:
        state = (state[0], {**state[1], "lower": (before, None, ())}, state[2], state[3])
    column = place.Column(strips["lower"][0][0], strips["upper"][0][0])
    assert column.split
    after = compactor.step(state, column, mode)
    pad = column.pads[0][0]
    assert (pad > column.x) is (before is not None)
    assert after[1]["upper"][0] == max(column.x + geometry_.half_gate, pad + geometry_.pad_half)


@pytest.mark.parametrize("upper_x, expected", [(1000, 1000), (100, 470)])
def test_column_of_one_row_never_stands_left_of_the_last(rules, upper_x, expected):
    geometry_ = place.Geometry(rules)
    strips, use = inverter_strips("AB")
    compactor = place.Compactor(strips, use, geometry_, False, stagger=True)
    start = compactor.start()
    state = ({"lower": None, "upper": (strips["upper"][0][0], upper_x)}, *start[1:])
    column = place.Column(strips["lower"][0][0], None)
    compactor.step(state, column)
    assert column.x == expected == max(upper_x, geometry_.edge)


# PIN TRACKS
CHAINS = """.SUBCKT chains D0 D1 D2 D3 G1 G2 G3 P0 P1 P2 P3 H1 H2 H3 VGND VNB VPB VPWR
MN1 D0 G1 D1 VNB nfet_01v8 w=0.42 l=0.15
MN2 D1 G2 D2 VNB nfet_01v8 w=0.42 l=0.15
MN3 D2 G3 D3 VNB nfet_01v8 w=0.42 l=0.15
MP1 P0 H1 P1 VPB pfet_01v8_hvt w=0.42 l=0.15
MP2 P1 H2 P2 VPB pfet_01v8_hvt w=0.42 l=0.15
MP3 P2 H3 P3 VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS chains
"""


@pytest.fixture(scope="module")
def chains(rules, tmp_path_factory):
    path = tmp_path_factory.mktemp("chains") / "chains.cdl"
    path.write_text(CHAINS)
    subcircuit = read(path, "chains", rules)
    return subcircuit, [port for port in subcircuit.ports if not port.startswith("V")]


@pytest.mark.parametrize("sites, tracks", [(1, 1), (2, 3), (3, 5), (4, 7)])
def test_pin_tracks_are_the_tracks_and_half_tracks_inside_the_cell(rules, sites, tracks):
    # In 4 sites of 0.46 um the points 0.23, 0.46, ... 1.61 um lie inside, 1.84 on the side.
    assert place.pin_tracks(sites, rules) == tracks


@pytest.mark.parametrize("pins, sites", [(7, 4), (8, 5), (1, 1), (2, 2)])
def test_pin_sites_at_and_just_past_the_tracks_of_a_width(rules, pins, sites):
    assert place.pin_sites(pins, rules) == sites


def test_pins_that_fit_their_tracks_keep_the_compacted_width(rules, chains):
    subcircuit, pins = chains
    found = placements(subcircuit, rules, pins[:7])
    assert found[0].compacted_sites == 4
    assert all(p.sites == p.compacted_sites for p in found)


def test_pins_that_outnumber_their_tracks_widen_the_placement(rules, chains):
    subcircuit, pins = chains
    found = placements(subcircuit, rules, pins[:8])
    assert found[0].compacted_sites == 4
    assert {p.sites for p in found if p.compacted_sites == 4} == {5}
    assert all(p.width == p.sites * nm(rules["template"]["site_width"]) for p in found)


# SPEED OF THE SEARCH

def test_search_returns_the_placements_it_returned_before_it_kept_merges_sorted(rules):
    """placements.json holds every placement of both cells, in order, from the search
    that compared each merge with every kept one."""
    table = json.loads((Path(__file__).parent / "fixtures" / "placements.json").read_text())
    for cell, expected in table["cells"].items():
        assert json.loads(json.dumps(fixture_placements.found(cell, rules))) == expected, cell
