"""Sizing of the decoupling, the loop and the wake of the reference buffer over every condition."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

from . import buffer as circuit
from . import design as designs
from . import load as load_sequence
from . import model
from . import switches as switch_bank
from . import tables as device_tables

# candidates of the search
QUIESCENT = (30e-6, 40e-6, 50e-6)
DECAP_STEPS = (1.0, 1.4)
# the pass device's width against the rule's: the rule's width carries the estimated peak only with the gate at the
# end of its swing, while a wider one needs a smaller R1 for the pole
WIDTHS = (1.5, 2.0)
# quiescent and tail currents at tt and the widening of the first candidate, whose worst conversions the search runs,
# and the widening of the droop probe below
FIRST = (30e-6, 40e-6)
FIRST_WIDEN = 1.5
# the laws of res_xhigh_po's temperature that every check holds under (DR19)
LAWS = ("ngspice", "kit")
POLE_MARGIN = 1.02
SHAPE_ROUNDS = 3
RESISTANCE_ROUNDS = 6
# the least R1, a res_xhigh_po about 0.6 um long; a loop that needs less fails the pole ratio instead
LEAST_RESISTANCE = 2e3
TAIL_GRID = 8
TAIL_ROUNDS = 3
TAIL_STEP = 1.005
# quiescent and tail currents at tt of the buffer whose droop the switch bank is sized against, weaker than the
# search keeps; its tail drives the gate with three times its half
DROOP_PROBE = (25e-6, 5e-6)
# the share of the settling target that the bank is sized to against the probe's droop, which leaves the rest for
# the chosen buffer's droop being another
DROOP_MARGIN = 0.8
TAIL_STEPS = 6
SUBSET = 3
BOOSTS = (1.5, 2.0, 3.0, 4.0, 6.0)
BOOST_TIMES = tuple(t * 1e-7 for t in range(2, 13))
PEAK_ROUNDS = 4
WAKE_CANDIDATES = 4

# the stated figures that stand in until the buffer has a schematic
SATURATION_MARGIN = 0.05
SWING_MARGIN = 0.2
ONESHOT_CAPACITANCE = 2e-12
ONESHOT_RESISTOR_WIDTH = 0.35
MAXIMUM_LOAD_SINK = 20e-6
WAKE_WINDOW = 3e-6


CHOICES = ("decap", "quiescent", "tail", "width", "resistance", "boost", "boost_time")


class SizingError(ValueError):
    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


@dataclass
class Load:
    """One input of the sizing, a ramp or a sine, with its edges at each condition."""

    name: str
    sequence: load_sequence.Sequence
    charge: list
    ceq: list
    tau: list
    width: list
    series: list
    swing: list


def law_conditions(design, laws=LAWS):
    """The design's conditions under each law, in order of law; a kit-law row is left out at the typical
    temperature, where both laws give one resistor, and is named after its condition with /kit."""
    typical = design.conditions[0]
    rows = []
    for law in laws:
        if law not in LAWS:
            raise SizingError("law", f"{law!r} is none of {', '.join(LAWS)}")
        for condition in design.conditions:
            if law == "kit" and "ngspice" in laws and condition.temp == typical.temp:
                continue
            rows.append(replace(condition, name=condition.name + ("/kit" if law == "kit" else ""), law=law))
    return rows


def base_name(condition):
    """The design's name of a row's condition, without the /kit of a kit-law row."""
    return condition.name.split("/")[0]


def held(design, condition):
    """True unless the design file puts the row's condition, or the condition under the row's law, out of reach."""
    name = base_name(condition)
    reach = design.sizing.out_of_reach
    return name not in reach and f"{name}/{condition.law}" not in reach


class Context:
    """A design with its conditions, load sequences and limits, ready for the search.

    With laws, the rows are the design's conditions under each law, each
    with its own resistor factor, and allowance adds that capacitance on
    vref in every run of the conversions and the wake.
    """

    def __init__(self, design, library=None, temperature_coefficient=True, loads=True, conditions=None, laws=None,
                 allowance=0.0):
        self.design = design
        self.library = library or circuit.Library(design.tables_path, design.kit)
        if laws is not None:
            conditions, temperature_coefficient = law_conditions(design, laws), None
        self.allowance = allowance
        self.setting = circuit.Setting(design, self.library, conditions, temperature_coefficient)
        self.conditions = self.setting.conditions
        sizing = design.sizing
        self.timing = model.Timing(design.bit_period, design.decision_delay,
                                   design.sampling_cycles * design.bit_period, design.bits)
        inputs = {"ramp": load_sequence.ramp(sizing.ramp_conversions, design.vref),
                  "sine": load_sequence.sine(sizing.sine_points, sizing.sine_cycles, design.vref)}
        # a model run of other inputs needs no sizing loads
        if not loads:
            inputs = {}
        self.loads = []
        for name, values in inputs.items():
            sequence = load_sequence.sequence(design, values)
            per = [circuit.edges(design, self.library, condition, sequence, self.setting.dac_factor[index])
                   + circuit.switch_drive(design, self.library, condition, sequence)
                   for index, condition in enumerate(self.conditions)]
            self.loads.append(Load(name, sequence, *([p[k] for p in per] for k in range(6))))
        self.switch_curve = circuit.switch_curve(design, self.library, self.conditions)
        self.saturation_density = None
        # every check holds at every row (DR19, DR26), but for the error and the wake at the conditions that the
        # design file names out of reach; corners marks the sign-off corners for the reports
        self.corners = np.array([c.kind == "corner" for c in self.conditions])
        self.held = np.array([held(design, c) for c in self.conditions])
        self.limits = {name: limit_of(design, name) for name in ("area", "active_current", "enable_time", "pd_current")}


def limit_of(design, row):
    """The greatest value that a row of the specification allows, in SI units."""
    if row not in design.limits:
        raise SizingError("limits", f"the specification has no row {row}")
    _, highest, unit = design.limits[row]
    scale = {"um2": 1e-12, "uA": 1e-6, "us": 1e-6, "mV": 1e-3, "V": 1.0, "A": 1.0, "s": 1.0}
    if highest is None or unit not in scale:
        raise SizingError("limits", f"row {row} has no greatest value in a unit the sizing reads ({unit})")
    return highest * scale[unit]


def decap_bounds(context):
    """Least C_D that keeps the worst droop within the limit at every condition, and most that the area leaves."""
    design, setting = context.design, context.setting
    sizing = design.sizing
    share = circuit.split_decap(design, 1.0)
    factor = share["mim"] * setting.mim_factor + share["mos"] * setting.gate_factor
    least = 0.0
    for item in context.loads:
        for index in range(len(context.conditions)):
            need = (item.charge[index] / sizing.droop_limit - item.ceq[index]) / factor[index]
            least = max(least, float(need.max()))
    area = context.limits["area"] - sizing.buffer_area
    most = area * 1e12 / share["area_um2"] if area > 0 else 0.0
    if most < least:
        raise SizingError("decap", f"the area left for the decap, {area * 1e12:.0f} um2, holds {most * 1e12:.1f} pF, "
                                   f"below the {least * 1e12:.1f} pF that keeps the droop within "
                                   f"{sizing.droop_limit * 1e3:g} mV")
    return least, most


def check_pole_ratio(ratio, least, where="loop"):
    """Refuses a loop whose pass-gate pole is below `least` times the crossover anywhere."""
    ratio = np.atleast_1d(ratio)
    if not np.all(np.isfinite(ratio)) or ratio.min() < least:
        raise SizingError(where, f"the pass-gate pole is {ratio.min():.3f} times the crossover, below {least:g}")
    return float(ratio.min())


def keep(currents, limit):
    """True where the active current meets the limit at every condition (DR17); currents maps condition to A."""
    if not currents:
        raise SizingError("current", "no condition to judge")
    values = list(currents.values())
    if not all(math.isfinite(v) for v in values):
        raise SizingError("current", "a predicted current is not finite")
    return max(values) <= limit


def simulate(context, buffers, picks=None, carry=False, only=None):
    """Worst |e| by buffer and condition over the chosen conversions, and the errors by load.

    picks maps a load's name to the conversions to run (all when None), and
    only lists the conditions to run (all when None); the figures come in
    the order of the conditions run.  Without carry every conversion starts
    from the operating point.
    """
    if carry and picks is not None:
        raise SizingError("carry", "a carry between conversions needs every conversion, in order")
    loop = context.setting.loop(buffers, allowance=context.allowance)
    conditions = len(context.conditions)
    chosen_conditions = np.arange(conditions) if only is None else np.asarray(only)
    results = {}
    for item in context.loads:
        chosen = np.arange(item.sequence.codes.size) if picks is None else np.asarray(picks[item.name])
        count = chosen.size
        pairs = [(b, c) for b in range(len(buffers)) for c in chosen_conditions]
        rows = np.repeat([b * conditions + c for b, c in pairs], count)
        condition = np.repeat([c for _, c in pairs], count)
        conversion = np.tile(chosen, len(pairs))
        charge = np.array(item.charge)[condition, conversion]
        ceq = np.array(item.ceq)[condition, conversion]
        tau = np.array(item.tau)[condition, conversion]
        switches = model.Switches(context.switch_curve, np.array(item.width)[condition, conversion],
                                  np.array(item.series)[condition, conversion],
                                  np.array(item.swing)[condition, conversion], context.design.break_before_make)
        previous = np.full(rows.size, -1)
        if carry:
            within = np.arange(rows.size) % count
            previous = np.where(within > 0, np.arange(rows.size) - 1, -1)
        run = model.convert(loop, rows, charge, ceq, tau, previous, context.timing, switches=switches)
        shape = (len(buffers), chosen_conditions.size)
        results[item.name] = (run.errors.reshape(*shape, count, -1), run.peak_pass.reshape(*shape, count), chosen)
    worst = np.max([np.abs(r[0]).max(axis=(2, 3)) for r in results.values()], axis=0)
    return worst, results, loop


def misses(context, worst, target):
    """The rows, by name, at which a candidate's worst |e| is past the target, among those that the sizing holds;
    worst is one candidate's figure at each row.  Refuses figures that are not one finite value a row."""
    worst = np.asarray(worst, dtype=float)
    if worst.shape != (len(context.conditions),) or not np.all(np.isfinite(worst)):
        raise SizingError("error", f"{worst.shape} figures for {len(context.conditions)} rows, or one is not finite")
    return [c.name for c, value, held in zip(context.conditions, worst, context.held) if held and value > target]


