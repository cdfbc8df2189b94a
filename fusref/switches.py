"""The DAC's bottom-plate switches, sized so that what the plates leave unsettled moves the top plate by at most the
design's settling target at every condition."""

import math
from dataclasses import dataclass

import numpy as np

from . import design as designs
from . import load as load_sequence
from . import tables as device_tables

NFET, PFET = "nfet_01v8", "pfet_01v8"
KINDS = ("reference", "ground", "input")

# steps of the plates' integration, short while the switches close and never longer than LONGEST_STEP
FIRST_STEP = 0.02e-9
LONGEST_STEP = 0.5e-9
STEP_GROWTH = 1.15
# conductance iterations of each step, the first from the step's start
ITERATIONS = 2
ROUNDS = 40
# below this V_DS a switch is read at its resistance there, the tables being linear from 0 to their first V_DS
SMALL_SWING = 1e-4
# the inputs at which the sampling is judged
INPUT_STEP = 0.05

# n-well of the reference pfets on vref: the kit's sky130_fd_pr__model__parasitic__diode_ps2nw at tt (cj 9.155e-5
# F/m2 times its area factor 0.98286, mj 0.4509, pb 0.5348 V), and a footprint until the switch bank is drawn
WELL_DENSITY = 9.155e-5 * 0.98286
WELL_GRADING = 0.4509
WELL_POTENTIAL = 0.5348
WELL_ENCLOSURE = 0.18
DIFFUSION_LENGTH = 0.29


class SwitchError(ValueError):
    """A switch bank that the tool cannot size or refuses, naming the field at fault."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


@dataclass(frozen=True)
class Edges:
    """Edges of the conversions: the plates' voltages before each edge, the plates on vref after it, and the bit
    cycle that it starts."""

    before: np.ndarray
    on: np.ndarray
    cycle: np.ndarray


def trial_codes(design):
    """Codes whose conversions hold each bit's trial with the larger bits all kept or all reset, with the bit above
    kept and reset, and the conversions of both ends of the scale."""
    bits = design.bits
    full = (1 << bits) - 1
    codes = {0, full}
    for bit in range(bits - 1):
        larger = full & ~((1 << (bit + 2)) - 1)
        for high in (0, larger):
            for above in (0, 1 << (bit + 1)):
                codes.add(high | above)
    return np.array(sorted(codes))


def conversion_edges(design):
    """Every distinct edge of the trial codes' conversions, from the levels the load sequence gives."""
    codes = trial_codes(design)
    inputs = (codes + 0.5) * design.lsb
    sequence = load_sequence.sequence(design, inputs)
    if not np.array_equal(sequence.codes, codes):
        raise SwitchError("edges", "the ideal converter does not give the trial codes at their inputs")
    on = sequence.on_reference
    before = np.empty(on.shape)
    before[:, 0] = inputs[:, None]
    before[:, 1:] = design.vref * on[:, :-1]
    cycle = np.broadcast_to(np.arange(design.bits), on.shape[:2])
    plates = on.shape[2]
    keys = np.concatenate([np.round(before.reshape(-1, plates), 9), on.reshape(-1, plates),
                           cycle.reshape(-1, 1)], axis=1)
    _, first = np.unique(keys, axis=0, return_index=True)
    first = np.sort(first)
    return Edges(before.reshape(-1, plates)[first], on.reshape(-1, plates)[first], cycle.reshape(-1)[first])


@dataclass(frozen=True)
class Droop:
    """vref less its nominal level after each edge, (conditions, bit cycles, times), at times from the edge."""

    times: np.ndarray
    values: np.ndarray

    def at(self, t):
        index = int(np.clip(np.searchsorted(self.times, t, side="right") - 1, 0, self.times.size - 2))
        span = self.times[index + 1] - self.times[index]
        weight = float(np.clip((t - self.times[index]) / span, 0.0, 1.0))
        return self.values[:, :, index] * (1 - weight) + self.values[:, :, index + 1] * weight


