"""Values read from the kit's own model files: the res_xhigh_po body and the cap_mim_m3_1 density."""

import ast
import math
import os
import re
from pathlib import Path

# the library section whose parameter files set each passive corner
SECTIONS = {"typ": "tt", "low": "ll", "high": "hh"}
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
MIM_AREA = "sw_cap_mim_ca"
MIM_GROWTH = "sw_cap_mim_dw"
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


class KitError(ValueError):
    """A kit, kit file or kit parameter that the tool cannot use, naming the field at fault."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_root(name="sky130A"):
    """The kit's folder under $PDK_ROOT; refuses a kit that is not on this machine."""
    if not isinstance(name, str) or not name or "/" in name or name in (".", ".."):
        raise KitError("kit", f"{name!r} is not a kit name")
    root = pdk_root() / name
    if not (root / "libs.tech").is_dir():
        raise KitError("kit", f"{name!r} is not a kit under {pdk_root()}")
    return root


def library(name="sky130A"):
    """The combined ngspice library of the kit, which .lib reads by process section."""
    path = kit_root(name) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError("kit", f"{name!r} has no {path}")
    return path


def evaluate(text, names, field):
    """Value of a kit expression of numbers, + - * / and the given parameter names."""
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise KitError(field, f"cannot read the expression {text!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in ("max", "min") \
                and len(node.args) == 2 and not node.keywords:
            pick = max if node.func.id == "max" else min
            return pick(value(node.args[0]), value(node.args[1]))
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                raise KitError(field, f"{text!r} divides by zero")
            return OPERATORS[type(node.op)](left, right)
        raise KitError(field, f"{text!r} holds {ast.unparse(node)!r}, "
                              "which is not a number, an operator or a known name")

    return value(tree.body)


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped, read once while the file is unchanged."""
    status = path.stat()
    key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
    if key not in READ:
        READ[key] = tuple(read_lines(path))
    return list(READ[key])


# files read so far, by path, time and size, since the sizing reads the kit's resistor a few thousand times
READ = {}


def read_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def assignments(text):
    """NAME = VALUE pairs of a .param or .model line, a value being a number or a {expression}."""
    return dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", text))


def section(passives, kit):
    """Switch values and parameter files of the library section for a passive corner."""
    if passives not in SECTIONS:
        raise KitError("passives", f"{passives!r} is not one of {', '.join(SECTIONS)}")
    path = library(kit)
    name = SECTIONS[passives]
    inside, switches, files = False, {}, []
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1] == name
        elif words[0].lower() == ".endl":
            inside = False
        elif inside and words[0].lower() == ".param":
            for key, text in assignments(line).items():
                switches[key] = evaluate(text.strip("{}"), {}, f"{path.name}:{name}.{key}")
        elif inside and words[0].lower() == ".include":
            files.append(path.parent / words[1].strip("'\""))
    for key in ("corner_factor", "MC_PR_SWITCH"):
        if key not in switches:
            raise KitError(f"{path.name}:{name}.{key}", f"the {name} section of {path} does not set {key}")
    return switches, files


def parameter(name, passives, kit, prefix):
    """A kit parameter from the parameter file of a passive corner, with the section's switches applied.

    The kit writes each as {nominal + corner_factor*shift} + process_mc_factor*MC_PR_SWITCH*...,
    and the Monte Carlo term is refused unless the section sets MC_PR_SWITCH to 0.
    """
    switches, files = section(passives, kit)
    found = [path for path in files if path.name.startswith(prefix)]
    if len(found) != 1 or not found[0].is_file():
        raise KitError(name, f"the {SECTIONS[passives]} section includes no single readable {prefix}*.spice file")
    path = found[0]
    lines = [line for line in logical_lines(path) if re.match(rf"\.param\s+{name}\s*=", line, re.IGNORECASE)]
    if len(lines) != 1:
        raise KitError(name, f"{path} sets it {len(lines)} times, not once")
    match = re.fullmatch(rf"\.param\s+{name}\s*=\s*\{{([^}}]*)\}}\s*(.*)", lines[0], re.IGNORECASE)
    if not match:
        raise KitError(name, f"cannot read {lines[0]!r} in {path}")
    spread = match.group(2).replace(" ", "")
    if spread and not (spread.startswith("+process_mc_factor*MC_PR_SWITCH*") and switches["MC_PR_SWITCH"] == 0):
        raise KitError(name, f"cannot read the term {match.group(2)!r} in {path}")
    return evaluate(match.group(1), {"corner_factor": switches["corner_factor"]}, name)


def subcircuit(path, name):
    """Logical lines of one subcircuit of a kit model file."""
    lines, inside = [], False
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(line)
    raise KitError(name, f"{path} has no complete subcircuit {name}")


def models(kit):
    return library(kit).parent / "continuous"


def sheet_resistance(passives="typ", kit="sky130A"):
    """Ohm per square of the res_xhigh_po body at a passive corner."""
    return parameter(SHEET, passives, kit, "parameters_res_")


def resistor_coefficients(passives="typ", kit="sky130A"):
    """(tc1, tc2, tnom) of the res_xhigh_po body, whose tc1 the kit writes in terms of the sheet resistance."""
    path = models(kit) / "models_resistors.spice"
    if not path.is_file():
        raise KitError("kit", f"{kit!r} has no {path}")
    lines = [line for line in subcircuit(path, "sky130_fd_pr__res_xhigh_po")
             if re.match(r"\.model\s+resbody\s+r\b", line, re.IGNORECASE)]
    if len(lines) != 1:
        raise KitError("resbody", f"{path} gives the res_xhigh_po body model {len(lines)} times, not once")
    values = assignments(lines[0])
    names = {SHEET: sheet_resistance(passives, kit)}
    result = []
    for key in ("tc1", "tc2", "tnom"):
        if key not in values:
            raise KitError(f"resbody.{key}", f"{path} gives no {key} for the res_xhigh_po body")
        result.append(evaluate(values[key].strip("{}"), names, f"resbody.{key}"))
    return tuple(result)


def resistor_terms(width, passives="typ", kit="sky130A"):
    """(ohm per um of length, ohm of the rest) of a res_xhigh_po of a width at a passive corner, by the kit's own
    effective length and width, current-crowding term and two heads; its voltage coefficients are left out."""
    path = models(kit) / "models_resistors.spice"
    if not path.is_file():
        raise KitError("kit", f"{kit!r} has no {path}")
    values = {}
    for line in subcircuit(path, "sky130_fd_pr__res_xhigh_po"):
        if line.split()[0].lower() in (".param", "+"):
            values.update(assignments(line))
    names = {SHEET: sheet_resistance(passives, kit), "w": float(width),
             "sw_polycd": parameter("sw_polycd", "typ", kit, "parameters_fet_"),
             "sw_poly_head_res": parameter("sw_poly_head_res", passives, kit, "parameters_res_")}
    for key in ("weff", "rhead0"):
        if key not in values:
            raise KitError(f"res_xhigh_po.{key}", f"{path} does not give {key}")
        names[key] = evaluate(values[key].strip("{}"), names, f"res_xhigh_po.{key}")
    # rbody0 is the sheet times leff over that width, with leff = l - 0.0592 in the kit
    lengths = {}
    for length in (10.0, 20.0):
        names["l"] = length
        names["leff"] = evaluate(values["leff"].strip("{}"), names, "res_xhigh_po.leff")
        lengths[length] = evaluate(values["rbody0"].strip("{}"), names, "res_xhigh_po.rbody0")
    slope = (lengths[20.0] - lengths[10.0]) / 10.0
    rest = lengths[10.0] - 10.0 * slope + 2 * names["rhead0"] * names["sw_poly_head_res"]
    return slope, rest


def resistor_length(ohm, width, passives="typ", kit="sky130A", terms=None):
    """Length in um, to 0.01 um, of a res_xhigh_po of a width that reads `ohm` at a passive corner; terms, when
    given, are resistor_terms of that width and corner."""
    slope, rest = terms or resistor_terms(width, passives, kit)
    if not (math.isfinite(ohm) and ohm > 0 and ohm > rest):
        raise KitError("resistance", f"{ohm!r} ohm is no resistance that a res_xhigh_po {width} um wide can read")
    return round((ohm - rest) / slope, 2)


def resistor_factor(temp, passives="typ", kit="sky130A"):
    """R(temp) / R(25 C) of the res_xhigh_po body by the kit's tc1 and tc2."""
    tc1, tc2, tnom = resistor_coefficients(passives, kit)

    def scale(t):
        return 1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2

    return scale(temp) / scale(25.0)


def mim_density(passives="typ", kit="sky130A"):
    """(capacitance in F/um2, growth of each side in um) of cap_mim_m3_1 at a passive corner."""
    area = parameter(MIM_AREA, passives, kit, "parameters_cap_")
    growth = parameter(MIM_GROWTH, passives, kit, "parameters_cap_")
    path = models(kit) / "models_capacitors.spice"
    if not path.is_file():
        raise KitError("kit", f"{kit!r} has no {path}")
    # the model adds the growth, given in metres, to w in um: read its scaling rather than assume it
    sides = {}
    for line in subcircuit(path, "sky130_fd_pr__cap_mim_m3_1"):
        sides.update(assignments(line))
    if "wc" not in sides:
        raise KitError("cap_mim_m3_1.wc", f"{path} gives no effective width of cap_mim_m3_1")
    side = evaluate(sides["wc"].strip("{}"), {"w": 0.0, MIM_GROWTH: growth}, "cap_mim_m3_1.wc")
    return area, side


def mim_farad(w, l, passives="typ", kit="sky130A"):
    """Capacitance of one cap_mim_m3_1 of sides w and l in um at a passive corner, ca (w + dw)(l + dw)."""
    area, growth = mim_density(passives, kit)
    return area * (w + growth) * (l + growth)
