"""The large-signal model of the reference loop: the error of vref at every decision instant."""

from dataclasses import dataclass

import numpy as np

# Newton steps of the replica's V_SG from its quiescent value
REPLICA_ROUNDS = 5


class ModelError(ValueError):
    """A model input that cannot be simulated, or a run that did not settle, naming the field and, where the loop
    fails at some of its rows, those rows."""

    def __init__(self, field, message, rows=()):
        super().__init__(f"{field}: {message}")
        self.field = field
        self.rows = tuple(int(row) for row in rows)


def locate(x, start, step, points):
    """Segment index and fraction of x on a uniform grid; beyond the grid x is held at its ends."""
    position = np.asarray((x - start) / step).clip(0.0, points - 1.0)
    index = np.minimum(position.astype(np.int64), points - 2)
    return index, position - index


class Places:
    """Where one variable falls on each grid it is read on, found once a grid."""

    def __init__(self, x):
        self.x, self.found = x, {}

    def on(self, axis):
        if axis not in self.found:
            self.found[axis] = locate(self.x, *axis)
        return self.found[axis]


class Curve:
    """Values of one variable on a uniform grid, a row for each curve row."""

    def __init__(self, start, step, values):
        values = np.atleast_2d(np.asarray(values, dtype=float))
        if values.shape[1] < 2 or not step > 0 or not np.all(np.isfinite(values)):
            raise ModelError("curve", "needs two or more finite points on a rising grid")
        self.start, self.step = float(start), float(step)
        self.rows, self.points = values.shape
        self.axis = (self.start, self.step, self.points)
        self.stride = self.points
        slopes = np.diff(values, axis=1) / self.step
        self.values = values
        self.flat = values.ravel()
        self.flat_slopes = np.concatenate([slopes, slopes[:, -1:]], axis=1).ravel()

    @classmethod
    def linear(cls, offset, slope, start=0.0, stop=2.0):
        """offset + slope x for each row, exactly."""
        offset, slope = np.atleast_1d(offset).astype(float), np.atleast_1d(slope).astype(float)
        x = np.array([start, stop])
        return cls(start, stop - start, offset[:, None] + slope[:, None] * x[None, :])

    def at(self, x, rows):
        """Value and slope at x; beyond the grid the value is held at its end and the slope is the end segment's."""
        return self.take(locate(x, *self.axis), rows * self.stride)

    def take(self, place, offset):
        """Value and slope at a place that locate found, in the rows that start at offset."""
        index, fraction = place
        base = offset + index
        slope = self.flat_slopes[base]
        return self.flat[base] + fraction * self.step * slope, slope


class Surface:
    """Values of two variables on a uniform grid, a row for each curve row."""

    def __init__(self, start_x, step_x, start_y, step_y, values):
        values = np.asarray(values, dtype=float)
        if values.ndim == 2:
            values = values[None]
        if min(values.shape[1:]) < 2 or not (step_x > 0 and step_y > 0) or not np.all(np.isfinite(values)):
            raise ModelError("surface", "needs two or more finite points on each rising grid")
        self.start_x, self.step_x = float(start_x), float(step_x)
        self.start_y, self.step_y = float(start_y), float(step_y)
        self.rows, self.points_y, self.points_x = values.shape
        self.axis_x = (self.start_x, self.step_x, self.points_x)
        self.axis_y = (self.start_y, self.step_y, self.points_y)
        self.stride = self.points_y * self.points_x
        self.values = values
        self.flat = values.ravel()
        # the step to the next point in x, so that a read takes two values fewer
        rise = np.diff(values, axis=2)
        self.flat_rise = np.concatenate([rise, rise[:, :, -1:]], axis=2).ravel()

    def at(self, x, y, rows):
        """Value and its slopes in x and y, bilinear; beyond the grid the value is held and the slopes are the end's."""
        return self.take(locate(x, *self.axis_x), locate(y, *self.axis_y), rows * self.stride)

    def take(self, place_x, place_y, offset):
        """Value and slopes at places that locate found, in the rows that start at offset."""
        (ix, fx), (iy, fy) = place_x, place_y
        base = offset + iy * self.points_x + ix
        above = base + self.points_x
        v00, rise0 = self.flat[base], self.flat_rise[base]
        v10, rise1 = self.flat[above], self.flat_rise[above]
        low = v00 + fx * rise0
        high = v10 + fx * rise1
        value = low + fy * (high - low)
        slope_x = ((1 - fy) * rise0 + fy * rise1) / self.step_x
        return value, slope_x, (high - low) / self.step_y


