import json
import shutil

import pytest

from conftest import ROOT
from epsom import width
from epsom.rules import load

GATES = ROOT / "tests" / "cases" / "gates"
KIT_NAME = "sky130_fd_sc_hd__nand2_1"


def report(folder, cell, sites, compacted):
    folder.mkdir(exist_ok=True)
    (folder / f"{cell}.json").write_text(json.dumps({
        "cell": cell, "width_sites": sites, "compacted_sites": compacted,
        "router": {"met1_area_um2": 0.0},
        "widenings": [{"placement": 1, "sites": sites, "cause": "not routed: test"}]}))


def kit_files(folder, sites):
    """A stand-in for the kit's CDL and LEF that holds our own NAND2 under the kit's
    cell name, at the given width in sites."""
    netlist = (GATES / "nand2.cdl").read_text().replace(".SUBCKT nand2 ", f".SUBCKT {KIT_NAME} ")
    netlist = netlist.replace(".ENDS nand2", f".ENDS {KIT_NAME}")
    (folder / "kit.cdl").write_text(netlist)
    (folder / "kit.lef").write_text(f"MACRO {KIT_NAME}\n  CLASS CORE ;\n  SIZE {sites * 0.46:.2f} "
                                    f"BY 2.72 ;\nEND {KIT_NAME}\n")
    return folder / "kit.cdl", folder / "kit.lef"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """A folder of two cases: the NAND2, and a netlist that does not read."""
    path = tmp_path_factory.mktemp("cases")
    shutil.copy(GATES / "nand2.cdl", path)
    shutil.copy(GATES / "nand2.toml", path)
    (path / "broken.cdl").write_text(".SUBCKT broken A Y VGND VNB VPB VPWR\nR1 A Y 1k\n.ENDS\n")
    (path / "broken.toml").write_text('cell = "broken"\npins = ["A", "Y"]\n')
    return path


@pytest.fixture
def one_kit_cell(monkeypatch):
    monkeypatch.setattr(width, "KIT_CELLS", ["nand2_1"])


def run(folder, tmp_path, pending, reports=None, kit=None, table=None):
    listing = tmp_path / "pending"
    listing.write_text("".join(f"{key}   reason\n" for key in pending))
    cdl, lef = kit or (tmp_path / "nokit.cdl", tmp_path / "nokit.lef")
    arguments = [f"--cases={folder}", "--out", str(tmp_path / "out"), "--pending", str(listing),
                 "--kit-cdl", str(cdl), "--kit-lef", str(lef), "--workers", "1"]
    if reports:
        arguments += ["--reports", str(reports)]
    if table:
        arguments += ["--table", str(table)]
    return width.main(arguments)


def rows(tmp_path):
    return {row["case"]: row for row in json.loads((tmp_path / "out" / "width.json").read_text())}


# PENDING LIST

def test_listed_miss_does_not_fail(folder, tmp_path, capsys, one_kit_cell):
    assert run(folder, tmp_path, ["synthesis:case:broken", "synthesis:kit:kit_nand2_1"]) == 0
    out = capsys.readouterr().out
    assert "nand2" in out and "pass" in out
    assert "error listed miss" in out


def test_unlisted_miss_fails(folder, tmp_path, capsys, one_kit_cell):
    assert run(folder, tmp_path, ["synthesis:kit:kit_nand2_1"]) == 1
    assert "synthesis:case:broken misses" in capsys.readouterr().err


def test_listed_case_that_passes_fails(folder, tmp_path, capsys, one_kit_cell):
    assert run(folder, tmp_path, ["synthesis:case:broken", "synthesis:case:nand2",
                                  "synthesis:kit:kit_nand2_1"]) == 1
    assert "synthesis:case:nand2 is on" in capsys.readouterr().err


