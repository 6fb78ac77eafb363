import json
import types

import pytest

from conftest import CVSL, CVSL_GENERATOR, CVSL_NETLIST, TWO_INVERTERS, with_router
from epsom import route
from epsom.rules import load
from epsom.synth import SynthesisError, generator, pin_widening, synthesise, where_shared


def write(tmp_path, text):
    path = tmp_path / f"{CVSL}.toml"
    path.write_text(text)
    return path


# GENERATOR FILE

PINS = f'cell = "{CVSL}"\npins = ["A", "A_N", "B", "B_N", "Y", "Y_N"]\n'

def test_generator_reads_pins_and_sides(tmp_path, cvsl):
    path = write(tmp_path, f'cell = "{CVSL}"\npins = ["Y", "Y_N", "A", "A_N", "B", "B_N"]\n'
                           '[sides]\nA = "left"\n')
    options = generator(path, cvsl)
    assert options["pins"][0] == "Y"
    assert options["sides"] == {"A": "left"}


@pytest.mark.parametrize("text, message", [
    (f'cell = "{CVSL}"\npins = ["A", "A_N", "B", "B_N", "Y"]\n', "signal ports"),
    (f'cell = "{CVSL}"\npins = ["A", "A_N", "B", "B_N", "Y", "Y_N", "VGND"]\n', "signal ports"),
    (f'cell = "nokit_cell"\npins = ["A", "A_N", "B", "B_N", "Y", "Y_N"]\n', "nokit_cell"),
    (f'cell = "{CVSL}"\npins = ["A", "A_N", "B", "B_N", "Y", "Y_N"]\nwidth = 3\n', "unknown keys"),
    (f'cell = "{CVSL}"\npins = ["A", "A_N", "B", "B_N", "Y", "Y_N"]\n[sides]\nA = "up"\n', "sides.A"),
    (f'cell = "{CVSL}"\npins = ["A", "A_N", "B", "B_N", "Y", "Y_N"]\n[sides]\nQ = "left"\n', "sides.Q"),
    (f'cell = "{CVSL}"\npins = ["A", "A_N"', "Unclosed"),
    (PINS + '[[separation]]\nnets = ["Y", "nokit"]\nmin_um = 1.5\n', "separation 1"),
    (PINS + '[[separation]]\nnets = ["Y", "Y"]\nmin_um = 1.5\n', "two different nets"),
    (PINS + '[[separation]]\nnets = ["Y", "A"]\nmin_um = 1.5\n', "source or drain"),
    (PINS + '[[separation]]\nnets = ["Y", "Y_N"]\nmin_um = 0\n', "not a positive length"),
    (PINS + '[[separation]]\nnets = ["Y", "Y_N"]\n', "needs nets"),
    (PINS + '[[separation]]\nnets = ["Y", "Y_N"]\nmin_um = 1.5\nmax_um = 3\n', "needs nets"),
    (PINS + 'separation = 1.5\n', "list of"),
    (PINS + 'separation = [1.5]\n', "not a \\[\\[separation\\]\\] table"),
])
def test_bad_generator_fails(tmp_path, cvsl, text, message):
    with pytest.raises(SynthesisError, match=message):
        generator(write(tmp_path, text), cvsl)


def test_generator_reads_separation_pairs_in_nanometres(tmp_path, cvsl):
    path = write(tmp_path, PINS + '[[separation]]\nnets = ["Y", "Y_N"]\nmin_um = 1.505\n')
    assert generator(path, cvsl)["apart"] == [("Y", "Y_N", 1505)]


def test_missing_generator_fails(tmp_path, cvsl):
    with pytest.raises(SynthesisError, match="no generator file"):
        generator(tmp_path / "nokit.toml", cvsl)


def test_report_gives_the_search_counts_reached(synthesised, rules):
    search = synthesised.report["search"]
    assert 0 < search["arrangements"]["lower"] <= rules["search"]["arrangements"]
    assert 1 <= search["routing_attempts"] <= 2 * search["placements"]
    assert 1 <= search["iterations"] <= rules["router"]["cell_iterations"]