def pick_conversions(results, corners, per_condition=SUBSET):
    """The conversions that give the largest |e| at each row that corners marks, for each load; an exact tie goes
    to the earlier conversion."""
    picks = {}
    for name, (errors, _, chosen) in results.items():
        scores = np.abs(errors).max(axis=3)
        best = set()
        for b in range(scores.shape[0]):
            for c in np.flatnonzero(corners):
                best.update(chosen[np.argsort(-scores[b, c], kind="stable")[:per_condition]].tolist())
        picks[name] = np.array(sorted(best))
    return picks


def swing_limit(context, index):
    """Greatest V_SG that the amplifier gives the pass gate at a condition: its nfet sink needs SWING_MARGIN of
    V_DS."""
    condition = context.conditions[index]
    return condition.vdd - SWING_MARGIN


def pass_width(context, peak):
    """Least width of the pass device that gives `peak` A at every row that the sizing holds.

    At each row the gate reaches no further than the amplifier's swing,
    and the V_SD is the supply less vref and the droop limit; the device must
    carry the peak there, and in saturation, V_SD >= 2 I / gm + margin.
    """
    if context.saturation_density is None:
        design = context.design
        least = []
        for index in np.flatnonzero(context.held):
            condition = context.conditions[index]
            pfet = context.library.table(circuit.PASS_KIND, condition)
            headroom = condition.vdd - design.vref - design.sizing.droop_limit
            saturation = circuit.density(pfet, circuit.PASS_LENGTH, 2 / (headroom - SATURATION_MARGIN), headroom)
            swing = float(pfet.current(circuit.PASS_LENGTH, swing_limit(context, index), headroom))
            least.append(min(saturation, swing))
        context.saturation_density = min(least)
    return peak / context.saturation_density


def saturated(context, buffer, peaks):
    """Conditions at which the pass device does not carry its peak current in saturation, V_SD >= 2 I / gm + margin.

    peaks holds the peak pass current of each condition; the V_SD is the
    condition's supply less vref and the droop limit.
    """
    design = context.design
    width = buffer.devices["pass_device"].w
    failing = []
    for condition, peak in zip(context.conditions, peaks):
        headroom = condition.vdd - design.vref - design.sizing.droop_limit
        pfet = context.library.table(circuit.PASS_KIND, condition)
        vsg = float(pfet.vgs_at(circuit.PASS_LENGTH, peak / width, headroom))
        gm = float(pfet.gm(circuit.PASS_LENGTH, vsg, headroom))
        if headroom < 2 * peak / width / gm + SATURATION_MARGIN:
            failing.append(condition.name)
    return failing


