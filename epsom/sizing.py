import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import epsom.netlist
import epsom.rules
import epsom.spice

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: int
    supply: float


LIMITS = ROOT / "signoff" / "epsom.limits.toml"


def corners(path=LIMITS):
    """The specification's corners."""
    table = tomllib.loads(Path(path).read_text())
    return [Corner(c["name"], c["process"], c["temp"], c["vdd"]) for c in table["corner"]]


@dataclass(frozen=True)
class Bound:
    figure: str
    low: float | None
    high: float | None
    meaning: str

    def describe(self):
        if self.low is not None and self.high is not None:
            return f"min {self.low:g}, max {self.high:g}"
        if self.low is not None:
            return f"min {self.low:g}"
        if self.high is not None:
            return f"max {self.high:g}"
        return "reported"


# BOUNDS
CONTEST = 0.25
SETTLE = 0.10
DELAY_PS = 1000
WRITE_MARGIN_PS = 500


def _delay(figure, output, edge, start, end):
    return Bound(figure, 0, DELAY_PS,
                 f"{output} {edge} delay in ps from the input midpoint as A B go from {start} "
                 f"to {end}. The crossing must fall early in the input state that caused it, "
                 f"long before the settle check at the end of that state.")


def _latch_delay(figure, edge, cause):
    return Bound(figure, 0, DELAY_PS,
                 f"Q {edge} delay in ps from the midpoint of {cause}. The crossing must fall "
                 f"early in the phase that caused it, long before the settle check at the end "
                 f"of that phase.")


def _latch(storage, pulse_contest, setup_contest):
    """Bounds of a latch transparent while GATE is high, from its sizing bench."""
    return [
        Bound("q_settle_error", None, SETTLE,
              "worst distance of Q from its rail at the end of each of the seven phases, over "
              "the supply"),
        Bound("storage_settle_error", None, SETTLE, f"the same for {storage}"),
        Bound("q_hold_error", None, SETTLE,
              "worst excursion of Q from the stored value, over the supply, in the two phases "
              "where GATE is low and D toggles"),
        _latch_delay("d_to_q_rise_ps", "rise", "D rising while GATE is high"),
        _latch_delay("gate_to_q_fall_ps", "fall", "GATE rising onto D at 0"),
        _latch_delay("gate_to_q_rise_ps", "rise", "GATE rising onto D at 1"),
        _latch_delay("d_to_q_fall_ps", "fall", "D falling while GATE is high"),
        Bound("shortest_write_pulse_ps", None, WRITE_MARGIN_PS,
              "Shortest GATE high pulse in ps, at half supply, that writes 1 over a stored 0 "
              "and 0 over a stored 1, with D set up 1 ns before. " + pulse_contest + " The "
              "bound, a quarter of the 2 ns GATE high phase of the sequence, keeps the write "
              "from being a near thing."),
        Bound("shortest_setup_ps", None, WRITE_MARGIN_PS,
              "Shortest time in ps from the midpoint of D turning over while GATE is high to "
              "the midpoint of GATE falling, for which the latch keeps the new value both "
              "ways. " + setup_contest + " The same bound applies."),
    ]


def _clock_gate():
    """Bounds of a clock gate whose latch is open while CLK is low, from its sizing bench."""
    return [
        Bound("gclk_settle_error", None, SETTLE,
              "worst distance of GCLK from its rail at the end of each of the seven phases, "
              "over the supply"),
        Bound("enable_settle_error", None, SETTLE, "the same for the latched enable"),
        Bound("gclk_hold_error", None, SETTLE,
              "worst excursion of GCLK, over the supply, while GATE turns over in a CLK high "
              "phase: the enabled pulse must not sag and the stopped clock must not rise"),
        Bound("clk_to_gclk_rise_ps", 0, DELAY_PS,
              "GCLK rise delay in ps from the midpoint of CLK rising with the clock enabled. "
              "The crossing must fall early in the phase, long before the settle check at its "
              "end."),
        Bound("clk_to_gclk_fall_ps", 0, DELAY_PS,
              "GCLK fall delay in ps from the midpoint of CLK falling, with the same bound."),
    ]


