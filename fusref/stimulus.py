"""PWL switch controls and input of the converting benches, from the codes that the load model uses."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import load, quantity

BENCHES = ("wake", "sar", "sine")

# wake bench timeline
QUIET = 2e-6
WINDOW = 6e-6
FORCE_LEAD = 20e-6
FORCE_RELEASE = 1e-9
SLEEP_WINDOW = 100e-6

# short forms of the converting benches, fixed by the CI budget (doc/refbuf.rst)
CONVERTING_QUIET = 1e-6
SAR_RAMP = 16
SAR_WORST = 8
SINE_POINTS = 64
SINE_CYCLES = 7
# the ranking's errors are rounded to this before ties fall to the earlier conversion
RANK_RESOLUTION = 1e-7

# switch timing
TRANSITION = 100e-12
# the top plate opens this long before the input switches, and vin moves this long after them
TOP_PLATE_LEAD = 1e-9
INPUT_DELAY = 10e-9

HIGH = "{vdd}"
LOW = "0"


class StimulusError(ValueError):
    """A stimulus that the tool refuses, naming the field at fault."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


class Wave:
    """PWL points of one node: its level at time 0, then a transition at each change of level."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, time, level):
        last_time, last = self.points[-1]
        if level == last:
            return
        if not time > last_time:
            raise StimulusError("converter.clock", f"a move at {time * 1e9:.3f} ns starts before the one before it "
                                                   f"has ended, at {last_time * 1e9:.3f} ns")
        self.points += [(time, last), (time + TRANSITION, level)]


@dataclass
class Stimulus:
    bench: str
    command: str
    waves: dict       # node: Wave, levels True and False for 0 and {vdd}, volts for vin
    timeline: dict    # the keys of the timeline file after written_by


def band(design):
    """The greatest reference error that the specification allows, in V."""
    row = design.limits.get("ref_error")
    if row is None or row[1] is None:
        raise StimulusError("band", "the specification has no greatest value of ref_error")
    dimension = quantity.dimension(row[2])
    if dimension is None or dimension[1] != {"V": 1}:
        raise StimulusError("band", f"ref_error is given in {row[2]!r}, not in a unit of voltage")
    return row[1] * dimension[0]


def check_timing(design):
    """Refuses a design whose bit period leaves no room for the moves of the switches."""
    bit = design.bit_period
    dead = design.break_before_make
    if not dead > 0:
        raise StimulusError("converter.break_before_make", "the benches need the plates to break before they make, "
                                                          "and the design file gives no time for it")
    moves = dead + TRANSITION
    if not (design.decision_delay > moves and design.sampling_cycles * bit > TOP_PLATE_LEAD + moves
            and design.bits * bit > INPUT_DELAY + TRANSITION):
        raise StimulusError("converter.clock", f"a bit period of {bit * 1e9:.4g} ns with the decision "
                                               f"{design.decision_before_end * 1e9:g} ns before its end leaves no room "
                                               f"for the {moves * 1e9:g} ns that the plates take to move")


def conversion_moves(design, waves, wake, inputs, on_reference):
    """Conversions one after the other from the wake, each from its sampling to its last bit cycle."""
    bits, bit = design.bits, design.bit_period
    sampling = design.sampling_cycles * bit
    for number, states in enumerate(on_reference):
        start = wake + number * design.conversion_period
        # plates leave vref and vss, then join vin
        for plate in range(bits):
            waves[f"rb{plate}"].move(start, True)
            waves[f"g{plate}"].move(start, False)
        waves["gt"].move(start, False)
        waves["s"].move(start + design.break_before_make, True)
        waves["sb"].move(start + design.break_before_make, False)
        waves["t"].move(start + design.break_before_make, True)
        # top plate opens, then the input switches
        waves["t"].move(start + sampling - TOP_PLATE_LEAD, False)
        waves["s"].move(start + sampling, False)
        waves["sb"].move(start + sampling, True)
        if number + 1 < len(inputs):
            waves["vin"].move(start + sampling + INPUT_DELAY, float(inputs[number + 1]))
        # bit cycle 0 after the dead time
        edge = start + sampling + design.break_before_make
        waves["gt"].move(edge, True)
        for plate in range(bits):
            waves[f"rb{plate}"].move(edge, not states[0, plate])
            waves[f"g{plate}"].move(edge, not states[0, plate])
        # later edges break before they make
        for cycle in range(1, bits):
            edge = start + sampling + cycle * bit
            for plate in range(bits):
                before, after = states[cycle - 1, plate], states[cycle, plate]
                if before and not after:
                    waves[f"rb{plate}"].move(edge, True)
                    waves[f"g{plate}"].move(edge + design.break_before_make, True)
                elif after and not before:
                    waves[f"g{plate}"].move(edge, False)
                    waves[f"rb{plate}"].move(edge + design.break_before_make, False)


def wake_bench(design, command):
    """Quiet active, the sleep with the DAC idle, then the ramp's conversion of highest input and the conversions of
    the ramp with the greatest edge charge."""
    limit = band(design)
    # whole conversions fill the window, so that every decision instant lies inside it
    share = WINDOW / design.conversion_period
    if round(share) < 1 or abs(share - round(share)) > 1e-9 * share:
        raise StimulusError("window", f"the {WINDOW * 1e6:g} us window holds {share:.4g} conversions of "
                                      f"{design.conversion_period * 1e6:.4g} us, not a whole number of one or more")
    sleep = design.sizing.sleep
    if sleep < SLEEP_WINDOW * (1 - 1e-9):
        raise StimulusError("sizing.sleep", f"a sleep of {sleep * 1e6:g} us is shorter than the "
                                            f"{SLEEP_WINDOW * 1e6:g} us over which the bench reads its current")
    ramp = load.sequence(design, load.ramp(design.sizing.ramp_conversions, design.vref))
    # the sizing ranks the charge at its first condition, tt with typical passives, where the DAC's factor is 1
    chosen = load.wake_from_high(ramp.inputs, ramp.charge, WINDOW, design.conversion_period)
    inputs, codes = ramp.inputs[chosen], ramp.codes[chosen]
    wake = QUIET + sleep

    # idle DAC, enabled, input at the first conversion's value
    waves = {"s": Wave(False), "sb": Wave(True), "t": Wave(True)}
    waves.update({f"rb{plate}": Wave(True) for plate in range(design.bits)})
    waves.update({f"g{plate}": Wave(True) for plate in range(design.bits)})
    waves.update({"gt": Wave(True), "en": Wave(True), "force": Wave(False), "vin": Wave(float(inputs[0]))})
    waves["en"].move(QUIET, False)
    waves["force"].move(wake - FORCE_LEAD, True)
    waves["force"].move(wake - FORCE_RELEASE, False)
    waves["en"].move(wake, True)
    conversion_moves(design, waves, wake, inputs, ramp.on_reference[chosen])

    bit = design.bit_period
    decisions = [wake + number * design.conversion_period + (design.sampling_cycles + 1 + cycle) * bit
                 - design.decision_before_end for number in range(chosen.size) for cycle in range(design.bits)]
    timeline = {
        "bench": "wake",
        "quiet": [0.0, QUIET],
        "wake": wake,
        "window": WINDOW,
        "decisions": decisions,
        "band": limit,
        "sleep_window": [wake - SLEEP_WINDOW, wake],
        "conversions": [{"ramp_index": int(index), "input": float(value), "code": int(code)}
                        for index, value, code in zip(chosen, inputs, codes)],
        "force": [wake - FORCE_LEAD, wake - FORCE_RELEASE],
        "bit_period": bit,
        "conversion_period": design.conversion_period,
        "end": wake + chosen.size * design.conversion_period,
    }
    return Stimulus("wake", command, waves, timeline)


def decision_times(design, starts):
    """Decision instants of conversions starting at the given times, a bit cycle's decision_before_end before its end."""
    bit = design.bit_period
    return [start + (design.sampling_cycles + 1 + cycle) * bit - design.decision_before_end
            for start in starts for cycle in range(design.bits)]


