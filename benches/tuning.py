#!/usr/bin/env python3
"""tuning testbench"""

import sys
from concurrent.futures import ThreadPoolExecutor

from vcobench.measure import MeasureError, tuning_figures, tuning_reach
from vcobench.simulate import Setting, SimulationError, steady_frequency
from lcvco.trim import TrimError, trim

TARGET_GHZ = 2.5
TRIM_VDD = 1.2
TRIM_TEMP = 27
SUPPLIES = (1.14, 1.26)
TEMPERATURES = (-10, 100)
VCONT_ENDS = (0.2, 1.0)
# points run side by side, each ngspice on one thread
WORKERS = 4


def run(setting: Setting) -> float:
    frequency = steady_frequency(setting)
    print(f"{setting.label()} reads {frequency:.5f} GHz", flush=True)
    return frequency


def main() -> int:
    try:
        # trim once at 1.2 V and 27 C
        result = trim(
            lambda code: run(Setting(code=code, vdd=TRIM_VDD, temp=TRIM_TEMP)), TARGET_GHZ
        )
        print(f"trim gives code {result.code} ({result.status})", flush=True)

        # sweep vcont ends over supply and temperature
        settings = [
            Setting(code=result.code, vcont=vcont, vdd=vdd, temp=temp)
            for vdd in SUPPLIES for temp in TEMPERATURES for vcont in VCONT_ENDS
        ]
        with ThreadPoolExecutor(WORKERS) as pool:
            frequencies = list(pool.map(run, settings))
        points = [
            (f"{low.vdd:g} V, {low.temp:g} C", f_low, f_high)
            for low, f_low, f_high in zip(settings[::2], frequencies[::2], frequencies[1::2])
        ]

        f_low, f_high = tuning_figures(points)
        reach_up, reach_down = tuning_reach(result.freq_ghz, points)
    except (SimulationError, TrimError, MeasureError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"f_low_ghz = {f_low:.5f}")
    print(f"f_high_ghz = {f_high:.5f}")
    print(f"trimmed_ghz = {result.freq_ghz:.5f}")
    print(f"reach_up_pct = {reach_up:.3f}")
    print(f"reach_down_pct = {reach_down:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
