import argparse
import json
import os
import re
import subprocess
import sys
import time
from multiprocessing import Pool
from pathlib import Path

from epsom.synth import placements
from epsom.__main__ import ERRORS, directions
from epsom.lef import LefError, has_macro, macro_sites, write_lef
from epsom.netlist import read
from epsom.rules import load
from epsom.synth import SUPPLIES, synthesise

KIT = "sky130_fd_sc_hd"
KIT_CELLS = ["inv_1", "nand2_1", "nand3_1", "nand4_1", "nor2_1", "nor3_1", "nor4_1", "a21oi_1",
             "a22oi_1", "a211oi_1", "o21ai_1", "o22ai_1", "o211ai_1", "xor2_1", "xnor2_1",
             "mux2_1", "and2_1", "or2_1", "inv_2", "inv_4", "nand2_2", "nand2_4", "a21oi_2",
             "a21oi_4", "dlxtp_1", "dlclkp_1", "nand4bb_1", "dlxtn_1", "dlrtp_1", "dlclkp_2",
             "dlclkp_4", "sdlclkp_1"]
# Benchmark of one synthesis on one core, in seconds. A slower case is listed, never
# failed.
BENCHMARK_SECONDS = 120
# The kit cell that does each library cell's job, as the architecture's library table
# names it. The DICE latch has none and is set beside the plain latch's for scale.
COUNTERPARTS = {"epsom_hd__latp_1": "dlxtp_1", "epsom_hd__dicep_1": "dlxtp_1",
                "epsom_hd__icg_1": "dlclkp_1", "epsom_hd__latn_1": "dlxtn_1",
                "epsom_hd__latrp_1": "dlrtp_1", "epsom_hd__icg_2": "dlclkp_2",
                "epsom_hd__icg_4": "dlclkp_4", "epsom_hd__icgs_1": "sdlclkp_1"}
PENDING_KEY = {"kit": "synthesis:kit:{name}", "case": "synthesis:case:{name}",
               "cell": "synthesis:cell:{name}"}


def kit_files():
    root = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / KIT
    return root / "cdl" / f"{KIT}.cdl", root / "lef" / f"{KIT}.lef"


def listed(pending):
    """Keys of the project's own rows on the pending list."""
    keys = set()
    for line in Path(pending).read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


# KIT CIRCUITS

