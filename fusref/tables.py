"""Device tables of nfet_01v8 and pfet_01v8 at the design's conditions: the ngspice characterisation and the reader.

A table holds, per um of width, the drain current, g_m, g_ds and the total gate
capacitance C_gg of one finger of FINGER_WIDTH at each length, over a uniform
V_GS grid and a few V_DS values, with source and body together.  The pfet's
table holds magnitudes (V_SG, V_SD, |I_D|).  g_m, g_ds and C_gg come from a
small AC run at each bias, taken at the terminals of the kit's subcircuit: the
BSIM4 instance values that ngspice can save leave out the overlap capacitances
(about 2.4 fF of 12.2 fF for an nfet 5 um by 0.35 um at V_GS 0.9 V) and the
model's source and drain diffusion resistance.  The runs set gmin to 1e-15 S,
so that the 1 pA per volt that ngspice's default gmin puts across each drain
junction does not show as off current.

The gate tables hold the DAC's input transmission gate, an nfet and a pfet in
parallel with their bodies on vss and vdd, as the current from the plate into
the input over a grid of both voltages at each supply of the design.
"""

import math
import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design as designs
from . import kit as kits

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.35, 0.5, 1.0)
FINGER_WIDTH = 5.0
VGS = tuple(round(0.02 * step, 2) for step in range(100))
# every 0.1 V from 0.4 to 1.0 V, where the pass device works between the knee and saturation
VDS = (0.0, 0.02, 0.1, 0.25, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 1.8, 1.98)
FREQUENCY = 1e6
GMIN = 1e-15
COLUMNS = ("length_um", "vds", "vgs", "id", "gm", "gds", "cgg")
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
# the drain current of either sign that counts as none at V_DS = 0, in A per um
NO_CURRENT = 1e-15
# the nfet as a source follower with its body on vss: its source over a decade grid of current, for the tail
# node of an input pair, whose sources sit above their bodies
FOLLOWER_GATES = (0.8, 0.9, 1.0, 1.1, 1.2)
FOLLOWER_CURRENTS = tuple(10 ** (-10 + 0.1 * step) for step in range(51))
FOLLOWER_DRAIN = 1.5
FOLLOWER_COLUMNS = ("length_um", "vg", "id", "vs")
# the input transmission gate of a bottom plate: an nfet and a pfet of FINGER_WIDTH each from vin to the plate, with
# their bodies on vss and vdd, at every input and plate voltage of the converter's span
GATE_DEVICE = "transmission gate"
GATE_INPUTS = tuple(round(0.05 * step, 2) for step in range(21))
GATE_PLATES = tuple(round(0.05 * step, 2) for step in range(21))
GATE_COLUMNS = ("length_um", "vdd", "vin", "vplate", "current")


