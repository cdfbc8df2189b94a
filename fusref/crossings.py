"""The benches' figures at every condition of the design against their limits, from make crossings."""

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import design as designs

# the benches of the ngspice-law runs, and the figures that the kit-law runs tabulate
BENCHES = ("sar", "sine", "wake", "loop")
KIT_FIGURES = ("sar.ref_error_mv", "sar.active_ua", "wake.settle_us", "wake.sleep_ua")
LAWS = ("ngspice", "kit")
VALUES = Path("spec") / "values.csv"
HEADER = ["row", "where", "value", "unit", "netlist"]
# a kit-law line has no cell for a figure that its runs leave out
LEFT_OUT = "-"
NOTES = (
    "The ngspice law keeps every res_xhigh_po without its temperature factor, which ngspice drops (DR13).",
    "The kit law scales every res_xhigh_po of refbuf by the kit's factor at the condition and runs wake and sar only, "
    "and a dash marks a figure that it leaves out.",
    "The model_error_pct of a kit-law run compares the model of the ngspice law with another circuit, so it is not "
    "tabulated there.",
)


class CrossingsError(ValueError):
    """A configuration or run folder that the table refuses, naming the field at fault."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


@dataclass(frozen=True)
class Limit:
    """A [[spec]] row: its figure BENCH.NAME, its bounds in the bench's unit and whether it gates nothing."""

    row: str
    figure: str
    least: float | None
    most: float | None
    unit: str
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        """How far inside its bounds a value lies, below 0 outside, as sign-off takes it."""
        return min(sign * (value - bar) for sign, bar in ((1, self.least), (-1, self.most)) if bar is not None)

    def met(self, value):
        return self.margin(value) >= 0

    def text(self):
        if self.least is not None and self.most is not None:
            words = f"from {self.least:g} to {self.most:g}"
        elif self.most is not None:
            words = f"at most {self.most:g}"
        else:
            words = f"at least {self.least:g}"
        return words + ", stretch" * self.stretch


@dataclass(frozen=True)
class Line:
    """The figures of one condition and one law, by row name."""

    condition: str
    law: str
    values: dict


# configuration

def chain(path, seen=()):
    """The TOML tables of a configuration and of every file it includes, the named file first."""
    path = Path(path)
    if path in seen:
        raise CrossingsError("include", f"{path} includes itself")
    data = designs.read_toml(path, "--config" if not seen else "include")
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise CrossingsError("include", f"{path}: include is not a file name or a list of them")
    found = [(path, data)]
    for name in included:
        found += chain(name, seen + (path,))
    return found


def read_config(path):
    """The corners of the files that a configuration includes and then its own [[corner]] tables, in order, and the
    [[spec]] rows of it and its includes that a run without samples judges, by row name."""
    files = chain(path)
    own = files[0][1].get("corner", [])
    if not isinstance(own, list) or not own:
        raise CrossingsError("corner", f"{path} adds no [[corner]] tables, so there is no condition beyond the "
                                       f"included corners to tabulate")
    inherited = [row for _, data in reversed(files[1:]) for row in data.get("corner", [])]
    conditions = []
    for number, row in enumerate(inherited + own):
        name = row.get("name") if isinstance(row, dict) else None
        conditions.append(designs.condition(row, f"corner.{name if isinstance(name, str) else number}", "corner"))
    names = [item.name for item in conditions]
    for name in names:
        if names.count(name) > 1:
            raise CrossingsError(f"corner.{name}", f"{path} and the files it includes name the condition twice")
    limits, rows = {}, set()
    for where, data in files:
        for number, row in enumerate(data.get("spec", [])):
            limit = read_limit(row, where, number)
            rows.add(limit.row)
            if limit.bench in BENCHES and not row.get("samples"):
                limits[limit.row] = limit
    for figure in KIT_FIGURES:
        if not any(limit.figure == figure for limit in limits.values()):
            raise CrossingsError(figure, f"no [[spec]] row without samples of {path} or its includes judges it")
    return conditions, limits, rows


