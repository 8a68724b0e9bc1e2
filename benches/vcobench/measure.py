"""Testbench figures"""

from __future__ import annotations

import math
import numbers
import re
from typing import Any, Dict, Iterable, Sequence, Tuple

from lcvco.reading import parse_number

# `name = value ...` at the start of a line; the value is the first word after '='
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$")
# A failed measure, reported without a `name = failed` line
_MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+([A-Za-z_][A-Za-z0-9_.]*)")
_FAILED = "failed"


class MeasureError(ValueError):
    """A figure that is missing or not a finite number, or a bad input to a combination."""


def _raw_figures(text: str) -> Dict[str, str]:
    """Each name's last printed value as text ('' when nothing follows the '=')."""
    raw: Dict[str, str] = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            words = match.group(2).split()
            raw[match.group(1)] = words[0] if words else ""
            continue
        match = _MEASURE_ERROR.match(line)
        if match:  # a failure after a value overrides the stale value
            raw[match.group(1)] = _FAILED
    return raw


def read_figures(text: str) -> Dict[str, float]:
    """Every `name = number` figure in ngspice output; a name printed twice keeps the last.

    A name whose last value is not a number (`failed`, an empty echo, garbled text) is
    left out; figure() says why.
    """
    figures: Dict[str, float] = {}
    for name, word in _raw_figures(text).items():
        value = parse_number(word)
        if value is not None:
            figures[name] = value
    return figures


def figure(text: str, name: str) -> float:
    """The value of one figure in ngspice output; MeasureError unless a finite number."""
    word = _raw_figures(text).get(name)
    if word is None:
        raise MeasureError(f"figure {name} is missing")
    if word == _FAILED:
        raise MeasureError(f"measure {name} failed")
    if word == "":
        raise MeasureError(f"figure {name} has no value")
    value = parse_number(word)
    if value is None:
        raise MeasureError(f"figure {name} = {word!r} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} = {word!r} is not finite")
    return value


def error_pct(freq_ghz: float, target_ghz: float) -> float:
    """Absolute error of freq_ghz from target_ghz in percent."""
    freq = positive("freq_ghz", freq_ghz)
    target = positive("target_ghz", target_ghz)
    return abs(freq - target) / target * 100.0


def pushing_mhz_per_v(
    freq_low_ghz: float, vdd_low: float, freq_high_ghz: float, vdd_high: float
) -> float:
    """Supply pushing: absolute frequency change in MHz per volt between two supplies."""
    f_low = positive("freq_low_ghz", freq_low_ghz)
    v_low = positive("vdd_low", vdd_low)
    f_high = positive("freq_high_ghz", freq_high_ghz)
    v_high = positive("vdd_high", vdd_high)
    if v_high == v_low:
        raise MeasureError(f"pushing needs two supplies, got {vdd_low!r} V twice")
    return abs((f_high - f_low) * 1000.0 / (v_high - v_low))


def tuning_figures(points: Iterable[Sequence[Any]]) -> Tuple[float, float]:
    """Worst-point tuning coverage over supply and temperature points.

    points: (label, freq at Vcont = 0.2 V in GHz, freq at Vcont = 1.0 V in GHz) per point.
    Returns (f_low_ghz, f_high_ghz): the highest over points of each point's lower
    frequency and the lowest over points of its higher frequency, so that the band
    [f_low_ghz, f_high_ghz] is covered at every point.
    """
    lows, highs = [], []
    for point in points:
        # One point
        try:
            label, f_a, f_b = point
        except (TypeError, ValueError):
            raise MeasureError(
                f"tuning point {point!r} is not (label, f_0p2, f_1p0)"
            ) from None
        f_a = positive(f"{label} freq at vcont 0.2 V", f_a)
        f_b = positive(f"{label} freq at vcont 1.0 V", f_b)
        lows.append(min(f_a, f_b))
        highs.append(max(f_a, f_b))

    # Worst point
    if not lows:
        raise MeasureError("no tuning points")
    return max(lows), min(highs)


def tuning_reach(trimmed_ghz: float, points: Iterable[Sequence[Any]]) -> Tuple[float, float]:
    """Worst-point reach above and below the trimmed frequency, in percent.

    points: as for tuning_figures. Returns (up_pct, down_pct): the least over points of
    how far each point's higher frequency lies above trimmed_ghz, and of how far its lower
    frequency lies below it. A point that does not reach past the trimmed frequency gives
    a negative reach.
    """
    trimmed = positive("trimmed frequency", trimmed_ghz)
    f_low, f_high = tuning_figures(points)
    return (f_high / trimmed - 1.0) * 100.0, (1.0 - f_low / trimmed) * 100.0


def finite(what: str, value: Any) -> float:
    """value as a float; MeasureError unless a finite real number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{what} = {value!r} is not a number")
    number = float(value)
    if not math.isfinite(number):
        raise MeasureError(f"{what} = {value!r} is not finite")
    return number


def positive(what: str, value: Any) -> float:
    """value as a float; MeasureError unless a finite positive number."""
    number = finite(what, value)
    if number <= 0:
        raise MeasureError(f"{what} = {value!r} is not positive")
    return number