def worst_ratio(context, buffer):
    """Least pass-gate pole over crossover of any row at either load."""
    return min(float((small.gate_pole / small.crossover).min())
               for small in loop_checks(context, buffer).values())


def shape(context, decap, quiescent, tail, widen=1.0):
    """A candidate from its decap, quiescent and tail currents, by rule.

    The pass device is widen times as wide as pass_width allows at the
    estimated peak current, the quiescent current plus 0.75 Q wc of the
    two-pole recovery from the largest charge.  R1 is as large as keeps the pass-gate pole
    POLE_MARGIN times the design's ratio above the crossover at every corner
    and both loads; the ratio falls as R1 squared, since G_m rises with R1 and
    p2 falls with it.
    """
    design = context.design
    charge = max(float(np.max(item.charge[0])) for item in context.loads)
    target = design.sizing.pole_ratio * POLE_MARGIN
    crossover = 4e7
    resistance = 50e3
    for _ in range(SHAPE_ROUNDS):
        width = max(pass_width(context, quiescent + 0.75 * charge * crossover), 0.42) * widen
        choices = circuit.Choices(decap, quiescent, tail, width, resistance)
        for _ in range(RESISTANCE_ROUNDS):
            buffer = context.setting.build(choices)
            resistance = max(resistance * math.sqrt(worst_ratio(context, buffer) / target), LEAST_RESISTANCE)
            choices = replace(choices, resistance=resistance)
        buffer = context.setting.build(choices)
        small = loop_checks(context, buffer)["minimum"]
        crossover = float(small.crossover.max())
    return buffer


def shape_width(context, choices, width):
    """A candidate with a wider pass device and R1 set again by the pole rule."""
    target = context.design.sizing.pole_ratio * POLE_MARGIN
    choices = replace(choices, width=width)
    for _ in range(RESISTANCE_ROUNDS):
        buffer = context.setting.build(choices)
        choices = replace(choices, resistance=max(choices.resistance * math.sqrt(worst_ratio(context, buffer) / target),
                                                  LEAST_RESISTANCE))
    return context.setting.build(choices)


def least_tails(context, pairs, picks, target, skipped, sentinels=None):
    """Least tail current that keeps the worst |e| at the target at every row, for each (decap, quiescent, widen)
    of pairs.

    Every pair is searched at once on a geometric grid of tails, refined
    around the first tail that meets the target; None where no tail does.
    With sentinels, a subset of picks, each candidate is run on those first
    and on the rest of picks only where it meets the target there, which
    gives the same answer, since a miss on the subset is a miss.  A candidate without
    an operating point at some condition is left out and added to skipped.
    Returns the best of each pair and how many candidates were tried.
    """
    brackets = [(2e-6, 400e-6) for _ in pairs]
    best = [None] * len(pairs)
    open_pairs = list(range(len(pairs)))
    tried = 0
    for _ in range(TAIL_ROUNDS):
        grids = {k: np.geomspace(*brackets[k], TAIL_GRID) for k in open_pairs}
        buffers = [shaped(context, pairs[k][0], pairs[k][1], float(tail), skipped, pairs[k][2])
                   for k in open_pairs for tail in grids[k]]
        usable = [buffer for buffer in buffers if buffer is not None]
        tried += len(buffers)
        meets = np.zeros(len(buffers), dtype=bool)
        places = [n for n, buffer in enumerate(buffers) if buffer is not None]
        if usable and sentinels is not None:
            worst, _, _ = simulate(context, usable, sentinels)
            passing = [not misses(context, row, target) for row in worst]
            places = [n for n, good in zip(places, passing) if good]
            usable = [buffers[n] for n in places]
        if usable:
            worst, _, _ = simulate(context, usable, picks)
            meets[places] = [not misses(context, row, target) for row in worst]
        meets = meets.reshape(len(open_pairs), TAIL_GRID)
        still = []
        for row, k in enumerate(open_pairs):
            if not meets[row].any():
                continue
            first = int(np.argmax(meets[row]))
            best[k] = buffers[row * TAIL_GRID + first]
            if first > 0:
                brackets[k] = (grids[k][first - 1], grids[k][first])
                still.append(k)
        open_pairs = still
        if not open_pairs:
            break
    return best, tried


def shaped(context, decap, quiescent, tail, skipped, widen=1.0):
    """shape's candidate, or None where the model finds no operating point at some condition, which skipped then
    records with those conditions."""
    try:
        return shape(context, decap, quiescent, tail, widen)
    except model.ModelError as error:
        if not error.rows:
            raise
        names = [context.conditions[row % len(context.conditions)].name for row in error.rows]
        skipped.append({"decap": decap, "quiescent": quiescent, "tail": tail, "widen": widen,
                        "conditions": sorted(set(names), key=names.index)})
        return None


def skip_report(skipped):
    """One line on the candidates left out for want of an operating point, by condition."""
    counts = {}
    for entry in skipped:
        for name in entry["conditions"]:
            counts[name] = counts.get(name, 0) + 1
    where = ", ".join(f"{name} {count}" for name, count in counts.items())
    return f"candidates left out without an operating point: {len(skipped)}" + (f" (at {where})" if where else "")


def check_skipped(tried, skipped):
    """Refuses a search in which no candidate tried had an operating point at every condition."""
    if tried <= len(skipped):
        raise SizingError("search", f"no candidate has an operating point at every condition; {skip_report(skipped)}")


def loop_checks(context, buffer):
    """Pass-gate pole against the crossover at both loads, and G_m, at every condition."""
    out = {}
    for name, sink in (("minimum", 0.0), ("maximum", MAXIMUM_LOAD_SINK)):
        loop = context.setting.loop([buffer], sink=sink)
        small = loop.small_signal()
        out[name] = small
    return out


def active_currents(context, buffer):
    """Predicted vdd current of the buffer while converting at each condition, with its parts."""
    loop = context.setting.loop([buffer])
    v, s = loop.equilibrium()
    pass_ = loop.output(v, s, np.arange(loop.count), 1.0)[3]
    design = context.design
    mean_charge = float(np.mean([item.sequence.charge.sum(axis=1).mean() for item in context.loads]))
    out = {}
    for index, condition in enumerate(context.conditions):
        bias = context.setting.bias[index].supply
        replica = buffer.currents["replica"] * context.setting.sink_scale[index]
        dac = mean_charge * context.setting.dac_factor[index] / design.conversion_period
        parts = {"bias": bias, "amplifier": circuit.AMPLIFIER_TAILS * float(loop.tail[index]),
                 "pass": float(pass_[index]), "replica": replica, "dac": dac}
        parts["total"] = sum(parts.values())
        out[condition.name] = parts
    return out


