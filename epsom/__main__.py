import argparse
import sys
from pathlib import Path

from epsom.geometry import ContactError
from epsom.lef import LefError, write_lef
from epsom.netlist import NetlistError, read
from epsom.place import PlaceError
from epsom.route import RouteError
from epsom.rules import RuleError, load
from epsom.synth import SynthesisError, synthesise

ERRORS = (NetlistError, PlaceError, RouteError, RuleError, SynthesisError, LefError, ContactError)


def directions(netlist, cell, rules):
    subcircuit = read(netlist, cell, rules)
    driven = {net for d in subcircuit.devices for net in d.diffusion_nets()}
    return {port: "OUTPUT" if port in driven else "INPUT" for port in subcircuit.ports}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epsom")
    commands = parser.add_subparsers(dest="command", required=True)
    synth = commands.add_parser("synth", help="netlist to GDS and a JSON report")
    synth.add_argument("netlist")
    synth.add_argument("--cell", required=True)
    synth.add_argument("--out", required=True)
    synth.add_argument("--generator", help="generator file (default: NETLIST with .toml)")
    lef = commands.add_parser("lef", help="LEF abstract of a synthesised GDS")
    lef.add_argument("gds")
    lef.add_argument("--cell", required=True)
    lef.add_argument("--netlist", required=True, help="schematic, for pin directions")
    lef.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        rules = load()
        if arguments.command == "synth":
            report, gds = synthesise(arguments.netlist, arguments.cell, arguments.out,
                                     arguments.generator, rules)
            print(f"{arguments.cell}: {report['width_sites']} sites, {gds}")
            for widening in report["widenings"]:
                print(f"  widened to {widening['sites']} sites: {widening['cause']}")
        else:
            write_lef(arguments.gds, arguments.cell, Path(arguments.out), rules,
                      directions(arguments.netlist, arguments.cell, rules))
            print(f"{arguments.cell}: {arguments.out}")
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
