import copy
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from epsom import route
from epsom.netlist import read
from epsom.rules import Rules, load
from epsom.synth import placements, synthesise

ROOT = Path(__file__).resolve().parent.parent
CVSL = "epsom_hd__cvslnand2_1"
CVSL_NETLIST = ROOT / "cells" / f"{CVSL}.cdl"
CVSL_GENERATOR = ROOT / "cells" / f"{CVSL}.toml"
CASES = ROOT / "tests" / "cases" / "gates"

# Two inverters whose outputs a separation pair can keep apart.
TWO_INVERTERS = """.SUBCKT pair A B VGND VNB VPB VPWR Y1 Y2
MN0 Y1 A VGND VNB nfet_01v8 w=0.42 l=0.15
MN1 Y2 B VGND VNB nfet_01v8 w=0.42 l=0.15
MP0 Y1 A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP1 Y2 B VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
.ENDS pair
"""

# One inverter at the drive of the kit's inv_1, small enough to derive its grid by hand.
INVERTER = """.SUBCKT inv A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MP0 Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS inv
"""


def with_router(rules, **values):
    """A copy of the rule table with some router values changed."""
    table = copy.deepcopy(rules.table)
    table["router"].update(values)
    return Rules(rules.path, table)


@dataclass
class Synthesis:
    report: dict
    gds: Path
    placement: object
    routing: object
    grid: object


def areaid_box(gds, rules):
    """The bounding box of the areaid.standardc outline of the CVSL NAND2 in a GDS file."""
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*rules.layer("areaid_sc"))
    return db.Region(layout.cell(CVSL).begin_shapes_rec(index)).bbox()


@pytest.fixture(scope="session")
def rules():
    return load()


@pytest.fixture(scope="session")
def cvsl(rules):
    return read(CVSL_NETLIST, CVSL, rules)


@pytest.fixture(scope="session")
def cvsl_pins():
    return tomllib.loads(CVSL_GENERATOR.read_text())["pins"]


@pytest.fixture(scope="session")
def cvsl_placements(cvsl, rules, cvsl_pins):
    return placements(cvsl, rules, cvsl_pins)


@pytest.fixture(scope="session")
def pair_placement(rules, tmp_path_factory):
    """The narrowest placement of the two inverters with Y1 kept 1.0 um from Y2."""
    netlist = tmp_path_factory.mktemp("pair") / "pair.cdl"
    netlist.write_text(TWO_INVERTERS)
    return placements(read(netlist, "pair", rules), rules, ["A", "B", "Y1", "Y2"],
                      apart=[("Y1", "Y2", 1000)])[0]


@pytest.fixture(scope="session")
def inverter_placement(rules, tmp_path_factory):
    netlist = tmp_path_factory.mktemp("inverter") / "inv.cdl"
    netlist.write_text(INVERTER)
    return placements(read(netlist, "inv", rules), rules, ["A", "Y"])[0]


# The synthesis takes seconds, so the session runs it once and keeps the placement,
# routing and routing grid it drew as well as its GDS. Tests must not change them.
@pytest.fixture(scope="session")
def synthesised(tmp_path_factory):
    grids, routed = [], []
    original_route = route.route

    class RecordedGrid(route.Grid):
        def __init__(self, *arguments, **keywords):
            super().__init__(*arguments, **keywords)
            grids.append(self)

    def recorded_route(placement, *arguments, **keywords):
        routing = original_route(placement, *arguments, **keywords)
        routed.append((placement, routing, grids[-1]))
        return routing

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(route, "Grid", RecordedGrid)
        patch.setattr(route, "route", recorded_route)
        report, gds = synthesise(CVSL_NETLIST, CVSL, tmp_path_factory.mktemp("synth"),
                                 CVSL_GENERATOR)
    assert len(routed) == 1
    return Synthesis(report, gds, *routed[0])


@pytest.fixture(scope="session")
def routed(synthesised):
    """The placement, routing and routing grid that the synthesis of the CVSL NAND2 drew."""
    return synthesised.placement, synthesised.routing, synthesised.grid


@pytest.fixture(scope="session")
def routed_grid(routed):
    return routed[2]