@dataclass
class Loop:
    """The reference loop at each of its rows, a condition or a condition and a candidate.

    The input pair steers its tail current with the error: a mirror of its
    output side pulls the pass gate down and the mirror of its other side
    pushes it up, the pushing pfet giving less as it nears vdd, a curve of
    the gate's V_SG.  The shares of the two sides are surfaces of the gate's
    V_SG and of vref_in - vref, solved from the tables for where the tail
    node sits and how the sink leaves saturation near vss; with
    no surfaces the pair is a tanh whose small-signal slope is gm1, and the
    pulling side's share a surface of the gate's V_SG and of the tanh.  The
    gate resistor R1 returns the gate to the replica's V_SG, the one at which
    the pass device carries the bleeder's current, and C_gate loads it.  The
    pass device sources vref from its table at the gate's V_SG and its own
    V_SD, and the bleeder sinks vref.  Pass and bleeder curves hold currents
    per um of width, a curve row for each condition; curve_row maps a loop row
    to its curve row and the widths scale them.  Tail and bleeder come from
    the bias generator and are multiplied by the bias scale of the moment: 1
    while converting, 0 before the bias has started (the gate then returns to
    vdd) and the boost factor during the boost, when the replica sits at
    gate_bias_boost.  With linear set, the pair is a linear transconductor.
    linear_range, I_T / gm1, is the width of the tanh and serves no other
    form of the pair.
    """

    pass_current: Surface
    compliance: Curve
    bleeder: Curve
    tail: np.ndarray
    c_gate: np.ndarray
    c_out: np.ndarray
    vdd: np.ndarray
    vref_in: np.ndarray
    gate_resistance: np.ndarray
    gate_bias: np.ndarray
    gate_bias_boost: np.ndarray = None
    curve_row: np.ndarray = None
    pass_width: np.ndarray = 1.0
    bleeder_width: np.ndarray = 1.0
    sink: np.ndarray = 0.0
    linear: bool = False
    transconductance: np.ndarray = 0.0
    linear_range: np.ndarray = 1.0
    pull_compliance: Curve = None
    gate_capacitance: Curve = None
    pair_pull: Surface = None
    pair_push: Surface = None
    mirror_lag: np.ndarray = 0.0
    replica: Curve = None
    replica_width: np.ndarray = 0.0
    replica_sink: np.ndarray = 0.0

    ROWS = ("tail", "linear_range", "c_gate", "c_out", "vdd", "vref_in", "gate_resistance", "gate_bias",
            "gate_bias_boost", "pass_width", "bleeder_width", "sink", "transconductance", "mirror_lag",
            "replica_width", "replica_sink")

    def __post_init__(self):
        if self.gate_bias_boost is None:
            self.gate_bias_boost = self.gate_bias
        values = {name: np.atleast_1d(np.asarray(getattr(self, name), dtype=float)) for name in self.ROWS}
        count = max(value.size for value in values.values())
        for name, value in values.items():
            if not np.all(np.isfinite(value)):
                raise ModelError(name, "is not finite")
            if value.size not in (1, count):
                raise ModelError(name, f"has {value.size} rows where the loop has {count}")
            setattr(self, name, np.broadcast_to(value, (count,)).copy())
        self.count = count
        for name in ("c_gate", "c_out", "linear_range", "gate_resistance"):
            if np.any(getattr(self, name) <= 0):
                raise ModelError(name, "must be positive")
        if np.any(self.mirror_lag < 0):
            raise ModelError("mirror_lag", "cannot be negative")
        if self.replica is not None and not (np.all(self.replica_width > 0) and np.all(self.replica_sink > 0)):
            raise ModelError("replica", "a replica diode needs a positive width and sink current at every row")
        if self.curve_row is None:
            self.curve_row = np.arange(count) if self.pass_current.rows == count else np.zeros(count, np.int64)
        self.curve_row = np.broadcast_to(np.asarray(self.curve_row, dtype=np.int64), (count,)).copy()
        rows = self.compliance.rows
        if self.pull_compliance is None:
            self.pull_compliance = Surface(0.0, 2.0, -1.0, 2.0, np.ones((rows, 2, 2)))
        if self.gate_capacitance is None:
            self.gate_capacitance = Curve.linear(np.zeros(rows), np.zeros(rows))
        if (self.pair_pull is None) != (self.pair_push is None):
            raise ModelError("pair", "the input pair needs both its pulling and its pushing share")
        for curve in (self.pass_current, self.compliance, self.bleeder, self.pull_compliance, self.gate_capacitance,
                      *([self.pair_pull, self.pair_push] if self.pair_pull is not None else []),
                      *([self.replica] if self.replica is not None else [])):
            if self.curve_row.max() >= curve.rows or self.curve_row.min() < 0:
                raise ModelError("curve_row", "names a curve row that does not exist")
        if self.linear and not np.all(self.transconductance > 0):
            raise ModelError("transconductance", "a linear input pair needs a positive transconductance")

    def select(self, rows):
        """The loop's values at some of its rows, gathered once for the many reads of a run."""
        return Selection(self, rows)

    def parts(self, v, s, rows, scale):
        """The pair's current that pulls the pass gate down and the mirrored current that pushes it up, each with its
        slopes in vref and in V_SG."""
        return self.select(rows).parts(v, s, scale)

    def gate(self, v, s, rows, scale, lagged=None):
        """Net current that pulls the pass gate down (raising its V_SG), with its slopes in vref and in V_SG; with
        lagged, the mirror's pushing current is that, held over the step."""
        return self.select(rows).gate(v, s, scale, lagged)

    def gate_load(self, s, rows):
        """Capacitance at the pass gate: the fixed part and the pass device's own C_gg at its V_SG times its width."""
        return self.select(rows).gate_load(s)

    def output(self, v, s, rows, scale):
        """Pass current less the bleeder's, with its slopes in vref and in V_SG, and the pass current alone."""
        return self.select(rows).output(v, s, scale)

    def equilibrium(self, scale=1.0, count=80):
        """Quiescent vref and pass-gate V_SG of every row; refuses a loop that has a row without one, naming the
        rows."""
        v, s, found = self.settle(scale, count)
        if not found.all():
            raise ModelError("loop", f"no operating point after {count} Newton steps",
                             rows=np.flatnonzero(~found))
        return v, s

    def settle(self, scale=1.0, count=80):
        """Quiescent vref and pass-gate V_SG of every row, by Newton's method from the replica's V_SG, and which rows
        found theirs; a row whose Jacobian is singular stays where it is, not found."""
        selection = self.select(np.arange(self.count))
        v = self.vref_in.copy()
        s = np.where(scale == 1, self.gate_bias, self.gate_bias_boost) + 0 * v
        stuck = np.zeros(self.count, dtype=bool)
        for _ in range(count):
            f1, a11, a12, _ = selection.output(v, s, scale)
            f1 = f1 - self.sink
            f2, a21, a22 = selection.gate(v, s, scale)
            det = a11 * a22 - a12 * a21
            stuck |= ~(np.abs(det) > 0)
            det = np.where(stuck, 1.0, det)
            dv = np.where(stuck, 0.0, (f1 * a22 - f2 * a12) / det)
            ds = np.where(stuck, 0.0, (a11 * f2 - a21 * f1) / det)
            v = v - np.clip(dv, -0.02, 0.02)
            s = s - np.clip(ds, -0.05, 0.05)
            found = (np.abs(dv) < 1e-12) & (np.abs(ds) < 1e-12) & ~stuck
            if found.all():
                break
        return v, s, found

    def small_signal(self, v=None, s=None):
        """G_m, the pass-gate pole p2, the crossover G_m / C_D and the output conductance at the operating point."""
        rows = np.arange(self.count)
        if v is None:
            v, s = self.equilibrium()
        _, output_v, pass_s, _ = self.output(v, s, rows, 1.0)
        _, drive_v, gate_s = self.gate(v, s, rows, 1.0)
        gate_conductance = -gate_s
        transconductance = -drive_v / gate_conductance * pass_s
        return Small(transconductance, gate_conductance / self.gate_load(s, rows), transconductance / self.c_out,
                     -output_v)


