"""Figures of the converting benches, sar and sine, from what their decks write and what the model predicts.

The reference error at a decision instant is vref there less V_q, the mean
of vref over the quiet microsecond before the first conversion.  The
model converts the same inputs in the same order at the run's corner, with
G_m, p2 and C_D from the tool's own run of the schematic as ngspice sees
it (DR14), and model_error_pct compares the two signed worst errors.
"""

import json
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

COLUMNS = ("vref", "supply", "strobe")
TIMELINE_KEYS = ("bench", "design", "quiet", "decisions", "band", "bit_period", "converting", "conversions")
# the strobe rises within this long after each decision instant: its PWL corner is at the instant
STROBE_SPAN = 0.2e-9
# each decision instant is a breakpoint of the run, so a point of the record lies this close to it
BREAKPOINT_SPAN = 1e-12
SIZING = "build/sizing/refbuf.json"
CALIBRATION = "build/sizing/calibration.json"


@dataclass(frozen=True)
class Timeline:
    """Instants of a converting bench in s, the band in V and the inputs in V, in the order converted."""

    bench: str
    design: str
    quiet: tuple
    decisions: np.ndarray
    band: float
    bit_period: float
    converting: tuple
    inputs: np.ndarray
    bits: int


def read_timeline(path):
    """A converting bench's timeline: quiet and converting as [start, stop] in s, decisions in s (one a bit cycle of
    every conversion), band in V, and conversions, each with its input in V."""
    data, pairs = measure.timeline_data(path, TIMELINE_KEYS, ("quiet", "converting"))
    if pairs["quiet"][1] - pairs["quiet"][0] < measure.QUIET_SPAN * (1 - 1e-9):
        raise MeasureError("quiet", f"{path}: lasts less than the {measure.QUIET_SPAN * 1e6:g} us of V_q")
    if pairs["quiet"][1] > pairs["converting"][0]:
        raise MeasureError("quiet", f"{path}: ends after the first conversion starts")
    conversions = data["conversions"]
    if not isinstance(conversions, list) or not conversions:
        raise MeasureError("conversions", f"{path}: not a list of conversions")
    try:
        inputs = np.array([measure.finite_number(entry["input"], "conversions") for entry in conversions])
    except (KeyError, TypeError):
        raise MeasureError("conversions", f"{path}: a conversion has no input") from None
    if not isinstance(data["decisions"], list) or not data["decisions"]:
        raise MeasureError("decisions", f"{path}: not a list of instants")
    decisions = measure.finite_array(data["decisions"], "decisions")
    if np.any(np.diff(decisions) <= 0):
        raise MeasureError("decisions", f"{path}: the instants do not rise")
    if decisions.size % inputs.size:
        raise MeasureError("decisions", f"{path}: {decisions.size} instants for {inputs.size} conversions")
    if decisions[0] < pairs["converting"][0] or decisions[-1] > pairs["converting"][1]:
        raise MeasureError("decisions", f"{path}: the instants lie outside the converting window")
    band, bit = (measure.finite_number(data[key], key) for key in ("band", "bit_period"))
    for key, value in (("band", band), ("bit_period", bit)):
        if value <= 0:
            raise MeasureError(key, f"{path}: {value:g} is not positive")
    return Timeline(str(data["bench"]), str(data["design"]), pairs["quiet"], decisions, band, bit,
                    pairs["converting"], inputs, decisions.size // inputs.size)


def check_strobe(times, strobe, decisions):
    """Refuses a record whose strobe does not rise once just after each decision instant, or which holds no point
    at an instant: the stimulus run and the timeline read must be the same, unshifted."""
    times, strobe = measure.waveform(times, strobe, "strobe")
    decisions = measure.finite_array(decisions, "decisions")
    high = strobe.max()
    if not high > 0:
        raise MeasureError("strobe", "never rises")
    above = strobe > high / 2
    rises = times[1:][above[1:] & ~above[:-1]]
    if rises.size != decisions.size:
        raise MeasureError("strobe", f"rises {rises.size} times for {decisions.size} decision instants")
    late = rises - decisions
    if np.any(late < 0) or np.any(late > STROBE_SPAN):
        k = int(np.argmax((late < 0) | (late > STROBE_SPAN)))
        raise MeasureError("strobe", f"rises at {rises[k]:.9g} s, not within {STROBE_SPAN * 1e9:g} ns after the "
                                     f"decision instant at {decisions[k]:.9g} s")
    nearest = np.abs(times[np.clip(np.searchsorted(times, decisions), 0, times.size - 1)] - decisions)
    before = np.abs(times[np.clip(np.searchsorted(times, decisions) - 1, 0, times.size - 1)] - decisions)
    gap = np.minimum(nearest, before)
    if np.any(gap > BREAKPOINT_SPAN):
        k = int(np.argmax(gap))
        raise MeasureError("strobe", f"the record has no point within {BREAKPOINT_SPAN * 1e12:g} ps of the decision "
                                     f"instant at {decisions[k]:.9g} s")


def decision_levels(times, vref, decisions):
    """vref at each decision instant, interpolated linearly."""
    times, vref = measure.waveform(times, vref, "vref")
    decisions = measure.finite_array(decisions, "decisions")
    if decisions[0] < times[0] or decisions[-1] > times[-1]:
        raise MeasureError("decisions", f"run from {decisions[0]:.9g} s to {decisions[-1]:.9g} s, outside the "
                                        f"record, {times[0]:.9g} s to {times[-1]:.9g} s")
    return np.interp(decisions, times, vref)


def signed_worst(errors, field="errors"):
    """The error of largest magnitude with its sign, and its flat index; the first one where two are equal."""
    errors = np.asarray(errors, dtype=float).ravel()
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError(field, "no finite errors to rank")
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), index