def sleep_drift(context, buffer, duration=None, steps=2000):
    """vref after a sleep from the operating point, by condition; leakage of the pass device up and the bleeders down.

    The DAC's reference pfets have their gates at vdd in sleep, so their V_SG
    is negative and their leakage is left out; the tables start at V_GS = 0.
    Every condition is stepped at once.
    """
    design, setting = context.design, context.setting
    duration = design.sizing.sleep if duration is None else duration
    loop = setting.loop([buffer])
    v_q, _ = loop.equilibrium()
    # the boost's bleeder is there only in a boosted buffer, whose drift is the one a wake starts from
    bleeders = sum(part.w * part.count for part in [buffer.devices["bleeder"], buffer.devices.get("bleeder_boost")]
                   if part is not None)
    up = device_tables.Stack([context.library.table(circuit.PASS_KIND, c) for c in context.conditions],
                             circuit.PASS_LENGTH)
    down = device_tables.Stack([context.library.table(circuit.NFET, c) for c in context.conditions],
                               circuit.MIRROR_LENGTH)
    vdd = np.array([condition.vdd for condition in context.conditions])
    off = np.zeros(vdd.shape)
    width = buffer.devices["pass_device"].w
    c_out = loop.c_out[:len(context.conditions)]
    v = v_q[:len(context.conditions)].copy()
    dt = duration / steps

    def net(x):
        return (width * up.at(off, np.maximum(vdd - x, 0.0)) - bleeders * down.at(off, np.maximum(x, 0.0))) / c_out

    for _ in range(steps):
        half = v + net(v) * dt / 2
        v = np.minimum(np.maximum(v + net(half) * dt, 0.0), vdd)
    return {condition.name: {"start": float(v_q[index]), "end": float(v[index]), "drift": float(v[index] - v_q[index])}
            for index, condition in enumerate(context.conditions)}


SLEEP_PATHS = {"pass_device": "vref", "bias_mirror": "vdd", "tail": "vdd", "tail_boost": "vdd", "flat_switch": "vdd",
               "flat_start": "vdd",
               "replica_sink": "vdd", "replica_sink_boost": "vdd", "sink": "vdd"}


def sleep_current(context, buffer):
    """vdd current in sleep by condition, the leakage of the devices that are off with a supply across them.

    The power-down switch holds the pass gate, the replica and the input
    pair's drains at vdd, so the tail and replica sinks have vdd across them;
    the pass device has vdd less vref, and the bias generator's pfets vdd.
    """
    out = {}
    for condition in context.conditions:
        tables = {kind: context.library.table(kind, condition) for kind in (circuit.PFET, circuit.NFET, circuit.PASS_KIND)}
        total = 0.0
        for name, across in SLEEP_PATHS.items():
            if name not in buffer.devices:
                # the boost's devices are there only in a boosted buffer
                if name.endswith("_boost"):
                    continue
                raise SizingError("sleep", f"the buffer has no {name}")
            part = buffer.devices[name]
            vds = condition.vdd - context.design.vref if across == "vref" else condition.vdd
            # a device longer than the tables go, the bias cell's, leaks no more than at their longest length
            length = min(part.l, max(tables[part.kind].lengths))
            total += part.w * part.count * float(tables[part.kind].current(length, 0.0, vds))
        out[condition.name] = total
    return out


def wake(context, buffer, starts, boost, boost_times, conversions):
    """settle time of every condition, start and one-shot time, with conversions running from the rising edge of en."""
    design, setting = context.design, context.setting
    loop = setting.loop([buffer], allowance=context.allowance)
    conditions = len(context.conditions)
    item = context.loads[0]
    combos = [(c, s, t) for t in range(len(boost_times)) for s in range(len(starts)) for c in range(conditions)]
    rows = np.array([c for c, _, _ in combos])
    start = np.array([starts[s][c] for c, s, _ in combos])
    ends = np.array([boost_times[t][c] for c, _, t in combos])
    charge = np.array(item.charge)[rows][:, conversions]
    ceq = np.array(item.ceq)[rows][:, conversions]
    tau = np.array(item.tau)[rows][:, conversions]
    switches = model.Switches(context.switch_curve, np.array(item.width)[rows][:, conversions],
                              np.array(item.series)[rows][:, conversions], np.array(item.swing)[rows][:, conversions],
                              design.break_before_make)
    times, errors = model.wake(loop, rows, start, charge, ceq, tau, context.timing, design.sizing.bias_start, ends,
                               boost, WAKE_WINDOW, switches=switches)
    # the band is the error target, not the row's 1 LSB, for the same margin as the conversions have
    settle = model.settle_time(times, errors, design.sizing.error_target, WAKE_WINDOW)
    return settle.reshape(len(boost_times), len(starts), conditions)


def saturate(context, chosen, log):
    """The candidate, widened until its pass device carries the model's peak current in saturation at every corner."""
    for _ in range(PEAK_ROUNDS):
        worst, results, _ = simulate(context, [chosen], None, carry=True)
        peaks = np.max([r[1][0].max(axis=1) for r in results.values()], axis=0)
        failing = saturated(context, chosen, peaks)
        if not failing:
            break
        log(f"pass device of {chosen.choices.width:.1f} um leaves saturation at {', '.join(failing)}; widened")
        chosen = shape_width(context, chosen.choices, chosen.choices.width * 1.25)
    peak = dict(zip([c.name for c in context.conditions], peaks.tolist()))
    return chosen, worst, results, peak, failing


def oneshot_side():
    """Side in um of the square MiM of the one-shot."""
    side = optimize.brentq(lambda w: circuit.rules.mim_farad(w, w) - ONESHOT_CAPACITANCE, 1.0, 100.0, xtol=1e-9)
    return math.ceil(side * 100) / 100


def oneshot_factors(context):
    """The one-shot's RC at each condition against tt: the resistor with the kit's tc1 and tc2 and the MiM (DR10)."""
    side = oneshot_side()
    return {condition.name: factor * circuit.mim_factor(context.design, condition, side)
            for condition, factor in zip(context.conditions, context.setting.resistor_factor)}


