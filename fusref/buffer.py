"""The reference buffer as a circuit: its devices from a few choices, and its loop at each condition."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from . import kit as kits
from .arrays import decap as decap_array
from .arrays import rules
from . import model
from .design import Device
from . import tables as device_tables
from . import bias as bias_tables

NFET, PFET = "nfet_01v8", "pfet_01v8"
LOW_PFET = "pfet_01v8_lvt"

# lengths by role; every pfet of the buffer has vdd across it in some mode, so none is below 0.35 um (DR8)
INPUT_LENGTH = 0.5
PASS_KIND = PFET
PASS_LENGTH = 0.35
LOAD_LENGTH = 0.5
MIRROR_LENGTH = 1.0
SWITCH_LENGTH = 0.35
DECAP_LENGTH = 1.0
LEAST_PFET_LENGTH = 0.35

# densities by role, as gm/Id at tt (1/V)
INPUT_GM_ID = 18.0
MIRROR_GM_ID = 8.0
# the load's diode at the pass device's V_SG at tt, so that both sides of the mirror see one V_SD
LOAD_KIND = PFET
LOAD_VSG = 1.0
# the pfet mirror that turns the pulling side towards the sink, at the least pfet length so that its lag stays well
# below the push mirror's, which the calibration's fit of one mirror lag assumes
TURN_LENGTH = 0.35
# the nfet mirror that pulls the pass gate down, near weak inversion so that it stays saturated to within about
# 0.2 V of vss
SINK_LENGTH = 0.5
SINK_GM_ID = 12.0
# the push pfet and the sink nfet are this many units of their diodes, so the tail is a third of the gate's drive;
# the amplifier draws its tail, the turn mirror's copy of half of it and the push pfet's OUTPUT_RATIO halves
OUTPUT_RATIO = 3
AMPLIFIER_TAILS = 1.5 + OUTPUT_RATIO / 2
# the constant-gm cell's nfets near weak inversion, where its current follows U_T / R and not 1 / (mu R^2):
# over the conditions with the kit's tc it spans 0.60 to 1.99 times tt, against 0.49 to 3.24 at gm/Id 8
BIAS_GM_ID = 18.0

# bias generator: a constant-gm cell of two branches, the wide nfet K times the diode nfet
BIAS_CURRENT = 2.5e-6
BIAS_RATIO = 8
# at L 1 um the cell's threshold mismatch moved its current and the mirrors' by 10 % each way over 12 samples at tt,
# and a wake sample with 25 % less current missed the enable row; four times the length and width quarter the spread
BIAS_SCALE = 4
# res_xhigh_po comes in fixed widths; the bias and gate resistors take 0.69 um
RESISTOR_WIDTH = 0.69

# the flat source: a follower holds the V_GS of its sensing nfet across a resistor sixteen times the constant-gm
# cell's, and a pfet mirror returns that current to the sensing nfet and to its output diode.  V_GS falls as the
# temperature rises and the kit's res_xhigh_po falls with it, so the current stays within a few per cent of tt under
# the kit's law and falls by a fifth at 125 C under ngspice's.  Its pfets are low-threshold ones, because a pfet
# diode of pfet_01v8 leaves the follower no V_DS at 1.62 V and -40 C; they sit on a supply that a pfet opens in
# sleep, so no low-threshold device has a voltage across it then.
FLAT_RATIO = 16
FLAT_SENSE = Device(NFET, 20.0, MIRROR_LENGTH, 4)
FLAT_FOLLOWER = Device(NFET, 16.0, MIRROR_LENGTH, 4)
FLAT_MIRROR = Device(LOW_PFET, 4.0, 2.0)
FLAT_DIODE = Device(NFET, 4.0, MIRROR_LENGTH)
FLAT_SWITCH = Device(PFET, 4.0, 0.35)
# a weak copy of the constant-gm cell's pfet starts the flat source, whose loop also holds at no current
FLAT_START = Device(PFET, 0.42, 4.0)
DECAP_UNIT = 20.0
LARGEST_FINGER = 5.0

# the one-shot's first inverter, a weak nfet against a strong pfet so that it trips near half of vdd; its trip at each
# condition sets the boost's length with the RC
DELAY_PFET = Device(PFET, 3.0, 0.35)
DELAY_NFET = Device(NFET, 0.42, 1.0)

# grids on which the model reads the devices
GRID_STEP = 0.005
SURFACE_STEP = 0.045
GRID_END = 1.98
DIFFERENCE_END = 0.3
DIFFERENCE_STEP = 0.004
PAIR_ROUNDS = 32
PAIR_STEP = 0.01


class BufferError(ValueError):
    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


def device(kind, width, length, count=1):
    """A device of total width `width` um in fingers of at most LARGEST_FINGER, widths on a 0.01 um grid."""
    fingers = max(1, math.ceil(width / LARGEST_FINGER - 1e-9))
    finger = max(0.42, math.ceil(width / fingers * 100 - 1e-6) / 100)
    return Device(kind, finger * fingers, length, fingers, count)


@dataclass(frozen=True)
class Choices:
    """The free choices of one candidate; every other size follows from them by rule."""

    decap: float       # F, total decoupling at typical passives
    quiescent: float   # A, pass device and bleeder at tt
    tail: float        # A, tail current of the input pair at tt
    width: float       # um, total width of the pass device
    resistance: float  # ohm, gate resistor R1 at tt
    boost: float = 1.0
    boost_time: float = 0.0


class Library:
    """Device tables of the design's kit, loaded once each."""

    def __init__(self, folder, kit="sky130A"):
        self.folder, self.kit = folder, kit
        self.loaded = {}

    def follower(self, condition):
        key = ("follower", condition.process, condition.temp)
        if key not in self.loaded:
            self.loaded[key] = device_tables.load_follower(condition.process, condition.temp, self.folder, self.kit)
        return self.loaded[key]

    def bias(self, condition, parts):
        key = ("bias", condition.process, condition.temp)
        if key not in self.loaded:
            self.loaded[key] = bias_tables.load(condition.process, condition.temp, parts, self.folder, self.kit)
        return self.loaded[key]

    def gate(self, condition):
        """The DAC's input transmission gate."""
        key = ("gate", condition.process, condition.temp)
        if key not in self.loaded:
            self.loaded[key] = device_tables.load_gate(condition.process, condition.temp, self.folder, self.kit)
        return self.loaded[key]

    def table(self, kind, condition, fingers=1):
        key = (kind, condition.process, condition.temp, fingers)
        if key not in self.loaded:
            self.loaded[key] = device_tables.load(kind, condition.process, condition.temp, self.folder, self.kit,
                                                  fingers)
        return self.loaded[key]


