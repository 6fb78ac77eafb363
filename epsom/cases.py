import argparse
import json
import sys
import time
from pathlib import Path

from epsom.__main__ import ERRORS, directions
from epsom.lef import write_lef
from epsom.rules import load
from epsom.synth import synthesise

PENDING_KEY = {"case": "synthesis:case:{name}", "cell": "synthesis:cell:{name}"}


def listed(pending):
    """Keys of the project's own rows on the pending list."""
    keys = set()
    for line in Path(pending).read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def run_case(netlist, out, rules):
    cell = netlist.stem
    start = time.process_time()
    try:
        report, gds = synthesise(netlist, cell, out / "gds", netlist.with_suffix(".toml"), rules)
        (out / "lef").mkdir(parents=True, exist_ok=True)
        write_lef(gds, cell, out / "lef" / f"{cell}.lef", rules, directions(netlist, cell, rules))
    except ERRORS as error:
        return {"case": cell, "kind": "case", "status": "error", "cause": str(error),
                "seconds": round(time.process_time() - start, 1)}
    return judged(report, "case", round(time.process_time() - start, 1))


def judged(report, kind, seconds):
    """A row for one synthesis report: a miss where the cell is wider than its compaction."""
    row = {"case": report["cell"], "kind": kind, "sites": report["width_sites"],
           "compacted_sites": report["compacted_sites"],
           "met1_area_um2": report["router"]["met1_area_um2"], "seconds": seconds,
           "status": "pass"}
    if report["width_sites"] > report["compacted_sites"]:
        row["status"] = "wider"
        row["cause"] = "; ".join(w["cause"] for w in report["widenings"])
    return row


def cell_rows(folder):
    """Rows for the library's cells from the reports that their synthesis wrote."""
    reports = sorted(folder.glob("*.json"))
    if not reports:
        raise ValueError("no synthesis reports")
    return [judged(json.loads(path.read_text()), "cell", "-") for path in reports]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epsom.cases")
    parser.add_argument("folder", help="folder of NAME.cdl and NAME.toml cases")
    parser.add_argument("--out", required=True)
    parser.add_argument("--pending", required=True, help="the pending list that names each miss")
    parser.add_argument("--reports", help="folder of synthesis reports of the library's cells, "
                                          "judged the same way")
    arguments = parser.parse_args(argv)

    folder, out = Path(arguments.folder), Path(arguments.out)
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
    rows = [run_case(netlist, out, rules) for netlist in netlists]
    if arguments.reports:
        try:
            rows += cell_rows(Path(arguments.reports))
        except (OSError, ValueError, KeyError) as error:
            print(f"error: {arguments.reports}: {error}", file=sys.stderr)
            return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / "cases.json").write_text(json.dumps(rows, indent=2) + "\n")

    print(f"{'case':<22} {'sites':>5} {'compacted':>9} {'met1 um2':>8} {'cpu s':>6}  status")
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
        print(f"{row['case']:<22} {row.get('sites', '-'):>5} {row.get('compacted_sites', '-'):>9} "
              f"{row.get('met1_area_um2', '-'):>8} {row['seconds']:>6}  {row['status']} {note}")
        if miss:
            print(f"{'':<22} cause: {row['cause']}")
    for key in unlisted:
        print(f"error: {key} misses and is not on {arguments.pending}", file=sys.stderr)
    for key in stale:
        print(f"error: {key} is on {arguments.pending} but passes; remove the row", file=sys.stderr)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
