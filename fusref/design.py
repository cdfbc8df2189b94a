"""The design file: the converter, its switches, the conditions and the sizing targets."""

import math
import tomllib
from dataclasses import dataclass, field as dataclass_field, replace
from pathlib import Path

import numpy as np

from . import kit, quantity
from . import load as load_sequence
from .arrays import rules

# the kit's process corners; sf has the fast nfet with the slow pfet, fs the other way round
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")
DEVICES = {"reference": "pfet_01v8", "ground": "nfet_01v8", "input_nfet": "nfet_01v8", "input_pfet": "pfet_01v8"}
# least width of a finger and least length of the 1.8 V devices in the kit
LEAST_FINGER_WIDTH = 0.42
LEAST_LENGTH = 0.15

TOP_KEYS = {"kit", "limits", "tables", "converter", "crossing", "switch", "sizing"}
CONVERTER_KEYS = {"resolution", "unit", "unit_coupling", "top_parasitic", "parasitic_run", "clock", "sampling_cycles",
                  "decision_before_end", "vcm", "vref", "vdd", "bottom_ground", "bottom_coupling",
                  "break_before_make"}
SIZING_KEYS = {"error_target", "droop_limit", "pole_ratio", "mos_cap_density", "buffer_area", "drain_capacitance",
               "sleep", "bias_start", "wake_margin", "boost_span", "ramp_conversions", "sine_points", "sine_cycles",
               "layout_allowance", "out_of_reach"}
CONDITION_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
DEVICE_KEYS = {"w", "l", "fingers"}
SWITCH_KEYS = {"length", "least_width", "greatest_width", "greatest_input_width", "finger_width", "ground_ratio",
               "drain_capacitance", "settle_target"}


class DesignError(ValueError):
    """A design file or override that the tool refuses, naming the field at fault."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    kind: str
    # the law of res_xhigh_po's temperature: "ngspice", which drops the kit's tc1 and tc2, or "kit" (DR19)
    law: str = "ngspice"


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    fingers: int = 1
    count: int = 1

    def json(self):
        return {"device": self.kind, "w": round(self.w, 3), "l": self.l, "fingers": self.fingers, "count": self.count}


@dataclass(frozen=True)
class Switch:
    reference: Device | None
    ground: Device
    input_nfet: Device
    input_pfet: Device


@dataclass(frozen=True)
class SwitchRule:
    """What the designer chooses of the switch bank; fusref size picks the widths."""

    lengths: dict              # um by device kind
    least_width: float         # um
    greatest_width: float      # um
    greatest_input_width: float  # um, the input gate's bound, which holds where the sample cannot settle
    finger_width: float        # um, one finger for each of these or part of one
    ground_ratio: float        # the least ground nfet as a share of its plate's reference pfet
    drain_capacitance: float   # F/m of width, what each switch's drain puts on its plate
    target: float              # V, what the unsettled plates may move the top plate by
    fixed: dict                # plate name to {kind: Device}, devices the file sets itself


@dataclass(frozen=True)
class Sizing:
    error_target: float        # V
    droop_limit: float         # V
    pole_ratio: float
    mos_cap_density: float     # F/m2
    buffer_area: float         # m2
    drain_capacitance: float   # F/m of width
    sleep: float               # s
    bias_start: float          # s
    wake_margin: float         # s
    boost_span: tuple
    ramp_conversions: int
    sine_points: int
    sine_cycles: int
    layout_allowance: float = 0.0  # F on vref that the layout adds, until the extracted refbuf gives it
    # conditions, or conditions under one law as NAME/ngspice or NAME/kit, at which the error target and the wake
    # are out of reach, reported and not held
    out_of_reach: tuple = ()


@dataclass(frozen=True)
class Design:
    path: Path
    kit: str
    limits_path: Path
    tables_path: Path
    bits: int
    unit_side: float           # um
    unit_coupling: float       # F
    top_parasitic: float       # F
    parasitic_run: str
    clock: float               # Hz
    sampling_cycles: int
    decision_before_end: float  # s
    vcm: float
    vref: float
    vdd: float
    switch_rule: SwitchRule
    conditions: list
    limits: dict
    sizing: Sizing
    overrides: tuple = dataclass_field(default=())
    bottom_ground: tuple = dataclass_field(default=())      # F, one a plate, the terminating unit last
    bottom_coupling: tuple = dataclass_field(default=())    # (plate, plate, F)
    break_before_make: float = 0.0                          # s from an edge until the plates to vref close
    switches: dict = dataclass_field(default_factory=dict)  # plate name to Switch, once sized

    @property
    def plate_names(self):
        return [f"b{k}" for k in range(self.bits)] + ["bt"]

    @property
    def bottom_ground_farad(self):
        """Capacitance of each bottom plate to ground, beside its MiM, as an array; zeros when the file gives none."""
        return np.array(self.bottom_ground) if self.bottom_ground else np.zeros(self.bits + 1)

    @property
    def plate_ground_farad(self):
        """Each bottom plate's capacitance to ground with the drains of its switches, once the bank is sized."""
        drains = np.zeros(self.bits + 1)
        for index, name in enumerate(self.plate_names):
            switch = self.switches.get(name)
            if switch is not None:
                parts = (switch.reference, switch.ground, switch.input_nfet, switch.input_pfet)
                drains[index] = sum(part.w for part in parts if part is not None) * 1e-6
        return self.bottom_ground_farad + self.switch_rule.drain_capacitance * drains

    @property
    def bottom_coupling_farad(self):
        """Capacitance between bottom plates as a symmetric (plates, plates) array with a zero diagonal."""
        matrix = np.zeros((self.bits + 1, self.bits + 1))
        for first, second, value in self.bottom_coupling:
            matrix[first, second] += value
            matrix[second, first] += value
        return matrix

    @property
    def unit_farad(self):
        return rules.mim_farad(self.unit_side, self.unit_side) + self.unit_coupling

    @property
    def capacitances(self):
        return [2 ** k * self.unit_farad for k in range(self.bits)] + [self.unit_farad]

    @property
    def total_capacitance(self):
        return sum(self.capacitances)

    @property
    def bit_period(self):
        return 1 / self.clock

    @property
    def bit_cycles(self):
        return self.bits

    @property
    def conversion_period(self):
        return (self.sampling_cycles + self.bits) / self.clock

    @property
    def decision_delay(self):
        return self.bit_period - self.decision_before_end

    @property
    def lsb(self):
        return self.vref / 2 ** self.bits


