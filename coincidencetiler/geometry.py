import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self.x0} {self.y0} {self.x1} {self.y1}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self, axis=0):
        return Box(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def snap(value, grid):
    return value // grid * grid


def snap_up(value, grid):
    return -(-value // grid) * grid


def centred(cx, cy, width, height):
    return Box(cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height)


def fit(length, size, space, margin):
    """Cuts of size and space that fit in length with margin at both ends, and the first cut's offset."""
    count = max(1, (length - 2 * margin + space) // (size + space))
    used = count * size + (count - 1) * space
    return count, (length - used) // 2


def pad_enclosure(kit, cut, enclosure, metal):
    """Enclosure (x, y) of a square cut that meets the enclosure rule and the metal's width and area rules.

    Without an enclosure rule (local interconnect over its contact) the pad keeps the cut's width and grows in
    y alone."""
    grid = kit.grid
    least = kit.rule(f"{metal}.area") * 1e6 + 1 if kit.has(f"{metal}.area") else 0
    if enclosure is None:
        side = math.ceil(least / cut / (2 * grid)) * 2 * grid
        return 0, max(0, snap_up((side - cut + 1) // 2, grid))
    side = max(math.ceil(math.sqrt(least) / (2 * grid)) * 2 * grid, snap_up(kit.nm(f"{metal}.width"), 2 * grid))
    grow = snap_up(max(kit.nm(enclosure), (side - cut + 1) // 2), grid)
    return grow, grow
