"""Block tables of the behavioural model"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from typing import Dict, Iterable, List, Sequence, Tuple

import numpy as np

from vcobench.measure import MeasureError
from lcvco.reading import parse_number

CODES = 16
VCONT_START = 0.0
VCONT_STEP = 0.1
VCONT_POINTS = 13
HARMONICS = (3, 5, 7)


@dataclass
class Drive:
    """What one driven block draws from the tank, per side."""

    admittance: complex
    harmonics: Dict[int, complex] = field(default_factory=dict)
    dc_current: float = 0.0

    def capacitance(self, freq: float) -> float:
        return self.admittance.imag / (2 * math.pi * freq)

    @property
    def conductance(self) -> float:
        return self.admittance.real


# Waveforms

def read_columns(path: str) -> Dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"waveform {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"waveform {path} holds {max(len(lines) - 1, 0)} points")

    # map the header onto the columns
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        values = [parse_number(word) for word in words]
        if len(words) != len(names) or any(v is None or not math.isfinite(v) for v in values):
            raise MeasureError(f"waveform {path}, line {number}: {' '.join(words)!r}")
        rows.append(values)
    data = np.array(rows, dtype=float)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"waveform {path}: time goes back")
    return {name: data[:, index] for index, name in enumerate(names)}


def phasor(times: np.ndarray, values: np.ndarray, freq: float, start: float,
           periods: int, order: int = 1) -> complex:
    """Component of values at order times freq over whole periods from start.

    A signal x sin(wt) + y cos(wt) gives x + jy, so a capacitor's current leads its sine
    voltage by +90 degrees.
    """
    if freq <= 0 or periods < 1:
        raise MeasureError(f"bad window: {periods} periods at {freq} Hz")
    stop = start + periods / freq
    if times[0] > start or times[-1] < stop * (1 - 1e-9):
        raise MeasureError(
            f"window {start:.3e} to {stop:.3e} s is outside the run ({times[0]:.3e} to {times[-1]:.3e} s)"
        )

    # take the window with its exact ends
    inside = (times > start) & (times < stop)
    t = np.concatenate(([start], times[inside], [stop]))
    x = np.concatenate(([np.interp(start, times, values)], values[inside],
                        [np.interp(stop, times, values)]))

    # integrate against sine and cosine
    angle = 2 * math.pi * order * freq * t
    scale = 2 / (stop - start)
    real = scale * np.trapezoid(x * np.sin(angle), t)
    imag = scale * np.trapezoid(x * np.cos(angle), t)
    return complex(real, imag)


def mean(times: np.ndarray, values: np.ndarray, freq: float, start: float, periods: int) -> float:
    """Average of values over whole periods from start."""
    return phasor(times, values, freq, start, periods, order=0).imag / 2


def drive(columns: Dict[str, np.ndarray], amplitude: float, freq: float, start: float,
          periods: int) -> Drive:
    """Per-side admittance, harmonics and DC current of a block driven differentially.

    columns holds time and the currents into the block at tankp (into_p) and tankn
    (into_n); amplitude is the differential peak, so tankp carries +amplitude/2 sin(wt).
    """
    for name in ("time", "into_p", "into_n"):
        if name not in columns:
            raise MeasureError(f"waveform has no column {name}")
    if not amplitude > 0:
        raise MeasureError(f"drive amplitude {amplitude!r} is not positive")
    times = columns["time"]
    differential = (columns["into_p"] - columns["into_n"]) / 2
    side = amplitude / 2
    first = phasor(times, differential, freq, start, periods)
    harmonics = {n: phasor(times, differential, freq, start, periods, n) for n in HARMONICS}
    total = columns["into_p"] + columns["into_n"]
    return Drive(first / side, harmonics, mean(times, total, freq, start, periods))


# Operating point

def balance_amplitude(points: Iterable[Tuple[float, float]]) -> float:
    """Amplitude at which the net tank conductance crosses zero, rising with amplitude.

    points: (amplitude, net conductance per side). The pair's conductance is negative at
    small amplitude and grows towards zero as it limits, so the crossing from negative
    to positive is the steady amplitude.
    """
    ordered = sorted(points)
    if len(ordered) < 2:
        raise MeasureError("the balance needs at least two amplitudes")
    for (a_low, g_low), (a_high, g_high) in zip(ordered, ordered[1:]):
        for value in (a_low, g_low, a_high, g_high):
            if not math.isfinite(value):
                raise MeasureError(f"balance point {value!r} is not finite")
        if g_low <= 0 <= g_high and g_high > g_low:
            return a_low + (a_high - a_low) * (-g_low) / (g_high - g_low)
    raise MeasureError(
        "net conductance does not cross zero between "
        f"{ordered[0][0]:g} and {ordered[-1][0]:g} V: {[round(g * 1e3, 4) for _, g in ordered]} mS"
    )


def groszkowski(harmonics: Dict[int, complex], freq: float, c_side: float,
                amplitude: float) -> float:
    """Fractional frequency shift from harmonic currents into the tank, per side.

    The harmonics' reactive powers, weighted by their order, balance that of the
    fundamental, which gives df/f = -1/2 sum n^2/(n^2 - 1) (|I_n| / (w C V1))^2, with
    V1 = amplitude/2.
    """
    if not (freq > 0 and c_side > 0 and amplitude > 0):
        raise MeasureError("harmonic correction needs a positive frequency, capacitance and amplitude")
    reference = 2 * math.pi * freq * c_side * amplitude / 2
    shift = 0.0
    for order, current in harmonics.items():
        if order < 2:
            raise MeasureError(f"harmonic order {order} is not a harmonic")
        shift -= 0.5 * order * order / (order * order - 1) * (abs(current) / reference) ** 2
    return shift


def resonance(inductance: float, capacitance: float, harmonic: float = 0.0) -> float:
    """Frequency of the coil with the tank capacitance, in Hz."""
    if not (inductance > 0 and capacitance > 0):
        raise MeasureError("resonance needs a positive inductance and capacitance")
    return (1 + harmonic) / (2 * math.pi * math.sqrt(inductance * capacitance))


def freq_error_pct(model_ghz: float, transistor_ghz: float) -> float:
    """Magnitude of the model's frequency error against the transistors, in percent."""
    for name, value in (("model", model_ghz), ("transistor", transistor_ghz)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} frequency {value!r} is not a positive number")
    return abs(model_ghz - transistor_ghz) / transistor_ghz * 100