class Selection:
    """A loop's values at some of its rows, with each curve's offset to those rows' curve rows."""

    def __init__(self, loop, rows):
        self.loop = loop
        self.rows = np.asarray(rows, dtype=np.int64)
        for name in Loop.ROWS:
            setattr(self, name, getattr(loop, name)[self.rows])
        self.curve = loop.curve_row[self.rows]
        self.offsets = {}

    def offset(self, table):
        key = id(table)
        if key not in self.offsets:
            self.offsets[key] = self.curve * table.stride
        return self.offsets[key]

    def subset(self, keep):
        """The same loop at the rows that keep marks."""
        return Selection(self.loop, self.rows[keep])

    def room(self, places):
        compliance = self.loop.compliance
        return compliance.take(places.on(compliance.axis), self.offset(compliance))

    def parts(self, v, s, scale, places=None):
        """The pair's pulling and pushing currents with their slopes in vref and in V_SG, as Loop.parts."""
        loop = self.loop
        places = places or Places(s)
        difference = self.vref_in - v
        zero = 0 * v
        if loop.linear:
            slope = self.transconductance
            return slope * difference, -slope + zero, zero, zero, zero, zero
        room, room_s = self.room(places)
        if loop.pair_pull is not None:
            current = scale * self.tail
            at_s, at_d = places.on(loop.pair_pull.axis_x), locate(difference, *loop.pair_pull.axis_y)
            pull, pull_s, pull_d = loop.pair_pull.take(at_s, at_d, self.offset(loop.pair_pull))
            push, push_s, push_d = loop.pair_push.take(at_s, at_d, self.offset(loop.pair_push))
            return (current * pull, -current * pull_d, current * pull_s,
                    current * push * room, -current * push_d * room, current * (push_s * room + push * room_s))
        half = scale * self.tail / 2
        width = self.linear_range
        steer = np.tanh(difference / width)
        surface = loop.pull_compliance
        floor, floor_s, floor_steer = surface.take(places.on(surface.axis_x), locate(steer, *surface.axis_y),
                                                   self.offset(surface))
        push, pull = half * (1 - steer), half * (1 + steer)
        steer_v = -(1 - steer * steer) / width
        return (floor * pull, steer_v * (floor_steer * pull + floor * half), floor_s * pull,
                floor * push * room, steer_v * (floor_steer * push * room - floor * half * room),
                floor_s * push * room + floor * push * room_s)

    def push(self, v, s, scale):
        """The mirror's pushing current alone."""
        loop = self.loop
        if loop.pair_pull is None:
            return self.parts(v, s, scale)[3]
        places = Places(s)
        surface = loop.pair_push
        push = surface.take(places.on(surface.axis_x), locate(self.vref_in - v, *surface.axis_y),
                            self.offset(surface))[0]
        return scale * self.tail * push * self.room(places)[0]

    def bias(self, scale):
        """The V_SG to which R1 returns the gate: none before the bias starts, the replica's, or the boosted one's."""
        if np.ndim(scale) == 0:
            if scale <= 0:
                return np.zeros(self.gate_bias.shape)
            return self.gate_bias if scale == 1 else self.gate_bias_boost
        return np.where(scale <= 0, 0.0, np.where(scale == 1, self.gate_bias, self.gate_bias_boost))

    def held(self, s, scale):
        """The current that R1 takes from the pass gate towards the replica, with its slope in the gate's V_SG.

        Without a replica curve, R1 holds gate_resistance, the replica's
        1 / g_m in series, and returns the gate to the replica's V_SG.  With
        one, the replica is a diode whose own V_SG r solves
        W I(r) = sink + (s - r) / R1 by Newton's method from its quiescent
        V_SG: a large pull on the gate draws more current from the replica,
        whose 1 / g_m then falls, which a fixed resistance does not follow.
        """
        loop = self.loop
        start = self.bias(scale)
        if loop.replica is None:
            resistance = self.gate_resistance
            return (s - start) / resistance, 1 / resistance + 0 * s
        curve, offset = loop.replica, self.offset(loop.replica)
        conductance = 1 / self.gate_resistance
        sink = np.asarray(scale, dtype=float) * self.replica_sink
        r = start + 0 * s
        for _ in range(REPLICA_ROUNDS):
            value, slope = curve.take(locate(r, *curve.axis), offset)
            excess = self.replica_width * value - sink - (s - r) * conductance
            r = np.clip(r - excess / (self.replica_width * slope + conductance), 0.0, curve.axis[0]
                        + curve.axis[1] * (curve.axis[2] - 1))
        slope = curve.take(locate(r, *curve.axis), offset)[1]
        diode = self.replica_width * slope
        return (s - r) * conductance, conductance * diode / (diode + conductance)

    def gate(self, v, s, scale, lagged=None, places=None):
        pull, pull_v, pull_s, push, push_v, push_s = self.parts(v, s, scale, places)
        if lagged is None:
            drive, drive_v, drive_s = pull - push, pull_v - push_v, pull_s - push_s
        else:
            drive, drive_v, drive_s = pull - lagged, pull_v, pull_s
        current, conductance = self.held(s, scale)
        return drive - current, drive_v, drive_s - conductance

    def gate_load(self, s, places=None):
        curve = self.loop.gate_capacitance
        places = places or Places(s)
        return self.c_gate + self.pass_width * curve.take(places.on(curve.axis), self.offset(curve))[0]

    def output(self, v, s, scale, places=None):
        loop = self.loop
        places = places or Places(s)
        surface, bleeder = loop.pass_current, loop.bleeder
        pass_, pass_s, pass_d = surface.take(places.on(surface.axis_x), locate(self.vdd - v, *surface.axis_y),
                                             self.offset(surface))
        bleed, bleed_v = bleeder.take(locate(v, *bleeder.axis), self.offset(bleeder))
        wp, wb = self.pass_width, scale * self.bleeder_width
        return wp * pass_ - wb * bleed, -wp * pass_d - wb * bleed_v, wp * pass_s, wp * pass_


