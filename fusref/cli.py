"""Command line of fusref."""

import argparse
import shlex
import sys
from pathlib import Path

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
    loading = commands.add_parser("load", help="charge that each edge of the DAC draws from vref, for a ramp or a sine")
    loading.add_argument("design", help="design file, such as designs/sar10.toml")
    inputs = loading.add_mutually_exclusive_group()
    inputs.add_argument("--ramp", type=int, metavar="N", help="ramp of N conversions (default sizing.ramp_conversions)")
    inputs.add_argument("--sine", type=int, nargs=2, metavar=("N", "M"), help="coherent sine of N points and M cycles")
    loading.add_argument("--set", action="append", default=[], metavar="SECTION.KEY=VALUE",
                         help="override a value of the design file, such as converter.clock='10 MHz'")
    loading.add_argument("--out", metavar="FILE.csv", help="write the table of every edge")
    characterising = commands.add_parser("tables", help="device tables of nfet_01v8 and pfet_01v8 from ngspice")
    characterising.add_argument("design", help="design file whose conditions set the processes and temperatures")
    characterising.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side")
    characterising.add_argument("--folder", default="tables", help="folder of the CSV tables")
    sizing = commands.add_parser("size", help="size the reference buffer and decoupling of a design at every condition")
    sizing.add_argument("design", help="design file, such as designs/sar10.toml")
    sizing.add_argument("--set", action="append", default=[], metavar="SECTION.KEY=VALUE",
                        help="override a value of the design file")
    sizing.add_argument("--out", default="build/sizing/refbuf.json", help="sizing result (default %(default)s)")
    modelling = commands.add_parser("model", help="reference error at every decision instant of a sized design")
    modelling.add_argument("design", help="design file, such as designs/sar10.toml")
    modelling.add_argument("--sizing", default="build/sizing/refbuf.json", help="sizing result (default %(default)s)")
    runs = modelling.add_mutually_exclusive_group()
    runs.add_argument("--ramp", type=int, metavar="N", help="ramp of N conversions (default sizing.ramp_conversions)")
    runs.add_argument("--sine", type=int, nargs=2, metavar=("N", "M"), help="coherent sine of N points and M cycles")
    modelling.add_argument("--condition", action="append", default=[], metavar="NAME",
                           help="a corner or crossing of the design (default every one)")
    modelling.add_argument("--set", action="append", default=[], metavar="SECTION.KEY=VALUE",
                           help="override a value of the design file")
    modelling.add_argument("--calibration", metavar="FILE.json",
                           help="G_m, p2 and C_D of each condition from fusref calibrate, in place of the tables' (DR14)")
    netlisting = commands.add_parser("netlist", help="schematics of the reference buffer and the DAC's switch bank")
    netlisting.add_argument("design", help="design file, such as designs/sar10.toml")
    netlisting.add_argument("--sizing", default="build/sizing/refbuf.json", help="sizing result (default %(default)s)")
    netlisting.add_argument("--out-dir", default="build/cells", help="folder of the netlists (default %(default)s)")
    netlisting.add_argument("--resistors-at", metavar="CONDITION",
                            help="scale every res_xhigh_po of refbuf by the kit's temperature factor at a condition, "
                                 "which ngspice drops (DR13), for the own runs that stand in for it")
    stimulating = commands.add_parser("stimulus", help="PWL switch controls and timeline of a converting bench")
    stimulating.add_argument("design", help="design file, such as designs/sar10.toml")
    stimulating.add_argument("--bench", required=True, help="bench whose stimulus is written, such as wake")
    stimulating.add_argument("--set", action="append", default=[], metavar="SECTION.KEY=VALUE",
                             help="override a value of the design file")
    stimulating.add_argument("--sizing", default="build/sizing/refbuf.json",
                             help="sizing result, whose model ranks the worst conversions of sar (default %(default)s)")
    stimulating.add_argument("--out-dir", default="build/stimulus", help="folder of the files (default %(default)s)")
    calibrating = commands.add_parser("calibrate", help="G_m, p2 and C_D of the netlisted buffer from ngspice (DR14)")
    calibrating.add_argument("design", help="design file, such as designs/sar10.toml")
    calibrating.add_argument("--sizing", default="build/sizing/refbuf.json", help="sizing result (default %(default)s)")
    calibrating.add_argument("--netlist", default="build/cells/refbuf.spice", help="netlist (default %(default)s)")
    calibrating.add_argument("--decap", default="cells/decap.spice", help="decap cell (default %(default)s)")
    calibrating.add_argument("--out", default="build/sizing/calibration.json", help="result (default %(default)s)")
    calibrating.add_argument("--runs", default="build/calibrate", help="folder of the runs (default %(default)s)")
    calibrating.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side")
    calibrating.add_argument("--condition", action="append", default=[], metavar="NAME",
                             help="a corner or crossing of the design (default every one)")
    calibrating.add_argument("--compare", action="store_true", help="print the sizing's estimates against the runs")
    crossing = commands.add_parser("crossings", help="figures of make crossings' runs against their limits, a line a "
                                                     "condition and a law of res_xhigh_po",
                                   description="The exit status is 1 while a binding figure misses its limit, and 2 "
                                               "for a run folder or figure that cannot be read.")
    crossing.add_argument("--config", default="signoff/crossings.toml",
                          help="configuration whose corners, those it includes and its own, are the conditions "
                               "(default %(default)s)")
    crossing.add_argument("--runs", default="build/crossings", help="folder of the runs (default %(default)s)")
    crossing.add_argument("--list", action="store_true",
                          help="print the conditions, refused unless they are the design file's, and read "
                               "no run")
    crossing.add_argument("--design", default="designs/sar10.toml",
                          help="design file that --list holds the conditions to, and whose out_of_reach conditions "
                               "--worst leaves out (default %(default)s)")
    crossing.add_argument("--worst", metavar="ROW",
                          help="print the condition at which a row's figure is worst under ngspice's law, among those "
                               "that the design file does not put out of reach")
    return top