def kit_subcircuit(text, cell):
    """The kit's subcircuit of one cell as it stands, or None."""
    match = re.search(rf"^\.SUBCKT {re.escape(KIT)}__{re.escape(cell)}\s.*?^\.ENDS.*?$", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return match.group(0) if match else None


def kit_sites(text, cell, rules, source="the kit's LEF"):
    """The kit cell's width in sites from its LEF macro, or None where the LEF has no
    such macro. A macro without one readable SIZE, or not a whole number of sites of the
    template's height, is a LefError."""
    name = f"{KIT}__{cell}"
    if not has_macro(text, name):
        return None
    return macro_sites(text, name, source, rules)


def kit_cases(kit_cdl, kit_lef, out, rules):
    """Netlists and generator files of the kit's circuits under out, named kit_CELL.

    Returns (case name, netlist or None, kit width or None, error or None) for each."""
    try:
        cdl = Path(kit_cdl).read_text()
    except OSError:
        cdl = None
    try:
        lef = Path(kit_lef).read_text()
    except OSError:
        lef = None
    found = []
    for cell in KIT_CELLS:
        name = f"kit_{cell}"
        if cdl is None:
            found.append((name, None, None, f"no kit CDL at {kit_cdl}"))
            continue
        if lef is None:
            found.append((name, None, None, f"no kit LEF at {kit_lef}"))
            continue
        body = kit_subcircuit(cdl, cell)
        if body is None:
            found.append((name, None, None, f"{KIT}__{cell} is not in the kit's CDL"))
            continue
        try:
            sites = kit_sites(lef, cell, rules, kit_lef)
        except LefError as error:
            found.append((name, None, None, str(error)))
            continue
        if sites is None:
            found.append((name, None, None, f"{KIT}__{cell} is not in the kit's LEF"))
            continue
        netlist = out / "cdl" / f"{name}.cdl"
        netlist.write_text(body.replace(f"{KIT}__{cell}", name, 2) + "\n")
        found.append((name, netlist, sites, None))
    return found


# SYNTHESIS

def generator_for(netlist, cell, rules):
    """A generator file that lists the signal ports as pins, for a circuit that has none."""
    subcircuit = read(netlist, cell, rules)
    pins = [port for port in subcircuit.ports if port not in SUPPLIES]
    path = netlist.with_suffix(".toml")
    path.write_text(f'cell = "{cell}"\npins = {json.dumps(pins)}\n')
    return path


def run_case(job):
    kind, cell, netlist, generator, kit, out = job
    rules = load()
    start = time.process_time()
    row = {"case": cell, "kind": kind, "kit_sites": kit, "devices": None, "compacted_sites": None,
           "sites": None, "met1_area_um2": None}
    subcircuit = None
    try:
        subcircuit = read(netlist, cell, rules)
        row["devices"] = len(subcircuit.devices)
        report, gds = synthesise(netlist, cell, out / "gds", generator, rules)
        (out / "lef").mkdir(parents=True, exist_ok=True)
        write_lef(gds, cell, out / "lef" / f"{cell}.lef", rules, directions(netlist, cell, rules))
    except ERRORS as error:
        row.update(status="error", cause=str(error))
        report = getattr(error, "report", None)
        if report is not None:
            row["compacted_sites"] = report["compacted_sites"]
            row["separations"] = report["separations"]
        elif subcircuit is not None:
            pins = [p for p in subcircuit.ports if p not in SUPPLIES]
            try:
                row["compacted_sites"] = placements(subcircuit, rules, pins)[0].compacted_sites
            except ERRORS:
                pass
        row["seconds"] = round(time.process_time() - start, 1)
        return row
    row.update(judged(report, kind, round(time.process_time() - start, 1), kit))
    row["separations"] = report["separations"]
    row["devices"] = len(subcircuit.devices)
    return row


def separations(rows):
    """Lines for the table's notes: each separation pair of a case, its least distance
    and the distance achieved, or that the case did not route."""
    lines = []
    for row in rows:
        for pair in row.get("separations", []):
            try:
                (first, second), least, found = pair["nets"], pair["min_um"], pair["achieved_um"]
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"{row['case']}: separation {pair!r} does not read ({error})")
            lines.append(f"- {row['case']}: {first} to {second}, at least {least:g} um, "
                         + (f"achieved {found:g} um" if found is not None else "not routed"))
    return lines


def judged(report, kind, seconds, kit=None):
    """A row for one synthesis report: a miss where the cell is wider than its
    compaction or than the kit's cell."""
    row = {"case": report["cell"], "kind": kind, "kit_sites": kit, "sites": report["width_sites"],
           "compacted_sites": report["compacted_sites"],
           "met1_area_um2": report["router"]["met1_area_um2"], "seconds": seconds,
           "status": "pass"}
    causes = []
    if report["width_sites"] > report["compacted_sites"]:
        causes += [w["cause"] for w in report["widenings"]] or ["wider than its compaction"]
    if kit is not None and report["width_sites"] > kit:
        causes.append(f"{report['width_sites']} sites against the kit's {kit}")
    if causes:
        row["status"] = "wider"
        row["cause"] = "; ".join(causes)
    return row


def cell_rows(folder, kit_lef, rules):
    """Rows for the library's cells from the reports that their synthesis wrote, each
    beside the width of its kit counterpart."""
    reports = sorted(folder.glob("*.json"))
    if not reports:
        raise ValueError("no synthesis reports")
    rows, lef = [], None
    for path in reports:
        report = json.loads(path.read_text())
        counterpart = COUNTERPARTS.get(report["cell"])
        kit = None
        if counterpart:
            lef = lef or Path(kit_lef).read_text()
            kit = kit_sites(lef, counterpart, rules, kit_lef)
            if kit is None:
                raise ValueError(f"{KIT}__{counterpart} is not in {kit_lef}")
        rows.append(judged(report, "cell", None, kit))
    return rows