@dataclass
class Small:
    transconductance: np.ndarray
    gate_pole: np.ndarray
    crossover: np.ndarray
    output_conductance: np.ndarray

    def poles(self, c_out):
        """Closed-loop poles (s1 dominant) and the residue of s1 in the response to a charge step."""
        a = self.gate_pole
        b = self.output_conductance / c_out
        wc = self.transconductance / c_out
        trace, det = -(a + b), a * b + a * wc
        disc = trace * trace / 4 - det
        root = np.sqrt(np.abs(disc))
        s1 = np.where(disc >= 0, trace / 2 + root, trace / 2)
        s2 = np.where(disc >= 0, trace / 2 - root, trace / 2)
        residue = np.where(disc > 0, (s2 + b) / np.where(disc > 0, s2 - s1, 1.0), np.nan)
        return s1, s2, residue


@dataclass
class Timing:
    bit_period: float
    decision_delay: float
    idle: float
    bits: int

    def __post_init__(self):
        if not 0 < self.decision_delay <= self.bit_period:
            raise ModelError("timing", "the decision instant must fall inside the bit cycle")
        if self.idle < 0 or self.bits < 1:
            raise ModelError("timing", "needs one or more bit cycles and no negative idle time")


def cycle_steps(timing, fineness=1, delay=None):
    """Step lengths of one bit cycle, fine after the edge and coarse later; the decision instant ends a step, and
    so does a delay before the switches close, when one is given."""
    # the first steps are short so that a pulse much faster than a step is not delayed by half a step
    head = [0.1e-9] * 5 + [0.5e-9] * 7 + [1e-9] * 8
    if delay:
        head = [delay / 2] * 2 + head
    if sum(head) >= timing.decision_delay:
        head = []
    head = head + _even(timing.decision_delay - sum(head), 2.5e-9)
    after = _even(timing.bit_period - timing.decision_delay, 2.5e-9)
    return ([d / fineness for d in head for _ in range(fineness)],
            [d / fineness for d in after for _ in range(fineness)])


def _even(length, longest):
    if length <= 0:
        return []
    count = int(np.ceil(length / longest - 1e-9))
    return [length / count] * count


def phi_one(x):
    """(exp(x) - 1) / x for real x, with its limit at 0."""
    small = np.abs(x) < 1e-6
    if not small.any():
        return np.expm1(x) / x
    safe = np.where(small, 1.0, x)
    return np.where(small, 1 + x / 2, np.expm1(safe) / safe)


