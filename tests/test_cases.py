import json
import shutil

import pytest

from conftest import ROOT
from epsom import cases

GATES = ROOT / "tests" / "cases" / "gates"


def report(folder, cell, sites, compacted):
    folder.mkdir(exist_ok=True)
    (folder / f"{cell}.json").write_text(json.dumps({
        "cell": cell, "width_sites": sites, "compacted_sites": compacted,
        "router": {"met1_area_um2": 0.0},
        "widenings": [{"placement": 1, "sites": sites, "cause": "not routed: test"}]}))


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """A folder of two cases: the NAND2, and a netlist that does not read."""
    path = tmp_path_factory.mktemp("cases")
    shutil.copy(GATES / "nand2.cdl", path)
    shutil.copy(GATES / "nand2.toml", path)
    (path / "broken.cdl").write_text(".SUBCKT broken A Y VGND VNB VPB VPWR\nR1 A Y 1k\n.ENDS\n")
    (path / "broken.toml").write_text('cell = "broken"\npins = ["A", "Y"]\n')
    return path


def run(folder, tmp_path, pending, reports=None):
    listing = tmp_path / "pending"
    listing.write_text("".join(f"{key}   reason\n" for key in pending))
    arguments = [str(folder), "--out", str(tmp_path / "out"), "--pending", str(listing)]
    if reports:
        arguments += ["--reports", str(reports)]
    return cases.main(arguments)


def test_listed_miss_does_not_fail(folder, tmp_path, capsys):
    assert run(folder, tmp_path, ["synthesis:case:broken"]) == 0
    out = capsys.readouterr().out
    assert "nand2" in out and "pass" in out
    assert "error listed miss" in out


def test_unlisted_miss_fails(folder, tmp_path, capsys):
    assert run(folder, tmp_path, []) == 1
    assert "synthesis:case:broken misses" in capsys.readouterr().err


def test_listed_case_that_passes_fails(folder, tmp_path, capsys):
    assert run(folder, tmp_path, ["synthesis:case:broken", "synthesis:case:nand2"]) == 1
    assert "synthesis:case:nand2 is on" in capsys.readouterr().err


@pytest.mark.parametrize("sites, compacted, status", [(4, 3, "wider"), (3, 3, "pass"),
                                                      (3, 4, "pass")])
def test_cell_wider_than_its_compaction_is_a_miss(tmp_path, sites, compacted, status):
    report(tmp_path / "gds", "epsom_hd__x_1", sites, compacted)
    rows = cases.cell_rows(tmp_path / "gds")
    assert [row["status"] for row in rows] == [status]


def test_cells_are_judged_with_the_cases(folder, tmp_path, capsys):
    report(tmp_path / "gds", "epsom_hd__x_1", 4, 3)
    assert run(folder, tmp_path, ["synthesis:case:broken"], tmp_path / "gds") == 1
    assert "synthesis:cell:epsom_hd__x_1 misses" in capsys.readouterr().err
    assert run(folder, tmp_path, ["synthesis:case:broken", "synthesis:cell:epsom_hd__x_1"],
               tmp_path / "gds") == 0


def test_garbled_report_fails(folder, tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "x.json").write_text("{")
    assert run(folder, tmp_path, ["synthesis:case:broken"], tmp_path / "gds") == 1


def test_missing_reports_fail(folder, tmp_path):
    assert run(folder, tmp_path, ["synthesis:case:broken"], tmp_path / "none") == 1


def test_missing_pending_list_fails(folder, tmp_path):
    arguments = [str(folder), "--out", str(tmp_path / "out"), "--pending", str(tmp_path / "none")]
    assert cases.main(arguments) == 1


def test_empty_folder_fails(tmp_path):
    (tmp_path / "pending").write_text("")
    assert cases.main([str(tmp_path), "--out", str(tmp_path / "out"),
                       "--pending", str(tmp_path / "pending")]) == 1
