"""Binary DAC array: placement, plates, drops to the routing channels, and the top plate."""

from dataclasses import dataclass

from . import placement as placing
from . import rules
from . import unit as unit_cell
from .cell import Box, Capacitor, Cell, centred, middle


@dataclass(frozen=True)
class Drop:
    """A via2 from one plate group to met2, and the met2 line to a channel."""
    net: str
    x: int
    y: int
    side: str          # "south" or "north"


class Frame:
    """Grid coordinates of the array, in nm, with the dummy ring at rows and columns -1 and R or C."""

    def __init__(self, layout, unit, pitch_x, pitch_y):
        self.layout = layout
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

    @property
    def gap_x(self):
        return self.px - self.unit

    @property
    def gap_y(self):
        return self.py - self.unit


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
    """Met3 bridges between neighbours of one net, so that each group is one plate."""
    for (r, c), net in nets.items():
        for dr, dc in ((0, 1), (1, 0)):
            if nets.get((r + dr, c + dc)) == net:
                a, b = frame.plate(r, c), frame.plate(r + dr, c + dc)
                cell.add("met3", Box(a.x1, a.y1, b.x2, b.y2))
        quad = [(r, c), (r + 1, c), (r, c + 1), (r + 1, c + 1)]
        if all(nets.get(q) == net for q in quad):
            a, b = frame.capm(r, c), frame.capm(r + 1, c + 1)
            cell.add("met3", Box(a.x1, a.y1, b.x2, b.y2))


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


def centre_tracks(frame, layout, centre_x, landing, needed):
    """Met2 tracks for the centre-column blocks, clear of the landing tracks and of each other.

    A block's via sits in a gap between its rows, so its track may lie anywhere
    under the two centre columns that keeps the via inside the block's met3.
    """
    left, right = layout.cols // 2 - 1, layout.cols // 2
    reach = rules.M3_ENCLOSE_CAPM - rules.VIA2_ENCLOSE_M3 - rules.VIA2 // 2
    limit = min(centre_x - frame.capm(0, left).x1, frame.capm(0, right).x2 - centre_x) + reach
    tracks = []
    offset = rules.snap(landing + rules.M2_PITCH)
    while offset <= limit and len(tracks) < needed:
        tracks += [-offset, offset]
        offset += rules.M2_PITCH
    if len(tracks) < needed:
        raise rules.ArrayError("pitch", f"the centre columns have room for {len(tracks)} met2 tracks, "
                               f"{needed} are needed")
    return tracks[:needed]