def test_report_iterations_are_the_sum_over_its_attempts(synthesised):
    report = synthesised.report
    spent = sum(count for attempt in report["attempts"] for count in attempt["iterations"].values())
    spent += sum(step.get("iterations", 0) for step in report["repairs"] + report["spreads"])
    assert spent == report["search"]["iterations"]


def test_report_gives_each_placement_with_its_split_columns(synthesised):
    report = synthesised.report
    listed = report["placements"]
    assert len(listed) == report["search"]["placements"]
    assert [p["number"] for p in listed] == list(range(1, len(listed) + 1))
    chosen = listed[report["search"]["chosen_placement"] - 1]
    assert chosen["split_columns"] == [c["x_um"] for c in report["placement"]["split_columns"]]


def test_report_gives_each_placement_its_busiest_column(synthesised):
    report = synthesised.report
    listed = report["placements"]
    chosen = listed[report["search"]["chosen_placement"] - 1]
    assert all(isinstance(p["busiest_column"], int) for p in listed)
    assert report["placement"]["busiest_column"] == chosen["busiest_column"] > 0


# PIN WIDENING
@pytest.mark.parametrize("compacted, entry", [
    (4, None),
    (3, {"placement": 2, "sites": 4,
         "cause": "7 pins need 4 sites for an li1 track or half-track each, against a "
                  "compaction of 3"}),
], ids=["fits", "widened"])
def test_report_states_a_widening_for_pin_tracks(rules, compacted, entry):
    placement = types.SimpleNamespace(compacted_sites=compacted)
    assert pin_widening(2, placement, [f"P{k}" for k in range(7)], rules) == entry


# FAILED SYNTHESIS

def test_failed_routing_gives_its_best_iteration_not_its_last(cvsl_placements, rules, monkeypatch):
    counts = []
    overused = route._overused

    def recorded(*arguments):
        shared, defects = overused(*arguments)
        counts.append(len(shared.union(*defects.values())))
        return shared, defects

    monkeypatch.setattr(route, "_overused", recorded)
    with pytest.raises(route.Unroutable) as failure:
        route.route(cvsl_placements[0], rules, grids=route.GRIDS[:1])
    assert counts[-1] != min(counts)
    assert failure.value.shared == min(counts)
    assert f"{min(counts)} routing resources still shared at the best" in str(failure.value)
    assert failure.value.counts == {"on li1": min(counts)}


def test_stalled_run_stops_there_and_gives_its_best_iteration(cvsl_placements, rules,
                                                              monkeypatch):
    """Scripted counts of shared resources: the best, 4, at iteration 2, then three
    without a new best, so the run stops at 5 before the 2 that would follow."""
    script = iter([6, 4, 5, 7, 5, 2, 1])
    made = []

    def scripted(grid, paths, usage, known):
        made.append(next(script))
        return set(sorted(grid.resources)[:made[-1]]), {}

    monkeypatch.setattr(route, "_overused", scripted)
    with pytest.raises(route.Unroutable) as failure:
        route.route(cvsl_placements[0], with_router(rules, stall_iterations=3),
                    grids=route.GRIDS[:1])
    assert made == [6, 4, 5, 7, 5]
    assert failure.value.shared == 4 and failure.value.iterations == 5
    assert "still shared at the best iteration (2) of 5" in str(failure.value)


