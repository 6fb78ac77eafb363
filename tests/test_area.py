import pytest

from epsom import area
from epsom.rules import load

LATCH = "epsom_hd__latp_1"
CLOCK_GATE = "epsom_hd__icg_1"
NAND = "epsom_hd__cvslnand2_1"


def macro(cell, sites, size=None):
    size = size or f"{sites * 0.46:.3f} BY 2.720"
    return f"MACRO {cell}\n  CLASS CORE ;\n  SIZE {size} ;\nEND {cell}\n"


@pytest.fixture
def folders(tmp_path):
    """Our LEF folder with a latch of 13 sites and a clock gate of 12, and a kit LEF with
    their counterparts at 12 and 14."""
    lef = tmp_path / "lef"
    lef.mkdir()
    for cell, sites in ((LATCH, 13), (CLOCK_GATE, 12), (NAND, 5)):
        (lef / f"{cell}.lef").write_text(macro(cell, sites))
    kit = tmp_path / "kit.lef"
    kit.write_text(macro("sky130_fd_sc_hd__dlxtp_1", 12) + macro("sky130_fd_sc_hd__dlclkp_1", 14))
    return lef, kit


def test_wider_and_narrower_cells_in_both_orders(folders):
    lef, kit = folders
    for cells in ([LATCH, CLOCK_GATE], [CLOCK_GATE, LATCH]):
        found = area.rows(cells, lef, kit, load())
        assert [row["cell"] for row in found] == cells
        judged = {row["cell"]: (row["sites"], row["kit_sites"], area.status(row)) for row in found}
        assert judged == {LATCH: (13, 12, "wider"), CLOCK_GATE: (12, 14, "narrower")}
        text = area.report(found)
        wider = text.split("## Cells wider than their counterpart")[1]
        assert f"- {LATCH}: 13 sites against 12 of sky130_fd_sc_hd__dlxtp_1" in wider
        assert CLOCK_GATE not in wider


def test_equal_width_and_no_counterpart(folders):
    lef, kit = folders
    (lef / f"{LATCH}.lef").write_text(macro(LATCH, 12))
    found = area.rows([LATCH, NAND], lef, kit, load())
    assert [area.status(row) for row in found] == ["equal", "no counterpart"]
    assert found[0]["area_um2"] == pytest.approx(12 * 0.46 * 2.72)
    text = area.report(found)
    assert "| epsom_hd__cvslnand2_1 | 5 | 6.26 | - | - | - | no counterpart |" in text
    assert text.endswith("## Cells wider than their counterpart\n\nNone.\n")


def test_missing_lef_fails(folders):
    lef, kit = folders
    (lef / f"{LATCH}.lef").unlink()
    with pytest.raises(area.AreaError, match="no LEF"):
        area.rows([CLOCK_GATE, LATCH], lef, kit, load())


@pytest.mark.parametrize("text, message", [
    ("MACRO epsom_hd__latp_1\n  CLASS CORE ;\nEND epsom_hd__latp_1\n", "0 SIZE lines"),
    (macro(LATCH, 13, "5.98x BY 2.720"), "unreadable SIZE"),
    (macro(LATCH, 13, "5.990 BY 2.720"), "no whole number"),
    (macro("epsom_hd__other", 13), "no macro epsom_hd__latp_1"),
    ("", "no macro"),
])
def test_garbled_lef_fails(folders, text, message):
    lef, kit = folders
    (lef / f"{LATCH}.lef").write_text(text)
    with pytest.raises(area.AreaError, match=message):
        area.rows([LATCH], lef, kit, load())


KIT_LATCH = "sky130_fd_sc_hd__dlxtp_1"


@pytest.mark.parametrize("text, message", [
    (f"MACRO {KIT_LATCH}\n  CLASS CORE ;\nEND {KIT_LATCH}\n"
     + macro("sky130_fd_sc_hd__dlclkp_1", 14), "0 SIZE lines"),
    (macro(KIT_LATCH, 12, "5.52 BY 2.72 BY 1"), "0 SIZE lines"),
    (macro(KIT_LATCH, 12, "5.5x BY 2.720"), "unreadable SIZE"),
    (macro(KIT_LATCH, 12, "5.750 BY 2.720"), "no whole number"),
    (macro(KIT_LATCH, 12, "5.520 BY 2.725"), "not the template's 2.72 um"),
    (macro(KIT_LATCH, 12, "5.520 BY 2.715"), "not the template's 2.72 um"),
])
def test_garbled_kit_macro_fails(folders, tmp_path, text, message):
    lef, _ = folders
    kit = tmp_path / "garbled.lef"
    kit.write_text(text)
    with pytest.raises(area.AreaError, match=message):
        area.rows([LATCH], lef, kit, load())


def test_own_macro_of_another_height_fails(folders):
    lef, kit = folders
    (lef / f"{LATCH}.lef").write_text(macro(LATCH, 13, "5.980 BY 2.730"))
    with pytest.raises(area.AreaError, match="2.73 um tall"):
        area.rows([LATCH], lef, kit, load())


def test_counterpart_missing_from_the_kit_fails(folders, tmp_path):
    lef, _ = folders
    kit = tmp_path / "other.lef"
    kit.write_text(macro("sky130_fd_sc_hd__dlclkp_1", 14))
    with pytest.raises(area.AreaError, match="no macro sky130_fd_sc_hd__dlxtp_1"):
        area.rows([LATCH], lef, kit, load())
    with pytest.raises(area.AreaError, match="no kit LEF"):
        area.rows([LATCH], lef, tmp_path / "absent.lef", load())


def test_command_exits_nonzero_on_a_missing_lef(folders, tmp_path, capsys):
    lef, kit = folders
    out = tmp_path / "area.md"
    assert area.main([LATCH, "epsom_hd__absent_1", "--lef", str(lef), "--kit-lef", str(kit),
                      "--out", str(out)]) == 2
    assert not out.exists()
    assert "no LEF for epsom_hd__absent_1" in capsys.readouterr().err