def diode_vgs(table, length, current, vds_guess=0.6):
    """V_GS of a diode-connected device carrying `current` A per um, a float or an array of the current's shape."""
    vgs = table.vgs_at(length, current, vds_guess)
    for _ in range(3):
        vgs = table.vgs_at(length, current, vgs)
    return float(vgs) if np.ndim(vgs) == 0 else vgs


def density(table, length, gm_id, vds):
    """Current per um at which the device has the given gm/Id, from a root of gm/Id - target in V_GS."""
    def excess(vgs):
        return float(table.gm(length, vgs, vds) / table.current(length, vgs, vds)) - gm_id
    # from the peak of gm/Id, below which leakage flattens it, up into strong inversion
    grid = np.linspace(0.1, 1.8, 171)
    start = float(grid[np.argmax(table.gm(length, grid, vds) / table.current(length, grid, vds))])
    if excess(start) <= 0 or excess(1.8) >= 0:
        raise BufferError("density", f"gm/Id of {gm_id:g} is out of the table's reach at L {length} um")
    return float(table.current(length, optimize.brentq(excess, start, 1.8, xtol=1e-9), vds))


def bias_geometry(library, typical):
    """The constant-gm cell's devices, sized from the device tables at tt, and the tables' estimate of its resistor."""
    nfet, pfet = library.table(NFET, typical), library.table(PFET, typical)
    nfet_diode = BIAS_CURRENT / density(nfet, MIRROR_LENGTH, BIAS_GM_ID, 0.6)
    pfet_diode = BIAS_CURRENT / density(pfet, MIRROR_LENGTH, MIRROR_GM_ID, 0.6)
    # the density is chosen at L 1 um and drawn BIAS_SCALE times longer and wider, for less mismatch; the bias tables
    # hold the cell as drawn
    length = MIRROR_LENGTH * BIAS_SCALE
    parts = {"bias_diode": device(NFET, nfet_diode * BIAS_SCALE, length),
             "bias_wide": device(NFET, nfet_diode * BIAS_RATIO * BIAS_SCALE, length),
             "bias_mirror": device(PFET, pfet_diode * BIAS_SCALE, length, 2),
             "flat_sense": FLAT_SENSE, "flat_follower": FLAT_FOLLOWER, "flat_mirror": FLAT_MIRROR,
             "flat_diode": FLAT_DIODE, "flat_switch": FLAT_SWITCH, "flat_start": FLAT_START}
    return parts, bias_resistance(nfet, nfet_diode, BIAS_CURRENT)


def bias_resistance(table, diode_width, current, ratio=BIAS_RATIO):
    """Resistance that sets the constant-gm cell to `current`."""
    narrow = diode_vgs(table, MIRROR_LENGTH, current / diode_width)
    wide = float(table.vgs_at(MIRROR_LENGTH, current / (ratio * diode_width), narrow))
    if narrow <= wide:
        raise BufferError("bias", "the wide nfet needs no less V_GS than the diode, so the cell has no operating point")
    return (narrow - wide) / current