def read_limit(row, path, number):
    """A [[spec]] row as a Limit, refusing one without a name, a figure BENCH.NAME or a bound."""
    name = row.get("name") if isinstance(row, dict) else None
    if not isinstance(name, str) or not name:
        raise CrossingsError(f"spec.{number}", f"{path}: a [[spec]] row needs a name")
    figure, unit = row.get("figure"), row.get("unit", "")
    if not isinstance(figure, str) or figure.count(".") != 1 or not all(figure.split(".")):
        raise CrossingsError(f"spec.{name}.figure", f"{path}: {figure!r} is not BENCH.NAME")
    if not isinstance(unit, str):
        raise CrossingsError(f"spec.{name}.unit", f"{path}: {unit!r} is not a unit")
    bounds = [None if row.get(key) is None else designs.number(row[key], f"spec.{name}.{key}") for key in ("min", "max")]
    if bounds == [None, None]:
        raise CrossingsError(f"spec.{name}", f"{path}: the row has neither min nor max")
    stretch = row.get("stretch", False)
    if not isinstance(stretch, bool):
        raise CrossingsError(f"spec.{name}.stretch", f"{path}: {stretch!r} is not true or false")
    return Limit(name, figure, bounds[0], bounds[1], unit, stretch)


def listed(config, design_path):
    """The configuration's conditions, refused unless they are the design file's conditions with the same process,
    supply, temperature and passives."""
    conditions, _, _ = read_config(config)
    crossings = {item.name: item for item in designs.load(design_path).conditions}
    for item in conditions:
        if item.name not in crossings:
            raise CrossingsError(f"corner.{item.name}", f"{config} has it, and {design_path} has no such condition")
        other = crossings[item.name]
        for key in ("process", "vdd", "temp", "passives"):
            if getattr(item, key) != getattr(other, key):
                raise CrossingsError(f"corner.{item.name}.{key}", f"{getattr(item, key)!r} in {config} against "
                                                                  f"{getattr(other, key)!r} in {design_path}")
    missing = [name for name in crossings if name not in {item.name for item in conditions}]
    if missing:
        raise CrossingsError("corner", f"{config} lacks the conditions {', '.join(missing)} of {design_path}")
    # in the design file's order, whichever configuration, included or including, names each
    return list(crossings)


# run folders

def folders(runs, conditions):
    """(law, condition names, folder) of each signoff sim run that make crossings leaves under runs."""
    runs = Path(runs)
    return [("ngspice", conditions, runs / "ngspice")] + [("kit", [name], runs / "kit" / name / "sim")
                                                         for name in conditions]


def read_values(folder, conditions, limits, rows):
    """{(row, condition): [values]} of the rows in limits, from the values.csv that signoff sim left in folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CrossingsError("--runs", f"{folder}: no such folder; make crossings writes it")
    path = folder / VALUES
    if not path.is_file():
        raise CrossingsError("--runs", f"{folder} holds no {VALUES}, so signoff sim did not finish there")
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CrossingsError("--runs", f"{path}: cannot be read ({error})") from None
    if not lines or lines[0] != HEADER:
        raise CrossingsError("--runs", f"{path}: the header is not {','.join(HEADER)}")
    found = {}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(HEADER):
            raise CrossingsError("--runs", f"{path}:{number}: {len(words)} fields where the header names "
                                           f"{len(HEADER)}")
        row, where, text, unit, _ = words
        if row not in rows:
            raise CrossingsError("row", f"{path}:{number}: {row!r} is not a [[spec]] row of the configuration")
        if where not in conditions:
            raise CrossingsError("where", f"{path}:{number}: {where!r} is not a condition of this folder, which "
                                          f"holds {', '.join(conditions)}")
        if row not in limits:
            continue
        limit = limits[row]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CrossingsError(limit.figure, f"{path}:{number}: {text!r} at {where} is not a finite number")
        if unit != limit.unit:
            raise CrossingsError(limit.figure, f"{path}:{number}: the unit is {unit!r}, where row {row} gives "
                                               f"{limit.unit!r}")
        found.setdefault((row, where), []).append(value)
    return found


def read_folder(law, conditions, folder, limits, rows):
    """A Line for each condition of one run folder, with the worst value of each figure that the law tabulates."""
    chosen = {name: limit for name, limit in limits.items()
              if law == "ngspice" or limit.figure in KIT_FIGURES}
    found = read_values(folder, conditions, chosen, rows)
    path = Path(folder) / VALUES
    for where in conditions:
        if not any(key[1] == where for key in found):
            raise CrossingsError(where, f"{path} has no line at this condition, so no bench ran there")
    for name, limit in chosen.items():
        if not any((name, where) in found for where in conditions):
            raise CrossingsError(limit.figure, f"{path} has no value of row {name} at any condition, so one of its "
                                               f"runs gave none; signoff sim names the run under the row")
    lines = []
    for where in conditions:
        values = {}
        for name, limit in chosen.items():
            if (name, where) not in found:
                raise CrossingsError(limit.figure, f"{path} has no value of row {name} at {where}; its run is under "
                                                   f"{Path(folder) / 'spec' / limit.bench / where}")
            values[name] = min(found[name, where], key=limit.margin)
        lines.append(Line(where, law, values))
    return lines


def collect(config, runs):
    """The limits and every Line of the runs, the ngspice law and then the kit law at each condition in order."""
    conditions, limits, rows = read_config(config)
    names = [item.name for item in conditions]
    lines = []
    for law, chosen, folder in folders(runs, names):
        lines += read_folder(law, chosen, folder, limits, rows)
    lines.sort(key=lambda line: (names.index(line.condition), LAWS.index(line.law)))
    return limits, lines


# table

def worst(limit, lines):
    """The line whose value of limit's row lies furthest outside or least inside its bounds, the first of equals."""
    held = [line for line in lines if limit.row in line.values]
    return min(held, key=lambda line: limit.margin(line.values[limit.row]))


