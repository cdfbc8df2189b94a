"""The bias block's currents against its resistors, from ngspice runs of the netlister's own bias block.

The sizing's device tables hold every device with its body at its source,
but the constant-gm cell's wide nfet sits on vss with its source raised by
I R, which costs it about a quarter of its current at tt, and the flat
source's follower sits on its resistor.  These tables hold the whole block
instead, the constant-gm cell and the flat source with its resistor
FLAT_RATIO times the cell's, at every process, temperature and supply of
the design.
"""

import math
import queue
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit as kits
from . import tables as device_tables

COLUMNS = ("vdd", "ohm", "current", "vgs", "vsg", "flat", "flat_vgs", "supply")
# the resistor is stepped over a factor of 4 each way of the tables' estimate, in equal ratios
STEPS = 41
SPAN = 4.0
# a source below this current has not started
STARTED = 1e-9


def file_name(process, temp):
    return f"bias_{process}_{device_tables.temp_word(temp)}.csv"


def geometry_note(parts):
    """The cell's sizes as its tables' header note holds them."""
    return " ".join(f"{name} {part.w:g}/{part.l:g}x{part.fingers}" for name, part in sorted(parts.items()))


def deck(process, temp, supplies, parts, ohms, library):
    from . import netlist

    from .buffer import FLAT_RATIO

    cell = netlist.Schematic("bias_cell", ["vdd", "vss", "en", "enb", "nbias", "pbias", "nflat"], "")
    netlist.bias(cell, parts)
    lines = [f"* fusref tables: bias block at {process}",
             f'.lib "{library}" {process}',
             f".temp {temp:g}",
             f".option gmin={device_tables.GMIN:g}",
             f".param rbias={ohms[0]:g} rflat={ohms[0] * FLAT_RATIO:g}"]
    lines += cell.text().splitlines()[1:]
    for index, vdd in enumerate(supplies):
        lines += [f"vdd{index} vdd{index} 0 {vdd:g}",
                  f"xcell{index} vdd{index} 0 vdd{index} 0 nbias{index} pbias{index} nflat{index} bias_cell"]
    names = [f"v(nbias{i}) v(pbias{i}) v(xcell{i}.degenerate) v(nflat{i}) v(xcell{i}.flat_level) i(vdd{i})"
             for i in range(len(supplies))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for ohm in ohms:
        lines += [f"alter @r.xcell{i}.rrbias[resistance] = {ohm:.6g}" for i in range(len(supplies))]
        lines += [f"alter @r.xcell{i}.rrflat[resistance] = {ohm * FLAT_RATIO:.6g}" for i in range(len(supplies))]
        lines += ["op", "wrdata bias.txt " + " ".join(names), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise(process, temp, supplies, parts, guess, folder, kit="sky130A"):
    """Rows of COLUMNS of the block at one process and temperature, for each supply."""
    from .buffer import FLAT_RATIO

    folder = device_tables.prepare(folder)
    ohms = guess * np.geomspace(1 / SPAN, SPAN, STEPS)
    device_tables.ngspice(deck(process, temp, supplies, parts, ohms, kits.library(kit)), folder, "bias")
    names = [name for i in range(len(supplies))
             for name in (f"v(nbias{i})", f"v(pbias{i})", f"v(xcell{i}.degenerate)", f"v(nflat{i})",
                          f"v(xcell{i}.flat_level)", f"i(vdd{i})")]
    records = device_tables.read_records(folder / "bias.txt", names, len(ohms))
    rows = []
    for index, vdd in enumerate(supplies):
        for ohm, record in zip(ohms, records):
            nbias, pbias, degenerate, nflat, level, supply = record[6 * index: 6 * index + 6]
            rows.append((vdd, float(ohm), degenerate / ohm, nbias, vdd - pbias, level / (ohm * FLAT_RATIO), nflat,
                         -supply))
    check(rows, f"{process}, {temp:g} C")
    return rows


def check(rows, where):
    """Refuses a block whose constant-gm cell or flat source did not start or whose current does not fall as its
    resistor rises."""
    for vdd in sorted({row[0] for row in rows}):
        for column, label in ((2, "constant-gm cell"), (5, "flat source")):
            currents = [row[column] for row in rows if row[0] == vdd]
            if min(currents) <= STARTED:
                raise device_tables.TableError("current", f"the {label} at {where}, {vdd:g} V did not start")
            if any(b >= a for a, b in zip(currents, currents[1:])):
                raise device_tables.TableError("current", f"the {label}'s current at {where}, {vdd:g} V does not "
                                                          f"fall as its resistor rises")


def build(design, folder, runs, jobs, command, simulator):
    """Characterises the cell that the device tables in folder size, at every (process, temp) of the design."""
    from . import buffer

    library = buffer.Library(folder, design.kit)
    parts, guess = buffer.bias_geometry(library, design.conditions[0])
    pairs = device_tables.condition_pairs(design.conditions)
    supplies = {pair: sorted({c.vdd for c in design.conditions if (c.process, float(c.temp)) == pair})
                for pair in pairs}
    folders = queue.Queue()
    for number in range(min(jobs, len(pairs))):
        folders.put(Path(runs) / f"bias{number}")

    def task(process, temp):
        worker = folders.get()
        try:
            return characterise(process, temp, supplies[(process, temp)], parts, guess, worker, design.kit)
        finally:
            folders.put(worker)

    with ThreadPoolExecutor(max_workers=min(jobs, len(pairs))) as pool:
        results = [future.result() for future in [pool.submit(task, *pair) for pair in pairs]]
    written = []
    for (process, temp), rows in zip(pairs, results):
        path = Path(folder) / file_name(process, temp)
        lines = [f"# written by: {command}",
                 "# device: bias block",
                 f"# kit: {design.kit}",
                 f"# process: {process}",
                 f"# temp: {device_tables.temp_word(temp)}",
                 f"# simulator: {simulator}, .lib sky130.lib.spice {process}, ideal resistors in place of the kit's",
                 f"# cell: {geometry_note(parts)}",
                 f"# values: ohm is the constant-gm cell's resistor and the flat source's is {buffer.FLAT_RATIO} times "
                 "it; current is the wide branch's, V over the resistor; vgs of the diode nfet, vsg of the load pfet; flat is the "
                 "flat source's current, V over its resistor, and flat_vgs its output diode's V_GS; supply is the "
                 "vdd current of the block",
                 ",".join(COLUMNS)]
        lines += [f"{vdd:g},{ohm:.6g},{current:.6g},{vgs:.6f},{vsg:.6f},{flat:.6g},{flat_vgs:.6f},{supply:.6g}"
                  for vdd, ohm, current, vgs, vsg, flat, flat_vgs, supply in rows]
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return written


class BiasTable:
    """The block's currents and its diodes' voltages against the resistor, at one process and temperature."""

    def __init__(self, path, supplies):
        self.path, self.supplies = path, supplies

    def at(self, vdd, ohm):
        """(current, vgs, vsg, flat, flat_vgs, supply) at a supply of the table and a resistance inside its span,
        geometric in the resistance for the currents and linear for the voltages."""
        for known, (ohms, values) in self.supplies.items():
            if abs(known - vdd) < 1e-9:
                break
        else:
            raise device_tables.TableError("vdd", f"{vdd:g} V is not characterised in {self.path}")
        if not ohms[0] <= ohm <= ohms[-1]:
            raise device_tables.TableError("ohm", f"{ohm:.0f} ohm is outside {self.path}'s {ohms[0]:.0f} to "
                                                  f"{ohms[-1]:.0f} ohm")
        place = np.log(ohm)

        def current(column):
            return math.exp(float(np.interp(place, np.log(ohms), np.log(values[:, column]))))

        def voltage(column):
            return float(np.interp(place, np.log(ohms), values[:, column]))

        return current(0), voltage(1), voltage(2), current(3), voltage(4), current(5)

    def resistance(self, vdd, current):
        """The resistance at which the cell carries `current` at a supply of the table."""
        for known, (ohms, values) in self.supplies.items():
            if abs(known - vdd) < 1e-9:
                break
        else:
            raise device_tables.TableError("vdd", f"{vdd:g} V is not characterised in {self.path}")
        falling = values[:, 0]
        if not falling[-1] <= current <= falling[0]:
            raise device_tables.TableError("current", f"{current:g} A is outside {self.path}'s span")
        return math.exp(float(np.interp(math.log(current), np.log(falling[::-1]), np.log(ohms[::-1]))))


def load(process, temp, parts, folder="tables", kit="sky130A"):
    """The committed table of the cell at a process and temperature; refuses one written for other sizes."""
    path = Path(folder) / file_name(process, temp)
    expected = {"device": "bias block", "kit": kit, "process": process, "temp": device_tables.temp_word(temp),
                "cell": geometry_note(parts)}
    rows = device_tables.read_rows(path, expected, COLUMNS, kit)
    supplies = {}
    for vdd in sorted({row[0] for row in rows}):
        block = np.array(sorted(row[1:] for row in rows if row[0] == vdd))
        if len(block) < 2 or np.any(np.diff(block[:, 0]) <= 0) or np.any(np.diff(block[:, 1]) >= 0) \
                or np.any(block[:, 1] <= 0) or np.any(np.diff(block[:, 4]) >= 0) or np.any(block[:, 4] <= 0) \
                or np.any(block[:, 6] <= 0):
            raise device_tables.TableError("table", f"{path}: the current at {vdd:g} V does not fall as the "
                                                    f"resistance rises, or a resistance is given twice")
        if block[:, [1, 4]].min() <= STARTED:
            raise device_tables.TableError("table", f"{path}: a source at {vdd:g} V did not start")
        supplies[vdd] = (block[:, 0], block[:, 1:])
    if not supplies:
        raise device_tables.TableError("table", f"{path} holds no rows")
    return BiasTable(path, supplies)