def test_after_the_first_pass_only_nets_on_shared_resources_or_with_defects_route_again(
        cvsl_placements, rules, monkeypatch):
    """Scripted passes: the first leaves one resource of the first net's wiring shared,
    the second gives the last net a defect and shares nothing, the third shares one
    resource again."""
    passes, expected = [[]], [None]
    route_net = route._route_net

    def recorded(grid, net, *arguments):
        passes[-1].append(net)
        return route_net(grid, net, *arguments)

    def scripted(grid, paths, usage, known):
        nets = sorted(paths)
        passes.append([])
        if len(passes) == 2:
            shared = {sorted(paths[nets[0]])[0]}
            expected.append({net for net, names in paths.items() if names & shared})
            return shared, {}
        expected.append({nets[-1]})
        return ({sorted(paths[nets[0]])[0]} if len(passes) == 4 else set(),
                {nets[-1]: {sorted(paths[nets[-1]])[0]}})

    monkeypatch.setattr(route, "_route_net", recorded)
    monkeypatch.setattr(route, "_overused", scripted)
    with pytest.raises(route.Unroutable):
        route.route(cvsl_placements[0], with_router(rules, iterations=3), grids=route.GRIDS[:1])
    first, second, third = passes[:3]
    assert sorted(first) == sorted(route.Grid(cvsl_placements[0], rules, met1=False).terminals)
    assert set(second) == expected[1] and len(second) < len(first)
    assert set(third) == expected[2]


def test_failed_synthesis_writes_its_report_and_names_the_best_count(tmp_path, monkeypatch):
    """The CVSL NAND2 offered li1 alone, which it needs more sites for than a count
    of 150 iterations reaches."""
    monkeypatch.setattr(route, "GRIDS", route.GRIDS[:1])
    with pytest.raises(SynthesisError) as failure:
        synthesise(CVSL_NETLIST, CVSL, tmp_path, CVSL_GENERATOR,
                   with_router(load(), cell_iterations=150))
    assert [path.name for path in tmp_path.iterdir()] == [f"{CVSL}.json"]
    report = json.loads((tmp_path / f"{CVSL}.json").read_text())
    assert not report["routed"] and "count of 150 PathFinder iterations" in report["error"]
    best = min([count for attempt in report["attempts"] for count in attempt["shared"].values()]
               + [step["shared"] for step in report["repairs"] + report["spreads"]
                  if "shared" in step])
    closest = report["closest"]
    assert closest["shared"] == best and closest["grid"] == "on li1"
    assert f"left {best} routing resources shared at its best iteration" in str(failure.value)
    assert f"placement {closest['placement']} at {closest['sites']} sites" in str(failure.value)
    assert sum(group["resources"] for group in closest["sharing"]) == best
    assert all(group["nets"] and group["column"] >= 1 for group in closest["sharing"])
    assert [p["number"] for p in report["placements"]] == list(range(1, 13))
    assert all("busiest_column" in p for p in report["placements"])


def test_sharing_is_grouped_by_kind_and_nearest_column_most_first_in_both_orders():
    placement = types.SimpleNamespace(columns=[types.SimpleNamespace(x=x) for x in (500, 1500)])
    few = [("contact", 1480, ["B"])]
    many = [("li1", 520, ["A", "C"]), ("li1", 990, ["A"]), ("li1", 400, ["D"])]
    for sharing in (few + many, many + few):
        assert where_shared(placement, sharing) == [
            {"kind": "li1", "column": 1, "x_um": 0.5, "resources": 3, "nets": ["A", "C", "D"]},
            {"kind": "contact", "column": 2, "x_um": 1.5, "resources": 1, "nets": ["B"]}]


def test_failed_synthesis_gives_its_separation_pairs_as_not_achieved(tmp_path, monkeypatch):
    netlist = tmp_path / "pair.cdl"
    netlist.write_text(TWO_INVERTERS)
    (tmp_path / "pair.toml").write_text('cell = "pair"\npins = ["A", "B", "Y1", "Y2"]\n'
                                        '[[separation]]\nnets = ["Y1", "Y2"]\nmin_um = 1.0\n')

    def unroutable(placement, rules, runs=None, grids=route.GRIDS):
        raise route.Unroutable("no free track")

    monkeypatch.setattr(route, "route", unroutable)
    with pytest.raises(SynthesisError) as failure:
        synthesise(netlist, "pair", tmp_path / "out")
    assert failure.value.report["separations"] == [
        {"nets": ["Y1", "Y2"], "min_um": 1.0, "achieved_um": None}]
