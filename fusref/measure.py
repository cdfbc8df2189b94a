"""Figures of the loop and wake benches from what their ngspice decks write.

Times are in seconds, voltages in volts and currents in amperes, and every
function refuses an input that it cannot read with a MeasureError naming the
field at fault.  The post scripts under benches/ turn the results into the
printed units.
"""

import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# the design review's DR16: a start transient in the V_q window biases V_q
HALVES_LIMIT = 2e-6
# V_q is taken over the last 1 us of the quiet active window
QUIET_SPAN = 1e-6
# the wake bench's active current is the mean over its last two conversions
ACTIVE_SPAN = 2e-6
# a sleep current this far below 0 is a reversed sign or a wrong source, not the few pA that settling nodes give back
SLEEP_FLOOR = -1e-9
# the voltage that the probe's series source injects, and how far the run may read from it, relative to the
# larger of 1 V and the node voltages, far above wrdata's rounding to 9 digits
INJECTED = 1.0
INJECTED_TOLERANCE = 1e-6
LOOP_COLUMNS = ("sense_voltage", "output_voltage", "probe_current")
OPERATING_COLUMNS = ("vref_in", "vref_min", "vref_max")
# junction_b is the current of copy b's reference pfets' n-well, positive out of the well into vref, the direction
# in which a plate above vref forward-biases the drains
WAKE_COLUMNS = ("vref_a", "vref_b", "vref_c", "supply_a", "boost_a", "junction_b")
# wake copies by the start they wake from, with their columns
COPIES = (("sleep", "vref_a"), ("low", "vref_b"), ("high", "vref_c"))
TIMELINE_KEYS = ("quiet", "wake", "window", "decisions", "band", "sleep_window", "conversions", "conversion_period")


class MeasureError(ValueError):
    """A bench output or timeline that the figures refuse, naming the field at fault."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field
        self.message = message


# reader

@dataclass(frozen=True)
class Record:
    """The columns of one wrdata file: the scale (time, frequency) and each vector asked for by name."""

    path: Path
    scale: np.ndarray
    columns: dict


def read_columns(path, names, scale=None, complex_values=False):
    """The named vectors of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames.

    ngspice 45 writes a header line of names, the scale's first, then one row of numbers a
    point.  A complex vector (an AC run) takes two adjacent columns under the same name, its
    real and its imaginary part, while the scale of an AC run takes one column, its real part.
    The scale of an operating point is one of the plot's vectors, so names are looked for
    after the first column only.  scale, when given, is the name that the first column must
    carry.  Each name must appear once, or twice side by side when complex_values is set.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(path.name, f"{path}: no such file, so the deck did not write it")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(path.name, f"{path}: cannot be read ({error})") from None
    if not lines or not lines[0].split():
        raise MeasureError(path.name, f"{path} has no header line of names")
    header = [word.lower() for word in lines[0].split()]
    if any(is_number(word) for word in header):
        raise MeasureError(path.name, f"{path}:1: the header {lines[0][:80]!r} is not a line of names "
                                      f"(the deck needs set wr_vecnames)")
    if scale is not None and header[0] != scale.lower():
        raise MeasureError(path.name, f"{path}:1: the first column is {header[0]!r}, not the scale {scale!r} "
                                      f"(the deck needs set wr_singlescale)")
    places = {}
    for name in names:
        found = [k for k in range(1, len(header)) if header[k] == name.lower()]
        if not found:
            raise MeasureError(name, f"{path} has no column {name!r}; its columns are {' '.join(header)}")
        if complex_values:
            if len(found) == 1:
                raise MeasureError(name, f"{path}: {name!r} is written as a real vector, not as the complex "
                                         f"vector of an AC run")
            if len(found) != 2 or found[1] != found[0] + 1:
                raise MeasureError(name, f"{path}: {name!r} appears in columns {found}, not in two side by side")
        elif len(found) != 1:
            raise MeasureError(name, f"{path}: {name!r} appears {len(found)} times, not once as a real vector")
        places[name] = found[0]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(path.name, f"{path}:{number}: cannot read {line[:80]!r}") from None
        if len(values) != len(header):
            raise MeasureError(path.name, f"{path}:{number}: {len(values)} numbers where the header names "
                                          f"{len(header)}")
        for k, value in enumerate(values):
            if not math.isfinite(value):
                raise MeasureError(header[k], f"{path}:{number}: {header[k]} is {words[k]}, not a finite number")
        rows.append(values)
    if not rows:
        raise MeasureError(path.name, f"{path} holds a header and no rows")
    data = np.array(rows)
    columns = {}
    for name, at in places.items():
        columns[name] = data[:, at] + 1j * data[:, at + 1] if complex_values else data[:, at]
    return Record(path, data[:, 0], columns)


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# checks of the arrays