def trip_factors(context):
    """The one-shot's time at each condition against tt for one RC: ln(1 / (1 - trip)) of its first inverter, whose
    trip over vdd moves with the devices' thresholds."""
    def logarithm(condition):
        return -math.log(1 - circuit.trip_ratio(context.library, condition))

    typical = logarithm(context.conditions[0])
    return {condition.name: logarithm(condition) / typical for condition in context.conditions}


def time_factors(context):
    """The one-shot's time at each condition against tt: its RC and its inverter's trip."""
    trips = trip_factors(context)
    return {name: factor * trips[name] for name, factor in oneshot_factors(context).items()}


def check_span(factors, span):
    """Refuses a design whose RC span leaves out the one-shot's RC at a condition."""
    low, high = min(factors.values()), max(factors.values())
    if low < span[0] or high > span[1]:
        raise SizingError("sizing.boost_span", f"the one-shot's RC spans {low:.3f} to {high:.3f} times typical over "
                                               f"the conditions, outside {span[0]:g} to {span[1]:g}")
    return low, high


def fitting_times(settle, corners, limit):
    """Indices of the one-shot times with which every wake at every corner settles within the limit.

    settle is shaped (times, span ends, starts, conditions); the rows that corners leaves out are not judged.
    """
    settle = np.asarray(settle, dtype=float)
    if settle.ndim != 4 or settle.shape[-1] != len(corners) or not np.all(np.isfinite(settle)):
        raise SizingError("wake", "the settling times are not a finite (times, ends, starts, conditions) array")
    return np.flatnonzero(settle[..., np.asarray(corners)].max(axis=(1, 2, 3)) <= limit)


def check_sleep(currents, limit):
    """Refuses a buffer whose predicted sleep current is over the limit at a condition."""
    values = list(currents.values())
    if not values or not all(math.isfinite(v) for v in values):
        raise SizingError("sleep", "no finite sleep current to judge")
    worst = max(currents, key=currents.get)
    if currents[worst] > limit:
        raise SizingError("sleep", f"the predicted sleep current is {currents[worst] * 1e6:.4f} uA at {worst}, "
                                   f"over the limit of {limit * 1e6:g} uA")