def _dil_nand2():
    """Bounds of the DIL NAND2, whose two copies of each input agree in every legal state."""
    bounds = []
    for output, tree, held in (("y1", "A1 and B1", "Y2_N"), ("y2", "A2 and B2", "Y1_N")):
        bounds.append(Bound(
            f"{output}_stack_fraction", None, CONTEST,
            f"{output.upper()} over the supply with {tree} on and {held} held at 0 V, so the "
            f"pull-up of {output.upper()} stays fully on. It must sit well below the "
            f"switching point at half the supply."))
    for output, held in (("y1_n", "Y1"), ("y2_n", "Y2")):
        copy = output[1]
        for device in (f"A{copy}_N", f"B{copy}_N"):
            bounds.append(Bound(
                f"{output}_by_{device.lower()}_fraction", None, CONTEST,
                f"{output.upper()} over the supply with {device} alone on and {held} held "
                f"at 0 V, the same contest for one device of the parallel tree."))
    for bound in list(bounds):
        node = bound.figure.removesuffix("_fraction")
        bounds.append(Bound(f"{node}_v", None, None,
                            f"the contested level of {node} in volts"))
    bounds += [
        Bound("y2_disagree_v", None, None,
              "Y2 in volts with A1 at 0 and A2, B1 and B2 at 1, outside the legal inputs"),
        Bound("y2_disagree_fraction", None, None, "the same level over the supply"),
    ]
    for output in ("y1", "y1_n", "y2", "y2_n"):
        bounds.append(Bound(
            f"{output}_settle_error", None, SETTLE,
            f"worst distance of {output.upper()} from its rail at the end of each input "
            f"state, over the supply, across all twelve legal input changes"))
    for start, end in (("00", "11"), ("11", "01"), ("01", "11"), ("11", "10"), ("10", "11"),
                       ("11", "00")):
        for output in ("y1", "y1_n", "y2", "y2_n"):
            falling = (end == "11") != output.endswith("_n")
            edge = "fall" if falling else "rise"
            bounds.append(_delay(f"{output}_{edge}_{start}_{end}_ps", output.upper(), edge,
                                 start, end))
    return bounds


BOUNDS = {
    "epsom_hd__cvslnand2_1": [
        Bound("y_stack_fraction", None, CONTEST,
              "Y over the supply with A and B on and Y_N held at 0 V, so the pull-up of Y stays "
              "fully on. It must sit well below the switching point at half the supply."),
        Bound("y_n_by_a_n_fraction", None, CONTEST,
              "Y_N over the supply with A_N alone on and Y held at 0 V, the same contest for one "
              "device of the parallel tree."),
        Bound("y_n_by_b_n_fraction", None, CONTEST,
              "Y_N over the supply with B_N alone on and Y held at 0 V."),
        Bound("y_stack_v", None, None, "the contested level of Y in volts"),
        Bound("y_n_by_a_n_v", None, None, "the contested level of Y_N through A_N in volts"),
        Bound("y_n_by_b_n_v", None, None, "the contested level of Y_N through B_N in volts"),
        Bound("y_settle_error", None, SETTLE,
              "worst distance of Y from its rail at the end of each input state, over the "
              "supply, across all twelve legal input changes"),
        Bound("y_n_settle_error", None, SETTLE, "the same for Y_N"),
        _delay("y_fall_00_11_ps", "Y", "fall", "00", "11"),
        _delay("y_n_rise_00_11_ps", "Y_N", "rise", "00", "11"),
        _delay("y_rise_11_01_ps", "Y", "rise", "11", "01"),
        _delay("y_n_fall_11_01_ps", "Y_N", "fall", "11", "01"),
        _delay("y_fall_01_11_ps", "Y", "fall", "01", "11"),
        _delay("y_n_rise_01_11_ps", "Y_N", "rise", "01", "11"),
        _delay("y_rise_11_10_ps", "Y", "rise", "11", "10"),
        _delay("y_n_fall_11_10_ps", "Y_N", "fall", "11", "10"),
        _delay("y_fall_10_11_ps", "Y", "fall", "10", "11"),
        _delay("y_n_rise_10_11_ps", "Y_N", "rise", "10", "11"),
        _delay("y_rise_11_00_ps", "Y", "rise", "11", "00"),
        _delay("y_n_fall_11_00_ps", "Y_N", "fall", "11", "00"),
    ],
    "epsom_hd__latp_1": _latch(
        "the storage nodes m and m_n",
        "The keeper is off while GATE is high, so the pulse must turn m over through the "
        "clocked input stage, and m_n must follow, before the keeper closes on them.",
        "D must pass the input inverter and the clocked input stage, and the feedback inverter "
        "must follow, before the keeper closes on m."),
    "epsom_hd__icg_1": _clock_gate(),
    "epsom_hd__dilnand2_1": _dil_nand2(),
    "epsom_hd__dicep_1": _latch(
        "the storage nodes X1 to X4, so that all four are written and not X2 alone",
        "The transmission gates must overturn all four nodes of the interlocked core before "
        "they close.",
        "This is the write the core resists most. When D falls, d_p falls through its own "
        "first stage and writes X1 and X3, which turns off the pull-downs of X2 and X4 that "
        "d_n must otherwise overcome through the open transmission gates."),
}