def finite_array(values, field, kind=float):
    values = np.asarray(values, dtype=kind)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError(field, "needs a list of numbers")
    if not np.all(np.isfinite(values)):
        raise MeasureError(field, "holds a number that is not finite")
    return values


def waveform(times, values, field):
    """times and values as arrays of one length, at least two points, time never falling.

    wrdata prints 9 significant digits by default, so two points less than 10 ps apart
    near 1 ms print as one time: equal times are taken, a falling time is refused.
    """
    times = finite_array(times, "time")
    values = finite_array(values, field)
    if len(times) != len(values):
        raise MeasureError(field, f"{len(values)} values against {len(times)} times")
    if len(times) < 2:
        raise MeasureError("time", "a waveform needs two points or more")
    falls = np.nonzero(np.diff(times) < 0)[0]
    if len(falls):
        k = int(falls[0])
        raise MeasureError("time", f"falls from {times[k]:.9g} s to {times[k + 1]:.9g} s")
    return times, values


def finite_number(value, field):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(field, f"{value!r} is not a finite number")
    return float(value)


# loop

def loop_gain(sense_voltage, output_voltage, probe_current):
    """The loop gain T at each frequency of the probe's two AC runs, by Tian's double injection.

    Middlebrook's general formula T = (Tv Ti - 1) / (Tv + Ti + 2) takes the voltage return
    ratio Tv = -V(vref) / V(vref_sense) of the voltage-injection run and the current return
    ratio Ti = -i_out / i_sense of the current-injection run, where i_out = -I(vinj) flows
    from the driven side into the probe and i_sense = 1 A + i_out flows on into the sense
    side.  The formula is used multiplied through by V(vref_sense) i_sense, so that a sense
    input of no admittance, where Ti is infinite, gives T = Tv and no division by zero.
    """
    sense = finite_array(sense_voltage, "sense_voltage", complex)
    output = finite_array(output_voltage, "output_voltage", complex)
    current = finite_array(probe_current, "probe_current", complex)
    if not len(sense) == len(output) == len(current):
        raise MeasureError("probe_current", "the probe's three vectors differ in length")
    injected = sense - output
    scale = np.maximum(1.0, np.maximum(np.abs(sense), np.abs(output)))
    wrong = np.nonzero(np.abs(injected - INJECTED) > INJECTED_TOLERANCE * scale)[0]
    if len(wrong):
        value = injected[wrong[0]]
        raise MeasureError("sense_voltage", f"V(vref_sense) - V(vref) of the voltage-injection run is "
                                            f"{value.real:.6g}{value.imag:+.6g}j V at point {wrong[0]}, not the "
                                            f"{INJECTED:g} V that the probe injects: the probe's voltage source is "
                                            f"reversed, not at ac 1 or not in the loop")
    out_current = -current
    sense_current = 1.0 + out_current
    numerator = output * out_current - sense * sense_current
    denominator = 2 * sense * sense_current - output * sense_current - sense * out_current
    if np.any(denominator == 0):
        raise MeasureError("probe_current", "the double injection has no solution at some frequency")
    return numerator / denominator


