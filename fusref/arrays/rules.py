"""SKY130 layers and the rules that set the array geometry, in nanometres."""

from dataclasses import dataclass

GRID = 5

# gds layer and datatype
LAYERS = {
    "met1": (68, 20), "via1": (68, 44), "met1.pin": (68, 16), "met1.label": (68, 5),
    "met2": (69, 20), "via2": (69, 44), "met2.pin": (69, 16), "met2.label": (69, 5),
    "met3": (70, 20), "via3": (70, 44), "met3.pin": (70, 16), "met3.label": (70, 5),
    "met4": (71, 20), "met4.pin": (71, 16), "met4.label": (71, 5),
    "capm": (89, 44),
}

LEF_LAYER = {"met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}

# capm
CAPM_MIN_WIDTH = 1000          # capm.1
CAPM_MAX_WIDTH = 30000         # largest cap_mim_m3_1 of the kit's generator
CAPM_SPACE = 840               # capm.2a
BOTTOM_PLATE_SPACE = 1200      # capm.2b, between sized bottom plates
M3_ENCLOSE_CAPM = 140          # capm.3
CAPM_ENCLOSE_VIA3 = 140        # capm.4 with the cut, Magic's 0.08 from its 0.32 contact
VIA2_TO_CAPM = 140             # capm.8, Magic's 0.10 from its 0.28 contact, taken at the cut
UNRELATED_M3_TO_CAPM = 1340    # capm.11 in Magic's rules (the KLayout deck has 0.5)

# cuts and enclosures
VIA1 = 150
VIA1_SPACE = 170
VIA1_ENCLOSE = 85              # met1 and met2, on every side here
VIA2 = 200
VIA2_ENCLOSE_M2 = 85           # via2.4 is 0.04, the adjacent-edge rule 0.085 is kept on all sides
VIA2_ENCLOSE_M3 = 65           # m3.4
VIA3 = 200
VIA3_SPACE = 200
VIA3_ENCLOSE_M3 = 100          # via3.4 0.06 and 0.09 on adjacent edges
VIA3_ENCLOSE_M4 = 100          # m4.3 0.065
VIA3_TO_CAPM = 300             # capm.5 is 0.14; a tie via keeps more

# wires
M1_SPACE = 140
M2_SPACE = 140
M4_WIDE_SPACE = 400            # m4.5ab, spacing of features wider than 3 um

# derived
TAB = VIA2_TO_CAPM + VIA2 + VIA2_ENCLOSE_M3          # 405, met3 reach of a via2 landing beside a capm
M2_LINE = VIA2 + 2 * VIA2_ENCLOSE_M2                 # 370, width of every met2 line
M2_PITCH = M2_LINE + M2_SPACE                        # 510
M1_BUS = VIA1 + 2 * VIA1_ENCLOSE                     # 320
M1_PITCH = M1_BUS + M1_SPACE                         # 460


class ArrayError(ValueError):
    """A request that the compiler refuses, naming the field at fault."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field


def snap(value):
    """Round a length in nm up to the manufacturing grid."""
    return -(-int(value) // GRID) * GRID


def minimum_pitch(unit):
    """Least unit pitch that capm.8 and capm.11 allow, as (x, y) in nm.

    x is the axis of the via2 landings: a landing reaches TAB beyond its capm,
    and the next capm of another bit must stay capm.11 from that met3.
    """
    x = unit + TAB + UNRELATED_M3_TO_CAPM
    y = unit + M3_ENCLOSE_CAPM + UNRELATED_M3_TO_CAPM
    y = max(y, unit + 2 * M3_ENCLOSE_CAPM + BOTTOM_PLATE_SPACE, unit + CAPM_SPACE)
    return snap(x), snap(y)


def mim_farad(width, length):
    """Nominal capacitance of one cap_mim_m3_1 of sides in um, by the kit model (2 fF/um2, dw 0.15 um)."""
    return 2e-15 * (width + 0.15) * (length + 0.15)


@dataclass(frozen=True)
class UnitSize:
    width: int
    length: int

    def farad(self):
        return mim_farad(self.width / 1000, self.length / 1000)


def to_nm(value, field):
    """Length in um (a number or a string) to nm on the grid; refuses anything else."""
    try:
        um = float(value)
    except (TypeError, ValueError):
        raise ArrayError(field, f"{value!r} is not a length in um") from None
    if not um == um or um in (float("inf"), float("-inf")):
        raise ArrayError(field, f"{value!r} is not a length in um")
    nm = round(um * 1000)
    if abs(nm - um * 1000) > 1e-6 or nm % GRID:
        raise ArrayError(field, f"{value} um is off the {GRID} nm grid")
    return nm


def check_unit(unit, field="unit"):
    if unit < CAPM_MIN_WIDTH:
        raise ArrayError(field, f"{unit / 1000:g} um is below the capm minimum of {CAPM_MIN_WIDTH / 1000:g} um (capm.1)")
    if unit > CAPM_MAX_WIDTH:
        raise ArrayError(field, f"{unit / 1000:g} um is above the largest cap_mim_m3_1, {CAPM_MAX_WIDTH / 1000:g} um")
