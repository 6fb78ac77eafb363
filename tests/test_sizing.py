import math

import pytest

from epsom.sizing import BOUNDS, ROOT, SETTLE, WRITE_MARGIN_PS, assess, read_figures

CELL = "epsom_hd__cvslnand2_1"
LIMITED = [(bound, side) for bound in BOUNDS[CELL] for side in ("low", "high")
           if getattr(bound, side) is not None]


def inside(bound):
    if bound.low is not None and bound.high is not None:
        return (bound.low + bound.high) / 2
    if bound.high is not None:
        return bound.high - 0.01
    if bound.low is not None:
        return bound.low + 0.01
    return 1.0


def output(values):
    lines = ["Circuit: CVSL NAND2 sizing bench", "Doing analysis at TEMP = 25.000000"]
    lines += [f"{figure} = {value!r}" for figure, value in values.items()]
    return "\n".join(lines) + "\n"


def good_values():
    return {bound.figure: inside(bound) for bound in BOUNDS[CELL]}


def failures(text, status=0):
    return [v for v in assess(BOUNDS[CELL], text, status) if not v.passed]


# GOOD OUTPUT
def test_every_figure_inside_passes():
    assert failures(output(good_values())) == []


def test_ngspice_measure_lines_are_ignored():
    text = output(good_values())
    text += "y_fall_00_11        =  3.819953e-11 targ=  1.006320e-08 trig=  1.002500e-08\n"
    text += "level_y             =  1.799872e+00\n"
    assert failures(text) == []


def test_ngspice_number_forms_are_read():
    figures = read_figures("a = 7.03871E-11\nb = -0.5\nc = .25\nd = 3\n", ["a", "b", "c", "d"])
    assert figures == {"a": 7.03871e-11, "b": -0.5, "c": 0.25, "d": 3.0}


# BOUNDS
@pytest.mark.parametrize("bound, side", LIMITED, ids=lambda x: getattr(x, "figure", x))
def test_value_on_the_bound_passes(bound, side):
    values = good_values()
    values[bound.figure] = getattr(bound, side)
    assert failures(output(values)) == []


@pytest.mark.parametrize("bound, side", LIMITED, ids=lambda x: getattr(x, "figure", x))
def test_value_just_inside_passes(bound, side):
    limit = getattr(bound, side)
    values = good_values()
    values[bound.figure] = math.nextafter(limit, math.inf if side == "low" else -math.inf)
    assert failures(output(values)) == []


@pytest.mark.parametrize("bound, side", LIMITED, ids=lambda x: getattr(x, "figure", x))
def test_value_just_past_fails(bound, side):
    limit = getattr(bound, side)
    values = good_values()
    values[bound.figure] = math.nextafter(limit, -math.inf if side == "low" else math.inf)
    failed = failures(output(values))
    assert [v.figure for v in failed] == [bound.figure]
    assert failed[0].problem.startswith("below" if side == "low" else "above")


def test_every_contest_and_settle_figure_is_bounded():
    limited = {bound.figure for bound, _ in LIMITED}
    for figure in ("y_stack_fraction", "y_n_by_a_n_fraction", "y_n_by_b_n_fraction",
                   "y_settle_error", "y_n_settle_error"):
        assert figure in limited


# BROKEN OUTPUT
@pytest.mark.parametrize("figure", [bound.figure for bound in BOUNDS[CELL]])
def test_missing_figure_fails(figure):
    values = good_values()
    del values[figure]
    failed = failures(output(values))
    assert [(v.figure, v.problem) for v in failed] == [(figure, "missing")]


@pytest.mark.parametrize("line", [
    "y_stack_fraction = ",
    "y_stack_fraction = 0.09x",
    "y_stack_fraction = 0.0924 V",
    "y_stack_fraction = nan",
    "y_stack_fraction = 1e999",
    "y_stack_fraction = 1_0",
])
def test_garbled_figure_fails(line):
    values = good_values()
    del values["y_stack_fraction"]
    text = output(values) + line + "\n"
    failed = failures(text)
    assert [v.figure for v in failed] == ["y_stack_fraction"]
    assert failed[0].value is None


def test_figure_printed_twice_fails():
    text = output(good_values()) + "y_settle_error = 0.01\n"
    assert [v.figure for v in failures(text)] == ["y_settle_error"]


def test_empty_output_fails_every_figure():
    failed = failures("")
    assert len(failed) == len(BOUNDS[CELL])
    assert all(v.problem == "missing" for v in failed)


def test_ngspice_exit_status_fails():
    failed = failures(output(good_values()), status=1)
    assert [v.figure for v in failed] == ["ngspice"]


# LATCHES
LATCHES = ["epsom_hd__latp_1", "epsom_hd__dicep_1"]


def latch_output(cell, changes=()):
    values = {bound.figure: inside(bound) for bound in BOUNDS[cell]}
    values.update(changes)
    return output(values)


@pytest.mark.parametrize("cell", LATCHES)
def test_latch_figures_are_printed_by_its_bench(cell):
    bench = (ROOT / "cells" / "sizing" / f"{cell}.sp").read_text()
    for bound in BOUNDS[cell]:
        assert bound.figure.removesuffix("_ps") in bench, bound.figure


@pytest.mark.parametrize("cell", LATCHES)
def test_latch_figures_are_all_bounded_and_distinct(cell):
    figures = [bound.figure for bound in BOUNDS[cell]]
    assert len(figures) == len(set(figures))
    assert all(bound.high is not None for bound in BOUNDS[cell])