def refusals():
    """The errors of the sizing and the model that name a field and end a command with exit status 2."""
    from . import buffer, design, kit, load, model, sizing, tables

    from . import calibrate, switches

    return (design.DesignError, load.LoadError, tables.TableError, kit.KitError, buffer.BufferError,
            model.ModelError, sizing.SizingError, calibrate.CalibrationError, switches.SwitchError)


def run_size(args, words):
    import json

    from . import design as designs, sizing

    try:
        design = designs.load(args.design, args.set)
        if Path(args.out).suffix != ".json":
            raise sizing.SizingError("--out", f"{args.out} is not a .json file")
        result = sizing.size(design, log=lambda line: print(f"size: {line}", flush=True))
        data = sizing.summary(result, "python3 -m fusref " + shlex.join(words))
    except refusals() as error:
        print(f"fusref: error: {error}", file=sys.stderr)
        return 2
    for line in sizing.report(data):
        print(line)
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {path}")
    return 0


def run_model(args):
    import json
    import time

    from . import design as designs, load, sizing

    try:
        design = designs.load(args.design, args.set)
        data = sizing.read_result(args.sizing, design)
        design = sizing.sized(design, data)
        context = sizing.Context(design)
        if args.sine:
            inputs, name = load.sine(args.sine[0], args.sine[1], design.vref), f"sine of {args.sine[0]} points"
        else:
            count = design.sizing.ramp_conversions if args.ramp is None else args.ramp
            inputs, name = load.ramp(count, design.vref), f"ramp of {count} conversions"
        chosen = sizing.pick_conditions(context, args.condition)
        started = time.process_time()
        measured = None
        if args.calibration:
            from . import calibrate
            measured = calibrate.measured_rows(args.calibration, design, [c.name for c in context.conditions],
                                               json.loads(Path(args.sizing).read_text()))
        lines = sizing.model_report(context, data, inputs, chosen, measured)
        spent = time.process_time() - started
    except refusals() as error:
        print(f"fusref: error: {error}", file=sys.stderr)
        return 2
    print(f"model of {args.sizing} on a {name}")
    for line in lines:
        print(line)
    print(f"model time {spent:.2f} s of processor")
    return 0