def plan_drops(cell, frame, layout):
    """One via2 for each plate group, with the side of the channel its met2 line runs to."""
    rows, cols = layout.rows, layout.cols
    left, right = cols // 2 - 1, cols // 2
    centre_x = middle(frame.capm(0, left).x2, frame.capm(0, right).x1)
    drops = []
    # whole columns: via in the gap above row 0, line to the south channel
    gap_y0 = middle(frame.capm(0, 0).y2, frame.capm(1, 0).y1)
    for col in range(cols):
        if col in (left, right):
            continue
        drops.append(Drop(layout.grid[0, col], frame.capm(0, col).centre[0], gap_y0, "south"))
    centre_row = rows // 2
    reach = rules.VIA2_TO_CAPM + rules.VIA2 // 2
    tab_height = rules.VIA2 + 2 * 100

    def landing(row, col, side, net):
        capm = frame.capm(row, col)
        my = capm.centre[1]
        if col == left:
            cell.add("met3", Box(capm.x2, my - tab_height // 2, capm.x2 + rules.TAB, my + tab_height // 2))
            x = capm.x2 + reach
        else:
            cell.add("met3", Box(capm.x1 - rules.TAB, my - tab_height // 2, capm.x1, my + tab_height // 2))
            x = capm.x1 - reach
        drops.append(Drop(net, x, my, side))
        return abs(x - centre_x)

    # single units beside the centre row, landed in the gap between the centre columns
    landed = max(landing(centre_row - 1, left, "south", "b0"),
                 landing(centre_row - 1, right, "south", "b1"),
                 landing(centre_row, left, "north", "b1"),
                 landing(centre_row, right, "north", "bt"))
    if landed < rules.M2_PITCH:
        raise rules.ArrayError("pitch-x", "the gap between the centre columns is too narrow for three met2 lines")
    # bit 2: one row each side, via in the bridge between the two centre columns
    drops.append(Drop("b2", centre_x, frame.capm(centre_row - 2, left).centre[1], "south"))
    drops.append(Drop("b2", centre_x, frame.capm(centre_row + 1, left).centre[1], "north"))
    # larger centre bits: via in the gap nearest the channel
    blocks = [b for b in layout.centre_bits if b >= 3]
    tracks = centre_tracks(frame, layout, centre_x, landed, 2 * len(blocks))
    for i, bit in enumerate(blocks):
        net = f"b{bit}"
        low = min(r for r, c in layout.units(net) if r < centre_row)
        high = max(r for r, c in layout.units(net) if r >= centre_row)
        y_south = middle(frame.capm(low, left).y2, frame.capm(low + 1, left).y1)
        y_north = middle(frame.capm(high - 1, left).y2, frame.capm(high, left).y1)
        drops.append(Drop(net, centre_x + tracks[2 * i], y_south, "south"))
        drops.append(Drop(net, centre_x + tracks[2 * i + 1], y_north, "north"))
    return drops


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
    frame = Frame(layout, unit, pitch_x, pitch_y)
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
    south_nets = [f"b{k}" for k in range(bits - 1, -1, -1)]
    north_nets = [f"b{k}" for k in layout.centre_bits] + ["bt"]
    south = bus_layout(south_nets, frame.capm(-1, 0).y1 - clearance - rules.M1_BUS // 2, -rules.M1_PITCH)
    north = bus_layout(north_nets, frame.capm(rows, 0).y2 + clearance + rules.M1_BUS // 2, rules.M1_PITCH)
    joined = [f"b{k}" for k in layout.centre_bits]
    west = frame.capm(0, -1).x1 - clearance
    connector = {net: west - rules.M2_LINE // 2 - i * rules.M2_PITCH for i, net in enumerate(joined)}
    edge = min(connector.values()) - rules.M2_LINE // 2 - 600

    line = rules.M2_LINE // 2
    cut1 = rules.VIA1 // 2
    end1 = cut1 + rules.VIA1_ENCLOSE

    def via1(x, y):
        cell.add("via1", centred(x, y, rules.VIA1, rules.VIA1))

    east = {}
    for drop in drops:
        cell.add("via2", centred(drop.x, drop.y, rules.VIA2, rules.VIA2))
        bus_y = (south if drop.side == "south" else north)[drop.net]
        if drop.side == "south":
            cell.add("met2", Box(drop.x - line, bus_y - end1, drop.x + line, drop.y + line))
        else:
            cell.add("met2", Box(drop.x - line, drop.y - line, drop.x + line, bus_y + end1))
        via1(drop.x, bus_y)
        key = (drop.side, drop.net)
        east[key] = max(east.get(key, drop.x), drop.x)

    half_bus = rules.M1_BUS // 2
    for net, y in south.items():
        cell.add("met1", Box(edge, y - half_bus, east["south", net] + end1, y + half_bus))
        cell.pin(net, "met1", Box(edge, y - half_bus, edge + 600, y + half_bus))
    for net, y in north.items():
        start = edge if net == "bt" else connector[net] - end1
        cell.add("met1", Box(start, y - half_bus, east["north", net] + end1, y + half_bus))
        if net == "bt":
            cell.pin(net, "met1", Box(edge, y - half_bus, edge + 600, y + half_bus))
    for net, x in connector.items():
        cell.add("met2", Box(x - line, south[net] - end1, x + line, north[net] + end1))
        via1(x, south[net])
        via1(x, north[net])

    # top plate: met4 stripes on each column joined by a bar in the gap under the north dummy row
    bar_low = frame.capm(rows - 1, 0).y2 + 500
    bar_high = frame.capm(rows, 0).y1 - 500
    for col in range(cols):
        capm = frame.capm(0, col)
        cell.add("met4", Box(capm.x1 + 100, capm.y1 + 100, capm.x2 - 100, bar_high))
    cell.add("met4", Box(edge, bar_low, frame.capm(0, cols - 1).x2 - 100, bar_high))
    cell.pin("top", "met4", Box(edge, bar_low, edge + 600, bar_high))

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
