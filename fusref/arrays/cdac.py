"""Binary DAC arrays of unit MiM capacitors.

Capacitance from a bit's plates and routing to the top plate adds to that
bit's weight, so every unit is given the same surroundings as far as the
routing allows.  Bottom plates of one net are joined by narrow met3 bridges,
top plates by a narrow met4 strap down the middle of each column, and the
met2 lines keep out from under the straps.  Full-width bridges under
full-width met4 stripes coupled far more to the top plate, and unequally
between whole columns and the centre columns.
"""

from dataclasses import dataclass

from . import placement as placing
from . import rules
from . import unit as unit_cell
from .cell import Box, Capacitor, Cell, centred, middle

# narrow joins, placed relative to the capm of each unit
BRIDGE = 500
BRIDGE_X = 100          # left edge of a bridge between rows
STRAP = 400             # met4 strap between rows, on the column's centre line
TAB_HEIGHT = rules.VIA2 + 2 * 100
RIGHT_TRACK = 280       # from the capm's right edge, so that a landing beside it keeps met2 spacing


@dataclass(frozen=True)
class Drop:
    """A via2 from one plate group to met2, and the met2 line to a channel.

    A drop whose via lands away from its line's track has a met2 jog at the
    via's height out to the track.
    """
    net: str
    x: int
    y: int
    side: str          # "south" or "north"
    track: int | None = None

    @property
    def line_x(self):
        return self.x if self.track is None else self.track


class Frame:
    """Grid coordinates of the array in nm, with the dummy ring at rows and columns -1 and R or C."""

    def __init__(self, unit, pitch_x, pitch_y):
        self.unit = unit
        self.px = pitch_x
        self.py = pitch_y

    def x(self, col):
        return col * self.px

    def y(self, row):
        return row * self.py

    def capm(self, row, col):
        return Box(self.x(col), self.y(row), self.x(col) + self.unit, self.y(row) + self.unit)

    def plate(self, row, col):
        e = rules.M3_ENCLOSE_CAPM
        c = self.capm(row, col)
        return Box(c.x1 - e, c.y1 - e, c.x2 + e, c.y2 + e)

    def gap_middle(self, row):
        """Height of the middle of the gap above a row."""
        return middle(self.capm(row, 0).y2, self.capm(row + 1, 0).y1)

    def left_track(self, col):
        """Met2 track under the bridges between rows of a column."""
        return self.x(col) + BRIDGE_X + BRIDGE // 2

    def right_track(self, col):
        """Met2 track under the right side of a column, clear of the strap and of a landing beside it."""
        return self.x(col) + self.unit - RIGHT_TRACK

    def strap(self, col):
        mx = self.capm(0, col).centre[0]
        return mx - STRAP // 2, mx + STRAP // 2


def ring(rows, cols):
    """Dummy positions, row -1 and rows, col -1 and cols."""
    cells = [(-1, c) for c in range(-1, cols + 1)] + [(rows, c) for c in range(-1, cols + 1)]
    cells += [(r, -1) for r in range(rows)] + [(r, cols) for r in range(rows)]
    return cells


def net_map(layout):
    nets = dict(layout.grid)
    for rc in ring(layout.rows, layout.cols):
        nets[rc] = "vss"
    return nets