def run_tables(args):
    from . import design as designs
    from . import kit, tables

    words = [args.design] + (["--folder", args.folder] if args.folder != "tables" else [])
    command = "python3 -m fusref tables " + " ".join(words)
    try:
        paths = tables.build(args.design, args.jobs, args.folder, command=command)
    except (designs.DesignError, tables.TableError, kit.KitError) as error:
        print(f"fusref: error: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    return 0


def run_load(args, words):
    from . import design as designs
    from . import load

    try:
        design = designs.load(args.design, args.set)
        if args.sine:
            inputs = load.sine(args.sine[0], args.sine[1], design.vref)
        else:
            inputs = load.ramp(design.sizing.ramp_conversions if args.ramp is None else args.ramp, design.vref)
        if args.out is not None and (Path(args.out).suffix != ".csv" or not Path(args.out).parent.is_dir()):
            raise load.LoadError("--out", f"{args.out} is not a .csv file in a folder that exists")
        result = load.sequence(design, inputs)
    except (designs.DesignError, load.LoadError) as error:
        print(f"fusref: error: {error}", file=sys.stderr)
        return 2
    for line in load.summary(design, result):
        print(line)
    if args.out is not None:
        load.write_table(args.out, design, result, "python3 -m fusref " + shlex.join(words))
        print(f"wrote {args.out}")
    return 0


def run_netlist(args, words):
    from . import design as designs, netlist, sizing

    try:
        design = designs.load(args.design)
        data = sizing.read_result(args.sizing, design)
        design = sizing.sized(design, data)
        sized_folders = (Path("build/cells").resolve(), Path("cells").resolve())
        if args.resistors_at and Path(args.out_dir).resolve() in sized_folders:
            raise netlist.NetlistError("--out-dir", f"{args.out_dir} holds the netlists as sized; a scaled copy goes "
                                                    f"elsewhere")
        # the folder is left out of the command that the netlists name, so the committed copies equal a fresh build
        named = ["netlist", args.design] + ([] if args.sizing == "build/sizing/refbuf.json" else ["--sizing", args.sizing])
        if args.resistors_at:
            named += ["--resistors-at", args.resistors_at]
        paths = netlist.write(design, data, "python3 -m fusref " + shlex.join(named), args.out_dir,
                              args.resistors_at)
    except (netlist.NetlistError,) + refusals() as error:
        print(f"fusref: error: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    return 0


def run_stimulus(args):
    from . import design as designs, sizing, stimulus

    # the folder is left out of the command, so that the committed copy equals a fresh build elsewhere
    words = ["stimulus", args.design, "--bench", args.bench] + [word for entry in args.set for word in ("--set", entry)]
    if args.bench == "sar" and args.sizing != "build/sizing/refbuf.json":
        words += ["--sizing", args.sizing]
    try:
        design = designs.load(args.design, args.set)
        data = sizing.read_result(args.sizing, design) if args.bench == "sar" else None
        if data is not None:
            design = sizing.sized(design, data)
        made = stimulus.describe(design, args.bench, "python3 -m fusref " + shlex.join(words), data)
        paths = stimulus.write(made, args.out_dir)
    except (stimulus.StimulusError,) + refusals() as error:
        print(f"fusref: error: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    return 0


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(words)
    if args.command == "tables":
        return run_tables(args)
    if args.command == "size":
        return run_size(args, words)
    if args.command == "model":
        return run_model(args)
    if args.command == "load":
        return run_load(args, words)
    if args.command == "stimulus":
        return run_stimulus(args)
    if args.command == "netlist":
        return run_netlist(args, words)
    if args.command == "calibrate":
        from . import calibrate
        return calibrate.run_command(args, words, refusals())
    if args.command == "crossings":
        from . import crossings
        return crossings.run_command(args, refusals())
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