class Phi:
    """phi1(A) of the 2 by 2 matrix A, element by element, to apply to more than one vector.

    phi1(A) = u I + w (A - m I), with m half the trace, from the integral of
    exp(tA) over 0 to 1, whose eigenvalues are m +- q (real q) or m +- iq.
    The complex pair and the near-double root are worked out only where
    they occur.
    """

    def __init__(self, a11, a12, a21, a22):
        m = (a11 + a22) / 2
        disc = ((a11 - a22) / 2) ** 2 + a12 * a21
        q = np.sqrt(np.abs(disc))
        upper, lower = phi_one(m + q), phi_one(m - q)
        close = q < 1e-5 * (1 + np.abs(m))
        u = (upper + lower) / 2
        if close.any():
            w = np.where(close, _phi_one_slope(m), (upper - lower) / (2 * np.where(close, 1.0, q)))
        else:
            w = (upper - lower) / (2 * q)
        pair = disc < 0
        if pair.any():
            k = np.flatnonzero(pair)
            u, w = u.copy(), w.copy()
            u[k], w[k] = _complex_pair(m[k], q[k], close[k])
        self.u, self.w = u, w
        self.a12, self.a21 = a12, a21
        self.b11, self.b22 = a11 - m, a22 - m

    def apply(self, f1, f2):
        g1 = self.b11 * f1 + self.a12 * f2
        g2 = self.a21 * f1 + self.b22 * f2
        return self.u * f1 + self.w * g1, self.u * f2 + self.w * g2


def _complex_pair(m, q, close):
    """u and w of phi1 where the eigenvalues are m +- iq."""
    em = np.exp(np.minimum(m, 50.0))
    cosine, sine = np.cos(q), np.sin(q)
    size = m * m + q * q
    tiny = size < 1e-12
    size = np.where(tiny, 1.0, size)
    numerator_real = em * cosine - 1
    numerator_imag = em * sine
    re = np.where(tiny, 1 + m / 2, (numerator_real * m + numerator_imag * q) / size)
    im = (numerator_imag * m - numerator_real * q) / size
    return re, np.where(close, _phi_one_slope(m), im / np.where(close, 1.0, q))


def exponential_step(a11, a12, a21, a22, f1, f2):
    """phi1(A) f for the 2 by 2 matrix A, element by element."""
    return Phi(a11, a12, a21, a22).apply(f1, f2)


def _phi_one_slope(x):
    small = np.abs(x) < 1e-4
    safe = np.where(small, 1.0, x)
    return np.where(small, 0.5 + x / 3, (np.exp(np.minimum(safe, 50.0)) * (safe - 1) + 1) / (safe * safe))


class Stepper:
    """One step of the exponential Rosenbrock-Euler method on vref and the pass-gate V_SG.

    Where the loop has a mirror lag, the mirror's pushing current follows its
    target with that time constant, held by the stepper from step to step and
    taken as settled at the first step; the gate sees its mean over each step.
    """

    def __init__(self, loop, rows, selection=None):
        self.loop = loop
        self.selection = selection or loop.select(rows)
        self.rows = self.selection.rows
        self.sink = self.selection.sink
        self.lag = self.selection.mirror_lag
        self.lagging = bool(np.any(self.lag > 0))
        self.all_lagging = bool(np.all(self.lag > 0))
        self.mirror = None
        self.decays = {}

    def subset(self, keep):
        """The stepper of the elements that keep marks, with their mirror currents."""
        other = Stepper(self.loop, None, self.selection.subset(keep))
        other.mirror = None if self.mirror is None else self.mirror[keep]
        return other

    def lagged(self, target, end, dt):
        """The mirror's mean pushing current over dt, and its value at the end, with its target moving linearly from
        target to end over the step; the exact solution of the first-order lag."""
        if dt not in self.decays:
            ratio = dt / np.maximum(self.lag, 1e-18)
            decay = np.exp(-ratio)
            self.decays[dt] = (np.maximum(ratio, 1e-18), decay, 1 - decay)
        ratio, decay, rest = self.decays[dt]
        slope = (end - target) / ratio
        start = self.mirror - target + slope
        mean = (target + end) / 2 - slope + start * rest / ratio
        final = end - slope + start * decay
        if self.all_lagging:
            return mean, final
        lagging = self.lag > 0
        return np.where(lagging, mean, (target + end) / 2), np.where(lagging, final, end)

    def step(self, v, s, dt, force, c_total, scale):
        """One step and the pass current at its start.  Where the loop has a mirror lag, a first pass with the
        mirror's target held finds where the target ends, and a second takes the target's linear move over the
        step; both share the step's Jacobian, in which the lagged mirror has no slope."""
        loop = self.selection
        places = Places(s)
        out, out_v, out_s, pass_ = loop.output(v, s, scale, places)
        pull, pull_v, pull_s, push, push_v, push_s = loop.parts(v, s, scale, places)
        c_gate = loop.gate_load(s, places)
        held, conductance = loop.held(s, scale)
        if self.lagging:
            drive_v, drive_s = pull_v, pull_s
        else:
            drive_v, drive_s = pull_v - push_v, pull_s - push_s
        phi = Phi(out_v / c_total * dt, out_s / c_total * dt, drive_v / c_gate * dt,
                  (drive_s - conductance) / c_gate * dt)
        f1 = (out - self.sink - force) / c_total * dt
        if not self.lagging:
            d1, d2 = phi.apply(f1, ((pull - push) - held) / c_gate * dt)
            return v + d1, s + d2, pass_
        if self.mirror is None:
            self.mirror = push
        mean, _ = self.lagged(push, push, dt)
        d1, d2 = phi.apply(f1, ((pull - mean) - held) / c_gate * dt)
        end = loop.push(v + d1, s + d2, scale)
        mean, self.mirror = self.lagged(push, end, dt)
        d1, d2 = phi.apply(f1, ((pull - mean) - held) / c_gate * dt)
        return v + d1, s + d2, pass_


