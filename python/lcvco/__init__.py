"""LC VCO trim and testbench helpers"""

from lcvco.measure import (
    MeasureError,
    error_pct,
    figure,
    pushing_mhz_per_v,
    read_figures,
    tuning_figures,
)
from lcvco.trim import ABOVE_BAND, BELOW_BAND, OK, TrimError, TrimResult, trim

__version__ = "0.1.0"

__all__ = [
    "ABOVE_BAND",
    "BELOW_BAND",
    "OK",
    "MeasureError",
    "TrimError",
    "TrimResult",
    "error_pct",
    "figure",
    "pushing_mhz_per_v",
    "read_figures",
    "trim",
    "tuning_figures",
]
