import pytest

from epsom import sizing

CELL = "epsom_hd__dilnand2_1"
BENCH = sizing.ROOT / "cells" / "sizing" / f"{CELL}.sp"
PORTS = "A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR Y1 Y1_N Y2 Y2_N"

# The bench's walk of A B, one state every 2 ns, and the times of its input midpoints.
STATES = ["00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00"]
# Each output of the ideal gate turns over a delay of its own behind the input midpoint,
# so that an output or an edge read in the wrong place shows.
DELAYS_PS = {"y1": 100, "y1_n": 140, "y2": 180, "y2_n": 220}
RAMP_NS = 0.05


def ideal(output, offsets=()):
    """Points (ns, fraction of the supply) of one output of an ideal DIL NAND2. offsets
    maps a state's number to a step away from the rail from 0.25 ns before its end, where
    the bench reads it, to 0.05 ns after."""
    inverted = output.endswith("_n")
    points = []
    for number, state in enumerate(STATES):
        level = float((state == "11") == inverted)
        start = 2 * number
        if number == 0:
            points.append((0, level))
        elif level != points[-1][1]:
            middle = start + 0.025 + DELAYS_PS[output] / 1000
            points += [(middle - RAMP_NS / 2, points[-1][1]), (middle + RAMP_NS / 2, level)]
        if number in offsets:
            away = level - offsets[number] if level else offsets[number]
            points += [(start + 1.7, level), (start + 1.75, away), (start + 2.0, away),
                       (start + 2.05, level)]
    return points


def stand_in(offsets=None, flat=()):
    """An ideal gate made of sources behind 1 ohm, so the bench's hold sources may pull
    on its outputs. An output in flat stays at its first level."""
    offsets = offsets or {}
    lines = [f".subckt {CELL} {PORTS}"]
    for port in PORTS.split()[:8]:
        lines.append(f"r{port.lower()} {port} VGND 1meg")
    for output in DELAYS_PS:
        points = ideal(output, offsets.get(output, {}))
        if output in flat:
            points = [points[0], (26, points[0][1])]
        wave = " ".join(f"{t:.4f}n {{supply*{v:g}}}" for t, v in points)
        lines += [f"v{output} {output}_ideal VGND pwl({wave})",
                  f"r{output} {output}_ideal {output.upper()} 1"]
    return "\n".join(lines + [".ends"]) + "\n"


@pytest.fixture(scope="module")
def library():
    return sizing.kit_library()


def run(folder, library, cell):
    corner = sizing.corners()[0]
    status, text, _ = sizing.simulate(folder, BENCH, corner, cell, library)
    assert status == 0, text[-2000:]
    return sizing.read_figures(text, [bound.figure for bound in sizing.BOUNDS[CELL]])


def test_the_ideal_gate_reads_every_delay_of_its_own_output(tmp_path, library):
    found = run(tmp_path, library, stand_in())
    delays = [b.figure for b in sizing.BOUNDS[CELL] if b.figure.endswith("_ps")]
    assert len(delays) == 24
    for figure in delays:
        output = figure.split("_rise_")[0].split("_fall_")[0]
        assert found[figure] == pytest.approx(DELAYS_PS[output], abs=2), figure
    for output in DELAYS_PS:
        assert found[f"{output}_settle_error"] < 0.001, output


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_the_settle_error_takes_the_larger_of_two_misses(tmp_path, library, first, second):
    # State 2 holds 00 and state 7 holds 10: Y1 is high in both and Y1_N low.
    offsets = {"y1": {2: first, 7: second}, "y1_n": {2: second, 7: first}}
    found = run(tmp_path, library, stand_in(offsets))
    assert found["y1_settle_error"] == pytest.approx(0.4, abs=0.005)
    assert found["y1_n_settle_error"] == pytest.approx(0.4, abs=0.005)
    assert found["y2_settle_error"] < 0.001


def test_an_output_that_never_falls_misses_its_delays_and_settles_wrong(tmp_path, library):
    corner = sizing.corners()[0]
    status, text, _ = sizing.simulate(tmp_path, BENCH, corner, stand_in(flat=["y2"]), library)
    verdicts = {v.figure: v for v in sizing.assess(sizing.BOUNDS[CELL], text, status)}
    assert verdicts["y2_fall_00_11_ps"].value is None
    assert not verdicts["y2_fall_00_11_ps"].passed
    assert not verdicts["y2_settle_error"].passed
    assert verdicts["y1_settle_error"].passed