@dataclass
class Buffer:
    """Sizes at tt of one candidate: devices, currents, resistor and decoupling."""

    choices: Choices
    devices: dict
    currents: dict
    resistors: dict
    decap: dict


@dataclass
class Bias:
    """The bias generator at one condition, the same for every candidate: the constant-gm cell's current and its
    diodes' voltages, the flat source's current and its output diode's V_GS, and the vdd current of both."""

    current: float
    vgs: float
    vsg: float
    flat: float
    flat_vgs: float
    supply: float
    resistance: float


class Setting:
    """A design's conditions with the fixed bias generator, and the device curves the model reads at each.

    temperature_coefficient applies the kit's tc1 and tc2 of res_xhigh_po at
    every condition when true and at none when false; None takes each
    condition's own law.
    """

    def __init__(self, design, library, conditions=None, temperature_coefficient=True):
        self.design, self.library = design, library
        self.conditions = list(conditions or design.conditions)
        self.typical = design.conditions[0]
        self.temperature_coefficient = temperature_coefficient
        nfet, pfet = library.table(NFET, self.typical), library.table(PFET, self.typical)
        parts, _ = bias_geometry(library, self.typical)
        self.bias_parts = parts
        self.resistor_terms = kits.resistor_terms(RESISTOR_WIDTH, "typ", design.kit)
        cells = {(c.process, float(c.temp)): library.bias(c, parts) for c in self.conditions}
        typical_cell = library.bias(self.typical, parts)
        self.resistance = typical_cell.resistance(self.typical.vdd, BIAS_CURRENT)
        self.input_density = density(nfet, INPUT_LENGTH, INPUT_GM_ID, 0.4)
        self.sink_density = density(nfet, SINK_LENGTH, SINK_GM_ID, 0.4)
        # the load's diode at the pass device's V_SG, so that both sides of the mirror see one V_SD
        load = library.table(LOAD_KIND, self.typical)
        self.load_density = float(load.current(LOAD_LENGTH, LOAD_VSG, LOAD_VSG))
        self.turn_density = float(load.current(TURN_LENGTH, LOAD_VSG, LOAD_VSG))
        self.bias, self.resistor_factor = [], []
        for condition in self.conditions:
            law = condition.law == "kit" if temperature_coefficient is None else temperature_coefficient
            factor = resistor_factor(design, condition, self.typical, law)
            values = cells[(condition.process, float(condition.temp))].at(condition.vdd, self.resistance * factor)
            self.resistor_factor.append(factor)
            self.bias.append(Bias(*values, self.resistance * factor))
        self.typical_bias = Bias(*typical_cell.at(self.typical.vdd, self.resistance), self.resistance)
        # nfet mirrors of each source at each condition against tt, at the V_DS of the tail and of the bleeder
        tables = [(library.table(NFET, c), library.table(PFET, c)) for c in self.conditions]
        # the tail on the constant-gm cell, whose current keeps the pair's gm; the bleeder and the replica's sink on
        # the flat source
        self.tail_scale = self.mirror_scale(tables, "vgs", 0.3)
        self.sink_scale = self.mirror_scale(tables, "flat_vgs", design.vref)
        # the mirror of the input pair's load: its output device's current against its diode, over its V_SD
        grid = np.linspace(0.0, GRID_END, int(round(GRID_END / GRID_STEP)) + 1)
        surface = np.linspace(0.0, GRID_END, int(round(GRID_END / SURFACE_STEP)) + 1)
        rows, floors, self.tail_node = [], [], []
        for index, ((n, p), scale, condition) in enumerate(zip(tables, self.tail_scale, self.conditions)):
            load = library.table(LOAD_KIND, condition)
            vsg = diode_vgs(load, LOAD_LENGTH, self.load_density * scale)
            rows.append(load.current(LOAD_LENGTH, vsg, grid) / float(load.current(LOAD_LENGTH, vsg, vsg)))
            # the tail node from the follower table, whose body sits on vss as the pair's does
            follower = library.follower(condition)
            half = self.input_density * scale
            self.tail_node.append(follower.source(INPUT_LENGTH, design.vref, half))
            turn = diode_vgs(load, TURN_LENGTH, self.turn_density * scale)
            floors.append(self.pair(n, load, condition, index, half, vsg, turn, self.sink_density * scale))
        passes = [library.table(PASS_KIND, c) for c in self.conditions]
        self.curves = (
            model.Surface(0.0, GRID_STEP, 0.0, SURFACE_STEP,
                          np.array([p.current(PASS_LENGTH, grid[None, :], surface[:, None]) for p in passes])),
            model.Curve(0.0, GRID_STEP, np.array(rows)),
            model.Curve(0.0, GRID_STEP, np.array([n.current(MIRROR_LENGTH, b.flat_vgs, grid)
                                                  for (n, _), b in zip(tables, self.bias)])),
            model.Surface(0.0, PAIR_STEP, -DIFFERENCE_END, DIFFERENCE_STEP, np.array([f[0] for f in floors])),
            model.Surface(0.0, PAIR_STEP, -DIFFERENCE_END, DIFFERENCE_STEP, np.array([f[1] for f in floors])),
            model.Curve(0.0, GRID_STEP, np.array([p.cgg(PASS_LENGTH, grid, c.vdd - design.vref)
                                                  for p, c in zip(passes, self.conditions)])))
        # inverse curves of the devices whose bias follows a candidate, so that a loop is built without searches
        self.fine = np.linspace(0.0, GRID_END, int(round(GRID_END / 0.002)) + 1)
        self.replica_current = [rising(p.current(PASS_LENGTH, self.fine, np.maximum(self.fine, 0.02)))
                                for p in passes]
        self.replica_gm = [p.gm(PASS_LENGTH, self.fine, np.maximum(self.fine, 0.02)) for p in passes]
        # the replica as the model's diode, its current per um at V_SD = V_SG
        self.replica_curve = model.Curve(0.0, GRID_STEP, np.array([p.current(PASS_LENGTH, grid, np.maximum(grid, 0.02))
                                                                   for p in passes]))
        self.mim_factor = np.array([mim_factor(design, c, DECAP_UNIT) for c in self.conditions])
        self.dac_factor = np.array([dac_factor(design, c) for c in self.conditions])
        self.gate_factor = np.array([gate_capacitor_factor(design, library, c) for c in self.conditions])

    def mirror_scale(self, tables, source, vds):
        """Current of an nfet mirror of one source ("vgs" of the constant-gm cell or "flat_vgs" of the flat source)
        at each condition against tt, at a V_DS."""
        typical = float(self.library.table(NFET, self.typical).current(MIRROR_LENGTH, getattr(self.typical_bias, source),
                                                                          vds))
        return np.array([float(n.current(MIRROR_LENGTH, getattr(b, source), vds))
                         for (n, _), b in zip(tables, self.bias)]) / typical

    def build(self, choices):
        """The devices of a candidate at tt from its choices."""
        design = self.design
        nfet = self.library.table(NFET, self.typical)
        if not (choices.decap > 0 and choices.tail > 0 and choices.quiescent > 0 and choices.width > 0
                and choices.resistance > 0 and choices.boost >= 1):
            raise BufferError("choices", f"cannot size {choices}")
        bias = self.typical_bias
        passing = device(PASS_KIND, choices.width, PASS_LENGTH)
        replica = Device(PASS_KIND, passing.w / passing.fingers, PASS_LENGTH, 1)
        replica_current = choices.quiescent / passing.fingers
        sink_per_um = float(nfet.current(MIRROR_LENGTH, bias.flat_vgs, design.vref))
        devices = {
            "input_pair": device(NFET, choices.tail / 2 / self.input_density, INPUT_LENGTH, 2),
            "tail": device(NFET, choices.tail / float(nfet.current(MIRROR_LENGTH, bias.vgs, 0.3)), MIRROR_LENGTH),
            "load_diode": device(LOAD_KIND, choices.tail / 2 / self.load_density, LOAD_LENGTH),
            "push": device(LOAD_KIND, choices.tail / 2 / self.load_density, LOAD_LENGTH, OUTPUT_RATIO),
            "turn_mirror": device(LOAD_KIND, choices.tail / 2 / self.turn_density, TURN_LENGTH, 2),
            "sink_diode": device(NFET, choices.tail / 2 / self.sink_density, SINK_LENGTH),
            "sink": device(NFET, choices.tail / 2 / self.sink_density, SINK_LENGTH, OUTPUT_RATIO),
            "pass_device": passing,
            "replica": replica,
            "replica_sink": device(NFET, replica_current / sink_per_um, MIRROR_LENGTH),
            "bleeder": device(NFET, choices.quiescent / sink_per_um, MIRROR_LENGTH),
            "power_down": device(PFET, 1.0, SWITCH_LENGTH),
            **self.bias_parts,
        }
        if choices.boost > 1:
            for name in ("tail", "replica_sink", "bleeder"):
                base = devices[name]
                devices[name + "_boost"] = device(base.kind, base.w * (choices.boost - 1), base.l, base.count)
        check_lengths(devices)
        resistors = {name: {"device": "res_xhigh_po", "w": RESISTOR_WIDTH,
                            "l": kits.resistor_length(value, RESISTOR_WIDTH, "typ", design.kit, self.resistor_terms),
                            "ohm": value}
                     for name, value in (("bias_resistor", self.resistance), ("gate_resistor", choices.resistance),
                                         ("flat_resistor", self.resistance * FLAT_RATIO))}
        currents = {"bias": bias.supply, "flat": bias.flat, "tail": choices.tail, "quiescent": choices.quiescent,
                    "replica": replica_current}
        return Buffer(choices, devices, currents, resistors, split_decap(design, choices.decap))

    def pair(self, nfet, load, condition, index, half, vsg, turn, sink):
        """Currents that pull the pass gate down and push it up, as multiples of the nominal tail current, over the
        gate's V_SG and vref_in - vref.

        The tail node sits where the two input nfets together carry what the
        tail's own nfet gives there, each with its drain on a pfet diode.
        Both take the body effect that the follower table shows at the
        balanced pair, since the tables hold the body at the source.  The
        push pfet mirrors the twin's diode, OUTPUT_RATIO to one.  The pulling
        nfet's current reaches the gate through two mirrors: a pfet copy of
        its diode, whose drain sits at the V_GS of the sink's diode and not at
        the diode's own V_SD, and the nfet sink, OUTPUT_RATIO units of its
        diode, which leaves saturation as the gate nears vss.  vsg and turn
        are the V_SG of the two pfet diodes and sink the sink diode's balanced
        current per um.
        """
        design = self.design
        follower = self.library.follower(condition)
        body = (design.vref - follower.source(INPUT_LENGTH, design.vref, half)
                - float(nfet.vgs_at(INPUT_LENGTH, half, 0.4)))
        gate = np.linspace(0.0, GRID_END, int(round(GRID_END / PAIR_STEP)) + 1)[None, :]
        difference = np.linspace(-DIFFERENCE_END, DIFFERENCE_END, int(round(2 * DIFFERENCE_END / DIFFERENCE_STEP)) + 1)
        difference = difference[:, None]
        bias = self.bias[index].vgs
        total = 2 * half

        def currents(node):
            pulling = nfet.current(INPUT_LENGTH, np.clip(design.vref - node - body, 0.0, GRID_END),
                                   np.clip(condition.vdd - turn - node, 0.0, GRID_END))
            twin = nfet.current(INPUT_LENGTH, np.clip(design.vref - difference - node - body, 0.0, GRID_END),
                                np.clip(condition.vdd - vsg - node, 0.0, GRID_END))
            return pulling, twin

        def excess(node):
            pulling, twin = currents(node)
            tail = total * nfet.current(MIRROR_LENGTH, bias, np.clip(node, 0.0, GRID_END)) \
                / float(nfet.current(MIRROR_LENGTH, bias, 0.3))
            return pulling + twin - tail

        low = np.full(difference.shape, -0.5)
        high = np.full(low.shape, design.vref)
        for _ in range(PAIR_ROUNDS):
            middle = (low + high) / 2
            above = excess(middle) > 0
            low, high = np.where(above, middle, low), np.where(above, high, middle)
        pulling, twin = currents((low + high) / 2)
        balanced = diode_vgs(nfet, SINK_LENGTH, sink)
        copy = float(load.current(TURN_LENGTH, turn, condition.vdd - balanced)) \
            / float(load.current(TURN_LENGTH, turn, turn))
        # the sink diode's V_GS at the current that the pulling side gives it, which sets how near vss the sink
        # stays saturated; a share too small for the table's rising part takes the least current it holds
        carried = np.maximum(sink * 2 * pulling / total * copy, nfet.current(SINK_LENGTH, 0.3, 0.3))
        sink_vgs = diode_vgs(nfet, SINK_LENGTH, carried, balanced)
        floor = nfet.current(SINK_LENGTH, sink_vgs, np.clip(condition.vdd - gate, 0.0, GRID_END)) \
            / nfet.current(SINK_LENGTH, sink_vgs, sink_vgs)
        # rows of vref_in - vref, columns of the gate's V_SG, as model.Surface holds them
        shape = np.broadcast(gate, difference).shape
        return (np.broadcast_to(OUTPUT_RATIO * pulling / total * copy * floor, shape),
                np.broadcast_to(OUTPUT_RATIO * twin / total, shape))

    def along(self, current, values, want):
        """values at the V_GS of the fine grid where the rising current equals `want`, geometric in the current."""
        rise, start = current
        if not rise[0] <= want <= rise[-1]:
            raise BufferError("bias", f"{want:g} A/um is outside the table's {rise[0]:g} to {rise[-1]:g} A/um")
        position = np.interp(math.log(want), np.log(rise), np.arange(rise.size)) + start
        index = min(int(position), values.size - 2)
        return float(values[index] + (position - index) * (values[index + 1] - values[index]))

    def loop(self, buffers, sink=0.0, allowance=0.0):
        """One model.Loop with a row for each buffer at each condition, buffers outermost; allowance adds that many
        farads on vref, the layout's, to every row."""
        design, library = self.design, self.library
        names = ("tail", "c_gate", "c_out", "vdd", "vref_in", "gate_resistance", "gate_bias",
                 "gate_bias_boost", "curve_row", "pass_width", "bleeder_width", "replica_width", "replica_sink")
        rows = {name: [] for name in names}
        for buffer in buffers:
            devices, choices = buffer.devices, buffer.choices
            for index, condition in enumerate(self.conditions):
                tail = choices.tail * self.tail_scale[index]
                replica = devices["replica"]
                current = buffer.currents["replica"] * self.sink_scale[index]
                bias = self.along(self.replica_current[index], self.fine, current / replica.w)
                boosted = self.along(self.replica_current[index], self.fine, current * choices.boost / replica.w)
                drains = design.sizing.drain_capacitance * 1e-6 * sum(devices[name].w * devices[name].count
                                                                      for name in ("sink", "push", "power_down"))
                c_gate = drains
                c_out = buffer.decap["mim"] * self.mim_factor[index] + buffer.decap["mos"] * self.gate_factor[index] \
                    + allowance
                # R1 alone; the model solves the replica's diode at each step
                values = (tail, c_gate, c_out, condition.vdd, design.vref,
                          choices.resistance * self.resistor_factor[index], bias, boosted, index,
                          devices["pass_device"].w, devices["bleeder"].w, replica.w, current)
                for name, value in zip(names, values):
                    rows[name].append(value)
        surface, push, bleeder, pulling, pushing, gate = self.curves
        return model.Loop(surface, push, bleeder, sink=sink, pair_pull=pulling, pair_push=pushing,
                          gate_capacitance=gate, replica=self.replica_curve,
                          **{name: np.array(values) for name, values in rows.items()})