class Bank:
    """Widths of the bank's devices in um, (plates,) per kind, with the kit's devices for them."""

    def __init__(self, design, widths):
        self.design = design
        self.widths = {kind: np.array(widths[kind], dtype=float) for kind in KINDS}

    def copy(self):
        return Bank(self.design, self.widths)


def rounded(rule, width):
    """A width on the 0.01 um grid, at least the rule's least width."""
    return max(rule.least_width, math.ceil(width * 100 - 1e-6) / 100)


def fingers(rule, width):
    return max(1, math.ceil(width / rule.finger_width - 1e-9))


def devices(design, bank):
    """The Switch of every plate from the widths, with the lengths of the rule and the devices it fixes."""
    rule = design.switch_rule
    result = {}
    for index, name in enumerate(design.plate_names):
        fixed = rule.fixed.get(name, {})

        def part(kind, width):
            if kind in fixed:
                return fixed[kind]
            width = rounded(rule, width)
            return designs.Device(designs.DEVICES[kind], width, rule.lengths[kind], fingers(rule, width))

        input_width = bank.widths["input"][index]
        result[name] = designs.Switch(
            reference=None if name == "bt" else part("reference", bank.widths["reference"][index]),
            ground=part("ground", bank.widths["ground"][index]),
            input_nfet=part("input_nfet", input_width), input_pfet=part("input_pfet", input_width))
    return result


def bank_of(design, switches):
    """Widths of a bank of Switch, the input gate's by its nfet."""
    names = design.plate_names
    return Bank(design, {
        "reference": [0.0 if switches[n].reference is None else switches[n].reference.w for n in names],
        "ground": [switches[n].ground.w for n in names],
        "input": [switches[n].input_nfet.w for n in names]})


class Plates:
    """The DAC's plates at each condition, with the switch tables that drive them."""

    def __init__(self, design, library, conditions, factors):
        self.design = design
        rule = design.switch_rule
        self.conditions = conditions
        self.capacitance = np.array(design.capacitances)[None, :] * np.asarray(factors, dtype=float)[:, None]
        # the bottom plates' coupling to each other is taken as capacitance to ground on both sides
        self.ground = design.bottom_ground_farad + design.bottom_coupling_farad.sum(axis=1)
        self.floating = self.capacitance.sum(axis=1) + design.top_parasitic
        self.vdd = np.array([c.vdd for c in conditions])
        self.single, self.double = {}, {}
        for kind, device in (("reference", PFET), ("ground", NFET)):
            length = rule.lengths[kind]
            self.single[kind] = np.array([library.table(device, c).grid(length, "id") for c in conditions])
            self.double[kind] = np.array([library.table(device, c, 2).grid(length, "id") for c in conditions])
        self.vgs, self.vds = library.table(PFET, conditions[0]).vgs, library.table(PFET, conditions[0]).vds
        gates = [library.gate(c) for c in conditions]
        self.gate = np.array([gate.grid(rule.lengths["input_nfet"], c.vdd) for gate, c in zip(gates, conditions)])
        self.gate_inputs, self.gate_plates = gates[0].inputs, gates[0].plates

    def loaded(self, bank):
        """Capacitance of each plate to ground with its switches' drains, (conditions, plates)."""
        widths = bank.widths["reference"] + bank.widths["ground"] + 2 * bank.widths["input"]
        drains = self.design.switch_rule.drain_capacitance * widths * 1e-6
        return self.capacitance + (self.ground + drains)[None, :]

    def grids(self, kind, widths):
        """Current per um of each plate's device at each condition, (conditions, plates, vgs, vds): the kit's
        devices carry more per um in many fingers than in one, which the tables of one and of two fingers give as
        I(n) = I(1) + 2 (I(2) - I(1)) (1 - 1 / n)."""
        rule = self.design.switch_rule
        count = np.array([fingers(rule, width) if width > 0 else 1 for width in widths], dtype=float)
        share = device_tables.finger_share(count)[None, :, None, None]
        single = self.single[kind][:, None]
        return single + share * (self.double[kind][:, None] - single)

    def lookup(self, grid, rows, vgs, vds):
        # the kicked plates can ask for more than the tables hold, which reads low and errs towards a slower plate
        vgs = np.clip(vgs, self.vgs[0], self.vgs[-1])
        vds = np.clip(vds, self.vds[0], self.vds[-1])
        k, s = device_tables.between(self.vgs, vgs, "vgs")
        j, t = device_tables.between(self.vds, vds, "vds")
        return device_tables.interpolate(grid, k, s, j, t, True, rows)