class TableError(ValueError):
    """A device table or characterisation run that the tool refuses, naming the field at fault."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


def check_device(device):
    if device not in DEVICES:
        raise TableError("device", f"{device!r} is not one of {', '.join(DEVICES)}")
    return device


def check_process(process):
    if process not in designs.PROCESSES:
        raise TableError("process", f"{process!r} is none of the kit's process corners, {', '.join(designs.PROCESSES)}")
    return process


def temp_word(temp):
    """A temperature as the file names write it, -40 as m40."""
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp) or temp != round(temp):
        raise TableError("temp", f"{temp!r} is not a whole number of degrees")
    whole = int(round(temp))
    return f"m{-whole}" if whole < 0 else str(whole)


def file_name(device, process, temp, fingers=1):
    middle = "" if fingers == 1 else f"_nf{fingers}"
    return f"{check_device(device)}{middle}_{check_process(process)}_{temp_word(temp)}.csv"


def follower_name(process, temp):
    return f"nfet_01v8_follower_{check_process(process)}_{temp_word(temp)}.csv"


def gate_name(process, temp):
    return f"gate_{check_process(process)}_{temp_word(temp)}.csv"


def number_text(value):
    """Four significant digits, exponent without padding: 1.234e-5."""
    text = f"{value:.4g}"
    return re.sub(r"e([-+])0*(\d)", lambda match: "e" + match.group(1).replace("+", "") + match.group(2), text)


# characterisation

def condition_pairs(conditions):
    """(process, temp) pairs that a list of conditions uses, in a fixed order."""
    pairs = sorted({(item.process, float(item.temp)) for item in conditions})
    for process, temp in pairs:
        check_process(process)
        temp_word(temp)
    return pairs


@dataclass(frozen=True)
class Group:
    """Instances of one device that share a gate voltage, one pair per length and V_DS, stepped through vgs.

    Of each pair, the first has its gate driven in the AC run (g_m and C_gg), the second its drain (g_ds).
    Voltages are magnitudes, and the pfet's are applied below its grounded source and body.
    """

    device: str
    lengths: tuple
    vds: tuple
    vgs: tuple
    fingers: int = 1


def deck(process, temps, groups, library):
    """Deck that takes every group through its V_GS steps, an operating point and one AC run at each, per temp."""
    lines = [f"* fusref tables: {', '.join(sorted({group.device for group in groups}))} at {process}",
             f'.lib "{library}" {process}',
             f".temp {temps[0]:g}",
             f".option gmin={GMIN:g}"]
    for n, group in enumerate(groups):
        sign = 1 if check_device(group.device) == "nfet_01v8" else -1
        lines += [f"vg_{n} g_{n} 0 dc {sign * group.vgs[0]:g} ac 1", f"vh_{n} h_{n} 0 dc {sign * group.vgs[0]:g} ac 0"]
        for i, length in enumerate(group.lengths):
            for j, vds in enumerate(group.vds):
                tag, size = f"{n}_{i}_{j}", f"w={FINGER_WIDTH * group.fingers:g} l={length:g} nf={group.fingers}"
                lines += [f"va_{tag} da_{tag} 0 dc {sign * vds:g} ac 0",
                          f"vs_{tag} g_{n} ga_{tag} dc 0",
                          f"xa_{tag} da_{tag} ga_{tag} 0 0 sky130_fd_pr__{group.device} {size}",
                          f"vb_{tag} db_{tag} 0 dc {sign * vds:g} ac 1",
                          f"xb_{tag} db_{tag} h_{n} 0 0 sky130_fd_pr__{group.device} {size}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    steps = len(groups[0].vgs)
    for t, temp in enumerate(temps):
        if t:
            lines.append(f"option temp={temp:g}")
        for k in range(steps):
            for n, group in enumerate(groups):
                sign = 1 if group.device == "nfet_01v8" else -1
                lines += [f"alter vg_{n} dc = {sign * group.vgs[k]:g}", f"alter vh_{n} dc = {sign * group.vgs[k]:g}"]
            lines.append("op")
            for n, group in enumerate(groups):
                for i in range(len(group.lengths)):
                    lines.append(f"wrdata operating_{n}_{i}_{t}.txt " + " ".join(operating_vectors(n, i, group)))
            lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            for n, group in enumerate(groups):
                for i in range(len(group.lengths)):
                    lines.append(f"wrdata small_{n}_{i}_{t}.txt " + " ".join(small_vectors(n, i, group)))
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_vectors(n, i, group):
    return [f"i(va_{n}_{i}_{j})" for j in range(len(group.vds))]


def small_vectors(n, i, group):
    names = []
    for j in range(len(group.vds)):
        names += [f"real(i(va_{n}_{i}_{j}))", f"real(i(vb_{n}_{i}_{j}))", f"imag(i(vs_{n}_{i}_{j}))"]
    return names


def read_records(path, names, count):
    """Rows of a file that wrdata appended to count times, each a header of names and one row of numbers."""
    if not path.is_file():
        raise TableError("run", f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if len(lines) != 2 * count:
        raise TableError("run", f"{path} has {len(lines)} lines, not {2 * count}")
    rows = []
    for number, (header, data) in enumerate(zip(lines[0::2], lines[1::2])):
        words = header.split()
        if [word.lower() for word in words[1:]] != [name.lower() for name in names]:
            raise TableError("run", f"{path}:{2 * number + 1}: cannot read the header {header[:80]!r}")
        try:
            values = [float(word) for word in data.split()]
        except ValueError:
            raise TableError("run", f"{path}:{2 * number + 2}: cannot read {data[:80]!r}") from None
        if len(values) != len(names) + 1 or not all(math.isfinite(value) for value in values):
            raise TableError("run", f"{path}:{2 * number + 2}: cannot read {data[:80]!r}")
        rows.append(values[1:])
    return rows


def ngspice(text, folder, name):
    """Run one deck in batch mode in its run folder; any error line or a failed run is refused."""
    (folder / f"{name}.cir").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {done.returncode}"
        raise TableError("run", f"ngspice on {folder / name}.cir: {reason}")


def prepare(folder):
    """An empty run folder with the .spiceinit of a single-threaded run."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def simulate(process, temps, groups, folder, kit="sky130A"):
    """Values per um of every group, indexed [group][temp][step][length][vds] -> (id, gm, gds, cgg).

    g_m, g_ds and C_gg are taken at the terminals of the kit's subcircuit from the AC run, so they
    include the drain and source diffusion resistance of the model, which the BSIM4 instance's own
    gm and gds leave out (about 20 % of the on-resistance of an nfet 5 um by 0.15 um at V_GS 1.8 V).
    """
    check_process(process)
    for temp in temps:
        temp_word(temp)
    if not groups or len({len(group.vgs) for group in groups}) != 1:
        raise TableError("groups", "every group needs the same number of V_GS steps")
    folder = prepare(folder)
    ngspice(deck(process, temps, groups, kits.library(kit)), folder, "bench")
    omega = 2 * math.pi * FREQUENCY
    result = []
    for n, group in enumerate(groups):
        per_temp = []
        for t in range(len(temps)):
            steps = [[None] * len(group.lengths) for _ in group.vgs]
            for i in range(len(group.lengths)):
                operating = read_records(folder / f"operating_{n}_{i}_{t}.txt", operating_vectors(n, i, group),
                                         len(group.vgs))
                small = read_records(folder / f"small_{n}_{i}_{t}.txt", small_vectors(n, i, group), len(group.vgs))
                for k in range(len(group.vgs)):
                    values = []
                    for j in range(len(group.vds)):
                        # ngspice counts a branch current into the source's positive node, and for
                        # either device a rise at the gate or the drain draws current out of that node
                        current = operating[k][j] * (-1 if group.device == "nfet_01v8" else 1)
                        gate, drain, capacitive = small[k][3 * j: 3 * j + 3]
                        values.append(tuple(value / (FINGER_WIDTH * group.fingers)
                                            for value in (current, -gate, -drain, capacitive / omega)))
                    steps[k][i] = values
            per_temp.append(steps)
        result.append(per_temp)
    return result