def mim_density():
    """Capacitance per area of the decap array's MiM, from the compiler's unit and pitch, in F/m2."""
    pitch = (DECAP_UNIT + decap_array.SPACE / 1000) * 1e-6
    return rules.mim_farad(DECAP_UNIT, DECAP_UNIT) / pitch ** 2


def split_decap(design, total):
    """The MiM and MOS shares of a decap of `total` F stacked over one area, and that area in um2."""
    mim, mos = mim_density(), design.sizing.mos_cap_density
    return {"total": total, "mim": total * mim / (mim + mos), "mos": total * mos / (mim + mos),
            "area_um2": total / (mim + mos) * 1e12}


def rising(current):
    """The part of a current over the fine V_GS grid that rises to its top, and where it starts."""
    current = np.asarray(current, dtype=float)
    falls = np.nonzero((np.diff(current) <= 0) | (current[1:] <= 0))[0]
    start = int(falls[-1]) + 1 if len(falls) else 0
    return current[start:], start


def trip_ratio(library, condition, pfet=None, nfet=None):
    """Input at which the one-shot's first inverter puts its output at half of vdd, over vdd, at a condition."""
    pfet, nfet = pfet or DELAY_PFET, nfet or DELAY_NFET
    p, n = library.table(PFET, condition), library.table(NFET, condition)
    half = condition.vdd / 2

    def excess(vin):
        return pfet.w * float(p.current(pfet.l, condition.vdd - vin, half)) \
            - nfet.w * float(n.current(nfet.l, vin, half))

    return optimize.brentq(excess, 0.05, condition.vdd - 0.05, xtol=1e-6) / condition.vdd


