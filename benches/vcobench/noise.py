"""Phase-noise estimate"""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from typing import Dict, Iterable, List, Sequence, Tuple

from lcvco.reading import parse_number
from vcobench.measure import MeasureError, finite, positive

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# `name = value`, as ngspice prints a vector of one point; the parts of an OSDI device's
# noise have spaces in their names ("nr1_body 1/f noise")
_VALUE_LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")
_INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)
_OUTPUT = "onoise_"
_TOTAL = "onoise_spectrum"
_INPUT = "inoise_spectrum"


class DeckError(ValueError):
    """A netlist or deck that cannot be rewritten as asked."""


# Formulas

def leeson_dbc(
    f0_hz: float,
    amplitude_v: float,
    r_diff_ohm: float,
    q_loaded: float,
    noise_factor: float,
    offset_hz: float,
    temp_c: float,
) -> float:
    """Leeson's phase noise in dBc/Hz for a peak differential amplitude across Rdiff."""
    f0 = positive("f0_hz", f0_hz)
    amplitude = positive("amplitude_v", amplitude_v)
    r_diff = positive("r_diff_ohm", r_diff_ohm)
    q = positive("q_loaded", q_loaded)
    offset = positive("offset_hz", offset_hz)
    factor = finite("noise_factor", noise_factor)
    if factor < 1:
        raise MeasureError(f"noise_factor = {noise_factor!r} is below 1")

    signal_power = amplitude ** 2 / (2 * r_diff)
    thermal = BOLTZMANN * kelvin(temp_c)
    ratio = 2 * factor * thermal / signal_power * (f0 / (2 * q * offset)) ** 2
    return 10 * math.log10(ratio)


def fm_dbc(sensitivity: float, density: float, offset_hz: float) -> float:
    """Phase noise in dBc/Hz of a small noise (density per root hertz) through K in Hz per unit."""
    gain = finite("sensitivity", sensitivity)
    if gain == 0:
        raise MeasureError("sensitivity is exactly zero, so its runs did not move the frequency")
    noise = positive("density", density)
    offset = positive("offset_hz", offset_hz)
    return 10 * math.log10((gain * noise) ** 2 / (2 * offset ** 2))


def power_sum_dbc(terms: Iterable[float]) -> float:
    """Sum of dB terms as powers."""
    values = [finite("term", term) for term in terms]
    if not values:
        raise MeasureError("no terms to sum")
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


def thermal_density(resistance_ohm: float, temp_c: float) -> float:
    """Open-circuit thermal noise of a resistor in V per root hertz."""
    resistance = positive("resistance_ohm", resistance_ohm)
    return math.sqrt(4 * BOLTZMANN * kelvin(temp_c) * resistance)


def kelvin(temp_c: float) -> float:
    value = finite("temp_c", temp_c) + ZERO_CELSIUS
    if value <= 0:
        raise MeasureError(f"temperature {temp_c!r} C is below absolute zero")
    return value


def slope(x_low: float, y_low: float, x_high: float, y_high: float) -> float:
    """Finite difference (y_high - y_low) / (x_high - x_low)."""
    low = finite("x_low", x_low)
    high = finite("x_high", x_high)
    if high == low:
        raise MeasureError(f"a slope needs two points, got x = {x_low!r} twice")
    return (finite("y_high", y_high) - finite("y_low", y_low)) / (high - low)


def tank_reactance(
    f_low_hz: float, b_low: float, f_high_hz: float, b_high: float
) -> Tuple[float, float]:
    """(C, L) of a parallel LC whose susceptance is b_low and b_high at two frequencies."""
    w_low = 2 * math.pi * positive("f_low_hz", f_low_hz)
    w_high = 2 * math.pi * positive("f_high_hz", f_high_hz)
    if w_high <= w_low:
        raise MeasureError(f"tank frequencies {f_low_hz!r} and {f_high_hz!r} Hz are not ascending")
    b_low = finite("b_low", b_low)
    b_high = finite("b_high", b_high)

    # solve w C - 1/(w L) = b at both points
    capacitance = (b_high * w_high - b_low * w_low) / (w_high ** 2 - w_low ** 2)
    inverse_inductance = w_low ** 2 * capacitance - b_low * w_low
    if capacitance <= 0 or inverse_inductance <= 0:
        raise MeasureError(
            f"susceptance {b_low:.4g} S at {f_low_hz:.4g} Hz and {b_high:.4g} S at "
            f"{f_high_hz:.4g} Hz is no parallel LC"
        )
    return capacitance, 1 / inverse_inductance


def kvco_at_offset(kvco: float, k_low: float, k_high: float, follow_low: complex,
                   follow_high: complex) -> float:
    """Kvco at a modulation frequency where each gate follows vcont by the given share.

    The varactor halves see vcont less their gate, so each gate's sensitivity counts by
    one less its share; the DC Kvco is scaled by that weighted sum over the plain sum.
    """
    low = positive("k_low", k_low)
    high = positive("k_high", k_high)
    return abs(finite("kvco", kvco)) * abs(low * (1 - follow_low) + high * (1 - follow_high)) \
        / (low + high)


