import math

import pytest

from epsom.sizing import BOUNDS, assess, read_figures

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