def read_toml(path, field):
    path = Path(path)
    named = "" if field == str(path) else f"{path}: "
    if not path.is_file():
        raise DesignError(field, f"{named}no such file")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(field, f"{named}not a TOML file that can be read ({error})") from None


def override(data, text):
    """Apply one SECTION.KEY=VALUE to the file's tables; the value is TOML, or else a string."""
    key, equals, value = text.partition("=")
    path = key.strip().split(".")
    if not equals or not all(word.strip() for word in path):
        raise DesignError("--set", f"{text!r} is not SECTION.KEY=VALUE")
    path = [word.strip() for word in path]
    try:
        value = tomllib.loads(f"value = {value.strip()}")["value"]
    except tomllib.TOMLDecodeError:
        value = value.strip()
    table = data
    for depth, word in enumerate(path[:-1]):
        table = table.setdefault(word, {})
        if not isinstance(table, dict):
            raise DesignError(".".join(path[:depth + 1]), "is not a table that --set can reach into")
    table[path[-1]] = value


def table(data, where, keys, optional=()):
    """The table at where, refusing a key that is unknown or missing."""
    if not isinstance(data, dict):
        raise DesignError(where, f"must be a table, not {data!r}")
    prefix = f"{where}." if where else ""
    for key in data:
        if key not in keys:
            raise DesignError(prefix + key, "unknown key")
    for key in sorted(keys):
        if key not in data and key not in optional:
            raise DesignError(prefix + key, "missing")
    return data


def measure(data, where, key, unit, sign="positive"):
    try:
        return quantity.read(data[key], unit, sign)
    except quantity.QuantityError as error:
        raise DesignError(f"{where}.{key}", str(error)) from None


def count(data, where, key, least=1):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{where}.{key}", f"{value!r} is not a whole number")
    if value < least:
        raise DesignError(f"{where}.{key}", f"{value} is below {least}")
    return value