def check_lengths(devices):
    """Refuses a pfet shorter than 0.35 um, which would leak from vdd in sleep at ff_hot (DR8)."""
    for name, part in devices.items():
        if part.kind == PFET and part.l < LEAST_PFET_LENGTH - 1e-9:
            raise BufferError(name, f"a pfet with vdd across it in sleep needs L of at least {LEAST_PFET_LENGTH} um, "
                                    f"not {part.l} um")


def resistor_factor(design, condition, typical, temperature_coefficient=True):
    """res_xhigh_po at a condition against tt: its corner's sheet and, when asked, the kit's tc1 and tc2."""
    sheet = kits.sheet_resistance(condition.passives, design.kit) / kits.sheet_resistance(typical.passives, design.kit)
    if not temperature_coefficient:
        return sheet
    return sheet * (kits.resistor_factor(condition.temp, condition.passives, design.kit)
                    / kits.resistor_factor(typical.temp, typical.passives, design.kit))


def temperature_factor(design, condition):
    """The kit's tc1 and tc2 factor of res_xhigh_po at a condition against tt, which ngspice drops (DR13): the part
    of resistor_factor that the temperature coefficient adds, the sheet's corner being the kit's own."""
    typical = design.conditions[0]
    return resistor_factor(design, condition, typical, True) / resistor_factor(design, condition, typical, False)