def phase_margin(frequency, gain):
    """(crossover in Hz, phase margin in degrees) of a loop gain that crosses 0 dB once, falling.

    The crossover and the phase there are interpolated linearly in the logarithm of the
    frequency between the two points on either side of 0 dB.  The phase is unwrapped from the
    lowest frequency, where a loop of negative feedback has T near the positive real axis, and
    the margin is 180 deg plus the phase at the crossover.
    """
    frequency = finite_array(frequency, "frequency")
    gain = finite_array(gain, "loop gain", complex)
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise MeasureError("frequency", "needs two points or more, one gain a frequency")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency", "must be positive and rising")
    if np.any(gain == 0):
        raise MeasureError("loop gain", "is zero at some frequency")
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError("loop gain", f"has a phase of {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, not near 0: "
                                        f"the loop feeds back positively, the probe is reversed or the sweep "
                                        f"starts above the loop's first poles")
    above = decibels > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        where = "above" if above[0] else "below"
        raise MeasureError("loop gain", f"never crosses 0 dB from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                                        f"it stays {where} it ({decibels[0]:.1f} dB to {decibels[-1]:.1f} dB)")
    if len(crossings) > 1:
        near = ", ".join(f"{frequency[k]:.4g} Hz" for k in crossings)
        raise MeasureError("loop gain", f"crosses 0 dB {len(crossings)} times, near {near}, so no single phase "
                                        f"margin stands")
    k = int(crossings[0])
    if not above[k]:
        raise MeasureError("loop gain", f"rises through 0 dB near {frequency[k]:.4g} Hz: it is below 0 dB at "
                                        f"{frequency[0]:.4g} Hz")
    share = decibels[k] / (decibels[k] - decibels[k + 1])
    logarithm = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
    return math.exp(logarithm), 180.0 + phase[k] + share * (phase[k + 1] - phase[k])


def loop_margin(path):
    """(crossover in Hz, phase margin in degrees) from one instance's loop-probe file.

    The probe breaks the loop of one instance between the regulator's output, node vref_X
    (the driven side, with the DAC load on it), and the amplifier's sense input, node
    vref_sense_X, where X is min or max.  Its two sources are

        vinj_X vref_sense_X vref_X dc 0 ac 1
        iinj_X 0 vref_sense_X dc 0 ac 0

    so that the operating point sees the loop closed.  The deck's control block runs the two
    AC analyses as the first AC analyses of the deck (plots ac1 and ac2), voltage injection
    first, and writes each instance's file from the second plot:

        set wr_singlescale
        set wr_vecnames
        ac dec 40 1 10g
        alter vinj_X acmag = 0
        alter iinj_X acmag = 1
        ac dec 40 1 10g
        let sense_voltage = ac1.v(vref_sense_X)
        let output_voltage = ac1.v(vref_X)
        let probe_current = ac2.i(vinj_X)
        wrdata loop_X.txt sense_voltage output_voltage probe_current

    with the alter lines of both instances before the second run.  loop_X.txt then holds the
    columns frequency, sense_voltage (real, imaginary), output_voltage (real, imaginary) and
    probe_current (real, imaginary): V(vref_sense_X) and V(vref_X) of the voltage-injection
    run and I(vinj_X) of the current-injection run, ngspice's current into the source's
    positive node, vref_sense_X.
    """
    record = read_columns(path, LOOP_COLUMNS, scale="frequency", complex_values=True)
    try:
        gain = loop_gain(*(record.columns[name] for name in LOOP_COLUMNS))
        return phase_margin(record.scale, gain)
    except MeasureError as error:
        raise MeasureError(error.field, f"{record.path}: {error.message}") from None


def dc_error_mv(vref_in, vref, field="vref"):
    """V(vref) - V(vref_in) in mV, sign kept."""
    return 1e3 * (finite_number(vref, field) - finite_number(vref_in, "vref_in"))


def loop_figures(folder):
    """pm_min_deg, pm_max_deg, dc_error_mv and dc_error_max_load_mv of a loop run's folder, in the order printed.

    The DC error of the specification is the offset of V_q, which is taken with
    the DAC idle and no DC load, so dc_error_mv is the minimum-load instance's.
    The maximum-load instance adds its 20 uA over G_m and is printed beside it.
    """
    folder = Path(folder)
    figures = {}
    for load in ("min", "max"):
        figures[f"pm_{load}_deg"] = loop_margin(folder / f"loop_{load}.txt")[1]
    record = read_columns(folder / "loop_op.txt", OPERATING_COLUMNS)
    if len(record.scale) != 1:
        raise MeasureError("loop_op.txt", f"{record.path} holds {len(record.scale)} rows, not the one row of an "
                                          f"operating point")
    vref_in, vref_min, vref_max = (float(record.columns[name][0]) for name in OPERATING_COLUMNS)
    figures["dc_error_mv"] = dc_error_mv(vref_in, vref_min, "vref_min")
    figures["dc_error_max_load_mv"] = dc_error_mv(vref_in, vref_max, "vref_max")
    return figures


# wake

def window_mean(times, values, start, stop, field, window_field="window"):
    """Mean of a waveform over [start, stop], weighted by time (trapezoids, ends interpolated)."""
    times, values = waveform(times, values, field)
    start, stop = finite_number(start, window_field), finite_number(stop, window_field)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(window_field, f"{start:.9g} s to {stop:.9g} s is not a window inside the record, "
                                              f"{times[0]:.9g} s to {times[-1]:.9g} s")
    inside = (times > start) & (times < stop)
    points = np.concatenate(([start], times[inside], [stop]))
    levels = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]))
    return float(np.trapezoid(levels, points)) / (stop - start)


