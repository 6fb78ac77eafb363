from pathlib import Path

import pytest

from epsom import sizing

CELL = "epsom_hd__icg_1"
BENCH = sizing.ROOT / "cells" / "sizing" / f"{CELL}.sp"

# An ideal clock gate for the bench: GCLK and the enable follow the sequence, 100 ps
# behind CLK, and a case may add a dip to the enabled pulse or a bump to the stopped
# clock while GATE turns over behind the closed latch.
IDEAL_GCLK = [(0, 0), (2.1, 0), (2.15, 1), (4.1, 1), (4.15, 0), (10.1, 0), (10.15, 1),
              (12.1, 1), (12.15, 0)]
DIP = [(3.2, 1), (3.25, 0.7), (3.45, 0.7), (3.5, 1)]
BUMP = [(7.2, 0), (7.25, 0.3), (7.45, 0.3), (7.5, 0)]


def stand_in(extra=(), ideal=IDEAL_GCLK):
    points = sorted(list(ideal) + list(extra))
    gclk = " ".join(f"{t}n {{supply*{v}}}" for t, v in points)
    enable = "0 {supply} 4.6n {supply} 4.65n 0 8.6n 0 8.65n {supply}"
    return "\n".join([
        f".subckt {CELL} CLK GATE VGND VNB VPB VPWR GCLK",
        f"vgclk GCLK VGND pwl({gclk})",
        f"venable enable VGND pwl({enable})",
        "rclk CLK VGND 1meg",
        "rgate GATE VGND 1meg",
        ".ends",
    ]) + "\n"


@pytest.fixture(scope="module")
def library():
    return sizing.kit_library()


def run(tmp_path, library, cell):
    corner = sizing.corners()[0]
    return sizing.simulate(tmp_path / "run", BENCH, corner, cell, library)


def figures(tmp_path, library, extra):
    status, text, _ = run(tmp_path, library, stand_in(extra))
    assert status == 0, text[-2000:]
    names = [bound.figure for bound in sizing.BOUNDS[CELL]]
    return sizing.read_figures(text, names)


def test_the_ideal_gate_reads_its_delays_and_no_error(tmp_path, library):
    found = figures(tmp_path, library, [])
    assert found["clk_to_gclk_rise_ps"] == pytest.approx(100, abs=2)
    assert found["clk_to_gclk_fall_ps"] == pytest.approx(100, abs=2)
    for name in ("gclk_settle_error", "enable_settle_error", "gclk_hold_error"):
        assert found[name] < 0.001, name


@pytest.mark.parametrize("extra", [DIP, BUMP],
                         ids=["dip of the enabled pulse", "bump of the stopped clock"])
def test_each_excursion_alone_is_read_as_the_hold_error(tmp_path, library, extra):
    found = figures(tmp_path, library, extra)
    assert found["gclk_hold_error"] == pytest.approx(0.3, abs=0.005)
    assert found["gclk_settle_error"] < 0.001


def test_the_hold_error_picks_the_larger_of_unequal_excursions(tmp_path, library):
    deep = [(t, 0.5 if v == 0.7 else v) for t, v in DIP]
    high = [(t, 0.1 if v == 0.3 else v) for t, v in BUMP]
    first = figures(tmp_path / "dip", library, deep + BUMP)["gclk_hold_error"]
    second = figures(tmp_path / "bump", library, DIP + high)["gclk_hold_error"]
    assert first == pytest.approx(0.5, abs=0.005)
    assert second == pytest.approx(0.3, abs=0.005)


def test_a_gate_that_stays_low_misses_its_delay_and_settles_wrong(tmp_path, library):
    status, text, _ = run(tmp_path, library, stand_in(ideal=[(0, 0), (14, 0)]))
    verdicts = {v.figure: v for v in sizing.assess(sizing.BOUNDS[CELL], text, status)}
    assert verdicts["clk_to_gclk_rise_ps"].value is None
    assert not verdicts["gclk_settle_error"].passed