def pulse(charge, tau, t0, t1):
    """Mean current over (t0, t1) of a first-order pulse of the given charge and time constant."""
    safe = np.maximum(tau, 1e-15)
    return charge * (np.exp(-t0 / safe) - np.exp(-t1 / safe)) / (t1 - t0)


@dataclass
class Switches:
    """The reference switches through which each edge's charge reaches the plates.

    current holds the reference pfets' current per um against their V_SD,
    gate at 0 V and source at vref, a curve row for each condition as the
    loop's curve_row maps them.  width is the pfet width on vref after each
    edge, series the resistance of the ground path in series and swing the
    V_SD of the plate that joins vref as it closes, all shaped as the edges'
    charge.  The charge still to flow is taken as proportional to that
    plate's V_SD.  The switches to vref close `delay` after the edge, when
    the ones that leave vref have opened.
    """

    current: Curve
    width: np.ndarray
    series: np.ndarray
    swing: np.ndarray
    delay: float = 0.0

    def resistance(self, x, curve, width, series):
        """Large-signal resistance V_SD / I of the switches, and the series path, at V_SD x."""
        value, slope = self.current.at(np.abs(x), curve)
        conductance = np.where(np.abs(x) > 1e-6, value / np.maximum(np.abs(x), 1e-6), slope)
        return 1 / np.maximum(width * conductance, 1e-30) + series

    def deliver(self, x, ceq, curve, width, series, dt):
        """V_SD left after dt and the mean current over it, at the large-signal resistance of the step's middle."""
        first = self.resistance(x, curve, width, series)
        middle = x * np.exp(-dt / (2 * ceq * first))
        after = x * np.exp(-dt / (ceq * self.resistance(middle, curve, width, series)))
        return after, ceq * (x - after) / dt


@dataclass
class Run:
    errors: np.ndarray
    quiescent: np.ndarray
    peak_pass: np.ndarray
    passes: int


@dataclass
class Trace:
    """What a pass gave each conversion: the errors and the peak pass current of each bit cycle, the state at the end
    of each bit cycle (vref, the pass gate's V_SG and the mirror's pushing current) and vref and V_SG at its end."""

    errors: np.ndarray
    peaks: np.ndarray
    states: np.ndarray
    end: np.ndarray

    @classmethod
    def empty(cls, count, bits):
        return cls(np.zeros((count, bits)), np.zeros((count, bits)), np.zeros((count, bits, 3)), np.zeros((count, 2)))

    def subset(self, which):
        return Trace(self.errors[which], self.peaks[which], self.states[which], self.end[which])

    def put(self, which, other, since=0):
        """Takes the values of bit cycle `since` on of the other trace, whose elements are those that `which`
        names."""
        self.errors[which, since:] = other.errors[:, since:]
        self.peaks[which, since:] = other.peaks[:, since:]
        self.states[which, since:] = other.states[:, since:]
        self.end[which] = other.end


def convert(loop, rows, charge, ceq, tau, previous, timing, fineness=1, tolerance=1e-9, passes=8, switches=None):
    """Errors of vref at the decision instants of each conversion, with residues carried between conversions.

    Each element is one conversion at one loop row: charge, ceq and tau are
    (elements, bits) arrays for the edge that starts each bit cycle.
    previous[n] is the element converted just before n, or -1 where n starts
    from the operating point.  Conversions are simulated side by side and the
    carry from the one before is found by repeated passes, until no starting
    state moves by more than the tolerance.  In a pass after the first, a
    conversion whose state comes within the tolerance of the last pass's at
    the end of a bit cycle takes the last pass's values from there on, since
    what an edge draws does not depend on the state.  With switches, the
    charge flows through the switches' large-signal resistance; without, as a
    first-order pulse of time constant tau.
    """
    rows = np.asarray(rows, dtype=np.int64)
    charge, ceq, tau = (np.asarray(a, dtype=float) for a in (charge, ceq, tau))
    previous = np.asarray(previous, dtype=np.int64)
    count = rows.size
    if charge.shape != (count, timing.bits) or ceq.shape != charge.shape or tau.shape != charge.shape:
        raise ModelError("edges", f"charge, ceq and tau must be ({count}, {timing.bits}) arrays")
    if previous.shape != (count,) or np.any(previous >= count) or np.any(previous < -1):
        raise ModelError("previous", "must name an element or -1 for each element")
    if np.any(tau < 0) or np.any(ceq < 0):
        raise ModelError("edges", "ceq and tau cannot be negative")
    v_q, s_q = loop.equilibrium()
    start_v, start_s = v_q[rows].copy(), s_q[rows].copy()
    trace = Trace.empty(count, timing.bits)
    unsettled = np.arange(count)
    earlier = None
    has = previous >= 0
    for number in range(1, passes + 1):
        drive = None if switches is None else (switches, loop.curve_row[rows[unsettled]],
                                               np.asarray(switches.width, dtype=float)[unsettled],
                                               np.asarray(switches.series, dtype=float)[unsettled],
                                               np.asarray(switches.swing, dtype=float)[unsettled])
        part = _conversions(Stepper(loop, rows[unsettled]), start_v[unsettled], start_s[unsettled],
                            charge[unsettled], ceq[unsettled], tau[unsettled], loop.c_out[rows[unsettled]],
                            v_q[rows[unsettled]], timing, fineness, drive, earlier, tolerance)
        trace.put(unsettled, part)
        new_v = np.where(has, trace.end[np.maximum(previous, 0), 0], v_q[rows])
        new_s = np.where(has, trace.end[np.maximum(previous, 0), 1], s_q[rows])
        moved = (np.abs(new_v - start_v) > tolerance) | (np.abs(new_s - start_s) > tolerance)
        start_v, start_s = new_v, new_s
        if not moved.any():
            return Run(trace.errors, v_q, trace.peaks.max(axis=1), number)
        unsettled = np.flatnonzero(moved)
        earlier = trace.subset(unsettled)
    raise ModelError("residue", f"the carry between conversions still moved after {passes} passes")