def quiet_level(times, vref, start, stop):
    """V_q, the mean of vref over [start, stop]; refused when the means of its two halves differ by more than 2 uV.

    The check is that of the specification: a start transient in the window biases V_q by as
    much as the error at the fast corners.
    """
    middle = 0.5 * (start + stop)
    first = window_mean(times, vref, start, middle, "vref", "quiet")
    second = window_mean(times, vref, middle, stop, "vref", "quiet")
    if abs(second - first) > HALVES_LIMIT:
        raise MeasureError("vref", f"the V_q window's halves, {start * 1e6:.6g} to {middle * 1e6:.6g} us and "
                                   f"{middle * 1e6:.6g} to {stop * 1e6:.6g} us, average {first * 1e3:.6f} mV and "
                                   f"{second * 1e3:.6f} mV, {abs(second - first) * 1e6:.3f} uV apart, more than "
                                   f"{HALVES_LIMIT * 1e6:g} uV: vref is not settled before the window")
    return window_mean(times, vref, start, stop, "vref", "quiet")


def decision_errors(times, vref, level, decisions, band, wake, window):
    """|e| at each decision instant, vref interpolated linearly, after the checks of the timeline."""
    times, vref = waveform(times, vref, "vref")
    level = finite_number(level, "V_q")
    band, wake, window = (finite_number(value, name) for value, name in
                          ((band, "band"), (wake, "wake"), (window, "window")))
    if band <= 0 or window <= 0:
        raise MeasureError("band" if band <= 0 else "window", "must be positive")
    decisions = finite_array(decisions, "decisions")
    if np.any(np.diff(decisions) <= 0):
        raise MeasureError("decisions", "must rise")
    if decisions[0] < wake or decisions[-1] > wake + window:
        raise MeasureError("decisions", f"run from {decisions[0]:.9g} s to {decisions[-1]:.9g} s, not inside the "
                                        f"window {wake:.9g} s to {wake + window:.9g} s")
    if decisions[0] < times[0] or decisions[-1] > times[-1]:
        raise MeasureError("decisions", f"run from {decisions[0]:.9g} s to {decisions[-1]:.9g} s, outside the record, "
                                        f"{times[0]:.9g} s to {times[-1]:.9g} s")
    errors = np.abs(np.interp(decisions, times, vref) - level)
    return decisions, errors, errors > band


def settle_time(times, vref, level, decisions, band, wake, window):
    """Time in s from the wake edge to the last decision instant at which |vref - V_q| exceeds the band.

    A vref still outside the band at the last decision instant reads as the whole window, and
    one inside at every instant reads as 0.
    """
    decisions, _, outside = decision_errors(times, vref, level, decisions, band, wake, window)
    if outside[-1]:
        return float(window)
    if not outside.any():
        return 0.0
    return float(decisions[np.nonzero(outside)[0][-1]] - wake)


def settle_fine(times, vref, level, decisions, band, wake, window):
    """Time in s from the wake edge at which |e| last comes into the band, interpolated between decision instants.

    Between the last instant outside the band and the next, |e| is taken as linear in time.
    The figure moves with the waveform where settle_time steps from one instant to the next,
    so mismatch samples print different values.  A vref still outside at the last instant
    reads as the whole window, as settle_time does.  One inside at every instant reads as the
    first instant's time from the wake: the entry is at that instant or before, and an |e|
    just over the band at the first instant reads just after it, so the figure stays
    continuous where 0 would jump.  The figure lies between settle_time and the next instant.
    """
    decisions, errors, outside = decision_errors(times, vref, level, decisions, band, wake, window)
    if outside[-1]:
        return float(window)
    if not outside.any():
        return float(decisions[0] - wake)
    k = int(np.nonzero(outside)[0][-1])
    share = (errors[k] - band) / (errors[k] - errors[k + 1])
    return float(decisions[k] + share * (decisions[k + 1] - decisions[k]) - wake)


def mean_current(times, current, start, stop, window_field="sleep_window"):
    """Mean current in A over [start, stop], weighted by time."""
    return window_mean(times, current, start, stop, "current", window_field)


