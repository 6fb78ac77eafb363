import subprocess
import sys
from pathlib import Path

import pytest

from epsom.netlist import Device, NetlistError, fold, parse, read
from epsom.rules import nm

ROOT = Path(__file__).resolve().parent.parent


def device(rules, row, width_um):
    devices = rules["devices"]
    return Device("MN0", row, devices[row], "Y", "A", "VGND", "VNB", nm(width_um),
                  nm(devices["gate_length"]), 1)


def inverter(*lines):
    """An inverter subcircuit whose device lines start at line 3."""
    body = list(lines) or ["MN0 Y A VGND VNB nfet_01v8 w=0.42 l=0.15",
                           "MP0 Y A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15"]
    return "\n".join([".SUBCKT inv A Y VGND VNB VPB VPWR", "* inverter"] + body + [".ENDS"]) + "\n"


# FOLD

@pytest.mark.parametrize("row, width, fingers", [
    ("lower", 0.65, [0.65]),
    ("lower", 0.84, [0.42, 0.42]),
    ("lower", 1.30, [0.65, 0.65]),
    ("upper", 1.00, [1.00]),
    ("upper", 1.01, [0.505, 0.505]),
])
def test_fold_gives_fewest_equal_fingers(rules, row, width, fingers):
    result = fold(device(rules, row, width), rules)
    assert [f.width for f in result] == [nm(w) for w in fingers]


def test_fold_of_1_31_gives_three_fingers_on_the_grid(rules):
    least, most = (nm(rules["devices"][key]) for key in ("model_min_width", "lower_max_width"))
    widths = [f.width for f in fold(device(rules, "lower", 1.31), rules)]
    assert len(widths) == 3
    assert all(w % rules.grid_nm == 0 for w in widths)
    assert all(least <= w <= most for w in widths)
    assert abs(sum(widths) - 1310) <= 0.01 * 1310


def test_fingers_keep_their_nets_and_get_names_of_their_own(rules):
    result = fold(device(rules, "lower", 1.30), rules)
    assert len({f.name for f in result}) == 2
    assert {(f.drain, f.gate, f.source, f.bulk) for f in result} == {("Y", "A", "VGND", "VNB")}


@pytest.mark.parametrize("row, width", [("lower", 0.66), ("lower", 0.835)])
def test_lower_width_between_row_limit_and_two_minima_has_no_fold(rules, row, width):
    with pytest.raises(NetlistError, match="no legal fold"):
        fold(device(rules, row, width), rules)


@pytest.mark.parametrize("row", ["lower", "upper"])
def test_width_under_the_model_minimum_fails(rules, row):
    with pytest.raises(NetlistError, match="0.415"):
        fold(device(rules, row, 0.415), rules)


# A single finger is returned as the schematic gives it, so its width must already
# be on the grid or be refused.
@pytest.mark.parametrize("row, width", [("lower", 0.422), ("upper", 0.998)])
def test_off_grid_width_is_never_drawn_off_the_grid(rules, row, width):
    try:
        result = fold(device(rules, row, width), rules)
    except NetlistError:
        return
    assert [f.width % rules.grid_nm for f in result] == [0] * len(result)


# READER ERRORS

@pytest.mark.parametrize("line", [
    "}}} MN1 Y",
    "MP1 Y A VPWR VPB pfet_01v8_lvt w=0.42 l=0.15",
    "MN1 Y A VGND VNB nfet_01v8 w=0.7 l=0.15",
    "MN1 Y A VGND VNB nfet_01v8 w=0.42 l=0.15 nf=2",
    "R1 Y A 100",
], ids=["garbled", "unknown model", "unfoldable", "unknown parameter", "resistor"])
def test_line_at_fault_is_named(rules, line):
    with pytest.raises(NetlistError, match=r"^inv\.cdl:3: "):
        parse(inverter(line), "inv", rules, "inv.cdl")


def test_line_numbers_count_continuation_lines(rules):
    text = inverter("MN0 Y A VGND VNB nfet_01v8", "+ w=0.42 l=0.15",
                    "MP0 Y A VPWR VPB pfet_01v8_lvt w=0.42 l=0.15")
    with pytest.raises(NetlistError, match=r"^inv\.cdl:5: "):
        parse(text, "inv", rules, "inv.cdl")


def test_stray_continuation_line_is_named(rules):
    with pytest.raises(NetlistError, match=r"^inv\.cdl:1: "):
        parse("+ w=0.42\n" + inverter(), "inv", rules, "inv.cdl")


def test_missing_subcircuit_is_named(rules):
    with pytest.raises(NetlistError, match="nand2"):
        parse(inverter(), "nand2", rules, "inv.cdl")


def test_missing_file_fails(rules, tmp_path):
    with pytest.raises(NetlistError, match="nokit"):
        read(tmp_path / "nokit.cdl", "inv", rules)


# READER FORMS

