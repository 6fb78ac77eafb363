from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from epsom import netlist, rules, sizing, spice

CELL = "epsom_hd__cvslnand2_1"
SECOND = Path(__file__).resolve().parent / "second_simulation.sp"


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    """The sizing bench and the second simulation at the typical corner, side by side."""
    library = sizing.kit_library()
    corner = sizing.corners()[0]
    subcircuit = netlist.read(sizing.ROOT / "cells" / f"{CELL}.cdl", CELL, rules.load())
    cell = spice.to_ngspice(subcircuit)
    base = tmp_path_factory.mktemp("second")
    decks = {"bench": sizing.ROOT / "cells" / "sizing" / f"{CELL}.sp", "second": SECOND}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(sizing.simulate, base / name, deck, corner, cell, library)
                   for name, deck in decks.items()}
        results = {name: future.result() for name, future in futures.items()}
    for name, (status, text, _) in results.items():
        assert status == 0, f"{name}: {text[-2000:]}"
    return corner, {name: text for name, (_, text, _) in results.items()}


def figure(text, name):
    value = sizing.read_figures(text, [name])[name]
    assert not isinstance(value, str), f"{name}: {value}"
    return value


def test_contested_level_agrees_with_a_transient(outputs):
    corner, texts = outputs
    bench = figure(texts["bench"], "y_stack_v")
    second = figure(texts["second"], "contest_v")
    assert abs(bench - second) <= 0.01 * corner.supply


def test_fall_delay_agrees_with_a_single_edge(outputs):
    _, texts = outputs
    bench = figure(texts["bench"], "y_fall_00_11_ps")
    second = figure(texts["second"], "fall_ps")
    assert abs(bench - second) <= 0.05 * second
