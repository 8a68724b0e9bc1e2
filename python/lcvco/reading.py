"""Strict number parsing"""

import re
from typing import Optional

# One decimal number, as instruments print it: 2.5, -0, 4.000000e-10
_NUMBER = re.compile(r"[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")
# Spelled non-finite values parse, so that the caller can reject them as not finite
_NONFINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


def parse_number(text: str) -> Optional[float]:
    """The float that `text` holds, or None when it is not exactly one number.

    Stricter than float(): no digit separators ("1_0"), no units, no trailing text.
    """
    token = text.strip()
    if _NUMBER.fullmatch(token) or _NONFINITE.fullmatch(token):
        return float(token)
    return None