# Coil

_ELEMENT = re.compile(r"^\s*([LRC]CP)\s+\S+\s+\S+\s+(\S+)\s*$", re.IGNORECASE)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def coil(text: str) -> Tuple[float, float, float]:
    """Inductance, capacitance and loss conductance per side from the fixture's coil."""
    values = {}
    for line in text.splitlines():
        match = _ELEMENT.match(line)
        if match:
            values[match.group(1).upper()] = _spice_number(match.group(2))
    missing = [name for name in ("LCP", "CCP", "RCP") if name not in values]
    if missing:
        raise MeasureError(f"coil elements missing: {', '.join(missing)}")
    if not all(value > 0 for value in values.values()):
        raise MeasureError(f"coil values must be positive: {values}")
    return values["LCP"], values["CCP"], 1 / values["RCP"]


def _spice_number(word: str) -> float:
    match = re.fullmatch(r"([+-]?[0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumk]?)", word.lower())
    number = parse_number(match.group(1)) if match else None
    if number is None:
        raise MeasureError(f"coil value {word!r} is not a SPICE number")
    return number * _SUFFIX[match.group(2)]


def keep_instances(core: str, names: Sequence[str]) -> str:
    """vco_core with only the named instances; every other line is kept."""
    return _select_instances(core, names, keep=True)


def drop_instances(core: str, names: Sequence[str]) -> str:
    """vco_core without the named instances."""
    return _select_instances(core, names, keep=False)


def _select_instances(core: str, names: Sequence[str], keep: bool) -> str:
    wanted = {name.upper() for name in names}
    found = set()
    lines = []
    for line in core.splitlines():
        words = line.split()
        name = words[0].upper() if words else ""
        if name.startswith("X"):
            if name in wanted:
                found.add(name)
            if (name in wanted) != keep:
                continue
        lines.append(line)
    if found != wanted:
        raise MeasureError(f"vco_core has no instance {', '.join(sorted(wanted - found))}")
    return "\n".join(lines) + "\n"


def sense_instances(core: str, names: Sequence[str]) -> str:
    """vco_core with the tank current of the named instances sensed by VSENSEP and VSENSEN."""
    wanted = {name.upper() for name in names}
    found = set()
    lines = []
    for line in core.splitlines():
        words = line.split()
        name = words[0].upper() if words else ""
        if name in wanted:
            found.add(name)
            nodes = {"tankp": "tankpcore", "tankn": "tankncore"}
            if not any(word in nodes for word in words[1:]):
                raise MeasureError(f"{name} does not reach the tank")
            line = " ".join([words[0]] + [nodes.get(word, word) for word in words[1:]])
        elif name == ".ENDS":
            lines += ["VSENSEP tankp tankpcore 0", "VSENSEN tankn tankncore 0"]
        lines.append(line)
    if found != wanted:
        raise MeasureError(f"vco_core has no instance {', '.join(sorted(wanted - found))}")
    if not any(line.startswith("VSENSEP") for line in lines):
        raise MeasureError("vco_core has no .ends")
    return "\n".join(lines) + "\n"


# Table file

@dataclass
class Tables:
    """Everything the model takes from the driven runs at one corner (per side, SI units).

    The core and varactor capacitances are tabulated against vcont at the reference
    amplitude, with their slopes against amplitude (dc_core, dc_var).
    """

    freq: float
    amplitude: float
    dc_core: float
    i_tail: float
    eta: float
    harmonic: float
    c_core: List[float]
    c_var: List[float]
    g_var: List[float]
    dc_var: List[float]
    c_bank: List[float]
    g_bank: List[float]
    out_drop: float
    out_swing: float
    r_iref: float
    i_supply: float

    SCALARS = ("freq", "amplitude", "dc_core", "i_tail", "eta", "harmonic",
               "out_drop", "out_swing", "r_iref", "i_supply")