def test_cells_are_judged_with_the_cases(folder, tmp_path, capsys, one_kit_cell):
    report(tmp_path / "gds", "epsom_hd__x_1", 4, 3)
    listed = ["synthesis:case:broken", "synthesis:kit:kit_nand2_1"]
    assert run(folder, tmp_path, listed, tmp_path / "gds") == 1
    assert "synthesis:cell:epsom_hd__x_1 misses" in capsys.readouterr().err
    assert run(folder, tmp_path, listed + ["synthesis:cell:epsom_hd__x_1"], tmp_path / "gds") == 0


# KIT WIDTHS

@pytest.mark.parametrize("kit, status", [(3, "pass"), (2, "wider")])
def test_case_against_a_wider_and_a_narrower_kit_cell(folder, tmp_path, one_kit_cell, kit, status):
    files = kit_files(tmp_path, kit)
    run(folder, tmp_path, [], kit=files, table=tmp_path / "width.md")
    row = rows(tmp_path)["kit_nand2_1"]
    assert (row["kit_sites"], row["sites"], row["status"]) == (kit, 3, status)
    if status == "wider":
        assert "3 sites against the kit's 2" in row["cause"]
    text = (tmp_path / "width.md").read_text()
    assert "| kit_nand2_1 | 4 | " + str(kit) + " | 3 | 3 |" in text
    assert f"{1 if kit == 3 else 0} synthesise at or under" in text
    assert "and 1 synthesise at their compaction" in text


@pytest.mark.parametrize("sites, compacted, kit, status", [
    (4, 3, None, "wider"), (3, 3, None, "pass"), (3, 4, None, "pass"),
    (3, 3, 2, "wider"), (3, 3, 4, "pass"), (4, 3, 5, "wider")])
def test_wider_than_compaction_or_kit_is_a_miss(sites, compacted, kit, status):
    row = width.judged({"cell": "x", "width_sites": sites, "compacted_sites": compacted,
                        "router": {"met1_area_um2": 0.0}, "widenings": []}, "kit", 0.0, kit)
    assert row["status"] == status


def test_missing_kit_lef_is_an_error_row(folder, tmp_path, one_kit_cell):
    cdl, _ = kit_files(tmp_path, 3)
    run(folder, tmp_path, [], kit=(cdl, tmp_path / "nokit.lef"))
    row = rows(tmp_path)["kit_nand2_1"]
    assert row["status"] == "error" and "no kit LEF" in row["cause"]


def test_kit_cell_not_in_the_cdl_is_an_error_row(folder, tmp_path, monkeypatch):
    monkeypatch.setattr(width, "KIT_CELLS", ["nand2_1", "nokit_1"])
    run(folder, tmp_path, [], kit=kit_files(tmp_path, 3), table=tmp_path / "width.md")
    found = rows(tmp_path)
    assert found["kit_nand2_1"]["status"] == "pass"
    assert found["kit_nokit_1"]["status"] == "error"
    assert "not in the kit's CDL" in found["kit_nokit_1"]["cause"]
    assert "| kit_nokit_1 | - | - | - | - |" in (tmp_path / "width.md").read_text()


def test_case_that_fails_to_synthesise_is_an_error_row(folder, tmp_path, one_kit_cell):
    run(folder, tmp_path, [], table=tmp_path / "width.md")
    row = rows(tmp_path)["broken"]
    assert row["status"] == "error" and "broken.cdl" in row["cause"]
    assert "- broken: " in (tmp_path / "width.md").read_text()


def test_kit_width_from_a_lef_macro():
    lef = "MACRO sky130_fd_sc_hd__nand2_1\n  SIZE 1.380 BY 2.720 ;\nEND sky130_fd_sc_hd__nand2_1\n"
    assert width.kit_sites(lef, "nand2_1", load()) == 3
    assert width.kit_sites(lef, "nand3_1", load()) is None


# BROKEN INPUTS

def test_garbled_report_fails(folder, tmp_path, one_kit_cell):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "x.json").write_text("{")
    assert run(folder, tmp_path, ["synthesis:case:broken", "synthesis:kit:kit_nand2_1"],
               tmp_path / "gds") == 1