def characterise(device, process, temp, folder, kit="sky130A", fingers=1):
    """Table rows (length, vds, vgs, id, gm, gds, cgg) per um of one device at one process and temperature, in
    fingers fingers of FINGER_WIDTH each."""
    group = Group(check_device(device), LENGTHS, VDS, VGS, fingers)
    values = simulate(process, [temp], [group], folder, kit)[0][0]
    rows = []
    for i, length in enumerate(LENGTHS):
        for j, vds in enumerate(VDS):
            for k, vgs in enumerate(VGS):
                rows.append((length, vds, vgs) + values[k][i][j])
    check_rows(rows, f"{device} at {process}, {temp:g} C")
    return rows


def follower_deck(process, temp, library):
    """Deck that forces each current per um out of the source of an nfet whose gate and drain are held."""
    lines = [f"* fusref tables: nfet_01v8 as a source follower at {process}",
             f'.lib "{library}" {process}',
             f".temp {temp:g}",
             f".option gmin={GMIN:g}",
             f"vd d 0 dc {FOLLOWER_DRAIN:g}"]
    names = []
    for i, length in enumerate(LENGTHS):
        for j, gate in enumerate(FOLLOWER_GATES):
            tag = f"{i}_{j}"
            lines += [f"vg_{tag} g_{tag} 0 dc {gate:g}",
                      f"x_{tag} d g_{tag} s_{tag} 0 sky130_fd_pr__nfet_01v8 w={FINGER_WIDTH:g} l={length:g} nf=1",
                      f"is_{tag} s_{tag} 0 dc {FOLLOWER_CURRENTS[0] * FINGER_WIDTH:g}"]
            names.append(tag)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for current in FOLLOWER_CURRENTS:
        lines += [f"alter is_{tag} dc = {current * FINGER_WIDTH:g}" for tag in names]
        lines += ["op", "wrdata follower.txt " + " ".join(f"v(s_{tag})" for tag in names), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def characterise_follower(process, temp, folder, kit="sky130A"):
    """Rows (length, vg, id, vs) of the nfet as a source follower at one process and temperature."""
    folder = prepare(folder)
    text, names = follower_deck(process, temp, kits.library(kit))
    ngspice(text, folder, "follower")
    records = read_records(folder / "follower.txt", [f"v(s_{tag})" for tag in names], len(FOLLOWER_CURRENTS))
    rows = []
    for i, length in enumerate(LENGTHS):
        for j, gate in enumerate(FOLLOWER_GATES):
            column = [record[i * len(FOLLOWER_GATES) + j] for record in records]
            # the source falls as more current is forced out of it
            if any(b >= a for a, b in zip(column, column[1:])):
                raise TableError("vs", f"the source of nfet_01v8 L {length:g} um at V_G {gate:g} V does not fall "
                                       f"with its current at {process}, {temp:g} C")
            rows += [(length, gate, current, source) for current, source in zip(FOLLOWER_CURRENTS, column)]
    return rows


def gate_deck(process, temp, vdds, library):
    """Deck that steps the input and the plate of a transmission gate at each length and vdd through their grids."""
    lines = [f"* fusref tables: transmission gate of nfet_01v8 and pfet_01v8 at {process}",
             f'.lib "{library}" {process}',
             f".temp {temp:g}",
             f".option gmin={GMIN:g}",
             f"vin in 0 dc {GATE_INPUTS[0]:g}",
             f"vplate plate 0 dc {GATE_PLATES[0]:g}"]
    names = []
    for m, vdd in enumerate(vdds):
        lines.append(f"vdd_{m} vdd_{m} 0 dc {vdd:g}")
        for i, length in enumerate(LENGTHS):
            tag, size = f"{i}_{m}", f"w={FINGER_WIDTH:g} l={length:g} nf=1"
            # each gate has its own plate source in series, whose branch current ngspice counts from its
            # positive node through it to its negative node: here from the plate into the gate, and on to vin
            lines += [f"vp_{tag} plate p_{tag} dc 0",
                      f"xn_{tag} p_{tag} vdd_{m} in 0 sky130_fd_pr__nfet_01v8 {size}",
                      f"xp_{tag} p_{tag} 0 in vdd_{m} sky130_fd_pr__pfet_01v8 {size}"]
            names.append(f"i(vp_{tag})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for vin in GATE_INPUTS:
        lines.append(f"alter vin dc = {vin:g}")
        for vplate in GATE_PLATES:
            lines += [f"alter vplate dc = {vplate:g}", "op", "wrdata gate.txt " + " ".join(names), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def characterise_gate(process, temp, vdds, folder, kit="sky130A"):
    """Rows (length, vdd, vin, vplate, current) of the transmission gate at one process and temperature, for each
    vdd; the current flows from the plate into vin, per um of the width of each device."""
    check_process(process)
    temp_word(temp)
    if not vdds or list(vdds) != sorted(set(vdds)):
        raise TableError("vdd", f"{list(vdds)!r} are not rising supplies without a repeat")
    folder = prepare(folder)
    text, names = gate_deck(process, temp, vdds, kits.library(kit))
    ngspice(text, folder, "gate")
    records = read_records(folder / "gate.txt", names, len(GATE_INPUTS) * len(GATE_PLATES))
    rows = []
    for i, length in enumerate(LENGTHS):
        for m, vdd in enumerate(vdds):
            for k, vin in enumerate(GATE_INPUTS):
                for j, vplate in enumerate(GATE_PLATES):
                    current = records[k * len(GATE_PLATES) + j][m * len(LENGTHS) + i] / FINGER_WIDTH
                    rows.append((length, vdd, vin, vplate, current))
    check_gate(rows, f"the gate at {process}, {temp:g} C")
    return rows


def check_gate(rows, where):
    """Refuse a gate whose current does not run from the higher of its plate and input to the lower."""
    for length, vdd, vin, vplate, current in rows:
        if vplate != vin and not current * (vplate - vin) > 0:
            raise TableError("current", f"{where}, L {length:g} um, vdd {vdd:g} V, vin {vin:g} V, vplate {vplate:g} V: "
                                        f"{current:g} A/um does not flow from the higher side to the lower")


def check_rows(rows, where):
    """Refuse a characterisation whose signs show a wrong sense or a dead run."""
    for length, vds, vgs, current, gm, gds, cgg in rows:
        point = f"{where}, L {length:g} um, V_DS {vds:g} V, V_GS {vgs:g} V"
        if not cgg > 0:
            raise TableError("cgg", f"{point}: C_gg is {cgg:g} F/um, not positive")
        if vds > 0 and not current > 0:
            raise TableError("id", f"{point}: the drain current is {current:g} A/um, not positive")
        if vds == 0 and abs(current) > NO_CURRENT:
            raise TableError("id", f"{point}: {current:g} A/um flows at V_DS 0")
        # mobility degradation deep in triode and gate-induced drain leakage when off both turn g_m
        # slightly negative, so its sign is held only in saturation at 1 uA/um and more
        if gds < 0 or (vds >= 0.5 and current > 1e-6 and not gm > 0):
            raise TableError("gm", f"{point}: g_m {gm:g} S/um or g_ds {gds:g} S/um is negative")


def simulator_version():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", done.stdout)
    if done.returncode != 0 or not match:
        raise TableError("ngspice", "cannot read the version of ngspice")
    return match.group(0)


def finger_share(fingers):
    """Weight of the two-finger table's step over the one-finger table for a device of n fingers: the kit's devices
    carry more per um in many fingers, and I(n) = I(1) + finger_share(n) (I(2) - I(1)) per um, 2 (1 - 1 / n)."""
    return 2 * (1 - 1 / np.asarray(fingers, dtype=float))


def finger_note(fingers=1):
    return f"w {FINGER_WIDTH:g} um, nf {fingers}, source and body together"


def header(device, process, temp, kit, command, simulator, fingers=1):
    side = "V_SG, V_SD and |I_D|" if device == "pfet_01v8" else "V_GS, V_DS and I_D"
    return [f"# written by: {command}",
            f"# device: {device}",
            f"# kit: {kit}",
            f"# process: {process}",
            f"# temp: {temp_word(temp)}",
            f"# simulator: {simulator}, .lib sky130.lib.spice {process}, .option gmin={GMIN:g}",
            f"# finger: {finger_note(fingers)}",
            f"# values: {side} as magnitudes, per um of width, in V, A/um, S/um and F/um; "
            f"cgg is Im(I_g)/omega at {FREQUENCY / 1e6:g} MHz",
            ",".join(COLUMNS)]


def write_table(path, lines, rows):
    text = "\n".join(lines + [",".join(f"{value:g}" for value in row[:3]) + ","
                              + ",".join(number_text(value) for value in row[3:]) for row in rows])
    path.write_text(text + "\n")


def build(design_path, jobs=1, folder="tables", runs="build/tables", command="", overrides=()):
    """Characterise both devices, the follower and the input transmission gate at every (process, temp) pair of a
    design with jobs ngspice runs side by side.

    Nothing is written to folder unless every run succeeds.
    """
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise TableError("jobs", f"{jobs!r} is not a positive whole number")
    design = designs.load(design_path, overrides)
    kit = design.kit
    kits.library(kit)
    pairs = condition_pairs(design.conditions)
    supplies = {pair: sorted({item.vdd for item in design.conditions if (item.process, float(item.temp)) == pair})
                for pair in pairs}
    simulator = simulator_version()
    # each device again in two fingers, for the current per um of the switch bank's many-finger devices
    kinds = DEVICES + ("follower", "gate") + tuple(f"{device}*2" for device in DEVICES)
    tasks = [(device, process, temp) for process, temp in pairs for device in kinds]
    folders = queue.Queue()
    for number in range(min(jobs, len(tasks))):
        folders.put(Path(runs) / f"worker{number}")

    def task(device, process, temp):
        worker = folders.get()
        try:
            if device == "follower":
                return characterise_follower(process, temp, worker, kit)
            if device == "gate":
                return characterise_gate(process, temp, supplies[(process, temp)], worker, kit)
            name, _, fingers = device.partition("*")
            return characterise(name, process, temp, worker, kit, int(fingers or 1))
        finally:
            folders.put(worker)

    with ThreadPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        futures = [pool.submit(task, *item) for item in tasks]
        results = [future.result() for future in futures]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for (device, process, temp), rows in zip(tasks, results):
        if device == "follower":
            path = folder / follower_name(process, temp)
            lines = header("nfet_01v8", process, temp, kit, command, simulator)[:6]
            lines += [f"# follower: w {FINGER_WIDTH:g} um, nf 1, drain at {FOLLOWER_DRAIN:g} V, gate at vg, body on vss, "
                      f"id forced out of the source, per um of width",
                      ",".join(FOLLOWER_COLUMNS)]
            path.write_text("\n".join(lines + [f"{row[0]:g},{row[1]:g},{number_text(row[2])},{row[3]:.5f}"
                                               for row in rows]) + "\n")
        elif device == "gate":
            path = folder / gate_name(process, temp)
            lines = header(GATE_DEVICE, process, temp, kit, command, simulator)[:6]
            lines += [f"# gate: nfet_01v8 and pfet_01v8 each w {FINGER_WIDTH:g} um, nf 1, from vin to the plate; "
                      f"the nfet's gate at vdd and body on vss, the pfet's gate at 0 and body on vdd",
                      "# values: current from the plate into vin per um of the width of each device, in A/um",
                      ",".join(GATE_COLUMNS)]
            path.write_text("\n".join(lines + [",".join(f"{value:g}" for value in row[:4]) + "," + number_text(row[4])
                                               for row in rows]) + "\n")
        else:
            name, _, fingers = device.partition("*")
            fingers = int(fingers or 1)
            path = folder / file_name(name, process, temp, fingers)
            write_table(path, header(name, process, temp, kit, command, simulator, fingers), rows)
        written.append(path)
    # the constant-gm cell, whose sizes follow from the device tables just written
    from . import bias
    written += bias.build(design, folder, runs, jobs, command, simulator)
    return written


# reader

def between(grid, values, field):
    """Segment index and weight of values on a rising grid; refuses a value off the grid's span."""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise TableError(field, "is not a finite number")
    low, high = grid[0], grid[-1]
    if np.any(values < low - 1e-9) or np.any(values > high + 1e-9):
        outside = values[(values < low - 1e-9) | (values > high + 1e-9)].flat[0]
        raise TableError(field, f"{outside:g} V is outside the table's {low:g} to {high:g} V")
    values = np.clip(values, low, high)
    index = np.clip(np.searchsorted(grid, values, side="right") - 1, 0, len(grid) - 2)
    weight = (values - grid[index]) / (grid[index + 1] - grid[index])
    return index, weight


def blend(low, high, weight, logarithmic):
    """Linear blend, or geometric where both ends are positive when logarithmic."""
    linear = low + (high - low) * weight
    if not logarithmic:
        return linear
    positive = (low > 0) & (high > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        geometric = np.exp(np.log(np.where(positive, low, 1.0)) * (1 - weight)
                           + np.log(np.where(positive, high, 1.0)) * weight)
    return np.where(positive, geometric, linear)


def interpolate(grid, k, s, j, t, logarithmic, rows=()):
    """Values of a (vgs, vds) grid at the segments and weights that between found, V_DS linearly first, then V_GS,
    geometrically where both values are positive; rows, when given, picks a grid of a stack for each point."""
    low = grid[rows + (k, j)] * (1 - t) + grid[rows + (k, j + 1)] * t
    high = grid[rows + (k + 1, j)] * (1 - t) + grid[rows + (k + 1, j + 1)] * t
    return blend(low, high, s, logarithmic)


@dataclass(frozen=True, eq=False)
class DeviceTable:
    """One device at one process and temperature; values per um of width, arrays shaped (vgs, vds) per length."""

    device: str
    process: str
    temp: float
    kit: str
    path: Path
    lengths: tuple
    vgs: np.ndarray
    vds: np.ndarray
    values: dict

    def grid(self, length, name):
        for known in self.lengths:
            if isinstance(length, (int, float)) and not isinstance(length, bool) and abs(length - known) < 1e-9:
                return self.values[name][known]
        raise TableError("length", f"{length!r} um is not characterised in {self.path} "
                                   f"({', '.join(f'{value:g}' for value in self.lengths)} um)")

    def lookup(self, name, length, vgs, vds, logarithmic):
        """V_DS interpolated first, linearly, then V_GS, geometrically where both values are positive."""
        grid = self.grid(length, name)
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        k, s = between(self.vgs, vgs, "vgs")
        j, t = between(self.vds, vds, "vds")
        result = interpolate(grid, k, s, j, t, logarithmic)
        return result if result.ndim else float(result)

    def current(self, length, vgs, vds):
        """Drain current in A per um."""
        return self.lookup("id", length, vgs, vds, True)

    def gm(self, length, vgs, vds):
        """g_m in S per um."""
        return self.lookup("gm", length, vgs, vds, True)

    def gds(self, length, vgs, vds):
        """g_ds in S per um."""
        return self.lookup("gds", length, vgs, vds, True)

    def cgg(self, length, vgs, vds):
        """Total gate capacitance in F per um."""
        return self.lookup("cgg", length, vgs, vds, False)

    def vgs_at(self, length, current_per_um, vds):
        """The V_GS at which the current per um flows at vds, the inverse of current().

        Only the part of the V_GS grid where the current rises without a break up to the top is
        used: below it, leakage that does not follow the gate (a floor, or gate-induced drain
        leakage that falls as V_GS rises) makes the current no measure of V_GS, and a current
        there is refused.
        """
        grid = self.grid(length, "id")
        target, vds = np.broadcast_arrays(np.asarray(current_per_um, dtype=float), np.asarray(vds, dtype=float))
        j, t = between(self.vds, vds, "vds")
        if np.any(vds <= 0):
            raise TableError("vds", "no current flows at V_DS 0, so no V_GS gives one")
        result = np.empty(target.shape)
        for place in np.ndindex(target.shape):
            column = grid[:, j[place]] * (1 - t[place]) + grid[:, j[place] + 1] * t[place]
            falls = np.nonzero(np.diff(column) <= 0)[0]
            start = int(falls[-1]) + 1 if len(falls) else 0
            if start >= len(column) - 1:
                raise TableError("vds", f"the current at {vds[place]:g} V does not rise with V_GS in {self.path}")
            want = target[place]
            if not column[start] <= want <= column[-1]:
                raise TableError("current", f"{want:g} A/um is outside {column[start]:g} to {column[-1]:g} A/um, "
                                            f"where the current rises with V_GS at {vds[place]:g} V in {self.path}")
            k = min(int(np.searchsorted(column[start:], want, side="right")) - 1 + start, len(column) - 2)
            low, high = column[k], column[k + 1]
            if low > 0:
                weight = math.log(want / low) / math.log(high / low)
            else:
                weight = (want - low) / (high - low)
            result[place] = self.vgs[k] + weight * (self.vgs[k + 1] - self.vgs[k])
        return result if result.ndim else float(result)


class Stack:
    """One device's tables at several conditions, read at one point for each table, as each table reads itself."""

    def __init__(self, tables, length, name="id"):
        if not tables:
            raise TableError("tables", "a stack needs one table or more")
        self.vgs, self.vds = tables[0].vgs, tables[0].vds
        for table in tables:
            if table.device != tables[0].device or not (np.array_equal(table.vgs, self.vgs)
                                                        and np.array_equal(table.vds, self.vds)):
                raise TableError("table", f"{table.path} is not of {tables[0].device} on the grid of "
                                          f"{tables[0].path}")
        self.grids = np.array([table.grid(length, name) for table in tables])
        self.rows = (np.arange(len(tables)),)
        self.logarithmic = name != "cgg"

    def at(self, vgs, vds):
        """The value of the n-th table at the n-th V_GS and V_DS."""
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        if vgs.shape != self.rows[0].shape:
            raise TableError("vgs", f"{vgs.size} points for a stack of {self.rows[0].size} tables")
        k, s = between(self.vgs, vgs, "vgs")
        j, t = between(self.vds, vds, "vds")
        return interpolate(self.grids, k, s, j, t, self.logarithmic, self.rows)


def read_rows(path, expected, columns, kit):
    """Rows of numbers of a committed table whose header notes hold the expected values (None: the note is there at
    all), under a line that names its columns."""
    try:
        kits.kit_root(kit)
    except kits.KitError as error:
        raise TableError("kit", str(error).split(": ", 1)[1]) from None
    if not path.is_file():
        raise TableError("table", f"{path}: no such file (python3 -m fusref tables writes it)")
    lines = path.read_text().splitlines()
    notes, at = {}, 0
    while at < len(lines) and lines[at].startswith("#"):
        key, colon, value = lines[at][1:].partition(":")
        if colon:
            notes[key.strip()] = value.strip()
        at += 1
    for key, value in expected.items():
        if key not in notes or (value is not None and notes[key] != value):
            raise TableError(key, f"{path} is written for {key} {notes.get(key)!r}, not {value!r}")
    if at >= len(lines) or lines[at] != ",".join(columns):
        raise TableError("table", f"{path}:{at + 1}: the columns must be {','.join(columns)}")
    data = []
    for number, line in enumerate(lines[at + 1:], at + 2):
        words = line.split(",")
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise TableError("table", f"{path}:{number}: cannot read {line[:80]!r}")
        data.append(values)
    return data


def read_table(path, expected, columns, kit):
    """Rows of a committed table whose header notes hold the expected values (None: the note is there at all),
    sorted on its first three columns, each combination of their values once."""
    data = read_rows(path, expected, columns, kit)
    if not data:
        raise TableError("table", f"{path} holds no rows")
    data = np.array(data)
    axes = [np.array(sorted(set(data[:, k]))) for k in range(3)]
    if any(len(axis) < 2 for axis in axes[1:]) or len(data) != math.prod(len(axis) for axis in axes):
        raise TableError("table", f"{path} does not hold every {', '.join(columns[:3])} once")
    data = data[np.lexsort((data[:, 2], data[:, 1], data[:, 0]))]
    grid = np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1).reshape(-1, 3)
    if not np.array_equal(data[:, :3], grid):
        raise TableError("table", f"{path} does not hold every {', '.join(columns[:3])} once")
    return data, axes


def load(device, process, temp, folder="tables", kit="sky130A", fingers=1):
    """The committed table of a device at a process and temperature, in one finger or in the fingers given."""
    check_device(device)
    check_process(process)
    path = Path(folder) / file_name(device, process, temp, fingers)
    data, (lengths, vds, vgs) = read_table(path, {"device": device, "kit": kit, "process": process,
                                                  "temp": temp_word(temp), "finger": finger_note(fingers)},
                                           COLUMNS, kit)
    lengths = tuple(lengths)
    shape = (len(lengths), len(vds), len(vgs))
    steps = np.diff(vgs)
    if not np.allclose(steps, steps[0], rtol=0, atol=1e-9):
        raise TableError("table", f"{path}: the V_GS grid is not uniform")
    values = {}
    for column, name in enumerate(COLUMNS[3:], 3):
        block = data[:, column].reshape(shape)
        values[name] = {length: np.ascontiguousarray(block[i].T) for i, length in enumerate(lengths)}
    return DeviceTable(device, process, float(temp), kit, path, lengths, vgs, vds, values)


@dataclass(frozen=True, eq=False)
class FollowerTable:
    """The nfet's source against its current per um, with the gate at vg and the body on vss."""

    process: str
    temp: float
    path: Path
    lengths: tuple
    gates: np.ndarray
    currents: np.ndarray
    sources: dict

    def source(self, length, vg, current_per_um):
        """Source voltage, linear in vg and in the logarithm of the current; refuses a point off the grid."""
        for known in self.lengths:
            if isinstance(length, (int, float)) and not isinstance(length, bool) and abs(length - known) < 1e-9:
                grid = self.sources[known]
                break
        else:
            raise TableError("length", f"{length!r} um is not characterised in {self.path}")
        current = np.asarray(current_per_um, dtype=float)
        if np.any(current <= 0):
            raise TableError("current", "a follower carries a positive current")
        k, s = between(np.log10(self.currents), np.log10(current), "current")
        j, t = between(self.gates, np.broadcast_to(np.asarray(vg, dtype=float), current.shape), "vg")
        low = grid[j, k] * (1 - s) + grid[j, k + 1] * s
        high = grid[j + 1, k] * (1 - s) + grid[j + 1, k + 1] * s
        result = low + (high - low) * t
        return result if result.ndim else float(result)


def load_follower(process, temp, folder="tables", kit="sky130A"):
    """The committed follower table of nfet_01v8 at a process and temperature."""
    check_process(process)
    path = Path(folder) / follower_name(process, temp)
    data, (lengths, gates, currents) = read_table(path, {"device": "nfet_01v8", "kit": kit, "process": process,
                                                         "temp": temp_word(temp), "follower": None},
                                                  FOLLOWER_COLUMNS, kit)
    lengths = tuple(lengths)
    shape = (len(lengths), len(gates), len(currents))
    block = data[:, 3].reshape(shape)
    sources = {length: np.ascontiguousarray(block[i]) for i, length in enumerate(lengths)}
    return FollowerTable(process, float(temp), path, lengths, gates, currents, sources)


@dataclass(frozen=True, eq=False)
class GateTable:
    """The input transmission gate's current from the plate into vin per um, arrays shaped (vin, vplate) per
    length and vdd.

    The input and plate grids are the same, so the bilinear current is as antisymmetric as ngspice's and stays
    at the junctions' few fA/um wherever the plate is at the input, on the grid or between its points.
    """

    process: str
    temp: float
    path: Path
    lengths: tuple
    vdds: tuple
    inputs: np.ndarray
    plates: np.ndarray
    currents: dict

    def grid(self, length, vdd):
        """The (vin, vplate) array of currents in A per um at a length and vdd of the table."""
        return self.currents[self.pick(length, vdd)]

    def current(self, length, vdd, vin, vplate):
        """Current in A per um, bilinear in vin and vplate; refuses a point off the grid."""
        vin, vplate = np.broadcast_arrays(np.asarray(vin, dtype=float), np.asarray(vplate, dtype=float))
        k, s = between(self.inputs, vin, "vin")
        j, t = between(self.plates, vplate, "vplate")
        result = interpolate(self.grid(length, vdd), k, s, j, t, False)
        return result if result.ndim else float(result)

    def pick(self, length, vdd):
        picked = []
        for field, value, known, unit in (("length", length, self.lengths, "um"), ("vdd", vdd, self.vdds, "V")):
            match = [item for item in known
                     if isinstance(value, (int, float)) and not isinstance(value, bool) and abs(value - item) < 1e-9]
            if not match:
                raise TableError(field, f"{value!r} {unit} is not characterised in {self.path} "
                                        f"({', '.join(f'{item:g}' for item in known)} {unit})")
            picked.append(match[0])
        return tuple(picked)


def load_gate(process, temp, folder="tables", kit="sky130A"):
    """The committed table of the input transmission gate at a process and temperature."""
    check_process(process)
    path = Path(folder) / gate_name(process, temp)
    data = read_rows(path, {"device": GATE_DEVICE, "kit": kit, "process": process, "temp": temp_word(temp)},
                     GATE_COLUMNS, kit)
    if not data:
        raise TableError("table", f"{path} holds no rows")
    data = np.array(data)
    axes = [np.array(sorted(set(data[:, k]))) for k in range(4)]
    data = data[np.lexsort((data[:, 3], data[:, 2], data[:, 1], data[:, 0]))]
    grid = np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1).reshape(-1, 4)
    if (len(axes[2]) < 2 or not np.array_equal(axes[2], axes[3]) or len(data) != len(grid)
            or not np.array_equal(data[:, :4], grid)):
        raise TableError("table", f"{path} does not hold every length, vdd and the same vin and vplate grid once")
    lengths, vdds = tuple(axes[0]), tuple(axes[1])
    block = data[:, 4].reshape(tuple(len(axis) for axis in axes))
    currents = {(length, vdd): np.ascontiguousarray(block[i, m])
                for i, length in enumerate(lengths) for m, vdd in enumerate(vdds)}
    return GateTable(process, float(temp), path, lengths, vdds, axes[2], axes[3], currents)
