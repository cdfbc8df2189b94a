"""The sized buffer's own operating-point and AC run at each condition, which gives G_m, p2 and C_D (DR14).

One ngspice run a condition takes the netlisted refbuf with its decap cell
at the condition's process, supply, temperature and passives.  The model
header is the process section of the kit's combined library with the
parameter files of the section of the condition's passives in place of the
typical ones, read from the library and never retyped.  ngspice drops the
temperature coefficient of res_xhigh_po (DR13), so each run holds two copies
of the buffer: a scaled one, whose res_xhigh_po lengths (bias resistor, gate
resistor and one-shot resistor) are multiplied by the kit's tc1 and tc2
factor at the condition's temperature as the sizing applies it, and the
netlist as drawn.  The scaled copy is the one compared with the sizing.  Each
copy runs at no DC load and at the sizing's maximum load, a 20 uA sink, so a
run holds four buffers.

The loop is opened without moving its operating point.  An inductor of
1e6 H joins vref_sense to vref, a short at DC and open in the AC runs, and
1 F capacitors tie vref and vref_sense to AC sources.  The operating point
is then the closed loop's own.  The first AC run drives the sense with vref
held, and the current into the holding capacitor is the transconductance
G_m(f) from vref_in - vref_sense to the current that the pass device and the
bleeder deliver into vref.  The second drives vref with the sense held, and
Im(Y) / omega of vref's admittance is C_D, the decap cell, the gate
capacitors and the buffer's own output capacitance.
"""

import json
import math
import re
import shlex
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from . import buffer as circuit
from . import kit as kits
from . import measure
from . import netlist as netlists
from . import sizing
from . import tables

LOADS = (("minimum", 0.0), ("maximum", sizing.MAXIMUM_LOAD_SINK))
COPIES = ("scaled", "unscaled")
# how near the sizing's ngspice-law G_m at a 27 C condition must be to the kit-law estimate
ROOM_LAWS = 1e-3
SUBCIRCUIT = "refbuf"
SCALED_SUBCIRCUIT = "refbuf_scaled"
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po"
# the sweep of both AC runs: from, to and points a decade; it ends 3 times above the highest p2, since past a few
# hundred MHz the 1 F holds leave the solution with noise of 1e-3 of the driven node
SWEEP = (1e3, 3e8, 50)
# far enough from the loop's poles that the opened loop keeps less than 1e-6 of its gain at 1 kHz
CLOSING_INDUCTANCE = 1e6
HOLDING_CAPACITANCE = 1.0
# the sense's capacitor competes only with the closing inductance, so it can be smaller; 1 F there left the held
# sense of ss_cold with 1e-3 of rounding noise near 300 MHz
DRIVE_CAPACITANCE = 1e-3
# the held node of each AC run moves by at most this share of the driven one; ff_room_low's maximum load reads
# 3.8e-4 from 30 MHz, which moves G_m, p2 and C_D by far less than the 3 % they are held to
HELD = 1e-3
# the transconductance at the sweep's start has no more phase than this, in degrees
START_PHASE = 0.5
# the one-pole fit takes the points whose phase has fallen between these, in degrees
FIT_PHASE = (1.0, 20.0)
# the fit of the gate pole and the mirror's lag takes the points whose phase has fallen between these, in degrees,
# and fits them within MIRROR_RESIDUAL degrees; a lag below LAG_FLOOR over the gate pole reads as none
MIRROR_PHASE = (1.0, 60.0)
MIRROR_RESIDUAL = 2.0
LAG_FLOOR = 1e-3
CROSSOVER_ROUNDS = 20
# the sizing's table estimates are held to the run within this share (DR14)
AGREEMENT = 0.03
FIGURES = (("gm_s", "G_m", "mS", 1e3), ("p2_rad_s", "p2", "Mrad/s", 1e-6), ("c_d_f", "C_D", "pF", 1e12))
OPTIONS = ".options reltol=1e-6 vntol=1e-9 abstol=1e-14"
# operating-point currents by the instance that carries them
CURRENTS = (("tail", "xtail", "nfet_01v8"), ("pass", "xpass", "pfet_01v8"), ("bleeder", "xbleeder", "nfet_01v8"),
            ("bias", "xbias_diode", "nfet_01v8"), ("replica", "xreplica_sink", "nfet_01v8"))
SMALL = ("gm", "gate", "held_vref", "y", "held_sense")


class CalibrationError(ValueError):
    """A calibration input, run or run output that the tool refuses, naming the field at fault."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


# model header

def library_sections(path):
    """Logical lines of every .lib section of the kit's combined library, by section name."""
    found, name = {}, None
    for line in kits.logical_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".lib" and len(words) == 2:
            name = words[1]
            found[name] = []
        elif key == ".endl":
            name = None
        elif name is not None:
            found[name].append(line)
    return found