def boost_design(context, buffer):
    """Least boost factor, and the middle one-shot time of those with which every wake at every corner settles
    within the enable limit at both ends of the RC span; wakes after the sleep, from 0 V and from vdd."""
    design = context.design
    span = design.sizing.boost_span
    check_span(time_factors(context), span)
    names = [c.name for c in context.conditions]
    limit = context.limits["enable_time"] - design.sizing.wake_margin
    conversions = load_sequence.wake_conversions(context.loads[0].charge[0], WAKE_WINDOW, design.conversion_period)
    tried = []
    for boost in BOOSTS:
        boosted = context.setting.build(replace(buffer.choices, boost=boost))
        drift = sleep_drift(context, boosted)
        starts = [[drift[n]["end"] for n in names], [0.0] * len(names), [c.vdd for c in context.conditions]]
        times = [[t * s for _ in names] for t in BOOST_TIMES for s in span]
        settle = wake(context, boosted, starts, boost, times, conversions)
        settle = settle.reshape(len(BOOST_TIMES), len(span), len(starts), len(names))
        good = fitting_times(settle, context.held, limit)
        tried.append((boost, settle))
        if good.size:
            chosen = good[good.size // 2]
            return boost, BOOST_TIMES[chosen], settle[chosen], drift, tried
    return None, None, None, None, tried


def droop_of(context, buffer, picks):
    """vref's droop from vref_in after each edge at every condition, the least over the conversions picked of each
    load, for the switch bank's sizing.

    The droop counts the amplifier's static offset as well, since the
    reference pfets see the operating point and not vref_in; at the cold
    conditions it is several mV below vref_in, where those pfets are near
    their threshold.
    """
    loop = context.setting.loop([buffer])
    v_q, _ = loop.equilibrium()
    offset = v_q - loop.vref_in
    conditions = len(context.conditions)
    lowest = None
    for item in context.loads:
        chosen = np.asarray(picks[item.name])
        condition = np.repeat(np.arange(conditions), chosen.size)
        conversion = np.tile(chosen, conditions)
        switches = model.Switches(context.switch_curve, np.array(item.width)[condition, conversion],
                                  np.array(item.series)[condition, conversion],
                                  np.array(item.swing)[condition, conversion], context.design.break_before_make)
        times, record = model.droop(loop, condition, np.array(item.charge)[condition, conversion],
                                    np.array(item.ceq)[condition, conversion],
                                    np.array(item.tau)[condition, conversion], context.timing, switches)
        record = record + offset[condition][:, None, None]
        least = record.reshape(conditions, chosen.size, *record.shape[1:]).min(axis=1)
        lowest = least if lowest is None else np.minimum(lowest, least)
    # the deepest of each condition's laws, in the design's order of conditions, which the bank is sized at
    names = [c.name for c in context.design.conditions]
    base = [base_name(c) for c in context.conditions]
    lowest = np.array([lowest[[k for k, b in enumerate(base) if b == name]].min(axis=0) for name in names])
    # the droop before the first step's end is taken as the first step's
    return switch_bank.Droop(np.concatenate([[0.0], times]), np.concatenate([lowest[:, :, :1], lowest], axis=2))


def size_switches(design, library, log, droop=None, start=None, margin=1.0):
    setting = circuit.Setting(design, library)
    bank, settled, _ = switch_bank.size(design, library, setting.conditions, setting.dac_factor, droop, start, log,
                                        margin)
    return bank, settled


def first_candidate(design, library, bank, log):
    """The context of a design with its bank, the decaps of the search, and the conversions that a first
    candidate, run over every conversion, ranks worst."""
    if bank is not None:
        design = designs.with_switches(design, switch_bank.devices(design, bank))
    context = Context(design, library, laws=LAWS, allowance=design.sizing.layout_allowance)
    least, most = decap_bounds(context)
    log(f"decap between {least * 1e12:.1f} pF (droop) and {most * 1e12:.1f} pF (area)")
    decaps = [least * step for step in DECAP_STEPS if least * step <= most]
    skipped = []
    first = shaped(context, decaps[min(1, len(decaps) - 1)], *FIRST, skipped, FIRST_WIDEN)
    if first is None:
        raise SizingError("search", f"the first candidate has no operating point at "
                                    f"{', '.join(skipped[0]['conditions'])}")
    _, results, _ = simulate(context, [first], None)
    picks = pick_conversions(results, context.held)
    sentinels = pick_conversions(results, context.held, 1)
    log(f"conversions ranked worst: {', '.join(f'{k} {len(v)}' for k, v in picks.items())}")
    return context, decaps, picks, sentinels, first, skipped


def size(design, library=None, log=None):
    """The sized switch bank, buffer and decoupling of a design, with every figure of its report.

    The switch bank is sized first with vref at its level, then again from
    those widths, to DROOP_MARGIN of its target, with vref drooping as the
    model gives it for the DROOP_PROBE buffer, and the search runs on that
    bank.  The chosen buffer's own droop is then checked against the full
    target, and a miss is refused.
    """
    log = log or (lambda text: None)
    library = library or circuit.Library(design.tables_path, design.kit)
    bank = sample = None
    if not design.switches:
        bank, sample = size_switches(design, library, log)
    context, decaps, picks, sentinels, first, skipped = first_candidate(design, library, bank, log)
    if bank is not None:
        # the bank again with vref drooping as the model gives it for a buffer weaker than the search keeps, at the
        # least decap, and the search on that bank
        probe = shaped(context, decaps[0], DROOP_PROBE[0], DROOP_PROBE[1], skipped, FIRST_WIDEN) or first
        wider, _ = size_switches(design, library, log, droop_of(context, probe, picks), bank, DROOP_MARGIN)
        if any(not np.array_equal(wider.widths[kind], bank.widths[kind]) for kind in switch_bank.KINDS):
            bank = wider
            context, decaps, picks, sentinels, first, skipped = first_candidate(design, library, bank, log)
        design = context.design
    target = design.sizing.error_target
    limit = context.limits["active_current"]
    pairs = [(decap, quiescent, widen) for decap in decaps for quiescent in QUIESCENT for widen in WIDTHS]
    candidates = []
    found_tails, tried = least_tails(context, pairs, picks, target, skipped, sentinels)
    if skipped:
        log(skip_report(skipped))
    check_skipped(tried, skipped)
    for (decap, quiescent, widen), found in zip(pairs, found_tails):
        if found is None:
            log(f"C_D {decap * 1e12:6.1f} pF, quiescent {quiescent * 1e6:5.1f} uA, pass {widen:g} times the rule: "
                f"no tail meets the target")
            continue
        totals = {name: value["total"] for name, value in active_currents(context, found).items()}
        ratio = worst_ratio(context, found)
        fits = keep(totals, limit) and ratio >= design.sizing.pole_ratio
        candidates.append((max(totals.values()), found, fits, ratio))
        log(f"C_D {decap * 1e12:6.1f} pF, quiescent {quiescent * 1e6:5.1f} uA, pass {widen:g} times the rule: tail "
            f"{found.choices.tail * 1e6:6.2f} uA, pass {found.choices.width:5.1f} um, R1 "
            f"{found.choices.resistance / 1e3:5.1f} kohm, worst current {max(totals.values()) * 1e6:6.1f} uA"
            f"{'' if fits else ', refused'}")
    kept = sorted((c for c in candidates if c[2]), key=lambda c: c[0])
    if not kept:
        raise SizingError("search", "no candidate meets the error target, the pole ratio and the active current "
                                    "at every condition")
    # the candidates in order of current, until one keeps its pass device in saturation and wakes in time (DR5)
    refusals = []
    for _, chosen, _, _ in kept[:WAKE_CANDIDATES]:
        try:
            chosen, worst, results, peak, failing = saturate(context, chosen, log)
        except model.ModelError as error:
            if not error.rows:
                raise
            refusals.append(f"{chosen.choices.decap * 1e12:.1f} pF: the widened pass device has no operating point "
                            f"at {', '.join(context.conditions[row].name for row in error.rows)}")
            continue
        if failing:
            refusals.append(f"{chosen.choices.decap * 1e12:.1f} pF: pass device out of saturation at "
                            f"{', '.join(failing)}")
            continue
        # the tail was found on the conversions ranked worst; over every conversion it may take a grid step more
        for _ in range(TAIL_STEPS):
            if not misses(context, worst[0], target):
                break
            log(f"{chosen.choices.decap * 1e12:.1f} pF: {worst[0, context.held].max() * 1e3:.4f} mV over every "
                f"conversion, past the target at {', '.join(misses(context, worst[0], target))}; the tail raised by "
                f"{(TAIL_STEP - 1) * 100:g} %")
            raised = shape_width(context, replace(chosen.choices, tail=chosen.choices.tail * TAIL_STEP),
                                 chosen.choices.width)
            chosen, worst, results, peak, failing = saturate(context, raised, log)
        currents = {name: value["total"] for name, value in active_currents(context, chosen).items()}
        if failing or not keep(currents, limit):
            refusals.append(f"{chosen.choices.decap * 1e12:.1f} pF: with the tail raised, "
                            f"{'the pass device leaves saturation' if failing else 'the current passes its limit'}")
            continue
        if misses(context, worst[0], target):
            refusals.append(f"{chosen.choices.decap * 1e12:.1f} pF: {worst[0, context.held].max() * 1e3:.3f} mV "
                            f"over every conversion, past the target at {', '.join(misses(context, worst[0], target))}")
            continue
        boost, boost_time, settle, drift, tried = boost_design(context, chosen)
        if boost is not None:
            break
        refusals.append(f"{chosen.choices.decap * 1e12:.1f} pF: no boost wakes every corner within "
                        f"{(context.limits['enable_time'] - design.sizing.wake_margin) * 1e6:g} us")
        log(refusals[-1])
    else:
        raise SizingError("search", "no candidate is left: " + "; ".join(refusals))
    chosen = context.setting.build(replace(chosen.choices, boost=boost, boost_time=boost_time))
    settled = None
    if bank is not None:
        # the bank's figures are the design's conditions, each at the deepest droop of its laws
        plates = switch_bank.Plates(design, library, design.conditions, circuit.Setting(design, library).dac_factor)
        settled = switch_bank.evaluate(plates, switch_bank.bank_of(design, design.switches),
                                       switch_bank.conversion_edges(design), switch_bank.sampling_inputs(design),
                                       droop_of(context, chosen, picks), sampling=False)
        # the input gates are the first pass's, and so is their sample
        settled.sampling, settled.sampling_parts = sample.sampling, sample.sampling_parts
        missed = [case for case in switch_bank.cases(design, settled) if case[3][0] != "input"]
        if missed:
            raise switch_bank.refusal(design, plates, missed[0], "misses with the chosen buffer's droop, which is "
                                                                 "deeper than the probe's")
    checks = loop_checks(context, chosen)
    ratios = [small.gate_pole / small.crossover for small in checks.values()]
    check_pole_ratio(np.concatenate(ratios), design.sizing.pole_ratio, "pole_ratio")
    check_sleep(sleep_current(context, chosen), context.limits["pd_current"])
    return Result(context, chosen, worst, results, peak, settle, drift, boost_time, candidates, skipped, settled)


@dataclass
class Result:
    context: Context
    buffer: circuit.Buffer
    worst: np.ndarray
    runs: dict
    peak: float
    settle: np.ndarray
    drift: dict
    boost_time: float
    candidates: list
    skipped: list
    settled: object = None


def oneshot(context, time):
    """Resistor, MiM and first inverter of the one-shot for a typical time `time`, the RC reaching the inverter's
    trip at tt."""
    design = context.design
    side = oneshot_side()
    capacitance = circuit.rules.mim_farad(side, side)
    trip = circuit.trip_ratio(context.library, context.conditions[0])
    resistance = time / (capacitance * -math.log(1 - trip))
    return {"time": time, "trip": trip,
            "capacitor": {"device": "cap_mim_m3_1", "w": side, "l": side, "farad": capacitance},
            "resistor": {"device": "res_xhigh_po", "w": ONESHOT_RESISTOR_WIDTH,
                         "l": circuit.kits.resistor_length(resistance, ONESHOT_RESISTOR_WIDTH, "typ", design.kit),
                         "ohm": resistance},
            "inverter": {"pfet": circuit.DELAY_PFET.json(), "nfet": circuit.DELAY_NFET.json()}}


def ratio(small, index):
    return float(small.gate_pole[index] / small.crossover[index])


def summary(result, command):
    """The sizing result as the dictionary written to refbuf.json."""
    context, buffer = result.context, result.buffer
    design = context.design
    checks = loop_checks(context, buffer)
    currents = active_currents(context, buffer)
    sleep = sleep_current(context, buffer)
    names = [c.name for c in context.conditions]
    factors = time_factors(context)
    v_q, _ = context.setting.loop([buffer]).equilibrium()
    conditions = {}
    for index, name in enumerate(names):
        entry = {"kind": context.conditions[index].kind,
                 "gm_ms": float(checks["minimum"].transconductance[index] * 1e3),
                 "gbw_mhz": float(checks["minimum"].crossover[index] / (2 * math.pi) / 1e6),
                 "pole_ratio_minimum_load": ratio(checks["minimum"], index),
                 "pole_ratio_maximum_load": ratio(checks["maximum"], index),
                 "bias_ua": context.setting.bias[index].supply * 1e6,
                 "flat_ua": context.setting.bias[index].flat * 1e6,
                 "offset_mv": (v_q[index] - design.vref) * 1e3,
                 "active_ua": currents[name]["total"] * 1e6,
                 "sleep_na": sleep[name] * 1e9,
                 "sleep_drift_mv": result.drift[name]["drift"] * 1e3,
                 "oneshot_us": factors[name] * result.boost_time * 1e6,
                 "settle_us": {start: float(result.settle[:, k, index].max() * 1e6)
                               for k, start in enumerate(("after_sleep", "from_0v", "from_vdd"))}}
        for load_name, (errors, _, chosen) in result.runs.items():
            value, (conversion, bit) = model.worst(errors[0, index])
            entry[f"error_{load_name}_mv"] = value * 1e3
            entry[f"error_{load_name}_at"] = {"conversion": int(chosen[conversion]), "bit_cycle": bit}
        conditions[name] = entry
    return {
        "written_by": command,
        "design": str(design.path),
        "overrides": list(design.overrides),
        "choices": {key: getattr(buffer.choices, key) for key in CHOICES},
        "decap": buffer.decap,
        "currents": buffer.currents,
        "resistors": buffer.resistors,
        "oneshot": oneshot(context, result.boost_time),
        "boost": {"factor": buffer.choices.boost, "tail_ua": buffer.choices.boost * buffer.currents["tail"] * 1e6,
                  "sink_ua": buffer.choices.boost * buffer.currents["quiescent"] * 1e6},
        "devices": {name: part.json() for name, part in buffer.devices.items()},
        "peak_pass_ua": {name: value * 1e6 for name, value in result.peak.items()},
        "skipped_candidates": result.skipped,
        "switches": switch_summary(context, result.settled),
        "conditions": conditions,
    }


def switch_summary(context, settled):
    """The switch bank, what it puts on vref, and the settling of its plates at every condition."""
    design = context.design
    bank = {name: {kind: getattr(switch, kind).json() for kind in designs.DEVICES
                   if getattr(switch, kind) is not None}
            for name, switch in design.switches.items()}
    entry = {"bank": bank, "vref_farad": switch_bank.vref_capacitance(design, context.library, design.switches)}
    if settled is not None:
        entry["settling_lsb"] = switch_bank.worst_by_condition(design, settled, design.conditions)
    return entry


def report(data):
    """Lines of the printed sizing report."""
    choices, decap, currents = data["choices"], data["decap"], data["currents"]
    lines = [f"refbuf sized from {data['design']}",
             f"C_D {decap['total'] * 1e12:.1f} pF ({decap['mim'] * 1e12:.1f} pF MiM over {decap['mos'] * 1e12:.1f} pF "
             f"nfet gate), {decap['area_um2']:.0f} um2",
             f"bias block {currents['bias'] * 1e6:.2f} uA, flat source {currents['flat'] * 1e6:.2f} uA, "
             f"tail {currents['tail'] * 1e6:.2f} uA, "
             f"pass device and bleeder {currents['quiescent'] * 1e6:.2f} uA, "
             f"replica {currents['replica'] * 1e6:.2f} uA "
             f"(at tt)",
             *[f"{name.replace('_', ' ')} {part['ohm'] / 1e3:.1f} kohm, res_xhigh_po {part['w']} by {part['l']} um"
               for name, part in data["resistors"].items()],
             f"boost x{data['boost']['factor']:g} of tail, bleeder and replica "
             f"for {data['oneshot']['time'] * 1e6:.2f} us "
             f"typical (one-shot {data['oneshot']['resistor']['ohm'] / 1e3:.0f} kohm and "
             f"{data['oneshot']['capacitor']['farad'] * 1e12:.2f} pF): tail {data['boost']['tail_ua']:.0f} uA, "
             f"sink {data['boost']['sink_ua']:.0f} uA",
             f"peak pass-device current {max(data['peak_pass_ua'].values()):.1f} uA, at "
             f"{max(data['peak_pass_ua'], key=data['peak_pass_ua'].get)}",
             skip_report(data["skipped_candidates"]),
             "",
             f"{'device':<18} {'kind':<10} {'W um':>8} {'L um':>6} {'fingers':>7} {'count':>5}"]
    for name, part in data["devices"].items():
        lines.append(f"{name:<18} {part['device']:<10} {part['w']:>8.2f} {part['l']:>6.2f} {part['fingers']:>7d} "
                     f"{part['count']:>5d}")
    lines += ["", f"{'condition':<13} {'G_m mS':>7} {'GBW MHz':>8} {'p2/wc':>6} {'p2/wc max':>9} {'ramp mV':>8} "
                  f"{'sine mV':>8} {'offset mV':>9} {'active uA':>9} {'sleep nA':>8} {'drift mV':>9} {'settle us':>9}"]
    for name, entry in data["conditions"].items():
        settle = max(entry["settle_us"].values())
        lines.append(f"{name:<13} {entry['gm_ms']:>7.3f} {entry['gbw_mhz']:>8.2f} "
                     f"{entry['pole_ratio_minimum_load']:>6.2f} "
                     f"{entry['pole_ratio_maximum_load']:>9.2f} {entry['error_ramp_mv']:>+8.3f} "
                     f"{entry['error_sine_mv']:>+8.3f} {entry['offset_mv']:>+9.3f} {entry['active_ua']:>9.1f} "
                     f"{entry['sleep_na']:>8.3f} {entry['sleep_drift_mv']:>+9.2f} {settle:>9.3f}")
    lines.append("settle is the worst wake after the sleep, from 0 V and from vdd, at both ends of the RC span, "
                 "into the band of the error target")
    switches = data["switches"]
    lines += ["", f"{'plate':<6} {'reference W um':>14} {'ground W um':>11} {'input W um':>10}"]
    for name, entry in switches["bank"].items():
        reference = entry["reference"]["w"] if "reference" in entry else 0.0
        lines.append(f"{name:<6} {reference:>14.2f} {entry['ground']['w']:>11.2f} {entry['input_nfet']['w']:>10.2f}")
    on_vref = switches["vref_farad"]
    lines.append(f"the reference pfets put {on_vref['total'] * 1e12:.3f} pF on vref ({on_vref['gate'] * 1e12:.3f} pF "
                 f"of gate, {on_vref['well'] * 1e12:.3f} pF of n-well), counted in C_D")
    if "settling_lsb" in switches:
        lines += ["", f"{'condition':<13} {'decision LSB':>12} {'by':>4} {'sample LSB':>10} {'by':>4}"]
        for name, entry in switches["settling_lsb"].items():
            lines.append(f"{name:<13} {entry['conversion']['lsb']:>+12.4f} {entry['conversion']['plate']:>4} "
                         f"{entry['sampling']['lsb']:>+10.4f} {entry['sampling']['plate']:>4}")
        lines.append("the top plate's error that the plates leave at the worst decision instant and at the end of "
                     "sampling")
    return lines


def read_result(path, design):
    """A sizing result of the same design and overrides; refuses a missing, garbled or foreign one."""
    import json
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise SizingError("--sizing", f"{path}: no such file; run fusref size first")
    try:
        data = json.loads(path.read_text())
        choices = data["choices"]
        fields = {key: float(choices[key]) for key in CHOICES}
    except (ValueError, KeyError, TypeError) as error:
        raise SizingError("--sizing", f"{path}: not a sizing result ({error})") from None
    if data.get("design") != str(design.path) or list(data.get("overrides", [])) != list(design.overrides):
        raise SizingError("--sizing", f"{path} sized {data.get('design')} with overrides {data.get('overrides')}, "
                                      f"not {design.path} with {list(design.overrides)}")
    data["choices"] = circuit.Choices(**fields)
    try:
        data["bank"] = designs.bank(data["switches"]["bank"], design.bits, "switches.bank")
    except (KeyError, TypeError):
        raise SizingError("--sizing", f"{path}: not a sizing result (no switch bank)") from None
    except designs.DesignError as error:
        raise SizingError("--sizing", f"{path}: {error}") from None
    return data


def sized(design, data):
    """The design with the switch bank of a sizing result that read_result has read."""
    return designs.with_switches(design, data["bank"])


def pick_conditions(context, names):
    """The conditions named, in the design's order; every one when none is named."""
    known = [c.name for c in context.conditions]
    for name in names:
        if name not in known:
            raise SizingError("--condition", f"{name} is none of {', '.join(known)}")
    return [i for i, name in enumerate(known) if not names or name in names]


def predict(context, data, inputs, chosen, measured=None):
    """Errors of the sized buffer at every decision instant, (conditions chosen, conversions, bits), with the
    inputs converted one after the other from the operating point; with measured G_m, p2 and C_D of each condition
    from the schematic's own run, the loop takes those in place of the tables' estimates."""
    design = context.design
    buffer = context.setting.build(data["choices"])
    sequence = load_sequence.sequence(design, inputs)
    loop = context.setting.loop([buffer])
    if measured is not None:
        from . import calibrate
        loop = calibrate.calibrated_loop(loop, measured)
    runs = []
    for index in chosen:
        condition = context.conditions[index]
        charge, ceq, tau = circuit.edges(design, context.library, condition, sequence,
                                         context.setting.dac_factor[index])
        switches = model.Switches(context.switch_curve, *circuit.switch_drive(design, context.library, condition,
                                                                               sequence), design.break_before_make)
        count = charge.shape[0]
        runs.append(model.convert(loop, np.full(count, index), charge, ceq, tau, np.arange(count) - 1,
                                  context.timing, switches=switches).errors)
    return np.array(runs)


def model_report(context, data, inputs, chosen, measured=None):
    """Worst error per condition of the sized buffer on the inputs, with where it falls."""
    design = context.design
    errors = predict(context, data, inputs, chosen, measured)
    lines = [f"{'condition':<13} {'worst mV':>9} {'conversion':>10} {'bit cycle':>9} {'time us':>9}"]
    for index, run in zip(chosen, errors):
        condition = context.conditions[index]
        value, (conversion, bit) = model.worst(run)
        when = conversion * design.conversion_period + design.sampling_cycles * design.bit_period \
            + bit * design.bit_period + design.decision_delay
        lines.append(f"{condition.name:<13} {value * 1e3:>+9.4f} {conversion:>10d} {bit:>9d} {when * 1e6:>9.4f}")
    return lines
