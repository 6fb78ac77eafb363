import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CVSL, CVSL_NETLIST, ROOT, TWO_INVERTERS
from epsom.separation import SeparationError, least_distance, main, run
from epsom.synth import synthesise

CELL = "sep"
CONTACT, LENGTH = 270, 150


def nfets(tmp_path, rules, devices, width=420, model="nfet_01v8"):
    """Separate nfets, each given as (drain, gate, x, drain on the left), with their sources
    joined on VGND by li1 and the gates of one net by an li1 bar. Returns the GDS and a CDL
    schematic of the same devices."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    def draw(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*rules.layer(layer))).insert(db.Box(left, bottom, right, top))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(*rules.layer(layer))).insert(db.Text(text, x, y))

    bottom, top = 235, 235 + width
    for drain, gate, x, drain_on_left in devices:
        gate_x = x + CONTACT
        draw("diff", x, bottom, gate_x + LENGTH + CONTACT, top)
        draw("nsdm", x - 125, bottom - 125, gate_x + LENGTH + CONTACT + 125, top + 125)
        draw("poly", gate_x, bottom - 130, gate_x + LENGTH, 1000)
        draw("poly", gate_x - 30, 1000, gate_x + LENGTH + 30, 1250)
        draw("licon", gate_x - 10, 1040, gate_x + LENGTH + 10, 1210)
        draw("li1", gate_x - 15, 1035, gate_x + LENGTH + 15, 1215)
        label("li1_label", gate, gate_x + LENGTH // 2, 1125)
        sides = (drain, "VGND") if drain_on_left else ("VGND", drain)
        for start, net in zip((x, gate_x + LENGTH), sides):
            draw("licon", start + 50, bottom + 40, start + 220, bottom + 210)
            draw("li1", start + 45, 50 if net == "VGND" else bottom + 35, start + 225, bottom + 215)
    for gate in {gate for _, gate, _, _ in devices}:
        pads = [x + CONTACT for _, name, x, _ in devices if name == gate]
        draw("li1", min(pads) - 15, 1035, max(pads) + LENGTH + 15, 1215)
    left = min(x for _, _, x, _ in devices)
    right = max(x for _, _, x, _ in devices) + 2 * CONTACT + LENGTH
    draw("li1", left + 45, 50, right - 45, 170)
    label("li1_label", "VGND", left + 100, 110)
    label("pwell_label", "VNB", left + 100, 0)
    draw("areaid_sc", left - 200, -100, right + 200, 1400)
    gds = tmp_path / f"{CELL}.gds"
    layout.write(str(gds))

    gates = sorted({gate for _, gate, _, _ in devices})
    lines = [f".SUBCKT {CELL} {' '.join(gates)} VGND VNB", f"*.PININFO {' '.join(gates)} VGND"]
    for number, (drain, gate, _, _) in enumerate(devices):
        lines.append(f"MN{number} {drain} {gate} VGND VNB {model} w={width / 1000:g} l=0.15 "
                     f"m=1 sa=0.265 sb=0.265")
    cdl = tmp_path / f"{CELL}.cdl"
    cdl.write_text("\n".join(lines + [f".ENDS {CELL}", ""]))
    return gds, cdl


def check(capsys, gds, cdl, *pairs, cell=CELL):
    arguments = [str(gds), "--cell", cell, "--schematic", str(cdl), "--min-um", "1.5",
                 "--figure", "sep_min_um"]
    for pair in pairs:
        arguments += ["--pair", pair]
    status = main(arguments)
    out, err = capsys.readouterr()
    return status, dict(re.findall(r"^(\S+) = (\S+)$", out, re.M)), err


def pair_at(gap):
    """X1 and X3 drains facing each other gap nm apart."""
    return [("X1", "A", 0, False), ("X3", "B", 2 * CONTACT + LENGTH + gap, True)]


# DISTANCE

@pytest.mark.parametrize("second, distance", [
    (db.Box(1500, 0, 1800, 400), 1200),
    (db.Box(600, 800, 900, 1000), 500),
    (db.Box(300, 0, 600, 400), 0),
    (db.Box(100, 100, 200, 200), 0),
])
def test_least_distance_is_edge_to_edge(second, distance):
    assert least_distance(db.Region(db.Box(0, 0, 300, 400)), db.Region(second)) == distance


# LIMIT

@pytest.mark.parametrize("gap, status, figure", [(1500, 0, "1.500"), (1495, 1, "1.495")])
def test_pair_at_the_limit_passes_and_just_under_fails(tmp_path, rules, capsys, gap, status,
                                                       figure):
    gds, cdl = nfets(tmp_path, rules, pair_at(gap))
    found, figures, _ = check(capsys, gds, cdl, "X1,X3")
    assert found == status
    assert figures == {"X1_X3_um": figure, "sep_min_um": figure}


@pytest.mark.parametrize("order", [["X1,X3", "X2,X4"], ["X2,X4", "X1,X3"]])
def test_least_of_two_pairs_in_either_order(tmp_path, rules, capsys, order):
    devices = [("X1", "A", 0, False), ("X3", "B", 2190, True),
               ("X2", "C", 4000, False), ("X4", "D", 6390, True)]
    gds, cdl = nfets(tmp_path, rules, devices)
    status, figures, _ = check(capsys, gds, cdl, *order)
    assert status == 0
    assert figures == {"X1_X3_um": "1.500", "X2_X4_um": "1.700", "sep_min_um": "1.500"}


def test_narrow_nfet_maps_as_special_nfet(tmp_path, rules, capsys):
    gds, cdl = nfets(tmp_path, rules, pair_at(1600), width=360, model="special_nfet_01v8")
    assert check(capsys, gds, cdl, "X1,X3")[:2] == (0, {"X1_X3_um": "1.600",
                                                      "sep_min_um": "1.600"})


def test_undecided_mapping_reports_the_closest_choice(tmp_path, rules, capsys):
    # X1, X2 and X3 hang on one gate net, so the comparer cannot tell them apart.
    devices = [("X1", "A", 0, False), ("X3", "A", 2190, True), ("X2", "A", 3330, True)]
    gds, cdl = nfets(tmp_path, rules, devices)
    status, figures, _ = check(capsys, gds, cdl, "X1,X3")
    assert status == 1
    assert figures["X1_X3_um"] == "0.870"


# ERRORS

@pytest.mark.parametrize("case", ["no GDS", "no cell", "no net", "no pair", "no diffusion",
                                  "mismatched schematic", "narrow as nfet", "undefined call"])
def test_error_is_never_a_pass(tmp_path, rules, capsys, case):
    gds, cdl = nfets(tmp_path, rules, pair_at(2000), width=360 if "narrow" in case else 420)
    pairs, cell = ["X1,X3"], CELL
    if case == "no GDS":
        gds = tmp_path / "missing.gds"
    elif case == "no cell":
        cell = "nocell"
    elif case == "no net":
        pairs = ["X1,X9"]
    elif case == "no pair":
        pairs = []
    elif case == "no diffusion":
        pairs = ["X1,A"]
    elif case == "mismatched schematic":
        cdl.write_text(cdl.read_text().replace("MN1 X3 B", "MN1 X3 A"))
    elif case == "undefined call":
        cdl.write_text(cdl.read_text().replace(".ENDS", "X5 X1 X3 nothing\n.ENDS"))
    status, figures, err = check(capsys, gds, cdl, *pairs, cell=cell)
    assert status == 2
    assert figures == {}
    assert err.startswith("error: ")


def test_schematic_without_the_subcircuit_fails(tmp_path, rules, capsys):
    gds, cdl = nfets(tmp_path, rules, pair_at(2000))
    cdl.write_text(cdl.read_text().replace(f" {CELL}", " other"))
    status, _, err = check(capsys, gds, cdl, "X1,X3")
    assert status == 2
    assert "no subcircuit named sep" in err


def test_bad_pair_is_refused(tmp_path, rules, capsys):
    gds, cdl = nfets(tmp_path, rules, pair_at(2000))
    with pytest.raises(SystemExit) as stop:
        check(capsys, gds, cdl, "X1,X1")
    assert stop.value.code == 2


def test_run_without_pairs_raises(tmp_path, rules):
    gds, cdl = nfets(tmp_path, rules, pair_at(2000))
    with pytest.raises(SeparationError, match="no pair"):
        run(gds, CELL, cdl, [], "sep_min_um", rules)


# SYNTHESISED CELL

@pytest.fixture(scope="module")
def cvsl_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("separation")
    subprocess.run([sys.executable, "-m", "epsom", "synth", str(CVSL_NETLIST), "--cell", CVSL,
                    "--out", str(out)], cwd=ROOT, check=True, capture_output=True)
    return out / f"{CVSL}.gds"


def test_synthesised_cvsl_nand2_maps_y_and_y_n(cvsl_gds, rules):
    figures = run(cvsl_gds, CVSL, CVSL_NETLIST, [("Y", "Y_N")], "cvsl_min_um", rules)
    least = figures["cvsl_min_um"]
    assert figures == {"Y_Y_N_um": least, "cvsl_min_um": least}
    assert least > 0

    def command(limit):
        return subprocess.run(
            [sys.executable, "-m", "epsom.separation", str(cvsl_gds), "--cell", CVSL,
             "--schematic", str(CVSL_NETLIST), "--pair", "Y,Y_N", "--min-um", f"{limit:.3f}",
             "--figure", "cvsl_min_um"], cwd=ROOT, capture_output=True, text=True)

    at, above = command(least), command(least + 0.005)
    assert at.returncode == 0 and above.returncode == 1
    assert at.stdout == f"Y_Y_N_um = {least:.3f}\ncvsl_min_um = {least:.3f}\n"


# SECOND MEASUREMENT
# The placer's own distance and the check's measurement on the written GDS are two
# measurements of one figure. The DICE latch has no layout yet, so two inverters whose
# outputs are kept a micron apart stand in for it.


def test_synthesiser_and_check_agree_on_the_separation(tmp_path, rules):
    netlist = tmp_path / "pair.cdl"
    netlist.write_text(TWO_INVERTERS)
    (tmp_path / "pair.toml").write_text('cell = "pair"\npins = ["A", "B", "Y1", "Y2"]\n'
                                        '[[separation]]\nnets = ["Y1", "Y2"]\nmin_um = 1.0\n')
    report, gds = synthesise(netlist, "pair", tmp_path / "out", rules=rules)
    achieved = report["separations"][0]["achieved_um"]
    measured = run(gds, "pair", netlist, [("Y1", "Y2")], "pair_min_um", rules)["pair_min_um"]
    assert achieved >= 1.0
    assert abs(achieved - measured) <= rules["grid"]


def test_narrow_pfets_map_as_special_pfets(tmp_path, rules):
    netlist = tmp_path / "pair.cdl"
    netlist.write_text(TWO_INVERTERS.replace("pfet_01v8_hvt w=0.42", "special_pfet_01v8_hvt w=0.36"))
    (tmp_path / "pair.toml").write_text('cell = "pair"\npins = ["A", "B", "Y1", "Y2"]\n')
    report, gds = synthesise(netlist, "pair", tmp_path / "out", rules=rules)
    measured = run(gds, "pair", netlist, [("Y1", "Y2")], "pair_min_um", rules)["pair_min_um"]
    assert measured > 0
