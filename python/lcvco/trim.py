"""Band trim search"""

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass
from decimal import Decimal
from typing import Any, Callable, Dict, List, Optional, Tuple

from lcvco.reading import parse_number

CODE_MIN = 0
CODE_MAX = 15
BITS = (8, 4, 2, 1)  # trim3, trim2, trim1, trim0
MAX_READINGS = len(BITS) + 1

# A reading outside this range is not the VCO (a stuck counter, a wrong unit, no signal)
READING_MIN_GHZ = 1.0
READING_MAX_GHZ = 5.0

OK = "ok"
BELOW_BAND = "below_band"  # every code reads below the target: code 0
ABOVE_BAND = "above_band"  # every code reads above the target: code 15


class TrimError(ValueError):
    """A frequency reading that the search cannot use; names the code and the value."""

    def __init__(self, code: int, value: Any, reason: str) -> None:
        self.code = code
        self.value = value
        self.reason = reason
        super().__init__(f"code {code}: bad reading {value!r}: {reason}")


@dataclass(frozen=True)
class TrimResult:
    """Outcome of one trim.

    error_pct is the absolute error from the target in percent, None when the target is
    outside the band. readings lists every (code, reading in GHz) in the order read.
    """

    code: int
    freq_ghz: float
    error_pct: Optional[float]
    status: str
    readings: List[Tuple[int, float]]
    target_ghz: float


def trim(read: Callable[[int], Any], target_ghz: float = 2.5) -> TrimResult:
    """Set the trim code closest to target_ghz.

    read(code) sets the code (0..15) and returns one frequency reading in GHz: a number,
    or a string holding one. A reading that is missing, not a finite number, or outside
    1 to 5 GHz raises TrimError and stops the search.
    """
    target = _check_target(target_ghz)
    taken: List[Tuple[int, float]] = []
    known: Dict[int, float] = {}

    def reading(code: int) -> float:
        # Read each code once; reuse a reading already taken
        if code not in known:
            known[code] = _check_reading(code, read(code))
            taken.append((code, known[code]))
        return known[code]

    def result(code: int, status: str) -> TrimResult:
        freq = known[code]
        err = abs(freq - target) / target * 100.0 if status == OK else None
        return TrimResult(code, freq, err, status, list(taken), target)

    # Successive approximation, trim3 to trim0
    code = CODE_MIN
    for bit in BITS:
        trial = code | bit
        if reading(trial) > target:  # still above: keep the capacitance
            code = trial

    # Band bottom: code 15 (read as the last trial) still above the target
    if code == CODE_MAX:
        return result(CODE_MAX, ABOVE_BAND)

    # Band top: no trial kept, so code 0 is read now (fifth reading)
    if code == CODE_MIN and reading(CODE_MIN) < target:
        return result(CODE_MIN, BELOW_BAND)

    # Neighbours: code reads at or above the target, code + 1 at or below it
    above, below = reading(code), reading(code + 1)
    if _distance(above, target) <= _distance(below, target):  # a tie keeps the lower code
        return result(code, OK)
    return result(code + 1, OK)


def _distance(freq: float, target: float) -> Decimal:
    # Decimal of the printed values, so that readings tied as written are tied exactly
    # (in binary floats 2.52 - 2.51 and 2.51 - 2.50 differ)
    return abs(Decimal(repr(freq)) - Decimal(repr(target)))


def _check_target(target_ghz: Any) -> float:
    if isinstance(target_ghz, bool) or not isinstance(target_ghz, numbers.Real):
        raise ValueError(f"target {target_ghz!r} GHz is not a number")
    target = float(target_ghz)
    if not math.isfinite(target) or target <= 0:
        raise ValueError(f"target {target_ghz!r} GHz is not a positive finite number")
    return target


def _check_reading(code: int, value: Any) -> float:
    # Missing or not a number
    if value is None:
        raise TrimError(code, value, "missing")
    if isinstance(value, str):
        freq = parse_number(value)
        if freq is None:
            raise TrimError(code, value, "not a number")
    elif isinstance(value, numbers.Real) and not isinstance(value, bool):
        freq = float(value)
    else:
        raise TrimError(code, value, "not a number")

    # Not a plausible frequency
    if not math.isfinite(freq):
        raise TrimError(code, value, "not finite")
    if freq <= 0:
        raise TrimError(code, value, "not positive")
    if not READING_MIN_GHZ <= freq <= READING_MAX_GHZ:
        raise TrimError(
            code, value, f"outside {READING_MIN_GHZ:g} to {READING_MAX_GHZ:g} GHz"
        )
    return freq