def peak_current(times, current, start, stop, window_field="burst"):
    """Greatest current in A over [start, stop], sign kept, the ends interpolated."""
    times, current = waveform(times, current, "current")
    start, stop = finite_number(start, window_field), finite_number(stop, window_field)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(window_field, f"{start:.9g} s to {stop:.9g} s is not a window inside the record, "
                                         f"{times[0]:.9g} s to {times[-1]:.9g} s")
    inside = current[(times > start) & (times < stop)]
    ends = np.interp([start, stop], times, current)
    return float(max(ends.max(), inside.max(initial=-math.inf)))


@dataclass(frozen=True)
class Timeline:
    """Instants of the wake bench in s, and the band in V; quiet is the whole quiet active window."""

    quiet: tuple
    wake: float
    window: float
    decisions: tuple
    band: float
    sleep_window: tuple
    conversions: int
    conversion_period: float


def timeline_data(path, keys, windows):
    """A bench's timeline file as a dict holding every one of keys, with each of windows read as a (start, stop)
    pair in s, start before stop."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError("timeline", f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise MeasureError("timeline", f"{path}: not a JSON timeline ({error})") from None
    if not isinstance(data, dict):
        raise MeasureError("timeline", f"{path}: not a JSON object")
    missing = [key for key in keys if key not in data]
    if missing:
        raise MeasureError(missing[0], f"{path} has no {', '.join(missing)}")
    pairs = {}
    for key in windows:
        pair = data[key]
        if not isinstance(pair, list) or len(pair) != 2:
            raise MeasureError(key, f"{path}: {pair!r} is not [start, stop]")
        start, stop = (finite_number(value, key) for value in pair)
        if not start < stop:
            raise MeasureError(key, f"{path}: starts at {start:g} s, not before its stop at {stop:g} s")
        pairs[key] = (start, stop)
    return data, pairs


def read_timeline(path):
    """The wake bench's timeline from its JSON file: quiet (the quiet active window) and sleep_window as
    [start, stop] in s, wake (the rising edge of en) and window in s, decisions as a list of instants in s,
    band in V, conversions as a list of the conversions after the wake and conversion_period in s.  Only the
    number of conversions is read, and other keys are left alone."""
    data, pairs = timeline_data(path, TIMELINE_KEYS, ("quiet", "sleep_window"))
    for key in ("decisions", "conversions"):
        if not isinstance(data[key], list) or not data[key]:
            raise MeasureError(key, f"{path}: not a list of one or more")
    decisions = tuple(finite_number(value, "decisions") for value in data["decisions"])
    wake, window, band, period = (finite_number(data[key], key)
                                  for key in ("wake", "window", "band", "conversion_period"))
    for key, value in (("window", window), ("band", band), ("conversion_period", period)):
        if value <= 0:
            raise MeasureError(key, f"{path}: {value:g} is not positive")
    if pairs["quiet"][1] > wake:
        raise MeasureError("quiet", f"{path}: ends at {pairs['quiet'][1]:g} s, after the wake at {wake:g} s")
    if pairs["quiet"][1] - pairs["quiet"][0] < QUIET_SPAN * (1 - 1e-9):
        raise MeasureError("quiet", f"{path}: lasts {(pairs['quiet'][1] - pairs['quiet'][0]) * 1e6:g} us, less than "
                                    f"the {QUIET_SPAN * 1e6:g} us over which V_q is taken")
    return Timeline(pairs["quiet"], wake, window, decisions, band, pairs["sleep_window"], len(data["conversions"]),
                    period)


def wake_figures(folder, timeline_path):
    """Settling, current and junction figures of a wake run's folder, in the order printed, each in the unit its
    name says.

    V_q of each copy is the mean of its vref over the last 1 us of the quiet active window.
    settle_us is the worst of the three wakes.  settle_fine_us is the analog figure of that
    worst wake, the copy with the greatest settle_us and, among equals, the greatest analog
    figure; since the analog figure lies between settle_us and the next decision instant, it is
    also the greatest analog figure of the three.  The burst is the timeline's conversions from
    the wake, one conversion period each.  burst_ua is the mean supply current of copy a over
    it, junction_ua the greatest n-well current of copy b over it, positive out of the well
    into vref, and junction_mean_ua the mean of that current over the first conversion.
    """
    timeline = read_timeline(timeline_path)
    record = read_columns(Path(folder) / "wake.txt", WAKE_COLUMNS, scale="time")
    times = record.scale
    settle, fine, level = {}, {}, {}
    for copy, column in COPIES:
        vref = record.columns[column]
        try:
            level[copy] = quiet_level(times, vref, timeline.quiet[1] - QUIET_SPAN, timeline.quiet[1])
            arguments = (times, vref, level[copy], timeline.decisions, timeline.band, timeline.wake, timeline.window)
            settle[copy] = settle_time(*arguments)
            fine[copy] = settle_fine(*arguments)
        except MeasureError as error:
            field = column if error.field in ("vref", "time") else error.field
            raise MeasureError(field, f"{record.path}, {column}: {error.message}") from None
    worst = max((copy for copy, _ in COPIES), key=lambda copy: (settle[copy], fine[copy]))
    supply = record.columns["supply_a"]
    # the burst first, so that a record which ends inside it is refused by its name
    burst_end = timeline.wake + timeline.conversions * timeline.conversion_period
    burst = along(record, "supply_a", mean_current, times, supply, timeline.wake, burst_end, "burst")
    well = record.columns["junction_b"]
    junction = along(record, "junction_b", peak_current, times, well, timeline.wake, burst_end, "burst")
    junction_mean = along(record, "junction_b", mean_current, times, well, timeline.wake,
                          timeline.wake + timeline.conversion_period, "burst")
    sleep = along(record, "supply_a", mean_current, times, supply, *timeline.sleep_window)
    if sleep < SLEEP_FLOOR:
        raise MeasureError("supply_a", f"{record.path}: the sleep current reads {sleep * 1e9:.3f} nA, below "
                                       f"{SLEEP_FLOOR * 1e9:g} nA, so its sign or its source is wrong")
    # the active current of the first copy over the last two conversions, long after its wake
    end = timeline.wake + timeline.window
    active = along(record, "supply_a", mean_current, times, supply, end - ACTIVE_SPAN, end)
    boost = along(record, "boost_a", boost_time, times, record.columns["boost_a"], timeline.wake, end)
    figures = {"settle_us": settle[worst] * 1e6, "settle_fine_us": fine[worst] * 1e6}
    figures.update({f"settle_{copy}_us": settle[copy] * 1e6 for copy, _ in COPIES})
    figures.update({f"vq_{copy}_mv": level[copy] * 1e3 for copy, _ in COPIES})
    figures["sleep_ua"] = sleep * 1e6
    figures["active_ua"] = active * 1e6
    figures["boost_us"] = boost * 1e6
    figures["burst_ua"] = burst * 1e6
    figures["junction_ua"] = junction * 1e6
    figures["junction_mean_ua"] = junction_mean * 1e6
    return figures


def along(record, column, figure, *arguments):
    """figure(*arguments) of one column of a record, its refusal naming the column and the file."""
    try:
        return figure(*arguments)
    except MeasureError as error:
        field = column if error.field in ("current", "time", "boost") else error.field
        raise MeasureError(field, f"{record.path}, {column}: {error.message}") from None


def boost_time(times, boosting, wake, end):
    """Time from the wake until the one-shot's boost node first falls through half of its level at the wake; 0 when
    it is already low there, and end - wake when it has not fallen by the end."""
    times, boosting = waveform(times, boosting, "boost")
    if not times[0] <= wake < end <= times[-1]:
        raise MeasureError("boost", f"the record from {times[0]:.6g} to {times[-1]:.6g} s does not hold the wake at "
                                    f"{wake:.6g} s and the end at {end:.6g} s")
    level = float(np.interp(wake, times, boosting))
    if not level > 0:
        return 0.0
    half = level / 2
    after = (times > wake) & (times <= end)
    low = np.nonzero(after & (boosting < half))[0]
    if not low.size:
        return end - wake
    k = int(low[0])
    # the point before k is above half, at the wake or inside the window
    t0, v0 = (wake, level) if times[k - 1] <= wake else (times[k - 1], boosting[k - 1])
    return float(t0 + (v0 - half) / (v0 - boosting[k]) * (times[k] - t0)) - wake


def figure_text(value):
    """Six significant digits, never in exponent form, so that no figure seems to lack its unit's prefix."""
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


def run_post(name, figures, argv_figures=()):
    """The body of a bench's post script: figures(folder, *argv_figures) of the run folder in $SIGNOFF_DIR, printed
    as name = value, or one line on stderr and exit status 1 for any refusal."""
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR", "not set, so there is no run folder to read")
        values = figures(folder, *argv_figures)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {figure_text(value)}")
    return 0