def test_continuation_lines_are_joined(rules):
    text = inverter("MN0 Y A VGND VNB nfet_01v8", "+ w=0.65", "+ l=0.15",
                    "MP0 Y A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15")
    devices = parse(text, "inv", rules).devices
    assert [(d.name, d.width, d.line) for d in devices] == [("MN0", 650, 3), ("MP0", 420, 6)]


def test_multiplier_gives_that_many_devices(rules):
    text = inverter("MN0 Y A VGND VNB nfet_01v8 w=0.42 l=0.15 m=2",
                    "MP0 Y A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15")
    lower = [d for d in parse(text, "inv", rules).devices if d.row == "lower"]
    assert len(lower) == 2
    assert len({d.name for d in lower}) == 2
    assert {(d.drain, d.gate, d.source, d.width) for d in lower} == {("Y", "A", "VGND", 420)}


def test_kit_prefix_and_units_on_an_x_line(rules):
    text = inverter("XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15u",
                    "XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84u l=0.15u")
    subcircuit = parse(text, "inv", rules)
    assert subcircuit.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    assert [(d.name, d.row, d.model, d.width, d.length) for d in subcircuit.devices] == [
        ("XN0", "lower", "nfet_01v8", 420, 150), ("XP0", "upper", "pfet_01v8_hvt", 840, 150)]


# COMMAND LINE

def test_synth_names_the_line_of_an_unknown_device(tmp_path):
    netlist = tmp_path / "inv.cdl"
    netlist.write_text(inverter("MP1 Y A VPWR VPB pfet_01v8_lvt w=0.42 l=0.15"))
    result = subprocess.run([sys.executable, "-m", "epsom", "synth", str(netlist), "--cell", "inv",
                             "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{netlist}:3:" in result.stderr
    assert not (tmp_path / "out" / "inv.gds").exists()


# THE KIT'S CDL

KIT_STYLE = """.SUBCKT kitnand A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP0 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP1 Y B VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
MMN0 Y A sndA VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
MMN1 sndA B VGND VNB special_nfet_01v8 m=1 w=0.36 l=0.15 mult=1
+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS kitnand
"""


def test_kit_line_with_m_and_continuation_is_that_many_fingers(rules):
    devices = parse(KIT_STYLE, "kitnand", rules).devices
    fingers = [d for d in devices if d.name.startswith("MMP0")]
    assert len(fingers) == 2
    assert sum(d.width for d in fingers) == 2 * 1000
    assert {(d.drain, d.gate, d.source) for d in fingers} == {("Y", "A", "VPWR")}


def test_special_nfet_is_a_lower_row_device_of_its_own_model(rules):
    device = next(d for d in parse(KIT_STYLE, "kitnand", rules).devices if d.name == "MMN1")
    assert (device.row, device.model, device.width) == ("lower", "special_nfet_01v8", 360)


@pytest.mark.parametrize("line", [
    "MMN1 sndA B VGND VNB special_nfet_01v8 w=0.42 l=0.15",
    "MMN1 sndA B VGND VNB special_nfet_01v8 w=0.355 l=0.15",
    "MMN1 sndA B VGND VNB nfet_01v8 w=0.36 l=0.15",
], ids=["special at the model minimum", "special under the rule minimum", "nfet at 0.36"])
def test_unmodelled_width_is_named(rules, line):
    with pytest.raises(NetlistError, match=r"^inv\.cdl:3: "):
        parse(inverter(line), "inv", rules, "inv.cdl")


def test_unknown_kit_parameter_names_its_line(rules):
    text = KIT_STYLE.replace("topography=normal area=0.063 perim=1.14\nMMP1",
                             "topography=normal area=0.063 perim=1.14 nokit=1\nMMP1")
    with pytest.raises(NetlistError, match=r"^kit\.cdl:3: .*nokit=1"):
        parse(text, "kitnand", rules, "kit.cdl")


def test_other_subcircuits_of_a_library_file_are_not_read(rules):
    other = ".SUBCKT other A Y VGND VNB VPB VPWR\nMMN0 Y A VGND VNB nfet_01v8 w=0.42 l=0.18\n" \
            "R1 A Y sky130_fd_pr__res_generic_po\n.ENDS other\n"
    assert len(parse(other + KIT_STYLE, "kitnand", rules).devices) == 7
    with pytest.raises(NetlistError, match=r":2: .*l=0.18"):
        parse(other + KIT_STYLE, "other", rules)


@pytest.mark.parametrize("width, error", [(0.36, None), (0.355, "under"), (0.42, "at")],
                         ids=["0.36", "0.355", "the model minimum"])
def test_special_pfet_is_an_upper_row_device_under_the_model_minimum(rules, width, error):
    line = f"MMP1 Y A VPWR VPB special_pfet_01v8_hvt w={width} l=0.15"
    if error:
        with pytest.raises(NetlistError, match=r"^inv\.cdl:3: .*special_pfet_01v8_hvt"):
            parse(inverter(line), "inv", rules, "inv.cdl")
        return
    device = next(d for d in parse(inverter(line), "inv", rules).devices if d.name == "MMP1")
    assert (device.row, device.model, device.width) == ("upper", "special_pfet_01v8_hvt", 360)