def _edge_start(drive, bit, q):
    """The switches' V_SD as they close, and the capacitance that turns it into the charge still to flow."""
    if drive is None:
        return None, None
    swing = np.maximum(np.abs(drive[4][:, bit]), 1e-3)
    return swing.copy(), np.abs(q) / swing


def _edge_force(drive, bit, q, t_q, x, c_edge, left, left_tau, t, dt):
    """Mean current drawn from vref over (t, t + dt) after an edge, and the switches' V_SD left."""
    carried = pulse(left, left_tau, t, t + dt)
    if drive is None:
        return pulse(q, t_q, t, t + dt) + carried, x
    switches, curve, width, series, _ = drive
    if t + dt <= switches.delay + 1e-18:
        return carried, x
    x, current = switches.deliver(x, np.maximum(c_edge, 1e-21), curve, width[:, bit], series[:, bit], dt)
    return np.sign(q) * current + carried, x


def _left_over(drive, q, t_q, x, c_edge, left, left_tau, t):
    """Charge that an edge and the ones before have not delivered by the next edge, which goes on flowing."""
    rest = left * np.exp(-t / np.maximum(left_tau, 1e-15))
    if drive is None:
        return q * np.exp(-t / np.maximum(t_q, 1e-15)) + rest
    return np.sign(q) * c_edge * x + rest


def _conversions(stepper, v, s, charge, ceq, tau, c_out, v_q, timing, fineness, drive=None, earlier=None,
                 tolerance=0.0, record=None):
    head, after = cycle_steps(timing, fineness, None if drive is None else drive[0].delay)
    steps = head + after
    trace = Trace.empty(v.size, timing.bits)
    active = np.arange(v.size)
    left, left_tau = np.zeros(v.shape), np.ones(v.shape)
    for bit in range(timing.bits):
        c_total = c_out + ceq[:, bit]
        q, t_q = charge[:, bit], tau[:, bit]
        x, c_edge = _edge_start(drive, bit, q)
        peak = np.zeros(v.shape)
        t = 0.0
        for number, dt in enumerate(steps):
            force, x = _edge_force(drive, bit, q, t_q, x, c_edge, left, left_tau, t, dt)
            v, s, pass_ = stepper.step(v, s, dt, force, c_total, 1.0)
            np.maximum(peak, pass_, out=peak)
            t += dt
            if record is not None:
                record[:, bit, number] = v - v_q
            if number == len(head) - 1:
                trace.errors[active, bit] = v - v_q
        left = _left_over(drive, q, t_q, x, c_edge, left, left_tau, t)
        left_tau = t_q
        mirror = np.zeros(v.shape) if stepper.mirror is None else stepper.mirror
        trace.peaks[active, bit] = peak
        trace.states[active, bit] = np.stack([v, s, mirror], axis=1)
        if earlier is None:
            continue
        # the mirror's current is judged by the voltage that it gives across R1
        known = earlier.states[active, bit]
        same = (np.abs(v - known[:, 0]) <= tolerance) & (np.abs(s - known[:, 1]) <= tolerance) \
            & (np.abs(mirror - known[:, 2]) * stepper.selection.gate_resistance <= tolerance)
        if not same.any():
            continue
        trace.put(active[same], earlier.subset(active[same]), bit + 1)
        keep = ~same
        active = active[keep]
        if not active.size:
            return trace
        v, s, left, left_tau = v[keep], s[keep], left[keep], left_tau[keep]
        charge, ceq, tau, c_out, v_q = charge[keep], ceq[keep], tau[keep], c_out[keep], v_q[keep]
        drive = None if drive is None else (drive[0],) + tuple(part[keep] for part in drive[1:])
        stepper = stepper.subset(keep)
    # at the end of the conversion the plates leave vref for the input, and what is left is not drawn
    if timing.idle > 0:
        count = max(2, int(np.ceil(timing.idle / 10e-9)))
        for _ in range(count * fineness):
            v, s, _ = stepper.step(v, s, timing.idle / (count * fineness), 0.0, c_out, 1.0)
    trace.end[active] = np.stack([v, s], axis=1)
    return trace


