"""Common-centroid placement of a binary DAC on a grid of unit capacitors.

Bits large enough to fill whole columns take column pairs that mirror about
the array centre, interleaved by the ruler sequence so that no two columns of
one bit touch.  The two centre columns hold the rest, mirrored through the
array centre.  The largest of them fills the middle rows.  The smaller bits
take row bands towards the ends, bit 2 next to the end rows, and the end rows
hold bit 0 and the terminating unit with the two units of bit 1.

The small bits sit at the ends of the centre columns so that their met2
lines to the routing channels cross few gaps between rows.  In a gap a line
sees the edges of the top plates, and that coupling adds to its bit's
weight, which is largest in proportion for the smallest bits.
"""

from dataclasses import dataclass

from .rules import ArrayError

BITS_MIN = 4
BITS_MAX = 10


@dataclass
class Placement:
    bits: int
    rows: int
    cols: int
    grid: dict

    def nets(self):
        return [f"b{k}" for k in range(self.bits)] + ["bt"]

    def units(self, net):
        return sorted(rc for rc, n in self.grid.items() if n == net)


def core_shape(bits):
    if not isinstance(bits, int) or isinstance(bits, bool) or not BITS_MIN <= bits <= BITS_MAX:
        raise ArrayError("bits", f"{bits!r} is outside the supported range {BITS_MIN} to {BITS_MAX}")
    return 1 << (bits // 2), 1 << ((bits + 1) // 2)


def trailing_zeros(n):
    return (n & -n).bit_length() - 1


def place(bits):
    rows, cols = core_shape(bits)
    grid = {}
    left, right = cols // 2 - 1, cols // 2
    for p in range(1, cols // 2):
        bit = f"b{bits - 1 - trailing_zeros(p)}"
        for col in (left - p, right + p):
            for row in range(rows):
                grid[row, col] = bit
    # centre columns: the largest centre bit in the middle rows, the others in bands towards the ends
    top = rows.bit_length() - 1
    for col in (left, right):
        grid[0, col] = grid[rows - 1, col] = "b1"
    grid[0, left] = "b0"
    grid[rows - 1, right] = "bt"
    for bit in range(2, top):
        for row in range(1 << (bit - 2), 1 << (bit - 1)):
            for col in (left, right):
                grid[row, col] = grid[rows - 1 - row, col] = f"b{bit}"
    for row in range(1 << (top - 2), rows - (1 << (top - 2))):
        for col in (left, right):
            grid[row, col] = f"b{top}"
    placement = Placement(bits, rows, cols, grid)
    for net in placement.nets():
        expected = 1 if net in ("bt", "b0") else 1 << int(net[1:])
        if len(placement.units(net)) != expected:
            raise AssertionError(f"{net} has {len(placement.units(net))} units, not {expected}")
    return placement


def centroid_offsets(units, centre):
    """Offset of each net's centroid from the centre, (dx, dy) in nm.

    units maps each net to the centres of its unit capacitors in nm.
    """
    offsets = {}
    for net, points in units.items():
        if not points:
            raise ArrayError("placement", f"{net} has no units")
        offsets[net] = (sum(x for x, _ in points) / len(points) - centre[0],
                        sum(y for _, y in points) / len(points) - centre[1])
    return offsets


def check_centroids(units, centre, pitch_x, pitch_y):
    """Refuse a placement in which a net of more than one unit sits off centre.

    The limit is a quarter of the pitch on each axis.  Bit 0 and the
    terminating unit are single units and cannot be centred.
    """
    offsets = centroid_offsets(units, centre)
    for net, (dx, dy) in offsets.items():
        if len(units[net]) < 2:
            continue
        if abs(dx) > pitch_x / 4 or abs(dy) > pitch_y / 4:
            raise ArrayError("placement", f"centroid of {net} is ({dx / 1000:.4f}, {dy / 1000:.4f}) um "
                             f"from the centre, over a quarter of the pitch")
    return offsets