@dataclass
class Verdict:
    figure: str
    bound: str
    value: float | None
    problem: str | None

    @property
    def passed(self):
        return self.problem is None


@dataclass
class Run:
    corner: Corner
    folder: Path
    seconds: float
    status: int | None
    verdicts: list

    @property
    def passed(self):
        return all(v.passed for v in self.verdicts)


# PARSING AND CHECKS
def read_figures(text, names):
    """Each named figure's value, or the reason it cannot be read."""
    printed = {name: [] for name in names}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name in printed:
            printed[name].append(value.strip())

    figures = {}
    for name, values in printed.items():
        if not values:
            figures[name] = "missing"
        elif len(values) > 1:
            figures[name] = f"printed {len(values)} times"
        elif not NUMBER.fullmatch(values[0]):
            figures[name] = f"unreadable value {values[0]!r}"
        elif not math.isfinite(float(values[0])):
            figures[name] = f"value {values[0]} is not finite"
        else:
            figures[name] = float(values[0])
    return figures


def check(bounds, figures):
    verdicts = []
    for bound in bounds:
        value = figures.get(bound.figure, "missing")
        if isinstance(value, str):
            verdicts.append(Verdict(bound.figure, bound.describe(), None, value))
            continue
        problem = None
        if bound.low is not None and value < bound.low:
            problem = f"below {bound.low:g}"
        elif bound.high is not None and value > bound.high:
            problem = f"above {bound.high:g}"
        verdicts.append(Verdict(bound.figure, bound.describe(), value, problem))
    return verdicts


def assess(bounds, text, status):
    verdicts = []
    if status != 0:
        verdicts.append(Verdict("ngspice", "exit status 0", None, f"exit status {status}"))
    figures = read_figures(text, [b.figure for b in bounds])
    return verdicts + check(bounds, figures)


# RUNS
def corner_header(corner, library):
    return "\n".join([
        f"* {corner.name}",
        f".lib {library} {corner.process}",
        f".temp {corner.temperature}",
        f".param supply={corner.supply:g}",
        ".csparam supply={supply}",
    ]) + "\n"