def draw_plates(cell, frame, nets):
    """Met3 bridges between neighbours of one net, so that each group is one plate.

    The dummy ring is joined with full-width bridges, the DAC units with narrow ones.
    """
    for (r, c), net in nets.items():
        for dr, dc in ((0, 1), (1, 0)):
            if nets.get((r + dr, c + dc)) != net:
                continue
            a, b = frame.plate(r, c), frame.plate(r + dr, c + dc)
            if net == "vss":
                cell.add("met3", Box(a.x1, a.y1, b.x2, b.y2))
            elif dr:
                x = frame.x(c) + BRIDGE_X
                cell.add("met3", Box(x, a.y2 - 1, x + BRIDGE, b.y1 + 1))
            elif nets.get((r - 1, c)) != net or nets.get((r - 1, c + 1)) != net:
                # one bridge across the gap is enough where the columns are bridged between rows
                my = frame.capm(r, c).centre[1]
                cell.add("met3", Box(a.x2 - 1, my - BRIDGE // 2, b.x1 + 1, my + BRIDGE // 2))


def draw_dummy_ties(cell, frame, rows, cols):
    """Each dummy ties its top plate to its bottom plate through a via3 beside the capm, outward."""
    reach = rules.VIA3_TO_CAPM + rules.VIA3 + rules.VIA3_ENCLOSE_M3
    half = rules.VIA3 // 2 + rules.VIA3_ENCLOSE_M3 + 100
    cut_centre = rules.VIA3_TO_CAPM + rules.VIA3 // 2
    for r, c in ring(rows, cols):
        capm = frame.capm(r, c)
        mx, my = capm.centre
        if c == -1:
            met3 = Box(capm.x1 - reach, my - half, capm.x1, my + half)
            cut = centred(capm.x1 - cut_centre, my, rules.VIA3, rules.VIA3)
        elif c == cols:
            met3 = Box(capm.x2, my - half, capm.x2 + reach, my + half)
            cut = centred(capm.x2 + cut_centre, my, rules.VIA3, rules.VIA3)
        elif r == -1:
            met3 = Box(mx - half, capm.y1 - reach, mx + half, capm.y1)
            cut = centred(mx, capm.y1 - cut_centre, rules.VIA3, rules.VIA3)
        else:
            met3 = Box(mx - half, capm.y2, mx + half, capm.y2 + reach)
            cut = centred(mx, capm.y2 + cut_centre, rules.VIA3, rules.VIA3)
        cell.add("met3", met3)
        cell.add("via3", cut)
        cell.add("met4", Box(min(met3.x1, capm.x1 + 100), min(met3.y1, capm.y1 + 100),
                             max(met3.x2, capm.x2 - 100), max(met3.y2, capm.y2 - 100)))


def land(cell, frame, row, col, side):
    """A via2 landing beside the capm, on its left or right side; returns the cut centre."""
    capm = frame.capm(row, col)
    my = capm.centre[1]
    reach = rules.VIA2_TO_CAPM + rules.VIA2 // 2
    if side == "right":
        cell.add("met3", Box(capm.x2 - 1, my - TAB_HEIGHT // 2, capm.x2 + rules.TAB, my + TAB_HEIGHT // 2))
        return capm.x2 + reach, my
    cell.add("met3", Box(capm.x1 - rules.TAB, my - TAB_HEIGHT // 2, capm.x1 + 1, my + TAB_HEIGHT // 2))
    return capm.x1 - reach, my


def plan_drops(cell, frame, layout):
    """One via2 for each plate group, with the side of the channel its met2 line runs to.

    Every line keeps out from under the met4 straps and runs under bottom
    plates where it can, since the plates shield it from the top plate.
    Whole columns land on the bridge above row 0 and run under their own
    column to the south channel.  In the centre columns the groups of each
    half land as listed below and run to the nearer channel, except the
    middle block, which has a single line to the south.

    ============================  =========================================
    group                         landing and track
    ============================  =========================================
    end unit, left column         beside the capm, in the gap between the columns
    end unit, right column        beside the capm, in the gap between the columns
    bit 2                         on its bridge across that gap, on the middle line
    bit 3                         on the bridge between its rows, left column
    bit 4                         on the bridge between its rows, right column
    middle block                  beside its lowest left unit, then the right track of the left column
    ============================  =========================================
    """
    rows, cols = layout.rows, layout.cols
    left, right = cols // 2 - 1, cols // 2
    drops = []
    for col in range(cols):
        if col not in (left, right):
            drops.append(Drop(layout.grid[0, col], frame.left_track(col), frame.gap_middle(0), "south"))
    centre_x = middle(frame.capm(0, left).x2, frame.capm(0, right).x1)
    middle_net = layout.grid[rows // 2, left]
    for side, end, step in (("south", 0, 1), ("north", rows - 1, -1)):
        for col, towards in ((left, "right"), (right, "left")):
            x, y = land(cell, frame, end, col, towards)
            drops.append(Drop(layout.grid[end, col], x, y, side))
        # each band's row nearest the end, taken from the placement
        bands = {}
        for row in range(end + step, rows // 2 if step > 0 else rows // 2 - 1, step):
            bands.setdefault(layout.grid[row, left], row)
        bands.pop(middle_net, None)
        for net, outer in bands.items():
            if net == "b2":
                drops.append(Drop(net, centre_x, frame.capm(outer, left).centre[1], side))
            else:
                # bit 3 lands in the left column and bit 4 in the right, and a further band would share
                # a track, which check_spacing refuses
                col = left if net == "b3" else right
                drops.append(Drop(net, frame.left_track(col), frame.gap_middle(min(outer, outer + step)), side))
    lowest = min(r for r, c in layout.units(middle_net))
    x, y = land(cell, frame, lowest, left, "right")
    drops.append(Drop(middle_net, x, y, "south", frame.right_track(left)))
    return drops


def check_spacing(wires, space):
    """Refuse met2 of two nets closer than the spacing rule, which a small unit or pitch can cause."""
    for i, (net, a) in enumerate(wires):
        for other, b in wires[i + 1:]:
            if net != other and a.x1 < b.x2 + space and b.x1 < a.x2 + space \
                    and a.y1 < b.y2 + space and b.y1 < a.y2 + space:
                raise rules.ArrayError("unit", f"the met2 lines of {net} and {other} do not fit "
                                       "under the centre columns at this unit and pitch")


def bus_layout(nets, first, step):
    return {net: first + i * step for i, net in enumerate(nets)}


def draw(bits, unit=2000, pitch_x=None, pitch_y=None, name=None, command=""):
    rules.check_unit(unit, "unit")
    layout = placing.place(bits)
    min_x, min_y = rules.minimum_pitch(unit)
    # the default keeps the least pitch, rounded up to 10 nm
    pitch_x = -(-min_x // 10) * 10 if pitch_x is None else pitch_x
    pitch_y = -(-min_y // 10) * 10 if pitch_y is None else pitch_y
    if pitch_x < min_x:
        raise rules.ArrayError("pitch-x", f"{pitch_x / 1000:g} um is below {min_x / 1000:g} um, "
                               "which capm.8 and capm.11 allow on the via2 axis")
    if pitch_y < min_y:
        raise rules.ArrayError("pitch-y", f"{pitch_y / 1000:g} um is below {min_y / 1000:g} um, "
                               "which capm.11 and capm.2b allow")
    name = name or f"cdac{bits}"
    frame = Frame(unit, pitch_x, pitch_y)
    units = {net: [frame.capm(r, c).centre for r, c in layout.units(net)] for net in layout.nets()}
    low, high = frame.capm(0, 0), frame.capm(layout.rows - 1, layout.cols - 1)
    offsets = placing.check_centroids(units, (middle(low.x1, high.x2), middle(low.y1, high.y2)), pitch_x, pitch_y)
    rows, cols = layout.rows, layout.cols
    nets = net_map(layout)
    ports = ["top"] + [f"b{k}" for k in range(bits)] + ["bt", "vss"]
    cell = Cell(name, command, ports)
    cell.subcell = unit_cell.draw(unit, unit)
    cell.placements = [(frame.x(c), frame.y(r)) for (r, c) in sorted(nets)]

    draw_plates(cell, frame, nets)
    draw_dummy_ties(cell, frame, rows, cols)
    drops = plan_drops(cell, frame, layout)

    # channels of met1 buses, south below the dummy row, north above it
    clearance = rules.VIA3_TO_CAPM + rules.VIA3 + rules.VIA3_ENCLOSE_M3 + 400
    order = ports[1:-1]
    south_nets = [n for n in reversed(order) if any(d.net == n and d.side == "south" for d in drops)]
    north_nets = [n for n in order if any(d.net == n and d.side == "north" for d in drops)]
    south = bus_layout(south_nets, frame.capm(-1, 0).y1 - clearance - rules.M1_BUS // 2, -rules.M1_PITCH)
    north = bus_layout(north_nets, frame.capm(rows, 0).y2 + clearance + rules.M1_BUS // 2, rules.M1_PITCH)
    joined = [n for n in north_nets if n in south]
    if set(south_nets) | set(north_nets) != set(order):
        raise AssertionError("a net of the DAC has no line to a channel")
    west = frame.capm(0, -1).x1 - clearance
    connector = {net: west - rules.M2_LINE // 2 - i * rules.M2_PITCH for i, net in enumerate(joined)}
    edge = min(connector.values()) - rules.M2_LINE // 2 - 600

    line = rules.M2_LINE // 2
    cut1 = rules.VIA1 // 2
    end1 = cut1 + rules.VIA1_ENCLOSE

    def via1(x, y):
        cell.add("via1", centred(x, y, rules.VIA1, rules.VIA1))

    wires = []
    east = {}
    for drop in drops:
        cell.add("via2", centred(drop.x, drop.y, rules.VIA2, rules.VIA2))
        x = drop.line_x
        if x != drop.x:
            wires.append((drop.net, Box(min(x, drop.x) - line, drop.y - line, max(x, drop.x) + line, drop.y + line)))
        bus_y = (south if drop.side == "south" else north)[drop.net]
        if drop.side == "south":
            wires.append((drop.net, Box(x - line, bus_y - end1, x + line, drop.y + line)))
        else:
            wires.append((drop.net, Box(x - line, drop.y - line, x + line, bus_y + end1)))
        via1(x, bus_y)
        key = (drop.side, drop.net)
        east[key] = max(east.get(key, x), x)

    half_bus = rules.M1_BUS // 2
    for net, y in south.items():
        cell.add("met1", Box(edge, y - half_bus, east["south", net] + end1, y + half_bus))
        cell.pin(net, "met1", Box(edge, y - half_bus, edge + 600, y + half_bus))
    for net, y in north.items():
        start = connector[net] - end1 if net in connector else edge
        cell.add("met1", Box(start, y - half_bus, east["north", net] + end1, y + half_bus))
        if net not in connector:
            cell.pin(net, "met1", Box(edge, y - half_bus, edge + 600, y + half_bus))
    for net, x in connector.items():
        wires.append((net, Box(x - line, south[net] - end1, x + line, north[net] + end1)))
        via1(x, south[net])
        via1(x, north[net])

    check_spacing(wires, rules.M2_SPACE)
    for _, box in wires:
        cell.add("met2", box)

    # top plate: a strap down each column between bars in the gaps beside the dummy rows
    # The north bar leaves by the east side, where no met2 line passes under it.
    east_edge = frame.capm(0, cols).x2 + rules.VIA3_TO_CAPM + rules.VIA3 + rules.VIA3_ENCLOSE_M3 + 600
    south_bar = Box(frame.strap(0)[0], frame.capm(-1, 0).y2 + 500, frame.strap(cols - 1)[1], frame.capm(0, 0).y1 - 500)
    north_bar = Box(frame.strap(0)[0], frame.capm(rows - 1, 0).y2 + 500, east_edge, frame.capm(rows, 0).y1 - 500)
    cell.add("met4", south_bar)
    cell.add("met4", north_bar)
    for col in range(cols):
        x1, x2 = frame.strap(col)
        cell.add("met4", Box(x1, south_bar.y1, x2, north_bar.y2))
    cell.pin("top", "met4", Box(east_edge - 600, north_bar.y1, east_edge, north_bar.y2))

    # vss: the west tie of the dummy beside row 0, carried to the edge
    tie = frame.capm(0, -1)
    half = rules.VIA3 // 2 + rules.VIA3_ENCLOSE_M3 + 100
    stub = Box(edge, tie.centre[1] - half, tie.x1, tie.centre[1] + half)
    cell.add("met3", stub)
    cell.pin("vss", "met3", Box(edge, stub.y1, edge + 600, stub.y2), use="GROUND")

    size = rules.UnitSize(unit, unit)
    for net in ports[1:-1]:
        cell.capacitors.append(Capacitor("top", net, unit, unit, len(layout.units(net))))
    cell.capacitors.append(Capacitor("vss", "vss", unit, unit, len(ring(rows, cols))))
    cell.report = report_lines(layout, offsets, size, pitch_x, pitch_y)
    return cell, layout


def report_lines(layout, offsets, size, pitch_x, pitch_y):
    lines = [f"core {layout.rows} rows by {layout.cols} columns, pitch {pitch_x / 1000:g} um by "
             f"{pitch_y / 1000:g} um, {2 * (layout.rows + layout.cols) + 4} dummy units",
             f"{'net':<4} {'units':>5} {'C (fF)':>9} {'dx (um)':>8} {'dy (um)':>8}"]
    for net in layout.nets():
        n = len(layout.units(net))
        dx, dy = offsets[net]
        lines.append(f"{net:<4} {n:>5} {n * size.farad() * 1e15:>9.3f} {dx / 1000:>8.3f} {dy / 1000:>8.3f}")
    return lines