def write_tables(path: str, tables: Tables) -> None:
    """Write `name value` lines, `vcont` rows (vcont, C core, C varactor, G varactor,
    dC/dA varactor) and `bank` rows (code, C, G)."""
    with open(path, "w") as stream:
        for name in Tables.SCALARS:
            stream.write(f"{name} {getattr(tables, name):.9e}\n")
        for index in range(VCONT_POINTS):
            vcont = VCONT_START + index * VCONT_STEP
            row = (tables.c_core[index], tables.c_var[index], tables.g_var[index], tables.dc_var[index])
            stream.write(f"vcont {vcont:.3f} " + " ".join(f"{value:.9e}" for value in row) + "\n")
        for code in range(CODES):
            stream.write(f"bank {code} {tables.c_bank[code]:.9e} {tables.g_bank[code]:.9e}\n")


def read_tables(path: str) -> Tables:
    """Read a table file; a missing, repeated, garbled or out-of-grid entry raises."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"table {path}: {error.strerror}") from None

    scalars: Dict[str, float] = {}
    rows: Dict[str, Dict[int, Tuple[float, ...]]] = {"vcont": {}, "bank": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"table {path}, line {number}"
        values = [parse_number(word) for word in words[1:]]
        if any(value is None or not math.isfinite(value) for value in values):
            raise MeasureError(f"{where}: {line.strip()!r}")

        # one scalar, or one row of a table
        if words[0] in Tables.SCALARS and len(values) == 1:
            if words[0] in scalars:
                raise MeasureError(f"{where}: {words[0]} repeated")
            scalars[words[0]] = values[0]
            continue
        if (words[0], len(values)) == ("vcont", 5):
            index = round((values[0] - VCONT_START) / VCONT_STEP)
            if not 0 <= index < VCONT_POINTS or abs(VCONT_START + index * VCONT_STEP - values[0]) > 1e-6:
                raise MeasureError(f"{where}: vcont {values[0]} is off the grid")
            capacitances, loss = values[1:3], values[3]
        elif (words[0], len(values)) == ("bank", 3):
            index = int(values[0])
            if index != values[0] or not 0 <= index < CODES:
                raise MeasureError(f"{where}: code {values[0]} is not 0 to {CODES - 1}")
            capacitances, loss = values[1:2], values[2]
        else:
            raise MeasureError(f"{where}: {line.strip()!r}")
        if index in rows[words[0]]:
            raise MeasureError(f"{where}: entry repeated")
        if min(capacitances) <= 0 or loss < 0:
            raise MeasureError(f"{where}: capacitance must be positive and loss not negative")
        rows[words[0]][index] = tuple(values[1:])

    # check that every entry is there
    vcont, bank = rows["vcont"], rows["bank"]
    missing = [name for name in Tables.SCALARS if name not in scalars]
    missing += [f"vcont {VCONT_START + i * VCONT_STEP:.1f}" for i in range(VCONT_POINTS) if i not in vcont]
    missing += [f"bank {code}" for code in range(CODES) if code not in bank]
    if missing:
        raise MeasureError(f"table {path} lacks {', '.join(missing)}")
    return Tables(
        c_core=[vcont[i][0] for i in range(VCONT_POINTS)],
        c_var=[vcont[i][1] for i in range(VCONT_POINTS)],
        g_var=[vcont[i][2] for i in range(VCONT_POINTS)],
        dc_var=[vcont[i][3] for i in range(VCONT_POINTS)],
        c_bank=[bank[i][0] for i in range(CODES)],
        g_bank=[bank[i][1] for i in range(CODES)],
        **scalars,
    )


def model_card(tables: Tables, coil_values: Tuple[float, float, float], name: str = "vco") -> str:
    """The .model line of the Verilog-A model for one corner."""
    inductance, capacitance, conductance = coil_values
    values = [
        ("l_coil", inductance), ("c_coil", capacitance), ("g_coil", conductance),
        ("a_ref", tables.amplitude), ("dc_core", tables.dc_core),
        ("i_tail", tables.i_tail), ("eta", tables.eta),
        ("harmonic", tables.harmonic), ("vc_start", VCONT_START), ("vc_step", VCONT_STEP),
    ]
    for prefix in ("c_core", "c_var", "g_var", "dc_var"):
        values += [(f"{prefix}{i}", value) for i, value in enumerate(getattr(tables, prefix))]
    values += [(f"c_bank{i}", c) for i, c in enumerate(tables.c_bank)]
    values += [(f"g_bank{i}", g) for i, g in enumerate(tables.g_bank)]
    values += [("out_drop", tables.out_drop), ("out_swing", tables.out_swing),
               ("r_iref", tables.r_iref), ("i_supply", tables.i_supply)]
    lines = [f".model {name} lcvco"]
    lines += [f"+ {key}={value:.9e}" for key, value in values]
    return "\n".join(lines) + "\n"