# TABLE

def _cell(value):
    return "-" if value is None else str(value)


def table(rows, run, apart=()):
    kit = [row for row in rows if row["kind"] == "kit"]
    ours = [row for row in rows if row["kind"] != "kit"]
    compact = sum(1 for r in kit if r["compacted_sites"] is not None
                  and r["compacted_sites"] <= r["kit_sites"])
    synthesised = sum(1 for r in kit if r["sites"] is not None and r["sites"] <= r["kit_sites"])
    reached = sum(1 for r in kit if r["sites"] is not None and r["compacted_sites"] is not None
                  and r["sites"] <= r["compacted_sites"])
    lines = [
        "# Synthesised width",
        "",
        f"Generated by `make width` (python -m epsom.width); do not edit. {run}",
        "",
        "We measure the synthesiser's width on two sets. The first is the kit's own circuits, read "
        "from its CDL under $PDK_ROOT when the table is made, so that our width and the kit's are "
        "widths of the same circuit. The second is circuits written here, which have no kit "
        "circuit and so no kit width. Widths are in unithd sites. Compacted is the narrowest "
        "placement before routing, synthesised the routed cell. Processor time is for one "
        "synthesis on one core.",
        "",
        f"Of {len(kit)} kit circuits, {compact} compact and {synthesised} synthesise at or under "
        f"the kit's width, and {reached} synthesise at their compaction.",
        "",
        "## The kit's circuits",
        "",
        "| circuit | devices | kit | compacted | synthesised | in-cell met1 (um2) | cpu (s) | status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in kit:
        lines.append(f"| {r['case']} | {_cell(r['devices'])} | {_cell(r['kit_sites'])} | "
                     f"{_cell(r['compacted_sites'])} | {_cell(r['sites'])} | "
                     f"{_cell(r['met1_area_um2'])} | {r['seconds']} | {r['status']} |")
    lines += ["", "## Circuits written here and the library's cells", "",
              "For a library cell, the kit column gives the width of the kit cell that the "
              "architecture's library table sets beside it.", "",
              "| circuit | devices | kit | compacted | synthesised | in-cell met1 (um2) | cpu (s) | "
              "status |",
              "|---|---|---|---|---|---|---|---|"]
    for r in ours:
        lines.append(f"| {r['case']} | {_cell(r.get('devices'))} | {_cell(r.get('kit_sites'))} | "
                     f"{_cell(r['compacted_sites'])} | "
                     f"{_cell(r['sites'])} | {_cell(r['met1_area_um2'])} | {_cell(r['seconds'])} | "
                     f"{r['status']} |")
    if apart:
        lines += ["", "## Separations", "",
                  "The least distance between the diffusion of each pair that a case keeps apart, "
                  "as its synthesis report gives it.", ""] + list(apart)
    misses = [r for r in rows if r["status"] != "pass"]
    lines += ["", "## Wider cases and errors", ""]
    lines += [f"- {r['case']}: {r['cause']}" for r in misses] or ["None."]
    lines += ["", "## Cases slower than the benchmark", "",
              f"One synthesis should take under {BENCHMARK_SECONDS} s of processor time.", ""]
    lines += [f"- {r['case']}: {r['seconds']} s" for r in slow(rows)] or ["None."]
    return "\n".join(lines) + "\n"


def slow(rows):
    """Rows over the benchmark, slowest first."""
    found = [r for r in rows if r.get("seconds") is not None and r["seconds"] > BENCHMARK_SECONDS]
    return sorted(found, key=lambda r: -r["seconds"])


def _run_note():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "an unknown commit"
    return f"Run at commit {commit} on {len(os.sched_getaffinity(0))} cores."


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epsom.width")
    default_cdl, default_lef = kit_files()
    parser.add_argument("--cases", required=True, help="folder of NAME.cdl and NAME.toml cases")
    parser.add_argument("--kit-cdl", default=str(default_cdl))
    parser.add_argument("--kit-lef", default=str(default_lef))
    parser.add_argument("--out", required=True)
    parser.add_argument("--pending", required=True, help="the pending list that names each miss")
    parser.add_argument("--reports", help="folder of synthesis reports of the library's cells")
    parser.add_argument("--table", help="where to write the width table")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    folder, out = Path(arguments.cases), Path(arguments.out)
    netlists = sorted(folder.glob("*.cdl"))
    if not netlists:
        print(f"error: no cases in {folder}", file=sys.stderr)
        return 1
    try:
        rules = load()
        keys = listed(arguments.pending)
    except (OSError, *ERRORS) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (out / "cdl").mkdir(parents=True, exist_ok=True)
    jobs, rows = [], []
    for name, netlist, sites, error in kit_cases(arguments.kit_cdl, arguments.kit_lef, out, rules):
        if error:
            rows.append({"case": name, "kind": "kit", "kit_sites": sites, "devices": None,
                         "compacted_sites": None, "sites": None, "met1_area_um2": None,
                         "seconds": 0.0, "status": "error", "cause": error})
            continue
        try:
            generator = generator_for(netlist, name, rules)
        except ERRORS as error:
            rows.append({"case": name, "kind": "kit", "kit_sites": sites, "devices": None,
                         "compacted_sites": None, "sites": None, "met1_area_um2": None,
                         "seconds": 0.0, "status": "error", "cause": str(error)})
            continue
        jobs.append(("kit", name, netlist, generator, sites, out))
    for netlist in netlists:
        copy = out / "cdl" / netlist.name
        copy.write_text(netlist.read_text())
        jobs.append(("case", netlist.stem, copy, netlist.with_suffix(".toml"), None, out))
    # Larger netlists first, since they take longest, so that the pool ends together.
    jobs.sort(key=lambda job: -Path(job[2]).stat().st_size)
    with Pool(max(1, arguments.workers)) as pool:
        rows += pool.map(run_case, jobs, chunksize=1)
    order = {name: index for index, name in enumerate(f"kit_{c}" for c in KIT_CELLS)}
    rows.sort(key=lambda r: (r["kind"] != "kit", order.get(r["case"], 0), r["case"]))
    if arguments.reports:
        try:
            rows += cell_rows(Path(arguments.reports), arguments.kit_lef, rules)
        except (OSError, ValueError, KeyError, LefError) as error:
            print(f"error: {arguments.reports}: {error}", file=sys.stderr)
            return 1
    (out / "width.json").write_text(json.dumps(rows, indent=2) + "\n")
    if arguments.table:
        try:
            apart = separations(rows)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        Path(arguments.table).write_text(table(rows, _run_note(), apart))

    print(f"{'case':<22} {'kit':>4} {'compacted':>9} {'sites':>5} {'met1 um2':>8} {'cpu s':>6}  status")
    unlisted, stale = [], []
    for row in rows:
        key = PENDING_KEY[row["kind"]].format(name=row["case"])
        miss = row["status"] != "pass"
        note = ""
        if miss:
            note = "listed miss" if key in keys else "MISS NOT LISTED"
            if key not in keys:
                unlisted.append(key)
        elif key in keys:
            note = "passes but still listed"
            stale.append(key)
        print(f"{row['case']:<22} {_cell(row.get('kit_sites')):>4} "
              f"{_cell(row.get('compacted_sites')):>9} {_cell(row.get('sites')):>5} "
              f"{_cell(row.get('met1_area_um2')):>8} {_cell(row['seconds']):>6}  {row['status']} {note}")
        if miss:
            print(f"{'':<22} cause: {row['cause']}")
    for key in unlisted:
        print(f"error: {key} misses and is not on {arguments.pending}", file=sys.stderr)
    for key in stale:
        print(f"error: {key} is on {arguments.pending} but passes; remove the row", file=sys.stderr)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
