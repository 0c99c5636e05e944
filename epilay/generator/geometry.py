"""Rectangles in integer nm."""

from __future__ import annotations

import dataclasses
import math


@dataclasses.dataclass(frozen=True)
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    @property
    def rect(self) -> tuple[int, int, int, int]:
        return (self.x0, self.y0, self.x1, self.y1)

    def to_json(self) -> dict:
        entry = {"layer": self.layer, "rect": list(self.rect)}
        if self.net is not None:
            entry["net"] = self.net
        return entry

    @staticmethod
    def from_json(entry: dict) -> "Shape":
        return Shape(entry["layer"], *entry["rect"], net=entry.get("net"))


def rect(layer: str, x0: float, y0: float, x1: float, y1: float, net: str | None = None) -> Shape:
    if x1 < x0:
        x0, x1 = x1, x0
    if y1 < y0:
        y0, y1 = y1, y0
    return Shape(layer, int(round(x0)), int(round(y0)), int(round(x1)), int(round(y1)), net)


def square(layer: str, x: float, y: float, size: float, net: str | None = None) -> Shape:
    half = size / 2
    return rect(layer, x - half, y - half, x + half, y + half, net)


def gap(a, b) -> float:
    """Euclidean distance between two rectangles; 0 when they touch or overlap."""
    ax0, ay0, ax1, ay1 = a if isinstance(a, tuple) else a.rect
    bx0, by0, bx1, by1 = b if isinstance(b, tuple) else b.rect
    dx = max(bx0 - ax1, ax0 - bx1, 0)
    dy = max(by0 - ay1, ay0 - by1, 0)
    return math.hypot(dx, dy)


def touches(a, b) -> bool:
    ax0, ay0, ax1, ay1 = a if isinstance(a, tuple) else a.rect
    bx0, by0, bx1, by1 = b if isinstance(b, tuple) else b.rect
    return ax0 <= bx1 and bx0 <= ax1 and ay0 <= by1 and by0 <= ay1 and (
        min(ax1, bx1) - max(ax0, bx0) > 0 or min(ay1, by1) - max(ay0, by0) > 0)


def overlaps(a, b) -> bool:
    ax0, ay0, ax1, ay1 = a if isinstance(a, tuple) else a.rect
    bx0, by0, bx1, by1 = b if isinstance(b, tuple) else b.rect
    return min(ax1, bx1) > max(ax0, bx0) and min(ay1, by1) > max(ay0, by0)


def bounding(shapes) -> tuple[int, int, int, int]:
    return (min(s.x0 for s in shapes), min(s.y0 for s in shapes), max(s.x1 for s in shapes), max(s.y1 for s in shapes))


def subtract(pieces: list[tuple], cut) -> list[tuple]:
    """The parts of the rectangles outside the cut."""
    cx0, cy0, cx1, cy1 = cut if isinstance(cut, tuple) else cut.rect
    left = []
    for x0, y0, x1, y1 in pieces:
        if not (min(x1, cx1) > max(x0, cx0) and min(y1, cy1) > max(y0, cy0)):
            left.append((x0, y0, x1, y1))
            continue
        if y0 < cy0:
            left.append((x0, y0, x1, cy0))
        if cy1 < y1:
            left.append((x0, cy1, x1, y1))
        low, high = max(y0, cy0), min(y1, cy1)
        if x0 < cx0:
            left.append((x0, low, cx0, high))
        if cx1 < x1:
            left.append((cx1, low, x1, high))
    return left


def covered(area: tuple, shapes) -> bool:
    pieces = [area]
    for shape in shapes:
        pieces = subtract(pieces, shape)
        if not pieces:
            return True
    return not pieces
