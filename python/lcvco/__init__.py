"""LC VCO band trim"""

from lcvco.trim import ABOVE_BAND, BELOW_BAND, OK, TrimError, TrimResult, trim

__version__ = "0.2.0"

__all__ = ["ABOVE_BAND", "BELOW_BAND", "OK", "TrimError", "TrimResult", "trim"]