def test_missing_reports_fail(folder, tmp_path, one_kit_cell):
    assert run(folder, tmp_path, ["synthesis:case:broken", "synthesis:kit:kit_nand2_1"],
               tmp_path / "none") == 1


def test_missing_pending_list_fails(folder, tmp_path):
    arguments = [f"--cases={folder}", "--out", str(tmp_path / "out"), "--pending",
                 str(tmp_path / "none")]
    assert width.main(arguments) == 1


def test_empty_folder_fails(tmp_path):
    (tmp_path / "pending").write_text("")
    assert width.main([f"--cases={tmp_path}", "--out", str(tmp_path / "out"),
                       "--pending", str(tmp_path / "pending")]) == 1


# LIBRARY CELLS BESIDE THEIR KIT COUNTERPARTS

def counterpart_lef(tmp_path, sites):
    lef = tmp_path / "kit.lef"
    lef.write_text(f"MACRO sky130_fd_sc_hd__dlxtp_1\n  SIZE {sites * 0.46:.2f} BY 2.72 ;\n"
                   f"END sky130_fd_sc_hd__dlxtp_1\n")
    return lef


@pytest.mark.parametrize("kit, status", [(12, "wider"), (14, "pass")])
def test_latch_beside_a_wider_and_a_narrower_counterpart(tmp_path, kit, status):
    report(tmp_path / "gds", "epsom_hd__latp_1", 14, 14)
    (row,) = width.cell_rows(tmp_path / "gds", counterpart_lef(tmp_path, kit), load())
    assert (row["kit_sites"], row["sites"], row["status"]) == (kit, 14, status)


def test_cell_without_a_counterpart_has_no_kit_width(tmp_path):
    report(tmp_path / "gds", "epsom_hd__cvslnand2_1", 6, 6)
    (row,) = width.cell_rows(tmp_path / "gds", tmp_path / "nokit.lef", load())
    assert row["kit_sites"] is None and row["status"] == "pass"


def test_counterpart_missing_from_the_kit_lef_fails(tmp_path):
    report(tmp_path / "gds", "epsom_hd__latp_1", 14, 14)
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO sky130_fd_sc_hd__nand2_1\n  SIZE 1.38 BY 2.72 ;\nEND sky130_fd_sc_hd__nand2_1\n")
    with pytest.raises(ValueError, match="dlxtp_1 is not in"):
        width.cell_rows(tmp_path / "gds", lef, load())


@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_cases_over_the_benchmark_are_listed_slowest_first(order):
    rows = [{"case": "quick", "seconds": width.BENCHMARK_SECONDS},
            {"case": "slow", "seconds": width.BENCHMARK_SECONDS + 0.1},
            {"case": "slower", "seconds": width.BENCHMARK_SECONDS + 5},
            {"case": "cell", "seconds": None}]
    if order == "slow last":
        rows.reverse()
    assert [r["case"] for r in width.slow(rows)] == ["slower", "slow"]


# SEPARATIONS

def test_separations_give_each_pair_achieved_or_not_routed():
    rows = [{"case": "kept", "kind": "case",
             "separations": [{"nets": ["X1", "X3"], "min_um": 1.5, "achieved_um": 1.93}]},
            {"case": "open", "kind": "case",
             "separations": [{"nets": ["X1", "X3"], "min_um": 1.5, "achieved_um": None}]},
            {"case": "plain", "kind": "case", "separations": []},
            {"case": "kit_nand2_1", "kind": "kit"}]
    assert width.separations(rows) == [
        "- kept: X1 to X3, at least 1.5 um, achieved 1.93 um",
        "- open: X1 to X3, at least 1.5 um, not routed"]


@pytest.mark.parametrize("pair", [{"nets": ["X1", "X3"], "min_um": 1.5},
                                  {"nets": ["X1"], "min_um": 1.5, "achieved_um": None},
                                  "X1 X3"])
def test_garbled_separation_of_a_report_fails(pair):
    with pytest.raises(ValueError, match="kept"):
        width.separations([{"case": "kept", "kind": "case", "separations": [pair]}])