def simulate(folder, deck, corner, netlist, library):
    """One ngspice run of a deck in a fresh folder; returns exit status, output and seconds."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "corner.spice").write_text(corner_header(corner, library))
    (folder / "cell.spice").write_text(netlist)
    shutil.copyfile(deck, folder / deck.name)

    # The kit's spinit sets the BSIM compatibility mode its models expect. A .spiceinit in
    # the run folder also keeps ngspice from reading one in the home directory.
    shutil.copyfile(library.parent / "spinit", folder / ".spiceinit")

    log = folder / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with log.open("w") as output:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    return completed.returncode, log.read_text(errors="replace"), seconds


def run_corner(cell, corner, deck, netlist, library, bounds):
    folder = ROOT / "build" / "sizing" / cell / corner.name
    status, text, seconds = simulate(folder, deck, corner, netlist, library)
    return Run(corner, folder, seconds, status, assess(bounds, text, status))


def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    library = Path(pdk_root) / KIT_LIBRARY
    if not library.is_file():
        raise SizingError(f"{library}: no such model library")
    return library


# REPORT
def _value(verdict):
    return "-" if verdict.value is None else f"{verdict.value:.4g}"


def _result(verdict):
    return "pass" if verdict.passed else f"FAIL ({verdict.problem})"


def print_table(runs):
    rows = [("figure", "corner", "value", "bound", "result")]
    for run in runs:
        for verdict in run.verdicts:
            rows.append((verdict.figure, run.corner.name, _value(verdict), verdict.bound,
                         _result(verdict)))
    widths = [max(len(row[i]) for row in rows) for i in range(4)]
    for row in rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)) + "  " + row[4])
    print()
    for run in runs:
        print(f"{run.corner.name}: ngspice {run.seconds:.1f} s, exit status {run.status}, "
              f"{'pass' if run.passed else 'FAIL'}")


def write_report(cell, subcircuit, bounds, runs):
    lines = [
        f"# {cell} sizing",
        "",
        f"Generated by `python3 -m epsom.sizing {cell}`.",
        "",
        f"We simulate the schematic in cells/{cell}.cdl with the sizing bench "
        f"cells/sizing/{cell}.sp, one ngspice run per corner with the kit's combined models.",
        "",
        "## Devices",
        "",
        "| device | model | drain | gate | source | width (um) |",
        "|---|---|---|---|---|---|",
    ]
    for device in subcircuit.devices:
        lines.append(f"| {device.name} | {device.model} | {device.drain} | {device.gate} | "
                     f"{device.source} | {device.width / 1000:g} |")

    lines += ["", "## Results", ""]
    header = "| figure | " + " | ".join(run.corner.name for run in runs) + " | bound |"
    lines += [header, "|---" * (len(runs) + 2) + "|"]
    figures = [v.figure for v in runs[0].verdicts] if runs else []
    for run in runs[1:]:
        figures += [v.figure for v in run.verdicts if v.figure not in figures]
    for figure in figures:
        cells = []
        bound = ""
        for run in runs:
            verdict = next((v for v in run.verdicts if v.figure == figure), None)
            if verdict is None:
                cells.append("-")
                continue
            bound = verdict.bound
            mark = "" if verdict.passed else f" FAIL ({verdict.problem})"
            cells.append(_value(verdict) + mark)
        lines.append(f"| {figure} | " + " | ".join(cells) + f" | {bound} |")

    failures = sum(not v.passed for run in runs for v in run.verdicts)
    lines += ["", "All figures pass at every corner." if not failures
              else f"{failures} checks fail.", ""]

    lines += ["## Bounds", "", "Bounds are inclusive. A reported figure must be printed "
              "and readable but has no limit.", "", "| figure | bound | meaning |", "|---|---|---|"]
    for bound in bounds:
        lines.append(f"| {bound.figure} | {bound.describe()} | {bound.meaning} |")

    lines += ["", "## Runs", "",
              "| corner | process | temperature (C) | supply (V) | ngspice (s) | exit status | folder |",
              "|---|---|---|---|---|---|---|"]
    for run in runs:
        corner = run.corner
        lines.append(f"| {corner.name} | {corner.process} | {corner.temperature} | "
                     f"{corner.supply:.2f} | {run.seconds:.1f} | {run.status} | "
                     f"{run.folder.relative_to(ROOT)} |")

    report = ROOT / "build" / "sizing" / cell / "report.md"
    report.write_text("\n".join(lines) + "\n")
    return report


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epsom.sizing",
                                     description="Run a cell's sizing bench at every corner.")
    parser.add_argument("cell")
    cell = parser.parse_args(argv).cell

    try:
        if cell not in BOUNDS:
            raise SizingError(f"{cell}: no sizing bounds")
        deck = ROOT / "cells" / "sizing" / f"{cell}.sp"
        if not deck.is_file():
            raise SizingError(f"{deck}: no sizing bench")
        if shutil.which("ngspice") is None:
            raise SizingError("ngspice is not on the path")
        library = kit_library()
        subcircuit = epsom.netlist.read(ROOT / "cells" / f"{cell}.cdl", cell, epsom.rules.load())
    except (SizingError, epsom.netlist.NetlistError, epsom.rules.RuleError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    netlist = epsom.spice.to_ngspice(subcircuit)
    bounds = BOUNDS[cell]

    every = corners()
    workers = min(len(every), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(
            lambda corner: run_corner(cell, corner, deck, netlist, library, bounds), every))

    print_table(runs)
    report = write_report(cell, subcircuit, bounds, runs)
    print(f"report: {report.relative_to(ROOT)}")
    return 0 if all(run.passed for run in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