def worst_condition(limits, lines, row, out_of_reach=()):
    """The condition at which a row's figure is worst under ngspice's law, leaving out the conditions out of reach."""
    if row not in limits:
        raise CrossingsError("--worst", f"no [[spec]] row {row} without samples")
    limit = limits[row]
    chosen = [line for line in lines if line.law == "ngspice" and line.condition not in out_of_reach
              and limit.row in line.values]
    if not chosen:
        raise CrossingsError("--worst", f"the runs hold no figure of {row} at a condition within reach")
    return worst(limit, chosen).condition


def cell(limit, line):
    if limit.row not in line.values:
        return LEFT_OUT
    value = line.values[limit.row]
    return f"{value:.5g} {'met' if limit.met(value) else 'missed'}"


def report(limits, lines):
    """The table's lines: a line for each condition and law, then the worst condition of each figure."""
    columns = list(limits.values())
    head = [["condition", "law"] + [limit.figure for limit in columns],
            ["limit", ""] + [limit.text() for limit in columns]]
    body = [[line.condition, line.law] + [cell(limit, line) for limit in columns] for line in lines]
    widths = [max(len(row[k]) for row in head + body) for k in range(len(head[0]))]
    text = ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in head + body]
    text += ["", "worst condition of each figure"]
    rows = [["figure", "limit", "worst", "condition", "law", "status"]]
    missed = []
    for limit in columns:
        line = worst(limit, lines)
        value = line.values[limit.row]
        status = "met" if limit.met(value) else "missed"
        if status == "missed" and not limit.stretch:
            missed.append(limit.figure)
        rows.append([limit.figure, limit.text(), f"{value:.5g}", line.condition, line.law,
                     status + " (stretch)" * limit.stretch])
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    text += ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]
    text += [""] + list(NOTES)
    if missed:
        text.append(f"{len(missed)} of {sum(not limit.stretch for limit in columns)} binding figures miss their "
                    f"limits at one condition or more, {', '.join(missed)}.")
    else:
        text.append("Every binding figure meets its limit at every condition and in both laws.")
    return text, missed


def run_command(args, refusals):
    try:
        if args.list:
            names = listed(args.config, args.design)
        else:
            limits, lines = collect(args.config, args.runs)
    except (CrossingsError,) + refusals as error:
        print(f"fusref: error: {error}", file=sys.stderr)
        return 2
    if args.list:
        print(" ".join(names))
        return 0
    if args.worst:
        try:
            print(worst_condition(limits, lines, args.worst, designs.load(args.design).sizing.out_of_reach))
        except (CrossingsError,) + refusals as error:
            print(f"fusref: error: {error}", file=sys.stderr)
            return 2
        return 0
    text, missed = report(limits, lines)
    for line in text:
        print(line)
    return 1 if missed else 0