def integration_steps(length):
    steps, step, total = [], FIRST_STEP, 0.0
    while total + step < length - 1e-15:
        steps.append(step)
        total += step
        step = min(step * STEP_GROWTH, LONGEST_STEP)
    steps.append(length - total)
    return steps


def solve(diagonal, coupling, floating, rhs):
    """x of (diag(diagonal) - coupling coupling^T / floating) x = rhs, each row a system."""
    first = rhs / diagonal
    second = coupling / diagonal
    share = (coupling * first).sum(axis=1) / (floating - (coupling * second).sum(axis=1))
    return first + second * share[:, None]


def conversion_settling(plates, bank, edges, droop=None):
    """Top-plate error at the decision instant of every edge at every condition, (conditions, edges), with the part
    of each plate, (conditions, edges, plates).

    Each plate's charge flows through its switch at the tables' current, the
    reference pfets' gate at 0 V and source and n-well on vref, the ground
    nfets' gate at vdd.  The plates that move float through the break before
    make and start where the edge finds them, so a plate that joins vref
    while a larger one resets is dragged below vss by the top plate.  vref
    follows the droop when given, at the pfets' source and gate drive.
    """
    design = plates.design
    conditions, count = len(plates.conditions), edges.on.shape[0]
    rows = np.repeat(np.arange(conditions), count)
    which = np.tile(np.arange(count), conditions)
    on = edges.on[which]
    voltage = edges.before[which].copy()
    capacitance = plates.capacitance[rows]
    own = plates.loaded(bank)[rows]
    floating = plates.floating[rows]
    vdd = plates.vdd[rows][:, None]
    reference = np.where(on, bank.widths["reference"][None, :], 0.0)
    ground = np.where(on, 0.0, bank.widths["ground"][None, :])
    grid_rows = (rows[:, None], np.arange(on.shape[1])[None, :])
    pfet_grid = plates.grids("reference", bank.widths["reference"])
    nfet_grid = plates.grids("ground", bank.widths["ground"])
    cycles = edges.cycle[which]

    def source(t):
        if droop is None:
            return np.full(rows.size, design.vref)
        # the droop is timed from the edge, and the plates from the break before make
        return design.vref + droop.at(t + design.break_before_make)[rows, cycles]

    def chord(voltage, level):
        """Conductance of each plate's switch from voltage to its source, in S."""
        up = np.maximum(np.abs(level[:, None] - voltage), SMALL_SWING)
        down = np.maximum(np.abs(voltage), SMALL_SWING)
        pfet = plates.lookup(pfet_grid, grid_rows, np.maximum(level[:, None], voltage), up)
        nfet = plates.lookup(nfet_grid, grid_rows, vdd - np.minimum(voltage, 0.0), down)
        return reference * pfet / up + ground * nfet / down

    length = design.decision_delay - design.break_before_make
    t = 0.0
    level = source(t)
    target = np.where(on, level[:, None], 0.0)
    conductance = chord(voltage, level)
    current = conductance * (target - voltage)
    for step in integration_steps(length):
        level = source(t + step)
        target = np.where(on, level[:, None], 0.0)
        spread = (capacitance * voltage).sum(axis=1)
        start = (own * voltage - capacitance * (spread / floating)[:, None]) / step
        guess = voltage
        for iteration in range(ITERATIONS):
            if iteration:
                conductance = chord(guess, level)
            # the trapezoid rings on a plate whose switch is much faster than the step, which backward Euler damps
            theta = np.where(conductance * step > 2 * own, 1.0, 0.5)
            rhs = start + theta * conductance * target + (1 - theta) * current
            guess = solve(own / step + theta * conductance, capacitance, floating * step, rhs)
        voltage = guess
        current = conductance * (target - voltage)
        t += step
    parts = capacitance * (voltage - target) / floating[:, None]
    parts = parts.reshape(conditions, count, -1)
    return parts.sum(axis=2), parts