def model_header(process, passives, kit="sky130A"):
    """Lines of the kit's process section with the parameter files of the passives' section.

    The sections of sky130.lib.spice list the same lines in the same order.
    Where the passives' section (ll for low, hh for high) differs from the
    typical one, its line is taken, and elsewhere the process section's, so
    that the header combines parameters_fet of the process with
    parameters_res and parameters_cap of the passives, as the library's own
    sections do.  A line that both change, or a line that is neither .param
    nor .include, is refused.
    """
    if passives not in kits.SECTIONS:
        raise CalibrationError("passives", f"{passives!r} is not one of {', '.join(kits.SECTIONS)}")
    try:
        path = kits.library(kit)
    except kits.KitError as error:
        raise CalibrationError(error.field, str(error).split(": ", 1)[1]) from None
    found = library_sections(path)
    typical_name, passive_name = kits.SECTIONS["typ"], kits.SECTIONS[passives]
    for name in (process, typical_name, passive_name):
        if name not in found:
            raise CalibrationError("kit", f"{path} has no section {name}")
    own, typical, passive = found[process], found[typical_name], found[passive_name]
    if not len(own) == len(typical) == len(passive):
        raise CalibrationError("kit", f"the sections {process}, {typical_name} and {passive_name} of {path} differ "
                                      f"in length, so their lines cannot be matched")
    lines = []
    for line, plain, other in zip(own, typical, passive):
        if other != plain and line != plain:
            raise CalibrationError("kit", f"both {process} and {passive_name} change {plain!r} in {path}")
        chosen = other if other != plain else line
        words = chosen.split()
        if words[0].lower() == ".include" and len(words) == 2:
            target = path.parent / words[1].strip("'\"")
            if not target.is_file():
                raise CalibrationError("kit", f"{path} includes {target}, which is not a file")
            lines.append(f'.include "{target}"')
        elif words[0].lower() == ".param":
            lines.append(chosen)
        else:
            raise CalibrationError("kit", f"cannot take {chosen!r} of {path} into a header")
    return lines


# netlist

def temperature_factor(design, condition):
    """The kit's tc1 and tc2 factor of res_xhigh_po at a condition against tt, which ngspice drops (DR13)."""
    return circuit.temperature_factor(design, condition)


def digest(text):
    """SHA-256 of a netlist's lines without its comments, which name the command that wrote it."""
    import hashlib

    body = "\n".join(line for line in text.splitlines() if line.strip() and not line.startswith("*"))
    return hashlib.sha256(body.encode()).hexdigest()


def check_netlist(design, data, text, path):
    """Refuses a netlist whose subcircuit is not the one that the sizing result gives."""
    try:
        expected = netlists.refbuf(design, data, "").text()
    except netlists.NetlistError as error:
        raise CalibrationError("--sizing", str(error)) from None
    body = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    wanted = [line for line in expected.splitlines() if line.strip() and not line.startswith("*")]
    if body != wanted:
        at = next((k for k, (a, b) in enumerate(zip(body, wanted)) if a != b), min(len(body), len(wanted)))
        seen = body[at] if at < len(body) else "the end of the file"
        raise CalibrationError("--netlist", f"{path} is not the netlist of the sizing result: {seen!r} where the "
                                            f"sizing gives {wanted[at] if at < len(wanted) else 'no more lines'!r}; "
                                            f"run fusref netlist again")