def mim_factor(design, condition, side):
    """A cap_mim_m3_1 of the given side at a condition against typical passives."""
    return kits.mim_farad(side, side, condition.passives, design.kit) / kits.mim_farad(side, side, "typ", design.kit)


def dac_factor(design, condition):
    """A DAC unit with its routing coupling at a condition against typical passives; the coupling does not move."""
    side = design.unit_side
    typical = kits.mim_farad(side, side, "typ", design.kit)
    return (typical * mim_factor(design, condition, side) + design.unit_coupling) / (typical + design.unit_coupling)


SWITCH_PROBE = 0.02
# V_SD at which a reference pfet's many-finger current is taken against its one-finger current, for the model's
# effective widths
FINGER_SWING = 0.5


def finger_factor(library, kind, condition, part, vgs, vds):
    """Current of a device in its fingers against one finger of the same width: the kit's devices carry more per um
    in many fingers, which the tables of one and two fingers give as 1 + 2 (I(2) / I(1) - 1) (1 - 1 / n)."""
    if part.fingers == 1:
        return 1.0
    one = float(library.table(kind, condition).current(part.l, vgs, vds))
    two = float(library.table(kind, condition, 2).current(part.l, vgs, vds))
    return 1 + float(device_tables.finger_share(part.fingers)) * (two / one - 1)