def sampling_window(design):
    """Time from the input switches' closing to the top plate's opening, which ends the sample."""
    from .stimulus import TOP_PLATE_LEAD
    return design.sampling_cycles * design.bit_period - TOP_PLATE_LEAD - design.break_before_make


def sampling_inputs(design):
    count = int(round(design.vref / INPUT_STEP))
    return np.linspace(0.0, design.vref, count + 1)


def sampling_settling(plates, bank, inputs):
    """Top-plate error of the sample at every condition, input and start, (conditions, inputs, 2), with the part of
    each plate; every plate starts at vss or at vref, as the conversion before leaves it, and the top plate is held
    at vcm."""
    design = plates.design
    conditions = len(plates.conditions)
    starts = np.array([0.0, design.vref])
    shape = (conditions, inputs.size, starts.size, len(design.plate_names))
    voltage = np.broadcast_to(starts[None, None, :, None], shape).copy()
    vin = np.broadcast_to(inputs[None, :, None, None], shape)
    own = plates.loaded(bank)[:, None, None, :]
    widths = bank.widths["input"][None, None, None, :]
    rows = (np.arange(conditions)[:, None, None, None],)

    def chord(voltage):
        swing = np.clip(voltage, 0.0, design.vref) - vin
        # a plate at its input is read a small step towards the middle of the table
        inward = np.where(vin > design.vref / 2, -SMALL_SWING, SMALL_SWING)
        safe = np.where(np.abs(swing) < SMALL_SWING, inward, swing)
        k, s = device_tables.between(plates.gate_inputs, vin, "vin")
        j, t = device_tables.between(plates.gate_plates, vin + safe, "vplate")
        return widths * device_tables.interpolate(plates.gate, k, s, j, t, False, rows) / safe

    # backward Euler, since the widest gates are stiff against the longest steps; it errs towards a slower plate
    conductance = chord(voltage)
    for step in integration_steps(sampling_window(design)):
        guess = voltage
        for iteration in range(ITERATIONS):
            if iteration:
                conductance = chord(guess)
            guess = (own * voltage / step + conductance * vin) / (own / step + conductance)
        voltage = guess
    capacitance = plates.capacitance[:, None, None, :]
    parts = capacitance * (voltage - vin) / plates.floating[:, None, None, None]
    return parts.sum(axis=3), parts


@dataclass
class Settled:
    """The bank's figures: the worst top-plate error at each condition and where it falls."""

    conversion: np.ndarray     # (conditions, edges)
    conversion_parts: np.ndarray
    sampling: np.ndarray       # (conditions, inputs, starts)
    sampling_parts: np.ndarray
    edges: Edges
    inputs: np.ndarray


def evaluate(plates, bank, edges, inputs, droop=None, sampling=True):
    """The bank's settling; without sampling, the sample's figures are zeros, for a pass that leaves the input
    gates as they are."""
    errors, parts = conversion_settling(plates, bank, edges, droop)
    if sampling:
        samples, sample_parts = sampling_settling(plates, bank, inputs)
    else:
        samples = np.zeros((len(plates.conditions), inputs.size, 2))
        sample_parts = np.zeros(samples.shape + (len(plates.design.plate_names),))
    return Settled(errors, parts, samples, sample_parts, edges, inputs)