@pytest.mark.parametrize("cell", LATCHES)
def test_latch_settle_and_hold_share_the_settle_limit(cell):
    errors = [bound for bound in BOUNDS[cell] if bound.figure.endswith("_error")]
    assert {bound.figure for bound in errors} == {"q_settle_error", "storage_settle_error",
                                                  "q_hold_error"}
    assert all(bound.high == SETTLE for bound in errors)


@pytest.mark.parametrize("cell", LATCHES)
def test_latch_inside_passes(cell):
    assert [v for v in assess(BOUNDS[cell], latch_output(cell), 0) if not v.passed] == []


@pytest.mark.parametrize("cell", LATCHES)
@pytest.mark.parametrize("figure", ["shortest_write_pulse_ps", "shortest_setup_ps"])
def test_latch_write_margin_past_the_bound_fails(cell, figure):
    text = latch_output(cell, {figure: math.nextafter(WRITE_MARGIN_PS, math.inf)})
    failed = [v for v in assess(BOUNDS[cell], text, 0) if not v.passed]
    assert [(v.figure, v.problem) for v in failed] == [(figure, f"above {WRITE_MARGIN_PS:g}")]


@pytest.mark.parametrize("cell", LATCHES)
def test_latch_without_a_margin_figure_fails(cell):
    lines = latch_output(cell).splitlines()
    text = "\n".join(line for line in lines if not line.startswith("shortest_setup_ps"))
    text += "\nsizing: D turning over the longest setup before GATE falls is not kept\n"
    failed = [v for v in assess(BOUNDS[cell], text, 0) if not v.passed]
    assert [(v.figure, v.problem) for v in failed] == [("shortest_setup_ps", "missing")]


# CLOCK GATE
CLOCK_GATE = "epsom_hd__icg_1"


def test_clock_gate_figures_are_printed_by_its_bench():
    bench = (ROOT / "cells" / "sizing" / f"{CLOCK_GATE}.sp").read_text()
    for bound in BOUNDS[CLOCK_GATE]:
        assert bound.figure.removesuffix("_ps") in bench, bound.figure


def test_clock_gate_figures_are_all_bounded_and_distinct():
    figures = [bound.figure for bound in BOUNDS[CLOCK_GATE]]
    assert len(figures) == len(set(figures))
    assert all(bound.high is not None for bound in BOUNDS[CLOCK_GATE])


def test_clock_gate_inside_passes():
    assert [v for v in assess(BOUNDS[CLOCK_GATE], latch_output(CLOCK_GATE), 0)
            if not v.passed] == []


def limited(cell):
    return [(cell, bound, side) for bound in BOUNDS[cell] for side in ("low", "high")
            if getattr(bound, side) is not None]


@pytest.mark.parametrize("cell, bound, side",
                         limited(CLOCK_GATE) + limited("epsom_hd__dilnand2_1"),
                         ids=lambda item: item if isinstance(item, str) else item.figure)
def test_figure_just_past_its_bound_fails(cell, bound, side):
    limit = getattr(bound, side)
    value = math.nextafter(limit, math.inf if side == "high" else -math.inf)
    failed = [v for v in assess(BOUNDS[cell], latch_output(cell, {bound.figure: value}), 0)
              if not v.passed]
    word = "above" if side == "high" else "below"
    assert [(v.figure, v.problem) for v in failed] == [(bound.figure, f"{word} {limit:g}")]


def test_clock_gate_errors_share_the_settle_limit():
    errors = [bound for bound in BOUNDS[CLOCK_GATE] if bound.figure.endswith("_error")]
    assert len(errors) == 3 and all(bound.high == SETTLE for bound in errors)


def test_clock_gate_without_its_hold_figure_fails():
    lines = latch_output(CLOCK_GATE).splitlines()
    text = "\n".join(line for line in lines if not line.startswith("gclk_hold_error"))
    failed = [v for v in assess(BOUNDS[CLOCK_GATE], text, 0) if not v.passed]
    assert [(v.figure, v.problem) for v in failed] == [("gclk_hold_error", "missing")]


# DIL NAND2
DIL = "epsom_hd__dilnand2_1"


def test_dil_figures_are_printed_by_its_bench():
    bench = (ROOT / "cells" / "sizing" / f"{DIL}.sp").read_text()
    for bound in BOUNDS[DIL]:
        node = bound.figure
        for suffix in ("_ps", "_fraction", "_v"):
            node = node.removesuffix(suffix)
        assert node in bench, bound.figure


def test_dil_figures_are_distinct_and_every_contest_settle_and_delay_is_bounded():
    figures = [bound.figure for bound in BOUNDS[DIL]]
    assert len(figures) == len(set(figures)) == 42
    reported = {bound.figure for bound in BOUNDS[DIL] if bound.high is None}
    assert all(figure.endswith("_v") or figure.startswith("y2_disagree")
               for figure in reported)
    assert {b.figure for b in BOUNDS[DIL] if b.figure.endswith("_error")} == {
        "y1_settle_error", "y1_n_settle_error", "y2_settle_error", "y2_n_settle_error"}


def test_dil_inside_passes():
    assert [v for v in assess(BOUNDS[DIL], latch_output(DIL), 0) if not v.passed] == []


def test_dil_without_a_contest_figure_fails():
    lines = latch_output(DIL).splitlines()
    text = "\n".join(line for line in lines if not line.startswith("y2_n_by_b2_n_fraction"))
    failed = [v for v in assess(BOUNDS[DIL], text, 0) if not v.passed]
    assert [(v.figure, v.problem) for v in failed] == [("y2_n_by_b2_n_fraction", "missing")]