def effective_widths(design, library, condition):
    """Each plate's reference pfet width scaled by its finger factor at FINGER_SWING, 0 for the terminating unit."""
    widths = []
    for name in design.plate_names:
        part = design.switches[name].reference
        widths.append(0.0 if part is None else
                      part.w * finger_factor(library, PFET, condition, part, design.vref, FINGER_SWING))
    return np.array(widths)


def switch_resistances(design, library, condition):
    """On-resistance of each plate's reference pfet (gate at 0 V, source at vref) and ground nfet (gate at vdd).

    Each is V / I at a V_DS of 20 mV, a point of the tables: near threshold,
    as a pfet passing 1.0 V is at the cold corners, the slope at 0 V reads up
    to 14 % lower.
    """
    nfet, pfet = library.table(NFET, condition), library.table(PFET, condition)
    names = [f"b{k}" for k in range(design.bits)] + ["bt"]
    reference, ground = [], []
    for name in names:
        switch = design.switches[name]
        part = switch.reference
        reference.append(np.inf if part is None else
                         SWITCH_PROBE / (part.w * float(pfet.current(part.l, design.vref, SWITCH_PROBE))
                                         * finger_factor(library, PFET, condition, part, design.vref, SWITCH_PROBE)))
        part = switch.ground
        ground.append(SWITCH_PROBE / (part.w * float(nfet.current(part.l, condition.vdd, SWITCH_PROBE))
                                      * finger_factor(library, NFET, condition, part, condition.vdd, SWITCH_PROBE)))
    return np.array(reference), np.array(ground)


# grid of V_SD over which the reference pfets' large-signal resistance is averaged
SWING_STEP = 0.005


def reference_currents(design, library, condition, swing):
    """Current of each plate's reference pfet, gate at 0 V and source at vref, at each V_SD of swing, (points,
    plates); 0 for the terminating unit, which has no reference switch."""
    pfet = library.table(PFET, condition)
    widths = effective_widths(design, library, condition)
    columns = []
    for name, width in zip(design.plate_names, widths):
        part = design.switches[name].reference
        columns.append(np.zeros(swing.size) if part is None else
                       width * np.asarray(pfet.current(part.l, design.vref, swing), dtype=float))
    return np.array(columns).T