def cases(design, settled, target=None):
    """Every case whose error passes the target (the rule's when none is given), as (error, condition, parts,
    kinds): the error's magnitude, the condition, each plate's part of it in its sense, and which device of each
    plate drives it."""
    target = design.switch_rule.target if target is None else target
    found = []
    for condition, edge in zip(*np.nonzero(np.abs(settled.conversion) > target)):
        error = settled.conversion[condition, edge]
        kinds = np.where(settled.edges.on[edge], "reference", "ground")
        found.append((abs(float(error)), int(condition), settled.conversion_parts[condition, edge] * np.sign(error),
                      kinds))
    for condition, point, start in zip(*np.nonzero(np.abs(settled.sampling) > target)):
        error = settled.sampling[condition, point, start]
        kinds = np.full(len(design.plate_names), "input")
        found.append((abs(float(error)), int(condition),
                      settled.sampling_parts[condition, point, start] * np.sign(error), kinds))
    # worst first, then by condition, so that equal errors fall in a fixed order
    return sorted(found, key=lambda item: (-item[0], item[1]))


def growth(error, target):
    """How much wider a switch is made for a plate that leaves error against its share of the target.

    The error falls about as exp(-t / (R C)), and a plate that just meets
    its share at the decision instant has t / (R C) near 8, so a width
    larger by ln(error / target) / 8 of itself about meets it; the step
    is a little more, and at most double.
    """
    return min(2.0, max(1.03, 1 + 0.15 * math.log(error / target)))


def refusal(design, plates, case, reason):
    error, condition, parts, kinds = case
    plate = int(np.argmax(parts))
    name = design.plate_names[plate]
    words = {"reference": "reference pfet", "ground": "ground nfet", "input": "input gate"}[str(kinds[plate])]
    return SwitchError(f"switch.{name}", f"{plates.conditions[condition].name}: the plates leave "
                                         f"{error / design.lsb:.3f} LSB on the top plate against the target of "
                                         f"{design.switch_rule.target / design.lsb:.3f} LSB, and the {words} of "
                                         f"{name}, which gives {parts[plate] / design.lsb:.3f} LSB of it, {reason}")


def ground_floor(design, bank):
    """The ground nfets widened to the rule's share of their reference pfets, where they are narrower."""
    rule = design.switch_rule
    for index, name in enumerate(design.plate_names):
        if fixed_kind(rule, name, "ground") or bank.widths["reference"][index] <= 0:
            continue
        least = rounded(rule, rule.ground_ratio * bank.widths["reference"][index])
        bank.widths["ground"][index] = max(bank.widths["ground"][index], min(least, rule.greatest_width))
    return bank


def bound(rule, kind):
    return rule.greatest_input_width if kind == "input" else rule.greatest_width


def start_bank(design):
    rule = design.switch_rule
    plates = len(design.plate_names)
    widths = {kind: np.full(plates, rule.least_width) for kind in KINDS}
    widths["reference"][-1] = 0.0
    return Bank(design, widths)


def fixed_kind(rule, name, kind):
    fixed = rule.fixed.get(name, {})
    if kind == "input":
        return "input_nfet" in fixed or "input_pfet" in fixed
    return kind in fixed


def apply_fixed(design, bank):
    rule = design.switch_rule
    for index, name in enumerate(design.plate_names):
        for kind, device in rule.fixed.get(name, {}).items():
            bank.widths["input" if kind.startswith("input") else kind][index] = device.w
    return bank


