"""Command line of fusref."""

import argparse
import sys

from . import weights
from .arrays import compile as compiling
from .arrays.rules import ArrayError


def canonical(options):
    words = ["fusref", "array", options.cell]
    for flag in ("bits", "capacitance", "unit", "pitch_x", "pitch_y", "name"):
        value = getattr(options, flag, None)
        if value is not None:
            words += [f"--{flag.replace('_', '-')}", str(value)]
    return " ".join(words)


def parser():
    top = argparse.ArgumentParser(prog="fusref", description="Reference-path tool for a SAR ADC on SKY130.")
    commands = top.add_subparsers(dest="command", required=True)
    array = commands.add_parser("array", help="compile a capacitor array into GDS, SPICE and LEF")
    array.add_argument("cell", choices=["mim_unit", "cdac", "decap"])
    array.add_argument("--bits", type=int, help="DAC resolution (cdac)")
    array.add_argument("--capacitance", help="decoupling capacitance, such as 20p (decap)")
    array.add_argument("--unit", help="capm side in um")
    array.add_argument("--pitch-x", help="unit pitch in um on the axis of the via2 landings (cdac)")
    array.add_argument("--pitch-y", help="unit pitch in um on the other axis (cdac)")
    array.add_argument("--name", help="cell name")
    array.add_argument("--gds-dir", default="build/gds")
    array.add_argument("--spice-dir", default="build/cells")
    array.add_argument("--lef-dir", default="build/lef")
    linear = commands.add_parser("weights", help="DAC weights and DNL from an extracted netlist")
    linear.add_argument("netlist")
    linear.add_argument("--bits", type=int, required=True)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    if args.command == "weights":
        try:
            lines = weights.report(args.netlist, args.bits)
        except weights.NetlistError as error:
            print(f"fusref: error: {error}", file=sys.stderr)
            return 2
        for line in lines:
            print(line)
        return 0
    if args.command == "array":
        if args.cell == "cdac" and args.bits is None:
            parser().error("argument --bits: required for cdac")
        if args.cell == "decap" and args.capacitance is None:
            parser().error("argument --capacitance: required for decap")
        if args.cell != "cdac" and (args.bits is not None or args.pitch_x is not None or args.pitch_y is not None):
            parser().error("arguments --bits, --pitch-x and --pitch-y: only for cdac")
        if args.cell != "decap" and args.capacitance is not None:
            parser().error("argument --capacitance: only for decap")
        try:
            cell = compiling.describe(args, canonical(args))
        except ArrayError as error:
            print(f"fusref: error: {error}", file=sys.stderr)
            return 2
        cell, paths = compiling.write_views(cell, args.gds_dir, args.spice_dir, args.lef_dir)
        for line in cell.report:
            print(f"{cell.name}: {line}")
        for path in paths:
            print(f"{cell.name}: wrote {path}")
    return 0