def switch_resistance(design, library, condition, on, swing_start):
    """Large-signal resistance of the reference switches of each edge: R(V) = V / I(V) averaged over the V_SD that
    the edge sweeps, from swing_start down to 0.

    A pfet passing 1.0 V has little overdrive, so it saturates: at tt it
    carries 12.7 uA/um at 0.5 V against the 35 uA/um that its resistance at
    20 mV would give.  A first-order pulse whose time constant is C_eq times
    this mean resistance delivers its charge with the same mean delay as the
    switch does, which is what the error a few loop time constants later
    follows.
    """
    swing_start = np.abs(np.asarray(swing_start, dtype=float))
    highest = float(swing_start.max()) if swing_start.size else 0.0
    count = max(2, int(np.ceil(highest / SWING_STEP)) + 1)
    middles = (np.arange(count) + 0.5) * SWING_STEP
    on = on.reshape(-1, on.shape[-1])
    flat = swing_start.ravel()
    position = flat / SWING_STEP
    index = np.minimum(position.astype(np.int64), count - 1)
    fraction = position - index
    lengths = {part.l for part in (design.switches[name].reference for name in design.plate_names) if part}
    if len(lengths) == 1:
        # one length: every edge's current is its pfets' total width times one curve, so one integral serves all
        length = lengths.pop()
        pfet = library.table(PFET, condition)
        widths = on @ effective_widths(design, library, condition)
        per_um = np.asarray(pfet.current(length, design.vref, middles), dtype=float)
        if np.any(widths <= 0) or np.any(per_um <= 0):
            raise BufferError("switch", f"an edge at {condition.name} has no reference switch that conducts")
        integral = np.concatenate([[0.0], np.cumsum(middles / per_um * SWING_STEP)])
        area = (integral[index] + fraction * (integral[index + 1] - integral[index])) / widths
        linear = SWITCH_PROBE / (widths * float(pfet.current(length, design.vref, SWITCH_PROBE)))
    else:
        currents = on @ reference_currents(design, library, condition, middles).T
        if np.any(currents <= 0):
            raise BufferError("switch", f"an edge at {condition.name} has no reference switch that conducts")
        # cumulative integral of V / I(V) at the grid's boundaries, 0 at V = 0
        integral = np.concatenate([np.zeros((currents.shape[0], 1)),
                                   np.cumsum(middles / currents * SWING_STEP, axis=1)], axis=1)
        rows = np.arange(flat.size)
        area = integral[rows, index] + fraction * (integral[rows, index + 1] - integral[rows, index])
        linear = SWITCH_PROBE / (on @ reference_currents(design, library, condition, np.array([SWITCH_PROBE]))[0])
    mean = np.where(flat > SWING_STEP, area / np.maximum(flat, SWING_STEP), linear)
    return mean.reshape(swing_start.shape)


def reference_length(design):
    """The one length of the reference pfets, whose current curve the model reads."""
    lengths = {design.switches[f"b{k}"].reference.l for k in range(design.bits)
               if design.switches[f"b{k}"].reference is not None}
    if len(lengths) != 1:
        raise BufferError("switch", f"the reference pfets have {len(lengths)} lengths, and the model reads one curve "
                                    f"for all")
    return lengths.pop()


def switch_curve(design, library, conditions):
    """model.Curve of the reference pfets' current per um against V_SD, gate at 0 V and source at vref, a row for
    each condition."""
    length = reference_length(design)
    swing = np.arange(0.0, GRID_END + SWING_STEP / 2, SWING_STEP)
    rows = [np.asarray(library.table(PFET, condition).current(length, design.vref, swing), dtype=float)
            for condition in conditions]
    return model.Curve(0.0, SWING_STEP, np.array(rows))


def switch_drive(design, library, condition, sequence):
    """Reference pfet width on vref after every edge in um, the resistance of the ground path in series with it, and
    the V_SD of the switches as they close, all shaped as the edges' charge."""
    _, ground = switch_resistances(design, library, condition)
    widths = effective_widths(design, library, condition)
    on = sequence.on_reference
    capacitances = np.array(design.capacitances)
    rest = (~on) @ capacitances
    series = rest / (rest + design.top_parasitic) / ((~on) @ (1 / ground))
    # the lumped edge's V_SD, charge over C_eq, exceeds vref where a plate leaving vref drags the one that joins it
    # below vss, which the real plates, moving one after the other, do much less
    lumped = np.divide(sequence.charge, sequence.ceq, out=np.zeros_like(sequence.charge), where=sequence.ceq > 0)
    swing = np.clip(np.abs(lumped), 1e-3, design.vref)
    return on @ widths, series, swing


def edges(design, library, condition, sequence, factor=1.0):
    """Charge, ceq and the first-order time constant of every edge at a condition.

    The plates on vref after the edge charge through their reference pfets in
    parallel, at their large-signal resistance over the edge's swing, against
    the other plates through their ground nfets, with the top-plate parasitic
    beside them and no resistance of its own.
    """
    _, ground = switch_resistances(design, library, condition)
    capacitances = np.array(design.capacitances) * factor
    on = sequence.on_reference
    conductance_off = (~on) @ (1 / ground)
    rest = (~on) @ capacitances
    ceq = sequence.ceq * factor
    swing = np.divide(sequence.charge, sequence.ceq, out=np.zeros_like(sequence.charge), where=sequence.ceq > 0)
    resistance = switch_resistance(design, library, condition, on.astype(float), swing)
    tau = ceq * (resistance + rest / (rest + design.top_parasitic) / conductance_off)
    return sequence.charge * factor, ceq, tau


def gate_capacitor_factor(design, library, condition):
    """C_gg of an nfet with its gate on vref and its channel on vss, at a condition against tt."""
    typical = design.conditions[0]
    here = library.table(NFET, condition).cgg(DECAP_LENGTH, design.vref, 0.0)
    there = library.table(NFET, typical).cgg(DECAP_LENGTH, design.vref, 0.0)
    return float(here / there)