def size(design, library, conditions, factors, droop=None, start=None, log=None, margin=1.0):
    """The bank whose plates settle within the target at every condition.

    In each round every case that misses widens each plate's device whose
    part of the error passes the plate's share of the target, its share of
    the DAC's capacitance.  A case none of whose devices can widen, being at
    the design's bound or fixed by the file, is refused; of several, the
    worst, named by the plate that gives the most of it.  The bank is sized to
    margin times the rule's target.
    """
    log = log or (lambda text: None)
    rule = design.switch_rule
    plates = Plates(design, library, conditions, factors)
    edges = conversion_edges(design)
    inputs = sampling_inputs(design)
    bank = ground_floor(design, apply_fixed(design, start.copy() if start is not None else start_bank(design)))
    target = rule.target * margin
    share = target * np.array(design.capacitances) / design.total_capacitance
    # the droop moves nothing of the sample, so a pass against it leaves the input gates to the first
    for number in range(1, ROUNDS + 1):
        settled = evaluate(plates, bank, edges, inputs, droop, droop is None)
        found = cases(design, settled, target)
        if not found:
            log(f"switches settle within {target / design.lsb:g} LSB after {number} rounds")
            return bank, settled, plates
        steps, held = {}, []
        for case in found:
            error, condition, parts, kinds = case
            over = np.flatnonzero(parts > share)
            movable = [(str(kinds[p]), int(p)) for p in over
                       if not fixed_kind(rule, design.plate_names[p], str(kinds[p]))
                       and bank.widths[str(kinds[p])][p] < bound(rule, str(kinds[p])) - 1e-9]
            if not movable and kinds[0] == "input":
                held.append(case)
                continue
            if not movable:
                plate = int(np.argmax(parts))
                kind = str(kinds[plate])
                reason = "is fixed by the design file" if fixed_kind(rule, design.plate_names[plate], kind) else \
                    f"is at the bound of {rule.greatest_width:g} um" if over.size else "cannot take the rest"
                raise refusal(design, plates, case, reason)
            for kind, plate in movable:
                steps[(kind, plate)] = max(steps.get((kind, plate), 1.0), growth(parts[plate], share[plate]))
        if len(held) == len(found):
            worst = held[0]
            log(f"the sample leaves {worst[0] / design.lsb:.3f} LSB at {conditions[worst[1]].name} with the input "
                f"gates at their bound of {rule.greatest_input_width:g} um; the decision instants settle")
            return bank, settled, plates
        for (kind, plate), factor in steps.items():
            width = bank.widths[kind][plate]
            bank.widths[kind][plate] = min(bound(rule, kind), rounded(rule, width * factor))
        ground_floor(design, bank)
        worst = found[0]
        plate = int(np.argmax(worst[2]))
        log(f"round {number}: {len(found)} cases miss, worst {worst[0] / design.lsb:.3f} LSB at "
            f"{conditions[worst[1]].name}, most of it from {design.plate_names[plate]}'s {worst[3][plate]}")
    raise refusal(design, plates, cases(design, evaluate(plates, bank, edges, inputs, droop), target)[0],
                  f"still leaves it after {ROUNDS} rounds")


def worst_by_condition(design, settled, conditions):
    """Per condition the worst top-plate error of the conversion and of the sample, in LSB, with the plate that
    gives the most of each."""
    result = {}
    for index, condition in enumerate(conditions):
        row = {}
        for name, errors, parts in (("conversion", settled.conversion[index], settled.conversion_parts[index]),
                                    ("sampling", settled.sampling[index].reshape(-1),
                                     settled.sampling_parts[index].reshape(-1, len(design.plate_names)))):
            place = int(np.argmax(np.abs(errors)))
            error = float(errors[place])
            plate = int(np.argmax(parts[place] * np.sign(error)))
            row[name] = {"lsb": error / design.lsb, "plate": design.plate_names[plate]}
        result[condition.name] = row
    return result


def vref_capacitance(design, library, switches):
    """What the switch bank puts on vref at tt: the reference pfets' gate capacitance with every one on, the most
    the bank adds, and their n-well to the substrate, reverse-biased by vref."""
    typical = design.conditions[0]
    table = library.table(PFET, typical)
    gate, well = 0.0, 0.0
    density = WELL_DENSITY / (1 + design.vref / WELL_POTENTIAL) ** WELL_GRADING
    for name in design.plate_names:
        part = switches[name].reference
        if part is None:
            continue
        gate += part.w * float(table.cgg(part.l, design.vref, 0.0))
        finger = part.w / part.fingers
        along = part.fingers * part.l + (part.fingers + 1) * DIFFUSION_LENGTH + 2 * WELL_ENCLOSURE
        well += (finger + 2 * WELL_ENCLOSURE) * along * 1e-12 * density
    return {"gate": gate, "well": well, "total": gate + well}
