"""Code-dependent load of the DAC on vref, edge by edge, for an ideal SAR with conventional switching.

Bottom-plate sampling leaves every bottom plate on the input and the top plate
on vcm.  The edge that starts bit cycle k sets the trial of bit bits-1-k and,
unless the previous bit was kept, resets the bit before it.  The top plate
floats from the first edge on, with its parasitic to ground, so the charge
that vref supplies follows from charge conservation on the top plate alone.  The bottom plates' own parasitics, to ground and to each
other, add the charge that their moves draw through the plates on vref.
"""

import math
from dataclasses import dataclass

import numpy as np


class LoadError(ValueError):
    """An input sequence that the tool refuses, naming the field at fault."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


# the sine stays this fraction of half the full scale, 0.5 mV inside each end at vref 1.0 V
SINE_AMPLITUDE = 0.999
# the charge ranking rounds each conversion's peak to this, an attocoulomb
CHARGE_RESOLUTION = 1e-18


def ramp(count, vref):
    """Inputs (k + 0.5) vref / count for k = 0 to count - 1, one in the middle of each step."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise LoadError("ramp", f"{count!r} is not a count of one or more conversions")
    return (np.arange(count) + 0.5) * vref / count


def check_sine(points, cycles):
    """Refuses a sine that is not coherent: cycles and points coprime, and fewer cycles than points / 2."""
    for name, value, least in (("points", points, 2), ("cycles", cycles, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise LoadError("sine", f"{name} {value!r} is not a whole number of {least} or more")
    if math.gcd(points, cycles) != 1:
        raise LoadError("sine", f"{cycles} cycles in {points} points are not coprime, so codes repeat")
    if not cycles < points / 2:
        raise LoadError("sine", f"{cycles} cycles in {points} points is not below the Nyquist limit of {points / 2:g}")


def sine(points, cycles, vref):
    """A coherent sine about vref / 2 whose amplitude is 0.999 of vref / 2, so it reaches both end codes."""
    check_sine(points, cycles)
    return vref / 2 * (1 + SINE_AMPLITUDE * np.sin(2 * np.pi * cycles * np.arange(points) / points))


def inputs_of(values):
    inputs = np.asarray(values, dtype=float)
    if inputs.ndim != 1 or not inputs.size:
        raise LoadError("inputs", "need a list of one or more input voltages")
    if not np.all(np.isfinite(inputs)):
        raise LoadError("inputs", "an input voltage is not finite")
    return inputs


def top_plate(design, plates, inputs):
    """Top-plate voltage with the bottom plates at plates (conversions, plates), from the sampled charge."""
    capacitances = np.array(design.capacitances)
    floating = design.total_capacitance + design.top_parasitic
    return design.vcm + (plates - inputs[:, None]) @ capacitances / floating


def convert(design, inputs):
    """Codes of an ideal comparator that keeps a bit while the top plate is at or below vcm."""
    inputs = inputs_of(inputs)
    plates = design.bits + 1
    codes = np.zeros(inputs.size, dtype=np.int64)
    for bit in range(design.bits - 1, -1, -1):
        trial = codes | (1 << bit)
        on = (trial[:, None] >> np.arange(plates)) & 1
        on[:, design.bits] = 0
        kept = top_plate(design, design.vref * on, inputs) <= design.vcm
        codes = np.where(kept, trial, codes)
    return codes


@dataclass
class Sequence:
    inputs: np.ndarray         # (conversions,) V
    codes: np.ndarray          # (conversions,)
    charge: np.ndarray         # (conversions, bits) C drawn from vref at the edge that starts each bit cycle
    ceq: np.ndarray            # (conversions, bits) F
    vpre: np.ndarray           # (conversions, bits) V, charge = ceq (vref - vpre)
    top: np.ndarray            # (conversions, bits) V, top plate after the edge
    on_reference: np.ndarray   # (conversions, bits, plates) plates on vref after the edge


def sequence(design, inputs):
    """The load that every edge of every conversion puts on vref."""
    inputs = inputs_of(inputs)
    codes = convert(design, inputs)
    bits, plates = design.bits, design.bits + 1
    capacitances = np.array(design.capacitances)
    floating = design.total_capacitance + design.top_parasitic
    index = np.arange(plates)
    decided = ((codes[:, None] >> index) & 1).astype(bool)
    decided[:, bits] = False
    on_reference = np.zeros((inputs.size, bits, plates), dtype=bool)
    for cycle in range(bits):
        trial = bits - 1 - cycle
        on_reference[:, cycle] = decided & (index > trial)
        on_reference[:, cycle, trial] = True

    # plate voltages before and after each edge; the first edge leaves the input
    after = design.vref * on_reference
    before = np.empty_like(after)
    before[:, 0] = inputs[:, None]
    before[:, 1:] = after[:, :-1]
    top = top_plate(design, after.reshape(-1, plates), np.repeat(inputs, bits)).reshape(inputs.size, bits)
    top_before = np.concatenate([np.full((inputs.size, 1), design.vcm), top[:, :-1]], axis=1)

    # charge into the plates on vref after the edge, from conservation on the floating top plate
    step = (after - before) - (top - top_before)[:, :, None]
    charge = np.where(on_reference, step, 0.0) @ capacitances
    switched = on_reference @ capacitances
    ceq = switched * (floating - switched) / floating
    # the bottom plates' own parasitics, to ground with their switches' drains and to each other, which the plates
    # on vref also charge
    ground, coupling = design.plate_ground_farad, design.bottom_coupling_farad
    moved = after - before
    own = moved * ground + moved * coupling.sum(axis=1) - moved @ coupling
    charge = charge + np.where(on_reference, own, 0.0).sum(axis=2)
    off = (~on_reference).astype(float)
    ceq = ceq + (on_reference * (ground + off @ coupling)).sum(axis=2)
    vpre = design.vref - charge / ceq
    return Sequence(inputs=inputs, codes=codes, charge=charge, ceq=ceq, vpre=vpre, top=top,
                    on_reference=on_reference)


def worst_edge(charge):
    """(conversion, cycle) of the charge of largest magnitude, the first one where two are equal."""
    charge = np.asarray(charge)
    if not charge.size:
        raise LoadError("charge", "no edges")
    return np.unravel_index(int(np.argmax(np.abs(charge))), charge.shape)


def wake_conversions(charge, window, period):
    """Conversions of a run, in its order, whose largest edge charge is greatest, as many as fill the window;
    the charges are rounded to CHARGE_RESOLUTION and ties go to the earlier conversion.

    charge is (conversions, bits).  The last conversion may run past the
    window, so that conversions fill it to its end.
    """
    order, count = charge_ranking(charge, window, period)
    return np.sort(order[:count])


def wake_from_high(inputs, charge, window, period):
    """Conversions of a run that fill a wake's window, its conversion of highest input first, then those that
    wake_conversions ranks first without that one, in the run's order.

    A plate at a high input while vref is still near 0 V forward-biases the
    reference pfets' drains into their n-well, so a wake from 0 V meets that
    case at its first conversion.
    """
    order, count = charge_ranking(charge, window, period)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.shape != (order.size,) or not np.all(np.isfinite(inputs)):
        raise LoadError("inputs", f"need {order.size} finite inputs, one a conversion of the charge")
    first = int(np.argmax(inputs))
    rest = np.sort(order[order != first][:count - 1])
    return np.concatenate(([first], rest)).astype(int)


def charge_ranking(charge, window, period):
    """(conversions in falling order of their largest edge charge, how many fill the window) of a run's charge."""
    charge = np.asarray(charge, dtype=float)
    if charge.ndim != 2 or not charge.size or not np.all(np.isfinite(charge)):
        raise LoadError("charge", "need a finite (conversions, bits) array of edge charges")
    if not (math.isfinite(window) and window > 0 and math.isfinite(period) and period > 0):
        raise LoadError("window", f"a window of {window!r} s holds no conversion of {period!r} s")
    count = math.ceil(window / period - 1e-9)
    if count > charge.shape[0]:
        raise LoadError("window", f"{window * 1e6:g} us holds {count} conversions, more than the "
                                  f"{charge.shape[0]} of the run")
    return falling_order(np.abs(charge).max(axis=1), CHARGE_RESOLUTION), count


def falling_order(values, resolution):
    """Indices of values from the greatest down, each value rounded to resolution and ties to the earlier index.

    Half of the ramp's conversions share the greatest edge charge to within
    its last bits, and numpy's default sort, which is not stable, broke such
    ties differently on two machines with the same numpy.
    """
    rounded = np.round(np.asarray(values, dtype=float) / resolution)
    return np.lexsort((np.arange(rounded.size), -rounded))


def summary(design, result):
    """Lines that the command line prints: the worst edge and the mean charge per conversion."""
    full = design.total_capacitance * design.vref
    conversion, cycle = worst_edge(result.charge)
    worst = result.charge[conversion, cycle]
    mean = result.charge.sum(axis=1).mean()
    return [
        f"{result.codes.size} conversions of {design.bits} bits, C_tot {design.total_capacitance * 1e12:.4f} pF, "
        f"top-plate parasitic {design.top_parasitic * 1e15:.2f} fF, V_ref {design.vref:g} V",
        f"worst edge {worst * 1e12:.4f} pC ({worst / full:.4f} C_tot V_ref) at conversion {conversion} "
        f"(input {result.inputs[conversion]:.6f} V, code {result.codes[conversion]}), "
        f"trial of bit {design.bits - 1 - cycle} (bit cycle {cycle})",
        f"mean {mean * 1e12:.4f} pC per conversion ({mean / full:.4f} C_tot V_ref), "
        f"{mean / design.conversion_period * 1e6:.3f} uA at one conversion every "
        f"{design.conversion_period * 1e6:g} us",
    ]


def write_table(path, design, result, command):
    """The per-edge table as CSV, its first line naming the command that wrote it."""
    plates = design.bits + 1
    mask = result.on_reference @ (1 << np.arange(plates))
    lines = [f"# written by: {command}",
             "# plates_on_reference has bit p set for plate p on vref after the edge, plate "
             f"{design.bits} being the terminating unit",
             "conversion,input_v,code,bit_cycle,trial_bit,charge_c,ceq_f,vpre_v,top_v,plates_on_reference"]
    for conversion in range(result.codes.size):
        for cycle in range(design.bits):
            lines.append(
                f"{conversion},{result.inputs[conversion]:.9g},{result.codes[conversion]},{cycle},"
                f"{design.bits - 1 - cycle},{result.charge[conversion, cycle]:.9e},{result.ceq[conversion, cycle]:.9e},"
                f"{result.vpre[conversion, cycle]:.9g},{result.top[conversion, cycle]:.9g},{mask[conversion, cycle]}")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
