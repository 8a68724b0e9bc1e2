#!/usr/bin/env python3
"""trim testbench"""

import sys

from vcobench.measure import error_pct
from vcobench.simulate import Setting, SimulationError, steady_frequency
from lcvco.trim import TrimError, trim

TARGET_GHZ = 2.5


def read(code: int) -> float:
    frequency = steady_frequency(Setting(code=code))
    print(f"code {code} reads {frequency:.5f} GHz", flush=True)
    return frequency


def main() -> int:
    # search at the corner's own supply and temperature
    try:
        result = trim(read, TARGET_GHZ)
    except (SimulationError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"trim ends with status {result.status} after {len(result.readings)} readings")
    print(f"code = {result.code}")
    print(f"error_pct = {error_pct(result.freq_ghz, TARGET_GHZ):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