def scaled_netlist(text, factor, name=SCALED_SUBCIRCUIT):
    """The refbuf netlist as subcircuit `name` with the length of every res_xhigh_po times factor, and the lengths
    as {instance: (drawn, scaled)}."""
    if not (math.isfinite(factor) and factor > 0):
        raise CalibrationError("factor", f"{factor!r} is not a positive factor")
    lines, lengths = [], {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == SUBCIRCUIT:
            line = " ".join([words[0], name] + words[2:])
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        elif words and words[0][:1].lower() == "x" and any(word.startswith(RESISTOR_MODEL) for word in words):
            match = re.search(r"\bl=(\S+)", line)
            try:
                drawn = float(match.group(1)) if match else math.nan
            except ValueError:
                drawn = math.nan
            if not (math.isfinite(drawn) and drawn > 0):
                raise CalibrationError("--netlist", f"cannot read the length of {words[0]} in {line!r}")
            lengths[words[0][1:]] = (drawn, float(f"{drawn * factor:.6g}"))
            line = line[:match.start(1)] + f"{drawn * factor:.6g}" + line[match.end(1):]
        lines.append(line)
    if not any(line.split()[:2] == [".subckt", name] for line in lines if line.strip()):
        raise CalibrationError("--netlist", f"holds no subcircuit {SUBCIRCUIT}")
    return "\n".join(lines) + "\n", lengths


# deck

def tag(copy, load):
    return f"{copy}_{load}"


def operating_names(copy, load, currents=CURRENTS):
    labels = ["offset"] + [label for label, _, _ in currents] + ["supply"]
    return [f"{label}_{tag(copy, load)}" for label in labels]


def small_names(copy, load):
    return [f"{name}_{tag(copy, load)}" for name in SMALL]


def deck(design, condition, header, netlist, decap, currents=CURRENTS):
    """The run of one condition: both copies of the buffer at both loads, one operating point and two AC runs.

    netlist is the drawn refbuf, and refbuf_scaled.spice in the run folder
    the scaled copy; currents names the instances whose drain currents the
    operating point records.
    """
    start, stop, points = SWEEP
    lines = [f"* fusref calibrate: refbuf at {condition.name}, {condition.process}, {condition.vdd:g} V, "
             f"{condition.temp:g} C, {condition.passives} passives",
             *header,
             f".temp {condition.temp:g}",
             OPTIONS,
             f'.include "{decap}"',
             f'.include "{netlist}"',
             '.include "refbuf_scaled.spice"',
             f"vbandgap vref_in 0 {design.vref:g}"]
    for copy in COPIES:
        cell = SCALED_SUBCIRCUIT if copy == "scaled" else SUBCIRCUIT
        for load, sink in LOADS:
            name = tag(copy, load)
            lines += [f"vvdd_{name} vdd_{name} 0 {condition.vdd:g}",
                      f"ven_{name} en_{name} 0 {condition.vdd:g}",
                      f"x{name} vdd_{name} 0 vref_in en_{name} vref_{name} sense_{name} {cell}",
                      f"lclose_{name} sense_{name} vref_{name} {CLOSING_INDUCTANCE:g}",
                      f"cdrive_{name} sense_{name} drive_{name} {DRIVE_CAPACITANCE:g}",
                      f"vdrive_{name} drive_{name} 0 dc 0 ac 1",
                      f"chold_{name} vref_{name} hold_{name} {HOLDING_CAPACITANCE:g}",
                      f"vhold_{name} hold_{name} 0 dc 0 ac 0"]
            if sink:
                lines.append(f"isink_{name} vref_{name} 0 {sink:g}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    operating, small = [], []
    for copy in COPIES:
        for load, _ in LOADS:
            name = tag(copy, load)
            lines.append(f"let offset_{name} = v(vref_{name}) - v(vref_in)")
            for label, instance, device in currents:
                lines.append(f"let {label}_{name} = abs(@m.x{name}.{instance}.msky130_fd_pr__{device}[id])")
            lines.append(f"let supply_{name} = -i(vvdd_{name})")
            operating += operating_names(copy, load, currents)
    lines.append("wrdata operating.txt " + " ".join(operating))
    sweep = f"ac dec {points} {start:g} {stop:g}"
    lines.append(sweep)
    for copy in COPIES:
        for load, _ in LOADS:
            name = tag(copy, load)
            lines += [f"alter vdrive_{name} acmag = 0", f"alter vhold_{name} acmag = 1"]
    lines.append(sweep)
    for copy in COPIES:
        for load, _ in LOADS:
            name = tag(copy, load)
            # ngspice counts a source's current into its positive node, here from vref through the capacitor
            lines += [f"let gm_{name} = -ac1.i(vhold_{name}) / ac1.v(sense_{name})",
                      f"let gate_{name} = ac1.v(x{name}.gate) / ac1.v(sense_{name})",
                      f"let held_vref_{name} = ac1.v(vref_{name}) / ac1.v(sense_{name})",
                      f"let y_{name} = -ac2.i(vhold_{name}) / ac2.v(vref_{name})",
                      f"let held_sense_{name} = ac2.v(sense_{name}) / ac2.v(vref_{name})"]
            small += small_names(copy, load)
    lines += ["wrdata small.txt " + " ".join(small), ".endc", ".end", ""]
    return "\n".join(lines)


# figures

def checked_response(frequency, values, field):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or values.shape != frequency.shape:
        raise CalibrationError(field, "needs three or more frequencies with one value each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise CalibrationError(field, "holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise CalibrationError(field, "its frequencies must be positive and rising")
    return frequency, values


def transconductance(frequency, response):
    """(G_m in S, p2 in rad/s, p2 of a one-pole fit in rad/s, |G(p2)| / G_m) of a transconductance's response.

    G_m is the real part at the sweep's first frequency, where the phase
    must be within START_PHASE of 0.  p2 is where the phase has fallen 45
    degrees, interpolated linearly in the logarithm of the frequency, which
    is the pole of a one-pole response and takes in the excess phase of the
    poles above it.  The fit takes tan(phase) = omega / p2 by least squares
    over the points whose phase has fallen between the bounds of FIT_PHASE.
    """
    frequency, response = checked_response(frequency, response, "transconductance")
    if not response[0].real > 0:
        raise CalibrationError("transconductance", f"is {response[0].real:.4g} S at {frequency[0]:.4g} Hz, not "
                                                   f"positive: the loop's sense is reversed or the buffer is off")
    phase = np.degrees(np.unwrap(np.angle(response)))
    if abs(phase[0]) > START_PHASE:
        raise CalibrationError("transconductance", f"has {phase[0]:.2f} deg of phase at {frequency[0]:.4g} Hz, so "
                                                   f"the sweep does not start below its poles")
    lag = phase[0] - phase
    past = np.nonzero(lag >= 45.0)[0]
    if not past.size or past[0] == 0:
        raise CalibrationError("transconductance", f"its phase does not fall 45 deg by {frequency[-1]:.4g} Hz")
    k = int(past[0])
    share = (45.0 - lag[k - 1]) / (lag[k] - lag[k - 1])
    pole_hz = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    gain = abs(np.interp(math.log(pole_hz), np.log(frequency), np.abs(response))) / response[0].real
    chosen = (lag >= FIT_PHASE[0]) & (lag <= FIT_PHASE[1])
    if np.count_nonzero(chosen) < 3:
        raise CalibrationError("transconductance", f"has fewer than 3 points with a phase between "
                                                   f"{FIT_PHASE[0]:g} and {FIT_PHASE[1]:g} deg for the fit")
    omega = 2 * math.pi * frequency[chosen]
    slope = np.tan(np.radians(lag[chosen]))
    fit = float(np.sum(omega * omega) / np.sum(omega * slope))
    return float(response[0].real), 2 * math.pi * pole_hz, fit, float(gain)


def mirror_fit(frequency, response):
    """(gate pole in rad/s, mirror lag in s, worst residual in degrees) of a transconductance's phase.

    Half of the amplifier's drive reaches the pass gate through the push
    pfet's mirror and half through the turn and sink mirrors, whose lag is
    taken as none since their nodes are several times faster, so the phase
    lag is taken as atan(omega / p_g) + atan(omega tau) - atan(omega tau /
    2), fitted by least squares over the points whose lag lies between the
    bounds of MIRROR_PHASE.  A lag that fits no better than LAG_FLOOR reads
    as 0 and p_g as the one-pole p2.
    """
    frequency, response = checked_response(frequency, response, "transconductance")
    omega = 2 * math.pi * frequency
    lag = -np.degrees(np.unwrap(np.angle(response)))
    chosen = (lag >= MIRROR_PHASE[0]) & (lag <= MIRROR_PHASE[1])
    if np.count_nonzero(chosen) < 4:
        raise CalibrationError("transconductance", f"has fewer than 4 points with a phase between "
                                                   f"{MIRROR_PHASE[0]:g} and {MIRROR_PHASE[1]:g} deg for the fit")
    w, target = omega[chosen], lag[chosen]

    # the lag is fitted as a share of the gate pole's time constant, bounded below by 0
    def residual(values):
        pole = math.exp(values[0])
        tau = values[1] / pole
        return np.degrees(np.arctan(w / pole) + np.arctan(w * tau) - np.arctan(w * tau / 2)) - target

    start = [math.log(float(w[np.argmin(np.abs(target - 45.0))])), 0.5]
    found = optimize.least_squares(residual, start, bounds=([-np.inf, 0.0], [np.inf, 20.0]), x_scale=[1.0, 1.0],
                                   xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not found.success:
        raise CalibrationError("transconductance", f"the fit of the gate pole and the mirror lag failed: "
                                                   f"{found.message}")
    pole = math.exp(float(found.x[0]))
    tau = float(found.x[1]) / pole
    worst = float(np.abs(found.fun).max())
    if worst > MIRROR_RESIDUAL:
        raise CalibrationError("transconductance", f"the gate pole and mirror lag fit the phase only within "
                                                   f"{worst:.2f} deg, over {MIRROR_RESIDUAL:g}")
    if tau * pole < LAG_FLOOR:
        return pole, 0.0, worst
    return pole, tau, worst


def capacitance(frequency, admittance, gm):
    """(C in F, crossover in Hz) of an admittance, Im(Y) / omega at the frequency where G_m / (2 pi C) falls.

    The crossover and C are found together, by repeated interpolation of
    Im(Y) / omega in the logarithm of the frequency, at most
    CROSSOVER_ROUNDS times.
    """
    frequency, admittance = checked_response(frequency, admittance, "admittance")
    if not (math.isfinite(gm) and gm > 0):
        raise CalibrationError("transconductance", f"{gm!r} is not a positive transconductance")
    farad = admittance.imag / (2 * math.pi * frequency)
    if not np.all(farad > 0):
        raise CalibrationError("admittance", "is not capacitive at every frequency of the sweep")
    logarithm = np.log(frequency)
    at = gm / (2 * math.pi * float(np.median(farad)))
    for _ in range(CROSSOVER_ROUNDS):
        if not frequency[0] <= at <= frequency[-1]:
            raise CalibrationError("admittance", f"the crossover {at:.4g} Hz is outside the sweep, "
                                                 f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
        value = float(np.interp(math.log(at), logarithm, farad))
        following = gm / (2 * math.pi * value)
        if abs(following - at) <= 1e-9 * at:
            return value, following
        at = following
    raise CalibrationError("admittance", f"the crossover still moved after {CROSSOVER_ROUNDS} rounds")


def gate_gain(values, field):
    """The pass gate's voltage over the sense's at the sweep's first frequency, which is positive."""
    values = np.asarray(values, dtype=complex)
    if values.ndim != 1 or not values.size or not np.all(np.isfinite(values)):
        raise CalibrationError(field, "holds no finite gain")
    if not values[0].real > 0:
        raise CalibrationError(field, f"is {values[0].real:.4g} at the sweep's start, not positive: the sense of "
                                      f"the amplifier is reversed")
    return float(values[0].real)


def check_held(values, field):
    """Refuses an AC run whose held node moved by more than HELD of the driven one."""
    values = np.asarray(values, dtype=complex)
    if not np.all(np.isfinite(values)):
        raise CalibrationError(field, "holds a value that is not finite")
    worst = float(np.abs(values).max())
    if worst > HELD:
        raise CalibrationError(field, f"the held node moves by {worst:.3g} of the driven one, over {HELD:g}: "
                                      f"the loop is not open")
    return worst


def read(path, names, **options):
    try:
        return measure.read_columns(path, names, **options)
    except measure.MeasureError as error:
        raise CalibrationError(error.field, error.message) from None


def figures(folder, currents=CURRENTS):
    """Figures of each copy at each load from one run's files, as {copy: {load: {figure: value}}}."""
    folder = Path(folder)
    names = [name for copy in COPIES for load, _ in LOADS for name in operating_names(copy, load, currents)]
    operating = read(folder / "operating.txt", names)
    if operating.scale.size != 1:
        raise CalibrationError("operating.txt", f"holds {operating.scale.size} rows, not the one row of an "
                                                f"operating point")
    names = [name for copy in COPIES for load, _ in LOADS for name in small_names(copy, load)]
    small = read(folder / "small.txt", names, scale="frequency", complex_values=True)
    found = {}
    for copy in COPIES:
        found[copy] = {}
        for load, _ in LOADS:
            name = tag(copy, load)
            check_held(small.columns[f"held_vref_{name}"], f"held_vref_{name}")
            check_held(small.columns[f"held_sense_{name}"], f"held_sense_{name}")
            gm, pole, fit, gain = transconductance(small.scale, small.columns[f"gm_{name}"])
            gate_pole, mirror_lag, residual = mirror_fit(small.scale, small.columns[f"gm_{name}"])
            farad, crossover = capacitance(small.scale, small.columns[f"y_{name}"], gm)
            gate = gate_gain(small.columns[f"gate_{name}"], f"gate_{name}")
            entry = {"gm_s": gm, "p2_rad_s": pole, "p2_fit_rad_s": fit, "gain_at_p2": gain,
                     "gate_pole_rad_s": gate_pole, "mirror_lag_s": mirror_lag, "mirror_fit_deg": residual,
                     "c_d_f": farad,
                     "crossover_hz": crossover, "pole_ratio": pole / (2 * math.pi * crossover),
                     "gate_gain": gate, "pass_gm_s": gm / gate}
            entry["offset_v"] = float(operating.columns[f"offset_{name}"][0])
            for label, _, _ in currents:
                entry[f"{label}_a"] = float(operating.columns[f"{label}_{name}"][0])
            entry["supply_a"] = float(operating.columns[f"supply_{name}"][0])
            for label, _, _ in currents:
                if not entry[f"{label}_a"] > 0:
                    raise CalibrationError(f"{label}_{name}", "carries no current at the operating point")
            found[copy][load] = entry
    return found


# runs

def simulate(design, condition, text, decap, folder, header, currents=CURRENTS):
    """One ngspice run of a condition in its own folder: the resistor factor, the scaled lengths and the figures."""
    folder = tables.prepare(folder)
    factor = temperature_factor(design, condition)
    scaled, lengths = scaled_netlist(text, factor)
    (folder / "refbuf_scaled.spice").write_text(scaled)
    netlist = folder / "refbuf.spice"
    netlist.write_text(text)
    try:
        tables.ngspice(deck(design, condition, header, netlist.resolve(), Path(decap).resolve(), currents), folder,
                       "calibrate")
    except tables.TableError as error:
        raise CalibrationError(f"run.{condition.name}", str(error).split(": ", 1)[1]) from None
    try:
        found = figures(folder, currents)
    except CalibrationError as error:
        raise CalibrationError(f"run.{condition.name}.{error.field}", str(error).split(": ", 1)[1]) from None
    return factor, lengths, found


def run_condition(design, condition, text, decap, folder):
    """The calibration of one condition with the kit's models at its process and passives."""
    header = model_header(condition.process, condition.passives, design.kit)
    factor, lengths, found = simulate(design, condition, text, decap, folder, header)
    if not lengths:
        raise CalibrationError("--netlist", "holds no res_xhigh_po to scale")
    return {"process": condition.process, "vdd": condition.vdd, "temp": condition.temp,
            "passives": condition.passives, "kind": condition.kind, "resistor_factor": factor,
            "resistor_lengths_um": {name: {"drawn": drawn, "scaled": value}
                                    for name, (drawn, value) in lengths.items()},
            **found}


def pick(design, names):
    """The conditions named, in the design's order; every one when none is named."""
    known = [c.name for c in design.conditions]
    for name in names:
        if name not in known:
            raise CalibrationError("--condition", f"{name} is none of {', '.join(known)}")
    return [c for c in design.conditions if not names or c.name in names]


def read_inputs(design, sizing_path, netlist_path, decap_path):
    """The sizing result, the netlist's text and the decap cell, each refused with its option when missing or
    garbled; the netlist must be the sizing's."""
    sizing_path, netlist_path, decap_path = Path(sizing_path), Path(netlist_path), Path(decap_path)
    try:
        sizing.read_result(sizing_path, design)
    except sizing.SizingError as error:
        raise CalibrationError("--sizing", str(error).split(": ", 1)[1]) from None
    data = json.loads(sizing_path.read_text())
    if not netlist_path.is_file():
        raise CalibrationError("--netlist", f"{netlist_path}: no such file; run fusref netlist first")
    text = netlist_path.read_text()
    check_netlist(design, data, text, netlist_path)
    if not decap_path.is_file():
        raise CalibrationError("--decap", f"{decap_path}: no such file")
    if not re.search(r"^\.subckt\s+decap\b", decap_path.read_text(), re.MULTILINE):
        raise CalibrationError("--decap", f"{decap_path} holds no subcircuit decap")
    return data, text


def calibrate(design, sizing_path, netlist_path, decap_path="cells/decap.spice", runs="build/calibrate",
              names=(), jobs=1, command=""):
    """The calibration of a sized and netlisted buffer at the conditions named (every one when none), as the
    dictionary written to the calibration file."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise CalibrationError("--jobs", f"{jobs!r} is not a positive whole number")
    if shutil.which("ngspice") is None:
        raise CalibrationError("ngspice", "is not on PATH")
    chosen = pick(design, list(names))
    _, text = read_inputs(design, sizing_path, netlist_path, decap_path)
    for condition in chosen:
        model_header(condition.process, condition.passives, design.kit)
    with ThreadPoolExecutor(max_workers=min(jobs, len(chosen))) as pool:
        futures = [pool.submit(run_condition, design, condition, text, decap_path, Path(runs) / condition.name)
                   for condition in chosen]
        results = []
        for condition, future in zip(chosen, futures):
            try:
                results.append(future.result())
            except CalibrationError as error:
                # a crossing the buffer is not yet sized for stays in the file with its refusal, which every
                # reader of its figures meets; a sign-off corner must calibrate
                if condition.kind == "corner":
                    raise
                results.append({"refused": str(error), "kind": condition.kind})
    return {
        "written_by": command,
        "design": str(design.path),
        "sizing": str(sizing_path),
        "netlist": str(netlist_path),
        "netlist_digest": digest(text),
        "decap": str(decap_path),
        "simulator": tables.simulator_version(),
        "method": {
            "loop": f"vref_sense joined to vref by {CLOSING_INDUCTANCE:g} H, vref tied to an AC source by "
                    f"{HOLDING_CAPACITANCE:g} F and vref_sense by {DRIVE_CAPACITANCE:g} F, so the operating point is "
                    f"the closed loop's own",
            "gm_s": "current that the buffer delivers into the held vref over V(vref_sense), real part at the "
                    "sweep's first frequency",
            "gate_gain": "V(gate) / V(vref_sense) at the sweep's first frequency, vref held; pass_gm_s is G_m over it",
            "p2_rad_s": "where the transconductance's phase has fallen 45 degrees",
            "p2_fit_rad_s": f"one-pole fit of tan(phase) = omega / p2 where the phase has fallen "
                            f"{FIT_PHASE[0]:g} to {FIT_PHASE[1]:g} degrees",
            "c_d_f": "Im(Y) / omega of vref's admittance, vref_sense held, at the crossover G_m / (2 pi C_D)",
            "loads": f"minimum with no DC load, maximum with a {sizing.MAXIMUM_LOAD_SINK * 1e6:g} uA sink, as the "
                     f"sizing's loop checks; neither has the DAC on vref",
            "currents": "magnitudes at the operating point; supply is the current from vdd",
            "resistors": "ngspice drops the temperature coefficient of res_xhigh_po (DR13): the scaled copy has "
                         "the length of every res_xhigh_po (bias, gate and one-shot resistors) multiplied by "
                         "the kit's tc1 and tc2 factor at the condition against tt, resistor_factor, as the sizing "
                         "applies it; the unscaled copy is the netlist as drawn, whose resistors read their 25 C "
                         "value at every temperature",
        },
        "conditions": {condition.name: result for condition, result in zip(chosen, results)},
    }


# comparison with the sizing

@dataclass(frozen=True)
class Row:
    condition: str
    load: str
    figure: str
    estimate: float
    measured: float

    @property
    def difference(self):
        """The estimate against the run, as a share of the run."""
        return (self.estimate - self.measured) / abs(self.measured)


def sized_buffer(design, data, names):
    """The sizing's Setting at the conditions named and its buffer, rebuilt from the result's choices; a result
    whose devices that rebuild does not give is refused."""
    chosen = pick(design, list(names))
    try:
        choices = circuit.Choices(**{key: float(data["choices"][key]) for key in sizing.CHOICES})
        devices = dict(data["devices"])
    except (KeyError, TypeError, ValueError) as error:
        raise CalibrationError("--sizing", f"not a sizing result ({error})") from None
    setting = circuit.Setting(design, circuit.Library(design.tables_path, design.kit), conditions=chosen)
    built = setting.build(choices)
    for name, part in built.devices.items():
        if devices.get(name) != part.json():
            raise CalibrationError("--sizing", f"devices.{name} is {devices.get(name)}, where its choices "
                                               f"give {part.json()}; run fusref size again")
    return setting, built


def estimates(design, data, names, sized=None):
    """The sizing's table estimates, {condition: {load: {figure: value}}}, of G_m, p2 and C_D with the
    operating point, from the loop that the sizing checks; sized is sized_buffer's result, when at hand.

    A result whose G_m at no load the rebuilt buffer does not give is
    refused, as one written by other code or other tables.
    """
    setting, built = sized or sized_buffer(design, data, names)
    chosen = setting.conditions
    conditions = data.get("conditions") if isinstance(data, dict) else None
    if not isinstance(conditions, dict):
        raise CalibrationError("--sizing", "has no conditions")
    out = {c.name: {} for c in chosen}
    for load, sink in LOADS:
        loop = setting.loop([built], sink=sink)
        v, s = loop.equilibrium()
        small = loop.small_signal(v, s)
        rows = np.arange(loop.count)
        _, _, pass_gm, pass_ = loop.output(v, s, rows, 1.0)
        # the split of G_m as small_signal forms it: the gate's gain from the sense, and the pass device's g_m
        _, drive_v, gate_s = loop.gate(v, s, rows, 1.0)
        gate = drive_v / gate_s
        bleeder = loop.bleeder_width * loop.bleeder.at(v, loop.curve_row)[0]
        for index, condition in enumerate(chosen):
            bias = setting.bias[index].supply
            replica = built.currents["replica"] * setting.sink_scale[index]
            entry = {"gm_s": float(small.transconductance[index]), "p2_rad_s": float(small.gate_pole[index]),
                     "c_d_f": float(loop.c_out[index]),
                     "pole_ratio": float(small.gate_pole[index] / small.crossover[index]),
                     "gate_gain": float(gate[index]), "pass_gm_s": float(pass_gm[index]),
                     "offset_v": float(v[index] - design.vref), "tail_a": float(loop.tail[index]),
                     "pass_a": float(pass_[index]), "bleeder_a": float(bleeder[index]), "bias_a": float(bias),
                     "replica_a": float(replica),
                     "supply_a": float(bias + loop.tail[index] + pass_[index] + replica)}
            out[condition.name][load] = entry
            if load == "minimum":
                # the sizing's rows away from 27 C under the kit's law, which this Setting applies, carry /kit; at
                # 27 C the sizing holds ngspice's law alone, which differs from the kit's by the passives corner's
                # tc1 over 2 C, well under 0.1 % of G_m
                kit_row = f"{condition.name}/kit" in conditions
                key, tolerance = (f"{condition.name}/kit", 1e-9) if kit_row else (condition.name, ROOM_LAWS)
                try:
                    written = float(conditions[key]["gm_ms"]) * 1e-3
                except (KeyError, TypeError, ValueError):
                    raise CalibrationError("--sizing", f"conditions.{condition.name}.gm_ms is missing or not a "
                                                       f"number") from None
                if abs(entry["gm_s"] - written) > tolerance * written:
                    raise CalibrationError("--sizing", f"conditions.{condition.name}.gm_ms is {written * 1e3:.6g}, "
                                                       f"where its buffer gives {entry['gm_s'] * 1e3:.6g} with the "
                                                       f"current tables; run fusref size again")
    return out


def compare(calibration, estimated, copy="scaled"):
    """Rows of G_m, p2 and C_D, estimate against run, at each condition both have and at both loads."""
    rows = []
    for name, runs in calibration["conditions"].items():
        if name not in estimated or "refused" in runs:
            continue
        for figure, _, _, _ in FIGURES:
            for load, _ in LOADS:
                rows.append(Row(name, load, figure, estimated[name][load][figure], runs[copy][load][figure]))
    if not rows:
        raise CalibrationError("conditions", "the calibration and the estimates share no condition")
    return rows


def worst(rows):
    """The row of the largest |difference|; the first of equal ones."""
    if not rows:
        raise CalibrationError("rows", "no row to rank")
    values = [abs(row.difference) for row in rows]
    if not all(math.isfinite(value) for value in values):
        raise CalibrationError("rows", "a difference is not finite")
    return rows[values.index(max(values))]


def misses(rows, limit=AGREEMENT):
    """The rows whose estimate is more than `limit` of the run away from it."""
    if not (math.isfinite(limit) and limit > 0):
        raise CalibrationError("limit", f"{limit!r} is not a positive share")
    worst(rows)
    return [row for row in rows if abs(row.difference) > limit]


def row_text(row):
    _, label, unit, scale = next(item for item in FIGURES if item[0] == row.figure)
    return (f"{row.condition:<13} {row.load:<8} {label:<4} {row.estimate * scale:>10.4g} {row.measured * scale:>10.4g} "
            f"{unit:<7} {row.difference * 100:>+7.2f} %")


def report(calibration):
    """Lines of the printed calibration, the scaled copy at both loads and the unscaled one at no load."""
    lines = [f"{'condition':<13} {'load':<8} {'G_m mS':>7} {'p2 Mrad/s':>9} {'fit':>7} {'C_D pF':>7} "
             f"{'p2/wc':>6} {'offset mV':>9} {'tail uA':>7} {'pass uA':>7} {'bias uA':>7} {'vdd uA':>7}"]
    for name, entry in calibration["conditions"].items():
        if "refused" in entry:
            lines.append(f"{name:<13} refused: {entry['refused']}")
            continue
        for copy, loads in (("scaled", ("minimum", "maximum")), ("unscaled", ("minimum",))):
            for load in loads:
                item = entry[copy][load]
                label = load if copy == "scaled" else "drawn R"
                lines.append(f"{name:<13} {label:<8} {item['gm_s'] * 1e3:>7.4f} {item['p2_rad_s'] * 1e-6:>9.2f} "
                             f"{item['p2_fit_rad_s'] * 1e-6:>7.1f} {item['c_d_f'] * 1e12:>7.3f} "
                             f"{item['pole_ratio']:>6.2f} {item['offset_v'] * 1e3:>+9.3f} {item['tail_a'] * 1e6:>7.2f} "
                             f"{item['pass_a'] * 1e6:>7.2f} {item['bias_a'] * 1e6:>7.3f} "
                             f"{item['supply_a'] * 1e6:>7.2f}")
    lines.append("drawn R is the netlist as drawn at no load, whose res_xhigh_po keep their 25 C value (DR13); the "
                 "other rows have them scaled by the kit's temperature coefficient")
    return lines


def comparison_report(rows, limit=AGREEMENT):
    lines = [f"{'condition':<13} {'load':<8} {'fig':<4} {'estimate':>10} {'run':>10} {'unit':<7} {'diff':>9}"]
    lines += [row_text(row) for row in rows]
    missed = misses(rows, limit)
    lines.append(f"{len(missed)} of {len(rows)} estimates miss the run by more than {limit * 100:g} %"
                 + (":" if missed else ""))
    lines += [f"  miss: {row_text(row)}" for row in missed]
    return lines


# command line

def run_command(args, words, refusals):
    from . import design as designs

    try:
        design = designs.load(args.design)
        if Path(args.out).suffix != ".json":
            raise CalibrationError("--out", f"{args.out} is not a .json file")
        result = calibrate(design, args.sizing, args.netlist, args.decap, args.runs, args.condition, args.jobs,
                           "python3 -m fusref " + shlex.join(words))
        rows = None
        if args.compare:
            data = json.loads(Path(args.sizing).read_text())
            rows = compare(result, estimates(design, data, args.condition))
    except (CalibrationError,) + refusals as error:
        print(f"fusref: error: {error}", file=sys.stderr)
        return 2
    for line in report(result):
        print(line)
    if rows is not None:
        print()
        for line in comparison_report(rows):
            print(line)
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {path}")
    return 0


# the model's loop with the run's figures

def calibrated_loop(loop, measured, rounds=CROSSOVER_ROUNDS):
    """A copy of a model.Loop whose small-signal G_m, gate pole and C_D at its operating point are the run's.

    measured holds arrays of gm_s, p2_rad_s and c_d_f with one value a row,
    and may hold gate_pole_rad_s and mirror_lag_s.  c_out takes C_D.  The
    pair's drive is proportional to its tail, so the tail is scaled until G_m
    is the run's, and c_gate, the fixed part of the gate's capacitance beside
    the pass device's own C_gg, moves until g_gate / C_gate is the gate pole:
    the fitted one, with the mirror's lag beside it, where measured holds
    them, and the one-pole p2 otherwise.  Both are solved together, in at
    most `rounds` rounds, and a c_gate that would fall to zero is refused.
    """
    keys = ("gm_s", "p2_rad_s", "c_d_f") + (("gate_pole_rad_s", "mirror_lag_s") if "gate_pole_rad_s" in measured
                                             else ())
    target = {key: np.broadcast_to(np.asarray(measured[key], dtype=float), (loop.count,)) for key in keys}
    for key, values in target.items():
        if not np.all(np.isfinite(values)) or not np.all(values > 0 if key != "mirror_lag_s" else values >= 0):
            raise CalibrationError(key, "needs a finite value for every row of the loop, positive but for the lag")
    pole = target.get("gate_pole_rad_s", target["p2_rad_s"])
    rows = np.arange(loop.count)
    current = replace(loop, c_out=target["c_d_f"].copy(),
                      mirror_lag=target.get("mirror_lag_s", np.zeros(loop.count)).copy())
    for _ in range(rounds):
        v, s = current.equilibrium()
        small = current.small_signal(v, s)
        close = (np.abs(small.transconductance / target["gm_s"] - 1) < 1e-9) \
            & (np.abs(small.gate_pole / pole - 1) < 1e-9)
        if close.all():
            return current
        conductance = small.gate_pole * current.gate_load(s, rows)
        c_gate = current.c_gate + conductance * (1 / pole - 1 / small.gate_pole)
        if np.any(c_gate <= 0):
            row = int(np.argmax(c_gate <= 0))
            raise CalibrationError("p2_rad_s", f"row {row}: a pass-gate pole of {pole[row]:.4g} "
                                               f"rad/s needs less capacitance than the pass device's own C_gg")
        current = replace(current, tail=current.tail * target["gm_s"] / small.transconductance, c_gate=c_gate)
    raise CalibrationError("loop", f"G_m and p2 still moved after {rounds} rounds")


def measured_rows(path, design, names, data, copy="scaled", load="minimum"):
    """gm_s, p2_rad_s, c_d_f, gate_pole_rad_s and mirror_lag_s of each named condition, in order, from a
    calibration of the netlist that the sizing result `data` gives today."""
    path = Path(path)
    try:
        calibration = json.loads(path.read_text())
        conditions = calibration["conditions"]
    except FileNotFoundError:
        raise CalibrationError("--calibration", f"{path}: no such file; run fusref calibrate first") from None
    except (ValueError, KeyError, TypeError) as error:
        raise CalibrationError("--calibration", f"{path}: not a calibration ({error})") from None
    if calibration.get("design") != str(design.path):
        raise CalibrationError("--calibration", f"{path} calibrates {calibration.get('design')}, not {design.path}")
    # the calibration runs refbuf alone, and the switch bank's reference pfets add their capacitance on vref
    try:
        switch_bank = float(data["switches"]["vref_farad"]["total"])
    except (KeyError, TypeError, ValueError):
        raise CalibrationError("--sizing", "the sizing result gives no capacitance of the switch bank on vref") from None
    if calibration.get("netlist_digest") != digest(netlists.refbuf(design, data, "").text()):
        raise CalibrationError("--calibration", f"{path} calibrates another netlist than the sizing result gives; "
                                                f"run fusref netlist and fusref calibrate again")
    rows = {key: [] for key in ("gm_s", "p2_rad_s", "c_d_f", "gate_pole_rad_s", "mirror_lag_s")}
    for name in names:
        if isinstance(conditions.get(name), dict) and "refused" in conditions[name]:
            raise CalibrationError("--calibration", f"{path} has no figures of {name}, whose calibration was "
                                                    f"refused: {conditions[name]['refused']}")
        try:
            figures = conditions[name][copy][load]
            for key in rows:
                rows[key].append(float(figures[key]) + (switch_bank if key == "c_d_f" else 0.0))
        except (KeyError, TypeError, ValueError):
            raise CalibrationError("--calibration", f"{path} holds no {copy} {load}-load figures of {name}") from None
    return {key: np.array(values) for key, values in rows.items()}