def droop(loop, rows, charge, ceq, tau, timing, switches=None):
    """vref less its operating point after every edge of each conversion, each from the operating point, as
    (conversions, bits, steps) with the times of the steps' ends from the edge."""
    rows = np.asarray(rows, dtype=np.int64)
    charge, ceq, tau = (np.asarray(a, dtype=float) for a in (charge, ceq, tau))
    v_q, s_q = loop.equilibrium()
    head, after = cycle_steps(timing, 1, None if switches is None else switches.delay)
    times = np.cumsum(head + after)
    record = np.zeros((rows.size, timing.bits, times.size))
    drive = None if switches is None else (switches, loop.curve_row[rows], np.asarray(switches.width, dtype=float),
                                           np.asarray(switches.series, dtype=float),
                                           np.asarray(switches.swing, dtype=float))
    _conversions(Stepper(loop, rows), v_q[rows].copy(), s_q[rows].copy(), charge, ceq, tau, loop.c_out[rows],
                 v_q[rows], timing, 1, drive, record=record)
    return times, record


def worst(errors):
    """The error of largest magnitude with its sign, and its index; the first one where two are equal."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("errors", "no finite errors to rank")
    flat = np.abs(errors).ravel()
    index = int(np.flatnonzero(flat == flat.max())[0])
    place = np.unravel_index(index, errors.shape)
    return float(errors[place]), tuple(int(i) for i in place)


def wake(loop, rows, start, charge, ceq, tau, timing, bias_start, boost_end, boost, window, fineness=1,
         switches=None):
    """Errors of vref at the decision instants after en rises, with conversions running from that edge.

    Each element starts with vref at `start` and the pass gate at vdd, as the
    power-down switch leaves it.  The bias currents are off until bias_start,
    then multiplied by `boost` until the element's boost_end, then nominal.
    charge, ceq and tau are (elements, conversions, bits) arrays of the
    conversions that run one after the other.  Returns the times of the
    decision instants and the errors against the quiescent vref of each row.
    switches, when given, holds width and series as (elements, conversions,
    bits) arrays.
    """
    rows = np.asarray(rows, dtype=np.int64)
    start = np.asarray(start, dtype=float)
    boost_end = np.broadcast_to(np.asarray(boost_end, dtype=float), rows.shape)
    charge, ceq, tau = (np.asarray(a, dtype=float) for a in (charge, ceq, tau))
    if charge.ndim != 3 or charge.shape[0] != rows.size or ceq.shape != charge.shape or tau.shape != charge.shape:
        raise ModelError("edges", "charge, ceq and tau must be (elements, conversions, bits) arrays")
    period = timing.idle + timing.bits * timing.bit_period
    if charge.shape[1] * period < window * (1 - 1e-9):
        raise ModelError("window", f"{charge.shape[1]} conversions do not fill {window * 1e6:g} us")
    v_q, _ = loop.equilibrium()
    v_q = v_q[rows]
    stepper = Stepper(loop, rows)
    c_out = loop.c_out[rows]
    v, s = start.copy(), np.zeros(rows.size)
    head, after = cycle_steps(timing, fineness, None if switches is None else switches.delay)
    idle = [d / fineness for d in _even(timing.idle, 2.5e-9) for _ in range(fineness)]
    times, errors = [], []
    t = 0.0

    def scale(now):
        return np.where(now < bias_start, 0.0, np.where(now < boost_end, boost, 1.0))

    for conversion in range(charge.shape[1]):
        if t >= window * (1 - 1e-9):
            break
        for dt in idle:
            v, s, _ = stepper.step(v, s, dt, 0.0, c_out, scale(t))
            t += dt
        left, left_tau = np.zeros(rows.size), np.ones(rows.size)
        drive = None if switches is None else (switches, loop.curve_row[rows],
                                               np.asarray(switches.width, dtype=float)[:, conversion],
                                               np.asarray(switches.series, dtype=float)[:, conversion],
                                               np.asarray(switches.swing, dtype=float)[:, conversion])
        for bit in range(timing.bits):
            c_edge = ceq[:, conversion, bit]
            c_total = c_out + c_edge
            q, t_q = charge[:, conversion, bit], tau[:, conversion, bit]
            x, c_switch = _edge_start(drive, bit, q)
            elapsed = 0.0
            for number, dt in enumerate(head + after):
                force, x = _edge_force(drive, bit, q, t_q, x, c_switch, left, left_tau, elapsed, dt)
                v, s, _ = stepper.step(v, s, dt, force, c_total, scale(t))
                t += dt
                elapsed += dt
                if number == len(head) - 1:
                    times.append(t)
                    errors.append(v - v_q)
            left = _left_over(drive, q, t_q, x, c_switch, left, left_tau, elapsed)
            left_tau = t_q
    return np.array(times), np.array(errors).T


def settle_time(times, errors, band, window):
    """Time of the last decision instant at which |e| exceeds the band; the window where the last one still does."""
    times, errors = np.asarray(times, dtype=float), np.atleast_2d(np.asarray(errors, dtype=float))
    if times.size == 0 or errors.shape[-1] != times.size or not np.all(np.isfinite(errors)):
        raise ModelError("errors", "no finite errors at the decision instants")
    outside = np.abs(errors) > band
    last = np.where(outside.any(axis=-1), times.size - 1 - np.argmax(outside[..., ::-1], axis=-1), -1)
    settle = np.where(last >= 0, times[np.maximum(last, 0)], 0.0)
    return np.where(outside[..., -1], window, settle)