def model_error_pct(model_worst, spice_worst):
    """100 |e_model - e_spice| / |e_spice| of the two signed worst errors, so a reversed sign reads as 200 %."""
    model_worst = measure.finite_number(model_worst, "model")
    spice_worst = measure.finite_number(spice_worst, "spice")
    if spice_worst == 0:
        raise MeasureError("spice", "the worst error of the run is 0, against which no difference is relative")
    return 100 * abs(model_worst - spice_worst) / abs(spice_worst)


def reconvert(design, inputs, levels):
    """Codes of the SAR with the reference at levels (conversions, bits), the level of each bit cycle's decision.

    The floating top plate keeps its sampled charge, so at a decision it sits
    at vcm + sum C_i (V_i - V_in) / C_float over the plates, with the plates on
    the reference at that cycle's level; the comparator keeps the bit while
    the top plate is at or below vcm.
    """
    inputs = measure.finite_array(inputs, "inputs")
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (inputs.size, design.bits) or not np.all(np.isfinite(levels)):
        raise MeasureError("levels", f"need finite levels of shape ({inputs.size}, {design.bits})")
    capacitances = np.array(design.capacitances)
    floating = design.total_capacitance + design.top_parasitic
    plates = np.arange(design.bits + 1)
    codes = np.zeros(inputs.size, dtype=np.int64)
    for cycle in range(design.bits):
        trial = codes | (1 << (design.bits - 1 - cycle))
        on = ((trial[:, None] >> plates) & 1).astype(float)
        on[:, design.bits] = 0
        top = design.vcm + (on * levels[:, cycle, None] - inputs[:, None]) @ capacitances / floating
        codes = np.where(top <= design.vcm, trial, codes)
    return codes


def sfdr_db(codes, cycles):
    """Spurious-free dynamic range of a coherent record: the fundamental's bin against the largest other bin up to
    half the rate, the mean removed and no window."""
    codes = measure.finite_array(codes, "codes")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or not 0 < cycles < codes.size / 2:
        raise MeasureError("cycles", f"{cycles!r} is not a whole number of cycles below half of {codes.size} points")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    spurs = np.delete(spectrum[1:], cycles - 1)
    largest = spurs.max()
    if not spectrum[cycles] > 0:
        raise MeasureError("codes", "the record has nothing at its fundamental")
    if not largest > 0:
        raise MeasureError("codes", "the record has no spur to measure against")
    return float(20 * np.log10(spectrum[cycles] / largest))


