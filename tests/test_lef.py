import re

import klayout.db as db
import pytest

from conftest import CVSL, CVSL_NETLIST, areaid_box
from epsom.__main__ import directions
from epsom.lef import LefError, write_lef
from epsom.rules import nm

SIGNALS = {"A": "INPUT", "A_N": "INPUT", "B": "INPUT", "B_N": "INPUT", "Y": "OUTPUT",
           "Y_N": "OUTPUT"}


@pytest.fixture(scope="module")
def ports(rules):
    return directions(CVSL_NETLIST, CVSL, rules)


@pytest.fixture(scope="module")
def lef(synthesised, rules, ports, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / f"{CVSL}.lef"
    write_lef(synthesised.gds, CVSL, path, rules, ports)
    return path.read_text()


def pins(text):
    """Each PIN block of a LEF macro, by name, in the order written."""
    return dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.S | re.M))


def copy_without(gds, rules, layer, path):
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell(CVSL).shapes(layout.find_layer(*rules.layer(layer))).clear()
    layout.write(str(path))
    return path


# MACRO

def test_size_is_the_areaid_outline(lef, synthesised, rules):
    box = areaid_box(synthesised.gds, rules)
    assert (box.left, box.bottom) == (0, 0)
    assert f"  SIZE {box.width() / 1000:.3f} BY {box.height() / 1000:.3f} ;" in lef.splitlines()
    assert box.height() == nm(rules["template"]["height"])
    assert box.width() % nm(rules["template"]["site_width"]) == 0


def test_site_and_class(lef, rules):
    lines = lef.splitlines()
    assert f"  SITE {rules['template']['site']} ;" in lines
    assert "  CLASS CORE ;" in lines


def test_every_port_is_a_pin_in_schematic_order(lef, cvsl):
    assert list(pins(lef)) == cvsl.ports


def test_signal_pins_are_on_li1_with_their_directions(lef):
    blocks = pins(lef)
    for pin, direction in SIGNALS.items():
        assert f"DIRECTION {direction} ;" in blocks[pin]
        assert re.findall(r"LAYER (\S+) ;", blocks[pin]) == ["li1"]


@pytest.mark.parametrize("rail, use, level", [("VGND", "GROUND", 0), ("VPWR", "POWER", 1)])
def test_rails_are_full_width_met1(lef, synthesised, rules, rail, use, level):
    t = rules["template"]
    width = areaid_box(synthesised.gds, rules).width() / 1000
    y = level * t["height"]
    half = t["met1_rail_width"] / 2
    block = pins(lef)[rail]
    assert f"USE {use} ;" in block
    assert re.findall(r"LAYER (\S+) ;", block) == ["met1"]
    assert re.findall(r"RECT .* ;", block) == [
        f"RECT 0.000 {y - half:.3f} {width:.3f} {y + half:.3f} ;"]


# BROKEN INPUTS

def test_gds_without_the_cell_fails(tmp_path, rules, ports):
    layout = db.Layout()
    layout.create_cell("other")
    gds = tmp_path / "other.gds"
    layout.write(str(gds))
    with pytest.raises(LefError, match=CVSL):
        write_lef(gds, CVSL, tmp_path / "out.lef", rules, ports)


def test_gds_without_met1_labels_fails(tmp_path, synthesised, rules, ports):
    gds = copy_without(synthesised.gds, rules, "met1_label", tmp_path / "unlabelled.gds")
    with pytest.raises(LefError, match="VGND|VPWR"):
        write_lef(gds, CVSL, tmp_path / "out.lef", rules, ports)
    assert not (tmp_path / "out.lef").exists()
