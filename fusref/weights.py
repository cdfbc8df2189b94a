"""DAC weights from an extracted netlist, and the DNL and INL they give.

The weight of a bottom-plate net is its cap_mim_m3_1 capacitance to the top
plate by the kit's nominal model, 2 fF/um2 on (w + 0.15 um)(l + 0.15 um),
plus every extracted capacitor between that net and the top plate.  Coupling
between bottom plates and to the supplies does not move charge onto the top
plate when the bottom plates are driven, so it is left out.  Mismatch is not
modelled here.
"""

from dataclasses import dataclass, field
from pathlib import Path

from . import quantity
from .arrays.rules import mim_farad

MIM = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(ValueError):
    pass


def number(text, where):
    value = quantity.parse(text)
    if value is None:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return value


@dataclass
class Net:
    units: int = 0
    model: float = 0.0
    coupling: float = 0.0
    # capacitance to every net but the top plate
    others: dict = field(default_factory=dict)

    @property
    def weight(self):
        return self.model + self.coupling


def read(path, top="top"):
    """Bottom-plate nets of an extracted array, with their MiM and coupled capacitance to the top plate."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines = []
    for number_, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            lines.append((number_, text))
    nets = {}
    for line, text in lines:
        where = f"{path}:{line}"
        words = text.split()
        kind = words[0][0].upper()
        if words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if kind == "X" and MIM in words:
            at = words.index(MIM)
            if at != 3:
                raise NetlistError(f"{where}: a MiM capacitor needs two nets, not {at - 1}")
            params = dict(word.lower().split("=", 1) for word in words[at + 1:] if "=" in word)
            if {"w", "l"} - params.keys():
                raise NetlistError(f"{where}: the MiM capacitor has no w or l")
            w, l = number(params["w"], where), number(params["l"], where)
            count = int(number(params.get("m", "1"), where))
            first, second = words[1], words[2]
            if first != top:
                if second == top:
                    raise NetlistError(f"{where}: the top plate is the second terminal")
                continue
            net = nets.setdefault(second, Net())
            net.units += count
            net.model += count * mim_farad(w, l)
        elif kind == "C" and len(words) == 4:
            a, b = words[1], words[2]
            value = number(words[3], where)
            if top in (a, b) and a != b:
                other = b if a == top else a
                nets.setdefault(other, Net()).coupling += value
            elif a != b:
                for one, other in ((a, b), (b, a)):
                    found = nets.setdefault(one, Net()).others
                    found[other] = found.get(other, 0.0) + value
        elif kind == "R" and len(words) == 4:
            # Magic ties a floating substrate off with a large resistor, which holds no charge
            number(words[3], where)
        else:
            raise NetlistError(f"{where}: cannot read {text!r}")
    return nets


def linearity(weights):
    """DNL and INL in LSB of a binary DAC from its weights, LSB first, over every code.

    The LSB is the end-point average, so INL is zero at both ends.
    """
    if len(weights) < 2 or any(not w > 0 for w in weights):
        raise NetlistError("the weights must be two or more positive numbers")
    codes = 1 << len(weights)
    level = [sum(w for k, w in enumerate(weights) if code >> k & 1) for code in range(codes)]
    lsb = (level[-1] - level[0]) / (codes - 1)
    dnl = [(level[i + 1] - level[i]) / lsb - 1 for i in range(codes - 1)]
    inl = [(level[i] - level[0]) / lsb - i for i in range(codes)]
    return dnl, inl


def worst(values):
    """The value of largest magnitude and its index; the first one where two are equal."""
    if not values:
        raise NetlistError("no values")
    index = max(range(len(values)), key=lambda i: (abs(values[i]), -i))
    return values[index], index


def report(path, bits, top="top"):
    nets = read(path, top)
    names = [f"b{k}" for k in range(bits)]
    missing = [n for n in names if n not in nets or not nets[n].units]
    if missing:
        raise NetlistError(f"{path}: no MiM capacitor to the top plate on {', '.join(missing)}")
    lines = [f"{'net':<4} {'units':>5} {'coupled (fF)':>13} {'per unit (fF)':>14}"]
    for name in names + (["bt"] if nets.get("bt", Net()).units else []):
        net = nets[name]
        lines.append(f"{name:<4} {net.units:>5} {net.coupling * 1e15:>13.3f} {net.coupling * 1e15 / net.units:>14.4f}")
    dnl, inl = linearity([nets[n].weight for n in names])
    (d, i), (e, j) = worst(dnl), worst(inl)
    lines.append(f"worst DNL {d:+.3f} LSB from code {i} to {i + 1}, worst INL {e:+.3f} LSB at code {j}")
    # the figures that the design file takes for the load sequence
    plates = [n for n in nets.values() if n.units]
    units = sum(n.units for n in plates)
    routing = sum(n.coupling for n in plates)
    grounds = {name: net.coupling for name, net in nets.items() if not net.units and net.coupling}
    lines.append(f"top plate to ground {sum(grounds.values()) * 1e15:.2f} fF ("
                 + ", ".join(f"{value * 1e15:.2f} fF to {name}" for name, value in sorted(grounds.items()))
                 + f"), bottom-plate routing to the top plate {routing * 1e15:.1f} fF over {units} units, "
                 f"{routing / units * 1e15:.4f} fF a unit")
    lines += bottom_lines(nets, names + ["bt"])
    return lines


def bottom_lines(nets, names, least=1e-15):
    """The design file's bottom_ground and bottom_coupling: each plate's capacitance to every net that is no plate
    and no top plate, and the pairs of plates coupled by at least `least`."""
    empty = Net()
    grounds = [sum(value for other, value in nets.get(name, empty).others.items() if other not in names)
               for name in names]
    pairs = []
    for k, name in enumerate(names):
        for other in names[k + 1:]:
            value = nets.get(name, empty).others.get(other, 0.0)
            if value >= least:
                pairs.append(f'["{name}", "{other}", "{value * 1e15:.2f} fF"]')
    return ["bottom_ground = [" + ", ".join(f'"{value * 1e15:.2f} fF"' for value in grounds) + "]",
            "bottom_coupling = [" + ", ".join(pairs) + "]"]
