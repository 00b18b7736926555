# ------------------------------------------------------------------
# geometry.py   rectangles on the nanometre grid
# ------------------------------------------------------------------
from dataclasses import dataclass

from .kit import GRID


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID:
                raise ValueError(f"rectangle {self} is off the {GRID} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center_x(self):
        return (self.x0 + self.x1) // 2

    @property
    def center_y(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, left, bottom=None, right=None, top=None):
        bottom = left if bottom is None else bottom
        right = left if right is None else right
        top = bottom if top is None else top
        return Rect(self.x0 - left, self.y0 - bottom, self.x1 + right, self.y1 + top)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)


def bounding(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles to bound")
    result = rects[0]
    for rect in rects[1:]:
        result = result.union(rect)
    return result


def centered(x, y, width, height):
    return Rect(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)
