"""Boxes on the kit's grid, in database units (nm), with no KLayout dependence."""

import math
from dataclasses import dataclass

from santile.errors import ParameterError

DBU_UM = 0.001


def to_dbu(value_um):
    return int(round(value_um / DBU_UM))


def to_um(value_dbu):
    return value_dbu * DBU_UM


def snap_up(value_dbu, grid_dbu):
    return int(math.ceil(value_dbu / grid_dbu)) * grid_dbu


def snap_down(value_dbu, grid_dbu):
    return int(math.floor(value_dbu / grid_dbu)) * grid_dbu


def require_positive(name, value, unit="um"):
    if value is None or not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ParameterError(f"{name} must be greater than 0 {unit}, got {value} {unit}")


def require_at_least(name, value, limit, what, unit="um"):
    require_positive(name, value, unit)
    if value < limit - 1e-9:
        raise ParameterError(f"{name} = {value:g} {unit} is under {what} of {limit:g} {unit}")


def require_at_most(name, value, limit, what, unit="um"):
    if value > limit + 1e-9:
        raise ParameterError(f"{name} = {value:g} {unit} is over {what} of {limit:g} {unit}")


def require_on_grid(name, value_um, grid_um):
    steps = value_um / grid_um
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name} = {value_um:g} um is not on the kit's {grid_um:g} um grid")


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        if self.right < self.left or self.top < self.bottom:
            raise ParameterError(f"box {self} has negative width or height")

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return ((self.left + self.right) // 2, (self.bottom + self.top) // 2)

    def enlarged(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def contains(self, other):
        return (self.left <= other.left and self.bottom <= other.bottom
                and self.right >= other.right and self.top >= other.top)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))


def ring_bars(outer, width):
    """Four bars of a closed ring: bottom and top span the whole width, the sides fit between."""
    if width <= 0:
        raise ParameterError(f"ring width must be greater than 0, got {width} nm")
    if outer.width <= 2 * width or outer.height <= 2 * width:
        raise ParameterError(
            f"ring of outer size {to_um(outer.width):g} by {to_um(outer.height):g} um "
            f"leaves no inside with bars {to_um(width):g} um wide")
    bottom = Box(outer.left, outer.bottom, outer.right, outer.bottom + width)
    top = Box(outer.left, outer.top - width, outer.right, outer.top)
    left = Box(outer.left, outer.bottom + width, outer.left + width, outer.top - width)
    right = Box(outer.right - width, outer.bottom + width, outer.right, outer.top - width)
    return [bottom, top, left, right]


def contact_row(length, size, space, enclosure, grid):
    """Count and first offset of a centred contact row, as the kit's PCells place it (all in nm)."""
    count = int((length - 2 * enclosure + space + 1) // (size + space))
    if count < 1:
        return 0, 0
    used = count * (size + space) - space + 2 * enclosure
    offset = snap_down((length - used) // 2, grid)
    return count, offset + enclosure