def ranked_worst(design, data, count, library=None):
    """Indices into the sizing's ramp of the conversions that the model ranks worst, in ramp order.

    The sized loop converts the whole ramp at each sign-off corner with the
    tables' estimates.  The corners take turns, each adding its worst
    conversion not yet chosen, so that the fast corners, whose errors are
    tens of uV, have conversions of their own.
    """
    from . import sizing
    if data is None:
        raise StimulusError("--sizing", "the conversions that the model ranks worst need a sizing result")
    context = sizing.Context(design, library, loads=False)
    corners = [index for index, condition in enumerate(context.conditions) if condition.kind == "corner"]
    inputs = load.ramp(design.sizing.ramp_conversions, design.vref)
    errors = sizing.predict(context, data, inputs, corners)
    if count > inputs.size:
        raise StimulusError("sizing.ramp_conversions", f"the ramp has {inputs.size} conversions, fewer than the "
                                                       f"{count} to choose")
    return worst_in_turn(np.abs(errors).max(axis=2), count), inputs


def worst_in_turn(scores, count):
    """Indices of `count` conversions, sorted, that the rows of scores (rows, conversions) choose in turn, each row
    its largest score not yet chosen; scores are rounded to RANK_RESOLUTION and ties go to the earlier
    conversion."""
    scores = np.asarray(scores, dtype=float)
    if scores.ndim != 2 or not scores.size or not np.all(np.isfinite(scores)):
        raise StimulusError("scores", "need a finite (rows, conversions) array")
    if count > scores.shape[1]:
        raise StimulusError("scores", f"{count} conversions to choose from {scores.shape[1]}")
    orders = [load.falling_order(row, RANK_RESOLUTION) for row in scores]
    chosen, place = [], [0] * len(orders)
    while len(chosen) < count:
        turn = len(chosen) % len(orders)
        while orders[turn][place[turn]] in chosen:
            place[turn] += 1
        chosen.append(int(orders[turn][place[turn]]))
    return np.sort(chosen)