def noise_factor(active_power: float, tank_power: float) -> float:
    """1 plus the active devices' noise power over the tank loss's, both at the tank."""
    active = finite("active_power", active_power)
    if active < 0:
        raise MeasureError(f"active noise power {active_power!r} is negative")
    return 1 + active / positive("tank_power", tank_power)


# Per-device noise output

@dataclass
class NoiseReading:
    frequency_hz: float
    output: float
    input: float
    devices: Dict[str, float]


def read_noise(text: str, source: str = "noise output") -> NoiseReading:
    """Densities of one noise point as `print all` writes them, with each device's total.

    ngspice prints every device's total (onoise_DEVICE) and its parts (onoise_DEVICE_PART).
    A name is taken as a part when another printed name followed by an underscore starts it,
    and the totals must add up, as powers, to onoise_spectrum.
    """
    values: Dict[str, List[float]] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _VALUE_LINE.match(line)
        value = parse_number(match.group(2)) if match else None
        if value is None:
            raise MeasureError(f"{source}, line {number}: {line.strip()!r}")
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{source}, line {number}: {match.group(1)} is {match.group(2)}")
        values.setdefault(match.group(1), []).append(value)

    # point and totals
    scalars = {}
    for name in ("frequency", _TOTAL, _INPUT):
        found = values.get(name, [])
        if len(found) != 1:
            raise MeasureError(f"{source} holds {name} {len(found)} times, not once")
        scalars[name] = found[0]

    # device totals, not their parts
    names = {name[len(_OUTPUT):] for name in values if name.startswith(_OUTPUT) and name != _TOTAL}
    devices: Dict[str, float] = {}
    for name in names:
        cuts = [index for index, char in enumerate(name) if char == "_"]
        if any(name[:index] in names for index in cuts):
            continue
        found = values[_OUTPUT + name]
        if len(found) != 1:
            raise MeasureError(f"{source} prints device {name} {len(found)} times")
        devices[name] = found[0]
    if not devices:
        raise MeasureError(f"{source} holds no device contributions")

    # totals against the whole
    added = math.sqrt(sum(density ** 2 for density in devices.values()))
    total = scalars[_TOTAL]
    if total <= 0 or abs(added - total) > 1e-3 * total:
        raise MeasureError(
            f"{source}: the {len(devices)} devices add up to {added:.6g}, "
            f"not to {_TOTAL} {total:.6g}"
        )
    return NoiseReading(scalars["frequency"], total, scalars[_INPUT], devices)


def instance_path(device: str) -> Tuple[str, ...]:
    """Instance path of an ngspice device: n.xdut.xpair.x1.nsg13_lv_nmos is xdut, xpair, x1, ..."""
    parts = device.lower().split(".")
    # devices inside a subcircuit carry a one-letter type ahead of the path
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return tuple(parts)


def group_power(
    devices: Dict[str, float], groups: Sequence[str]
) -> Tuple[Dict[str, float], float]:
    """Noise power of the devices under each instance group, and of all other devices."""
    paths = {group: tuple(group.lower().split(".")) for group in groups}
    powers = {group: 0.0 for group in groups}
    counts = {group: 0 for group in groups}
    rest = 0.0
    rest_count = 0
    for device, density in devices.items():
        path = instance_path(device)
        for group, prefix in paths.items():
            if len(path) > len(prefix) and path[: len(prefix)] == prefix:
                powers[group] += density ** 2
                counts[group] += 1
                break
        else:
            rest += density ** 2
            rest_count += 1

    missing = [group for group in groups if counts[group] == 0]
    if missing:
        raise MeasureError(f"no noise contribution under {', '.join(missing)}")
    if rest_count == 0:
        raise MeasureError(f"every device lies under {', '.join(groups)}, so no tank loss is left")
    return powers, rest


# Deck rewriting

def _instance_line(lines: List[str], name: str) -> int:
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise DeckError(f"the core holds {len(found)} {name} lines, not one")
    return found[0]


def sensed_core(core: str, pair: str = "XPAIR", tail_node: str = "tail") -> str:
    """The core with the tail current of the pair on node isense, 1 V per ampere."""
    lines = core.splitlines()
    index = _instance_line(lines, pair)
    words = lines[index].split()
    if words.count(tail_node) != 1:
        raise DeckError(f"{pair} does not reach node {tail_node} exactly once: {lines[index]!r}")

    # break the tail node at the pair and sense the current through 0 V
    words[words.index(tail_node)] = "tailsense"
    lines[index : index + 1] = [
        " ".join(words),
        f"VTAILSENSE tailsense {tail_node} dc 0",
        "HTAILSENSE isense vss VTAILSENSE 1",
    ]
    return "\n".join(lines) + "\n"


def with_header(deck: str, header: str, netlist: str, root: str) -> str:
    """A project deck with the corner header and the cells after its title, its includes rooted."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise DeckError("the deck has no title line")
    body = []
    for line in lines[1:]:
        match = _INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + os.path.join(root, match.group(2))
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