def number(value, field, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(field, f"{value!r} is not a number")
    if not math.isfinite(value):
        raise DesignError(field, f"{value!r} is not a finite number")
    if positive and not value > 0:
        raise DesignError(field, f"{value!r} must be above zero")
    return float(value)


def text(data, where, key):
    value = data[key]
    field = f"{where}.{key}" if where else key
    if not isinstance(value, str) or not value.strip():
        raise DesignError(field, f"{value!r} is not a name")
    return value


def condition(data, where, kind):
    """A [[corner]] of the limits file or a [[crossing]] of the design file."""
    table(data, where, CONDITION_KEYS, optional=("res", "cap"))
    name = text(data, where, "name")
    process = data["process"]
    if process not in PROCESSES:
        raise DesignError(f"{where}.process",
                          f"{process!r} is not one of the processes that the tool takes, {', '.join(PROCESSES)}")
    vdd = number(data["vdd"], f"{where}.vdd", positive=True)
    temp = number(data["temp"], f"{where}.temp")
    res, cap = data.get("res", "typ"), data.get("cap", "typ")
    for key, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise DesignError(f"{where}.{key}", f"{value!r} is not one of {', '.join(PASSIVES)}")
    if res != cap:
        raise DesignError(f"{where}.cap", f"res {res!r} and cap {cap!r} differ, and they move together in this kit")
    return Condition(name, process, vdd, temp, res, kind)


def read_limits(path):
    """Corners and [[spec]] rows of the limits file."""
    data = read_toml(path, "limits")
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise DesignError("limits.corner", f"{path} has no [[corner]] tables")
    conditions = []
    for number_, row in enumerate(corners):
        name = row.get("name") if isinstance(row, dict) else None
        conditions.append(condition(row, f"limits.corner.{name or number_}", "corner"))
    limits = {}
    for number_, row in enumerate(data.get("spec", [])):
        name = row.get("name") if isinstance(row, dict) else None
        where = f"limits.spec.{name or number_}"
        if not isinstance(name, str) or not isinstance(row.get("unit"), str):
            raise DesignError(where, "a [[spec]] row needs a name and a unit")
        least, most = row.get("min"), row.get("max")
        if least is None and most is None:
            raise DesignError(where, "a [[spec]] row needs a min or a max")
        limits[name] = tuple(None if value is None else number(value, f"{where}.{key}")
                             for key, value in (("min", least), ("max", most))) + (row["unit"],)
    return conditions, limits


def device(data, where, kind):
    table(data, where, DEVICE_KEYS)
    w = measure(data, where, "w", "um")
    l = measure(data, where, "l", "um")
    fingers = count(data, where, "fingers")
    if l < LEAST_LENGTH - 1e-9:
        raise DesignError(f"{where}.l", f"{l:g} um is below the least length of {kind}, {LEAST_LENGTH} um")
    if w / fingers < LEAST_FINGER_WIDTH - 1e-9:
        raise DesignError(f"{where}.w", f"{w:g} um in {fingers} fingers is below the least finger width of "
                                        f"{kind}, {LEAST_FINGER_WIDTH} um")
    return Device(kind, w, l, fingers)


def switch_rule(data, bits, lsb):
    """The [switch] table: lengths, width bounds and the settling target, and any device a [switch.bN] fixes."""
    where = "switch"
    if not isinstance(data, dict):
        raise DesignError(where, "must be a table")
    names = [f"b{k}" for k in range(bits)] + ["bt"]
    rule = {key: value for key, value in data.items() if key not in names}
    table(rule, where, SWITCH_KEYS)
    lengths = table(rule["length"], f"{where}.length", set(DEVICES))
    lengths = {kind: measure(lengths, f"{where}.length", kind, "um") for kind in DEVICES}
    for kind, value in lengths.items():
        if value < LEAST_LENGTH - 1e-9:
            raise DesignError(f"{where}.length.{kind}", f"{value:g} um is below the least length, {LEAST_LENGTH} um")
    least = measure(rule, where, "least_width", "um")
    greatest = measure(rule, where, "greatest_width", "um")
    greatest_input = measure(rule, where, "greatest_input_width", "um")
    if not least <= greatest_input:
        raise DesignError(f"{where}.greatest_input_width", f"{greatest_input:g} um is below the least width, "
                                                          f"{least:g} um")
    finger = measure(rule, where, "finger_width", "um")
    if least < LEAST_FINGER_WIDTH - 1e-9:
        raise DesignError(f"{where}.least_width", f"{least:g} um is below the least finger width, "
                                                  f"{LEAST_FINGER_WIDTH} um")
    if not least <= greatest:
        raise DesignError(f"{where}.greatest_width", f"{greatest:g} um is below the least width, {least:g} um")
    if finger < least:
        raise DesignError(f"{where}.finger_width", f"{finger:g} um is below the least width, {least:g} um")
    fixed = {}
    for name in names:
        if name not in data:
            continue
        kinds = set(DEVICES) - ({"reference"} if name == "bt" else set())
        entry = table(data[name], f"{where}.{name}", kinds, optional=kinds)
        fixed[name] = {kind: device(entry[kind], f"{where}.{name}.{kind}", DEVICES[kind]) for kind in sorted(entry)}
        for kind, part in fixed[name].items():
            # the sizing reads every device of a kind at the rule's length and fingers
            if abs(part.l - lengths[kind]) > 1e-9:
                raise DesignError(f"{where}.{name}.{kind}.l", f"{part.l:g} um differs from the rule's length of "
                                                              f"{kind}, {lengths[kind]:g} um")
            if part.fingers != max(1, math.ceil(part.w / finger - 1e-9)):
                raise DesignError(f"{where}.{name}.{kind}.fingers", f"{part.fingers} fingers for {part.w:g} um, "
                                                                    f"where the rule takes one for each "
                                                                    f"{finger:g} um or part of one")
    ratio = number(rule["ground_ratio"], f"{where}.ground_ratio")
    if not 0 <= ratio <= 1:
        raise DesignError(f"{where}.ground_ratio", f"{ratio:g} is not a share from 0 to 1")
    return SwitchRule(lengths=lengths, least_width=least, greatest_width=greatest,
                      greatest_input_width=greatest_input, finger_width=finger, ground_ratio=ratio,
                      drain_capacitance=measure(rule, where, "drain_capacitance", "F/m", "nonnegative"),
                      target=measure(rule, where, "settle_target", "LSB") * lsb, fixed=fixed)


def bank(entries, bits, where="switches"):
    """Switches of every plate from {plate: {kind: device}} as a sizing result holds them; refuses a missing plate,
    device or a size that is not above zero."""
    names = [f"b{k}" for k in range(bits)] + ["bt"]
    if not isinstance(entries, dict) or set(entries) != set(names):
        raise DesignError(where, f"needs the switches of {', '.join(names)}")
    result = {}
    for name in names:
        kinds = set(DEVICES) - ({"reference"} if name == "bt" else set())
        entry = entries[name]
        if not isinstance(entry, dict) or set(entry) != kinds:
            raise DesignError(f"{where}.{name}", f"needs {', '.join(sorted(kinds))}")
        parts = {}
        for kind in sorted(kinds):
            part = entry[kind]
            if not isinstance(part, dict) or part.get("device") != DEVICES[kind]:
                raise DesignError(f"{where}.{name}.{kind}", f"is not a {DEVICES[kind]}")
            values = {key: part.get(key) for key in ("w", "l", "fingers")}
            if isinstance(values["w"], (int, float)) and isinstance(values["l"], (int, float)) \
                    and not isinstance(values["fingers"], bool) and isinstance(values["fingers"], int) \
                    and values["w"] > 0 and values["l"] > 0 and values["fingers"] > 0 \
                    and math.isfinite(values["w"]) and math.isfinite(values["l"]):
                parts[kind] = Device(DEVICES[kind], float(values["w"]), float(values["l"]), values["fingers"])
            else:
                raise DesignError(f"{where}.{name}.{kind}", f"{values} is not a size above zero")
        result[name] = Switch(reference=parts.get("reference"), ground=parts["ground"],
                              input_nfet=parts["input_nfet"], input_pfet=parts["input_pfet"])
    return result


def fixed_bank(rule, bits):
    """The bank when the file fixes every device of every plate, as a short test design does; else empty."""
    names = [f"b{k}" for k in range(bits)] + ["bt"]
    bank_ = {}
    for name in names:
        kinds = set(DEVICES) - ({"reference"} if name == "bt" else set())
        parts = rule.fixed.get(name, {})
        if set(parts) != kinds:
            return {}
        bank_[name] = Switch(reference=parts.get("reference"), ground=parts["ground"],
                             input_nfet=parts["input_nfet"], input_pfet=parts["input_pfet"])
    return bank_


def with_switches(design, switches):
    """The design with its switch bank, as fusref size chose it."""
    return replace(design, switches=switches)


def sizing(data, lsb, names):
    where = "sizing"
    table(data, where, SIZING_KEYS, optional=("out_of_reach",))
    reach = data.get("out_of_reach", [])
    if not isinstance(reach, list) or not all(isinstance(name, str) for name in reach):
        raise DesignError(f"{where}.out_of_reach", f"{reach!r} is not a list of condition names")
    for entry in reach:
        name, _, law = entry.partition("/")
        if name not in names or law not in ("", "ngspice", "kit"):
            raise DesignError(f"{where}.out_of_reach", f"{entry} is none of the design's conditions, alone or with "
                                                       f"/ngspice or /kit")
    span = data["boost_span"]
    if not isinstance(span, list) or len(span) != 2:
        raise DesignError(f"{where}.boost_span", f"{span!r} is not a pair of numbers")
    span = tuple(number(value, f"{where}.boost_span", positive=True) for value in span)
    if not span[0] < span[1]:
        raise DesignError(f"{where}.boost_span", f"{list(span)} does not rise")
    result = Sizing(
        error_target=measure(data, where, "error_target", "LSB") * lsb,
        droop_limit=measure(data, where, "droop_limit", "V"),
        pole_ratio=number(data["pole_ratio"], f"{where}.pole_ratio", positive=True),
        mos_cap_density=measure(data, where, "mos_cap_density", "F/m2"),
        buffer_area=measure(data, where, "buffer_area", "m2"),
        drain_capacitance=measure(data, where, "drain_capacitance", "F/m", "nonnegative"),
        sleep=measure(data, where, "sleep", "s"),
        bias_start=measure(data, where, "bias_start", "s", "nonnegative"),
        wake_margin=measure(data, where, "wake_margin", "s", "nonnegative"),
        boost_span=span,
        ramp_conversions=count(data, where, "ramp_conversions"),
        sine_points=count(data, where, "sine_points", least=2),
        sine_cycles=count(data, where, "sine_cycles"),
        layout_allowance=measure(data, where, "layout_allowance", "F", "nonnegative"),
        out_of_reach=tuple(reach),
    )
    try:
        load_sequence.check_sine(result.sine_points, result.sine_cycles)
    except load_sequence.LoadError as error:
        raise DesignError(f"{where}.sine_cycles", str(error)) from None
    return result


def check_kit(name):
    try:
        kit.kit_root(name)
    except kit.KitError as error:
        raise DesignError("kit", str(error).removeprefix("kit: ")) from None
    return name


def load(path, overrides=None):
    """The design of a file, with SECTION.KEY=VALUE overrides applied before it is read."""
    path = Path(path)
    data = read_toml(path, str(path))
    overrides = tuple(overrides or ())
    for entry in overrides:
        override(data, entry)
    table(data, "", TOP_KEYS, optional=("crossing",))
    kit_name = check_kit(text(data, "", "kit"))
    limits_path = Path(text(data, "", "limits"))
    tables_path = Path(text(data, "", "tables"))

    where = "converter"
    converter = table(data[where], where, CONVERTER_KEYS, optional=("bottom_ground", "bottom_coupling",
                                                                               "break_before_make"))
    bits = count(converter, where, "resolution", least=2)
    if bits > 16:
        raise DesignError(f"{where}.resolution", f"{bits} is above 16 bits")
    side = measure(converter, where, "unit", "um")
    if not rules.CAPM_MIN_WIDTH <= side * 1000 <= rules.CAPM_MAX_WIDTH:
        raise DesignError(f"{where}.unit", f"{side:g} um is outside the cap_mim_m3_1 range of "
                                           f"{rules.CAPM_MIN_WIDTH / 1000:g} to {rules.CAPM_MAX_WIDTH / 1000:g} um")
    clock = measure(converter, where, "clock", "Hz")
    before_end = measure(converter, where, "decision_before_end", "s")
    if not before_end < 1 / clock:
        raise DesignError(f"{where}.decision_before_end", f"{before_end * 1e9:g} ns is not inside the bit cycle "
                                                          f"of {1e9 / clock:g} ns")
    vdd = measure(converter, where, "vdd", "V")
    vref = measure(converter, where, "vref", "V")
    vcm = measure(converter, where, "vcm", "V")
    if not vref < vdd:
        raise DesignError(f"{where}.vref", f"{vref:g} V is not below vdd, {vdd:g} V")
    if not vcm < vdd:
        raise DesignError(f"{where}.vcm", f"{vcm:g} V is not below vdd, {vdd:g} V")

    conditions, limits = read_limits(limits_path)
    crossings = data.get("crossing", [])
    if not isinstance(crossings, list):
        raise DesignError("crossing", "must be [[crossing]] tables")
    for number_, row in enumerate(crossings):
        name = row.get("name") if isinstance(row, dict) else None
        conditions.append(condition(row, f"crossing.{name if isinstance(name, str) else number_}", "crossing"))
    seen = set()
    for item in conditions:
        if item.name in seen:
            raise DesignError(f"{item.kind}.{item.name}.name", "names a condition twice")
        seen.add(item.name)

    rule = switch_rule(data["switch"], bits, vref / 2 ** bits)
    return Design(
        path=path, kit=kit_name, limits_path=limits_path, tables_path=tables_path,
        bits=bits, unit_side=side,
        unit_coupling=measure(converter, where, "unit_coupling", "F", "nonnegative"),
        top_parasitic=measure(converter, where, "top_parasitic", "F", "nonnegative"),
        parasitic_run=text(converter, where, "parasitic_run"),
        clock=clock, sampling_cycles=count(converter, where, "sampling_cycles"),
        decision_before_end=before_end, vcm=vcm, vref=vref, vdd=vdd,
        switch_rule=rule,
        switches=fixed_bank(rule, bits),
        conditions=conditions, limits=limits,
        sizing=sizing(data["sizing"], vref / 2 ** bits, [item.name for item in conditions]),
        overrides=overrides,
        bottom_ground=bottom_ground(converter, where, bits),
        bottom_coupling=bottom_coupling(converter, where, bits),
        break_before_make=break_before_make(converter, where, before_end, clock),
    )


def break_before_make(converter, where, before_end, clock):
    """Time from an edge until the plates that join vref close, after the ones that leave it have opened."""
    key = "break_before_make"
    if key not in converter:
        return 0.0
    value = measure(converter, where, key, "s", "nonnegative")
    if not value < 1 / clock - before_end:
        raise DesignError(f"{where}.{key}", f"{value * 1e9:g} ns does not end before the decision instant")
    return value


def bottom_ground(converter, where, bits):
    """The bottom plates' capacitance to ground, b0 first and the terminating unit last; none when not given."""
    key = "bottom_ground"
    if key not in converter:
        return ()
    values = converter[key]
    if not isinstance(values, list) or len(values) != bits + 1:
        raise DesignError(f"{where}.{key}", f"needs {bits + 1} capacitances, b0 to b{bits - 1} and bt")
    try:
        return tuple(quantity.read(value, "F", "nonnegative") for value in values)
    except quantity.QuantityError as error:
        raise DesignError(f"{where}.{key}", str(error)) from None


def bottom_coupling(converter, where, bits):
    """Pairs of bottom plates with the capacitance between them, as (plate, plate, F) with plate indices."""
    key = "bottom_coupling"
    if key not in converter:
        return ()
    names = [f"b{k}" for k in range(bits)] + ["bt"]
    entries = converter[key]
    if not isinstance(entries, list):
        raise DesignError(f"{where}.{key}", "needs a list of [plate, plate, capacitance]")
    pairs = []
    for entry in entries:
        if not (isinstance(entry, list) and len(entry) == 3 and entry[0] in names and entry[1] in names
                and entry[0] != entry[1]):
            raise DesignError(f"{where}.{key}", f"{entry!r} is not [plate, plate, capacitance] of two plates of "
                                                f"{', '.join(names)}")
        try:
            value = quantity.read(entry[2], "F", "nonnegative")
        except quantity.QuantityError as error:
            raise DesignError(f"{where}.{key}", str(error)) from None
        pairs.append((names.index(entry[0]), names.index(entry[1]), value))
    return tuple(pairs)
