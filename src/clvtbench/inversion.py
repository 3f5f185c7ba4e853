"""Temperature slopes of the stage tables, and the supplies where they change sign."""

import dataclasses
import math

from .errors import BenchError

HOT = "slower when hot"
COLD = "slower when cold"


class InversionError(BenchError, ValueError):
    pass


def slope(temperatures, delays):
    """Least-squares slope of delay against temperature, in the delay's unit per C."""
    if len(temperatures) != len(delays) or len(set(temperatures)) < 2:
        raise InversionError(f"a slope needs delays at two or more temperatures, not {len(delays)} delays at "
                             f"{', '.join(f'{temp:g}' for temp in temperatures) or 'none'} C")
    if not all(math.isfinite(value) for value in (*temperatures, *delays)):
        raise InversionError(f"a slope over {list(temperatures)} C of {list(delays)} ns")
    count = len(temperatures)
    mean_temp = sum(temperatures) / count
    mean_delay = sum(delays) / count
    spread = sum((temp - mean_temp) ** 2 for temp in temperatures)
    return sum((temp - mean_temp) * (delay - mean_delay) for temp, delay in zip(temperatures, delays)) / spread


@dataclasses.dataclass(frozen=True)
class Crossing:
    """A supply where the temperature slope changes sign, between the grid supplies low and high."""

    voltage: float  # V
    low: float  # V
    high: float  # V
    slope_low: float  # ns/C
    slope_high: float  # ns/C

    @property
    def direction(self):
        return f"{sense(self.slope_low)} below, {sense(self.slope_high)} above"


def sense(value):
    if value > 0:
        return HOT
    if value < 0:
        return COLD
    return "flat"


def interpolate(low, high, slope_low, slope_high):
    """The supply between low and high where a slope that runs straight from slope_low to slope_high is zero."""
    return low + (high - low) * slope_low / (slope_low - slope_high)


def crossings(supplies, slopes):
    """Every sign change of slopes over ascending supplies, in order.

    A change between neighbouring supplies is placed by linear interpolation. A slope of exactly zero at a grid supply
    is a crossing at that supply, bracketed by its neighbours on the grid."""
    if len(supplies) != len(slopes) or len(supplies) < 2:
        raise InversionError(f"{len(slopes)} slopes at {len(supplies)} supplies")
    if list(supplies) != sorted(set(supplies)):
        raise InversionError(f"supplies {list(supplies)} are not distinct and ascending")
    found = []
    for index, (supply, value) in enumerate(zip(supplies, slopes)):
        if value == 0:
            below, above = max(index - 1, 0), min(index + 1, len(supplies) - 1)
            found.append(Crossing(supply, supplies[below], supplies[above], slopes[below], slopes[above]))
        elif index + 1 < len(supplies) and value * slopes[index + 1] < 0:
            high, slope_high = supplies[index + 1], slopes[index + 1]
            found.append(Crossing(interpolate(supply, high, value, slope_high), supply, high, value, slope_high))
    return found


@dataclasses.dataclass(frozen=True)
class Inversion:
    """The temperature slope of one stage table at each supply, and its sign changes."""

    table: object  # tables.StageTable
    slopes: tuple  # ns/C at each supply of the table
    crossings: tuple

    @property
    def kept(self):
        """The sign that the slope keeps over every supply, or None where it changes."""
        if self.crossings:
            return None
        return HOT if self.slopes[0] > 0 else COLD


def inversion(table):
    slopes = tuple(slope(table.temperatures, delays) for delays in table.delay)
    return Inversion(table, slopes, tuple(crossings(table.supplies, slopes)))
