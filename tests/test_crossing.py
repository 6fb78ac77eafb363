import pytest

from conftest import with_router
from epsom import route
from epsom.geometry import row_extent
from epsom.netlist import read
from epsom.synth import placements

# Z, the output of an inverter on B, stands between the two gates of A, so every
# placement that keeps the chain of shared diffusion makes A pass Z on its way.
CROSSING = """.SUBCKT crossing A B VGND VNB VPB VPWR Y1 Y2
MN0 Y1 A Z VNB nfet_01v8 w=0.42 l=0.15
MN1 Z B VGND VNB nfet_01v8 w=0.42 l=0.15
MN2 Y2 A VGND VNB nfet_01v8 w=0.42 l=0.15
MP0 Y1 A Z VPB pfet_01v8_hvt w=0.42 l=0.15
MP1 Z B VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP2 Y2 A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS crossing
"""


@pytest.fixture(scope="module")
def crossings(rules, tmp_path_factory):
    netlist = tmp_path_factory.mktemp("crossing") / "crossing.cdl"
    netlist.write_text(CROSSING)
    return placements(read(netlist, "crossing", rules), rules, ["A", "B", "Y1", "Y2"])


def gentle(rules):
    """Long runs without a stall count, at the rule table's growth and history."""
    return with_router(rules, iterations=200, stall_iterations=200)


def li1_pitch(rules):
    return rules.rule_nm("li.1") + rules.rule_nm("li.3")


# PLACEMENTS BY THEIR CROSSING

def strap_columns(placement):
    """Z's contact column in each row."""
    return {region.row: region.contact_x for region in placement.regions
            if region.net == "Z" and region.contacted}


def kept_places(placement, net):
    return [x for column in placement.columns if column.net == net for x, _ in column.pads]


def gates(placement, net):
    return sorted({column.x for column in placement.columns for _, gate in column.gates()
                   if gate.net == net})


def straight(placement):
    """The column of Z's contacts where both rows have them there, between A's outer
    gates, and None otherwise."""
    columns = set(strap_columns(placement).values())
    if len(columns) != 1:
        return None
    x = columns.pop()
    first, *_, last = gates(placement, "A")
    return x if first < x < last else None


def beside(placement):
    """The distance from Z's straight column to the nearest place kept for B's contact."""
    x = straight(placement)
    return min(abs(x - place) for place in kept_places(placement, "B"))


def diagonal(placement):
    """Whether Z's contacts stand on either side of a gate of B, so that Z crosses it."""
    columns = strap_columns(placement)
    if set(columns) != {"lower", "upper"}:
        return False
    low, high = sorted(columns.values())
    return any(low < x < high for x in gates(placement, "B"))


# ROUTING

def band(placement, rules):
    """The band between the widest fingers of the two rows."""
    widths = {row: max(gate.width for column in placement.columns
                       for found, gate in column.gates() if found == row)
              for row in ("lower", "upper")}
    return (row_extent("lower", widths["lower"], rules)[1],
            row_extent("upper", widths["upper"], rules)[0])


def li1_straps(routing, net, low, high):
    """The x of each vertical li1 run of a net that spans the band."""
    pieces = {}
    for name in routing.wires[net]:
        if name[0] == "li1v":
            pieces.setdefault(name[1], []).append((name[2], name[3]))
    found = []
    for x, runs in sorted(pieces.items()):
        runs.sort()
        bottom, top = runs[0]
        for start, end in runs[1:]:
            if start != top:
                break
            top = end
        if bottom <= low and top >= high:
            found.append(x)
    return found


def passing(routing, net, x, kinds):
    """The horizontal pieces of a net of the given kinds that run over x."""
    return [name for name in routing.wires[net] if name[0] in kinds and name[1] <= x <= name[2]]


def test_a_net_passes_a_strap_across_the_band_on_met1_or_poly(crossings, rules):
    """With B's contact places a li1 pitch or more from Z's column, Z joins its rows with
    li1 across the band and A bridges it."""
    chosen = [p for p in crossings if straight(p) and beside(p) >= li1_pitch(rules)]
    assert chosen
    crossed = 0
    for placement in chosen:
        routing = route.route(placement, gentle(rules))
        low, high = band(placement, rules)
        straps = li1_straps(routing, "Z", low, high)
        crossed += len(straps)
        for x in straps:
            assert passing(routing, "A", x, ("met1h", "polyh")), x
    assert crossed


def test_a_net_passes_a_strap_beside_a_poly_contact(crossings, rules):
    """With a place kept for B's contact within the li1 pitch of Z's column, one of A and
    Z still passes the other off li1."""
    chosen = [p for p in crossings if straight(p) and beside(p) < li1_pitch(rules)]
    assert chosen
    for placement in chosen:
        routing = route.route(placement, gentle(rules))
        x = straight(placement)
        low, high = band(placement, rules)
        over = passing(routing, "A", x, ("met1h", "polyh"))
        across = [name for name in routing.wires["Z"] if name[0] == "met1v"
                  and name[2] < high and name[3] > low]
        assert over or across, x


def test_a_strap_across_a_gate_routes_on_the_gentle_schedule(crossings, rules):
    """Z's rows joined across a gate of B, with A passing both: the graph holds a legal
    routing of each such placement."""
    chosen = [p for p in crossings if diagonal(p)]
    assert len(chosen) >= 3
    for placement in chosen:
        route.route(placement, gentle(rules), grids=route.GRIDS[1:])


@pytest.mark.xfail(strict=True, raises=route.Unroutable,
                   reason="at the rule table's schedule (200 iterations, a stall count of "
                          "20) two such placements stop with 6 resources still shared on "
                          "their closest grid; without a stall count they route in 81 and 46 "
                          "iterations on their last grid")
def test_a_strap_across_a_gate_routes_on_the_rule_table_schedule(crossings, rules):
    for placement in [p for p in crossings if diagonal(p)]:
        route.route(placement, rules)
