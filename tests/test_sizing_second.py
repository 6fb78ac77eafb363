import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from epsom import netlist, rules, sizing, spice

CELL = "epsom_hd__cvslnand2_1"
HERE = os.path.dirname(__file__)


def run(folder, deck, corner, library):
    folder.mkdir()
    subcircuit = netlist.read(sizing.ROOT / "cells" / f"{CELL}.cdl", CELL, rules.load())
    (folder / "corner.spice").write_text(sizing.corner_header(corner, library))
    (folder / "cell.spice").write_text(spice.to_ngspice(subcircuit))
    (folder / ".spiceinit").write_text((library.parent / "spinit").read_text())
    shutil.copyfile(deck, folder / "deck.sp")
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                               text=True, stdin=subprocess.DEVNULL,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert completed.returncode == 0, completed.stdout[-2000:]
    return completed.stdout


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    """The sizing bench and the second simulation at the typical corner, side by side."""
    library = sizing.kit_library()
    corner = sizing.corners()[0]
    base = tmp_path_factory.mktemp("second")
    decks = {"bench": sizing.ROOT / "cells" / "sizing" / f"{CELL}.sp",
             "second": os.path.join(HERE, "second_simulation.sp")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, base / name, deck, corner, library)
                   for name, deck in decks.items()}
        texts = {name: future.result() for name, future in futures.items()}
    return corner, texts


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
