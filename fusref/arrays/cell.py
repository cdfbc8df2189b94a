"""The description of one array cell, shared by the GDS, SPICE and LEF writers."""

from dataclasses import dataclass, field

from .rules import GRID


def middle(a, b):
    """Midpoint of two coordinates, on the manufacturing grid."""
    m = (a + b) // 2
    return m - m % GRID


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty box {self}")

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    @property
    def centre(self):
        return (middle(self.x1, self.x2), middle(self.y1, self.y2))


def centred(x, y, width, height):
    """Box of the given size around (x, y); sizes are even numbers of nm."""
    return Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: Box
    use: str = "SIGNAL"


@dataclass(frozen=True)
class Capacitor:
    """One group of equal cap_mim_m3_1 between two nets."""
    top: str
    bottom: str
    width: int
    length: int
    count: int


@dataclass
class Cell:
    name: str
    command: str
    ports: list
    shapes: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    subcell: "Cell | None" = None
    placements: list = field(default_factory=list)
    report: list = field(default_factory=list)

    def add(self, layer, box):
        self.shapes.setdefault(layer, []).append(box)

    def pin(self, name, layer, box, use="SIGNAL"):
        self.pins.append(Pin(name, layer, box, use))

    def moved(self, dx, dy):
        """The same cell with every shape, pin and placement shifted."""
        self.shapes = {layer: [b.moved(dx, dy) for b in boxes] for layer, boxes in self.shapes.items()}
        self.pins = [Pin(p.name, p.layer, p.box.moved(dx, dy), p.use) for p in self.pins]
        self.placements = [(x + dx, y + dy) for x, y in self.placements]
        return self