def converting_bench(design, command, bench, inputs, conversions):
    """1 us quiet with the DAC idle from the operating point, then the conversions one after the other."""
    inputs = np.asarray(inputs, dtype=float)
    sequence = load.sequence(design, inputs)
    first = CONVERTING_QUIET
    waves = {"s": Wave(False), "sb": Wave(True), "t": Wave(True)}
    waves.update({f"rb{plate}": Wave(True) for plate in range(design.bits)})
    waves.update({f"g{plate}": Wave(True) for plate in range(design.bits)})
    waves.update({"gt": Wave(True), "en": Wave(True), "vin": Wave(float(inputs[0]))})
    conversion_moves(design, waves, first, inputs, sequence.on_reference)
    starts = [first + number * design.conversion_period for number in range(inputs.size)]
    decisions = decision_times(design, starts)
    # the comparator's strobe rises at each decision instant, which makes every one a breakpoint of the run
    strobe = Wave(False)
    for decision in decisions:
        strobe.move(decision, True)
        strobe.move(decision + design.decision_before_end / 2, False)
    waves["strobe"] = strobe
    timeline = {
        "bench": bench,
        "design": str(design.path),
        "quiet": [0.0, first],
        "decisions": decisions,
        "band": band(design),
        "bit_period": design.bit_period,
        "conversion_period": design.conversion_period,
        "converting": [first, first + inputs.size * design.conversion_period],
        "conversions": conversions,
        "end": first + inputs.size * design.conversion_period,
    }
    return Stimulus(bench, command, waves, timeline)


def sar_bench(design, command, data, library=None):
    """A ramp of 16 conversions over the full scale, then the 8 of the sizing's ramp that the model ranks worst."""
    worst, ramp = ranked_worst(design, data, SAR_WORST, library)
    short = load.ramp(SAR_RAMP, design.vref)
    inputs = np.concatenate([short, ramp[worst]])
    conversions = [{"ramp": SAR_RAMP, "index": index, "input": float(value)} for index, value in enumerate(short)]
    conversions += [{"ramp": design.sizing.ramp_conversions, "index": int(index), "input": float(ramp[index])}
                    for index in worst]
    return converting_bench(design, command, "sar", inputs, conversions)


def sine_bench(design, command):
    """64 conversions of a coherent sine with 7 cycles."""
    inputs = load.sine(SINE_POINTS, SINE_CYCLES, design.vref)
    conversions = [{"sine": [SINE_POINTS, SINE_CYCLES], "index": index, "input": float(value)}
                   for index, value in enumerate(inputs)]
    return converting_bench(design, command, "sine", inputs, conversions)


def describe(design, bench, command, data=None, library=None):
    """The stimulus of a bench, checked in full before anything is written; sar needs the sizing result."""
    if bench not in BENCHES:
        raise StimulusError("bench", f"{bench!r} is not a bench with a stimulus, which are {', '.join(BENCHES)}")
    check_timing(design)
    if bench == "sar":
        return sar_bench(design, command, data, library)
    if bench == "sine":
        return sine_bench(design, command)
    return wake_bench(design, command)


def level_text(level):
    if isinstance(level, bool):
        return HIGH if level else LOW
    # the shortest form that reads back as the model's input
    return repr(level)


def spice_text(stimulus):
    lines = [f"* written by: {stimulus.command}"]
    for node, wave in stimulus.waves.items():
        lines.append(f"v{node} {node} 0 pwl(")
        lines += [f"+ {time:.12g} {level_text(level)}" for time, level in wave.points]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def json_text(stimulus):
    return json.dumps({"written_by": stimulus.command, **stimulus.timeline}, indent=1) + "\n"


def write(stimulus, folder):
    """The bench's SPICE sources and timeline in the folder; nothing is written into a folder that cannot take them."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise StimulusError("--out-dir", f"{folder} is a file, not a folder")
    paths = [folder / f"{stimulus.bench}.spice", folder / f"{stimulus.bench}.json"]
    for path in paths:
        if path.is_dir():
            raise StimulusError("--out-dir", f"{path} is a folder")
    texts = [spice_text(stimulus), json_text(stimulus)]
    folder.mkdir(parents=True, exist_ok=True)
    for path, text in zip(paths, texts):
        path.write_text(text)
    return paths