def sine_cycles(timeline_path):
    """The points and cycles of the sine that a timeline's conversions name."""
    data = json.loads(Path(timeline_path).read_text())
    try:
        points, cycles = data["conversions"][0]["sine"]
    except (KeyError, TypeError, ValueError, IndexError):
        raise MeasureError("conversions", f"{timeline_path}: the conversions name no sine") from None
    return int(points), int(cycles)


def model_errors(design, timeline, corner, sizing_path=SIZING, calibration_path=CALIBRATION):
    """The model's errors at the decision instants of the timeline's conversions at a corner, (conversions, bits)."""
    from . import calibrate, sizing

    try:
        data = sizing.read_result(sizing_path, design)
        design = sizing.sized(design, data)
        raw = json.loads(Path(sizing_path).read_text())
        names = [condition.name for condition in design.conditions]
        if corner not in names:
            raise MeasureError("SIGNOFF_CORNER", f"{corner!r} is none of the design's conditions, {', '.join(names)}")
        # ngspice drops the resistors' temperature factor (DR13), so the model takes the loop as ngspice sees it
        context = sizing.Context(design, temperature_coefficient=False, loads=False,
                                 conditions=[design.conditions[names.index(corner)]])
        measured = calibrate.measured_rows(calibration_path, design, [corner], raw, copy="unscaled")
        errors = sizing.predict(context, data, timeline.inputs, [0], measured)[0]
    except (sizing.SizingError, calibrate.CalibrationError) as error:
        raise MeasureError("model", str(error)) from None
    return errors


def figures(folder, timeline_path, bench, corner=None):
    """ref_error_mv, model_error_pct and the bench's own figures of a run's folder, in the order printed."""
    from . import design as designs

    timeline = read_timeline(timeline_path)
    if timeline.bench != bench:
        raise MeasureError("bench", f"{timeline_path} is the timeline of {timeline.bench}, not of {bench}")
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER", "not set, so the model has no corner")
    try:
        design = designs.load(timeline.design)
    except designs.DesignError as error:
        raise MeasureError("design", str(error)) from None
    if timeline.bits != design.bits:
        raise MeasureError("decisions", f"{timeline.bits} decision instants a conversion, not {design.bits}")
    record = measure.read_columns(Path(folder) / f"{bench}.txt", COLUMNS, scale="time")
    times = record.scale
    measure.along(record, "strobe", check_strobe, times, record.columns["strobe"], timeline.decisions)
    vref = record.columns["vref"]
    level = measure.along(record, "vref", measure.quiet_level, times, vref,
                          timeline.quiet[1] - measure.QUIET_SPAN, timeline.quiet[1])
    levels = measure.along(record, "vref", decision_levels, times, vref, timeline.decisions)
    errors = (levels - level).reshape(timeline.inputs.size, timeline.bits)
    spice, _ = signed_worst(errors, "vref")
    predicted, _ = signed_worst(model_errors(design, timeline, corner), "model")
    values = {"ref_error_mv": abs(spice) * 1e3, "model_error_pct": model_error_pct(predicted, spice),
              "spice_worst_mv": spice * 1e3, "model_worst_mv": predicted * 1e3, "vq_mv": level * 1e3}
    if bench == "sar":
        supply = record.columns["supply"]
        values["active_ua"] = measure.along(record, "supply", measure.mean_current, times, supply,
                                            *timeline.converting, "converting") * 1e6
    if bench == "sine":
        _, cycles = sine_cycles(timeline_path)
        values["sfdr_db"] = sfdr_db(reconvert(design, timeline.inputs, errors + level), cycles)
    return values
