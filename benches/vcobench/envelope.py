"""Oscillation envelope"""

import math
from typing import List, Sequence, Tuple

from vcobench.measure import MeasureError, figure


def read_waveform(path: str) -> Tuple[List[float], List[float]]:
    """Time and value columns of an ngspice wrdata file with one vector."""
    times: List[float] = []
    values: List[float] = []
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise MeasureError(f"waveform {path}: {error.strerror}") from None

    # parse two columns a line
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"waveform {path}, line {number}: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"waveform {path}, line {number}: not finite")
        if times and time < times[-1]:
            raise MeasureError(f"waveform {path}, line {number}: time goes back")
        times.append(time)
        values.append(value)

    if len(times) < 3:
        raise MeasureError(f"waveform {path} holds {len(times)} points")
    return times, values


def cycle_peaks(times: Sequence[float], values: Sequence[float]) -> List[Tuple[float, float]]:
    """(time, value) of the largest sample between each pair of rising zero crossings."""
    peaks = []
    best = None
    started = False
    for index in range(1, len(values)):
        # close a cycle at each rising crossing
        if values[index - 1] < 0 <= values[index]:
            if started and best is not None:
                peaks.append(best)
            started = True
            best = None
            continue
        if started and (best is None or values[index] > best[1]):
            best = (times[index], values[index])
    return peaks


def startup_figures(
    times: Sequence[float],
    values: Sequence[float],
    edge: float,
    window: Tuple[float, float] = (40e-9, 60e-9),
) -> Tuple[float, float]:
    """t90 after the edge, in ns, and the peak-to-peak envelope ripple in the window, in %."""
    peaks = cycle_peaks(times, values)
    settled = [value for time, value in peaks if window[0] <= time <= window[1]]
    if len(settled) < 10:
        raise MeasureError(f"only {len(settled)} cycles between {window[0]} and {window[1]} s")

    # final amplitude and ripple
    final = sum(settled) / len(settled)
    if final <= 0:
        raise MeasureError("no oscillation in the settled window")
    ripple = (max(settled) - min(settled)) / final * 100

    # first cycle at 90%
    for time, value in peaks:
        if time > edge and value >= 0.9 * final:
            return (time - edge) * 1e9, ripple
    raise MeasureError("the envelope never reaches 90% of its final amplitude")


def main() -> int:
    """Print t90_ns and ripple_pct from the startup testbench's files in $SIGNOFF_DIR."""
    import os
    import sys

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as stream:
            edge = figure(stream.read(), "t_edge_ns") * 1e-9
        times, values = read_waveform(os.path.join(folder, "tankd.txt"))
        t90, ripple = startup_figures(times, values, edge)
    except (OSError, MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"t90_ns = {t90:.4f}")
    print(f"ripple_pct = {ripple:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
