#!/usr/bin/env python3
"""Datasheet runs, records and plots"""

import argparse
import cmath
import contextlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from datetime import datetime, timezone
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "python"), str(ROOT / "benches")]

try:
    import tomllib
except ImportError:  # Python 3.9 and 3.10
    import tomli as tomllib

from lcvco.reading import parse_number  # noqa: E402
from vcobench.measure import MeasureError, figure  # noqa: E402
from vcobench.noise import slope  # noqa: E402

CONFIG = "signoff/vco.toml"
OUT = ROOT / "build" / "datasheet"
RESULTS = OUT / "results"
DOC = ROOT / "doc"
RECORDS = DOC / "datasheet_records.md"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES = tuple(range(16))
# model sweep for the plots, and the coarser grid of the records
SWEEP_VCONTS = tuple(round(0.2 + 0.05 * index, 2) for index in range(17))
TABLE_VCONTS = tuple(round(0.2 + 0.1 * index, 1) for index in range(9))
# transistor points beside the model
POINT_CORNERS = ("tt", "ss_cold", "ff_hot")
POINT_CODES = (0, 8, 15)
POINT_VCONTS = (0.2, 0.6, 1.0)
KVCO_CODE = 8
KVCO_VCONT = 0.6
# the slowest start-up of the clean-clone CI run of 2026-12-25 at 18:23 UTC (9.26 ns); the records
# say whether it is still the slowest corner of the run that the rows step reads
STARTUP_CORNER = "ff_hot"
# modulation sweep of the varactor gate transfer, at the judged vcont
MODULATION_START_HZ = 1e3
MODULATION_STOP_HZ = 1e8
MODULATION_POINTS_PER_DECADE = 20
MODULATION_TABLE_HZ = (1e3, 1e4, 3e4, 5e4, 1e5, 3e5, 1e6, 1e7, 1e8)
GATES = ("gatepl", "gatenl", "gateph", "gatenh")
# ngspice processes at once on the shared machine
WORKERS = 3

STEPS = ("model", "sweep", "points", "kvco", "modulation", "startup", "noise", "rows")

MODEL_FIGURES = ("f_model_ghz", "f_transistor_ghz", "freq_error_pct", "amplitude_v", "model_amplitude_v")
KVCO_FIGURES = ("f_vcont_0p5_ghz", "f_vcont_0p7_ghz", "kvco_mhz_per_v")
GATENOISE_FIGURES = ("f_base_ghz", "k_low_mhz_per_v", "k_high_mhz_per_v", "dv_low_mv", "dv_high_mv",
                     "pn_all_1mhz_dbc")
STARTUP_FIGURES = ("t_edge_ns", "t90_ns", "ripple_pct")
NOISE_FIGURES = (
    ("f_ghz", "oscillation frequency", "GHz"),
    ("amplitude_v", "differential tank amplitude", "V"),
    ("r_diff_ohm", "differential tank loss resistance", "ohm"),
    ("l_diff_nh", "differential tank inductance", "nH"),
    ("c_side_pf", "tank capacitance per side", "pF"),
    ("q_loaded", "loaded Q", ""),
    ("noise_factor", "noise factor of the pair and tail", ""),
    ("tank_noise_excess", "tank noise over the thermal noise of its loss", ""),
    ("pn_tank_dbc", "tank term at 1 MHz (Leeson)", "dBc/Hz"),
    ("k_gate_low_mhz_per_v", "sensitivity to one low gate", "MHz/V"),
    ("k_gate_high_mhz_per_v", "sensitivity to one high gate", "MHz/V"),
    ("pn_gate_dbc", "gate bias term at 1 MHz", "dBc/Hz"),
    ("tail_noise_pa", "tail current noise at 1 MHz", "pA/rtHz"),
    ("k_tail_mhz_per_ma", "sensitivity to the tail current", "MHz/mA"),
    ("pn_tail_dbc", "tail current term at 1 MHz", "dBc/Hz"),
    ("pn_1mhz_dbc", "sum of the tank, gate and tail terms at 1 MHz", "dBc/Hz"),
    ("kvco_mhz_per_v", "Kvco between vcont 0.55 and 0.65 V", "MHz/V"),
    ("vcont_noise_nv", "stated vcont noise (10 kohm at 27 C)", "nV/rtHz"),
    ("pn_vcont_dbc", "vcont term at 1 MHz, outside the sum", "dBc/Hz"),
)

# netlists behind each bench's figures
BENCH_SOURCES = {
    "pair": "extracted pair",
    "pair_block": "extracted pair",
    "bank": "extracted bank",
    "bank_q": "extracted bank",
    "varactor": "extracted varactor",
    "varactor_block": "extracted varactor",
    "model": "Verilog-A model against the extracted core",
}
CORE = "extracted core"
MODEL = "Verilog-A model"

TRANSFER_DECK = """varactor gate transfer from vcont at {corner}
.include {header}
.include {cells}
.include {root}/benches/vco_fixture_bias.spice

* tank ends held at the supply, vcont driven at the judged point
Vtp tankp vdd 0
Vtn tankn vdd 0
Vvc vcont 0 dc {vcont:g} ac 1
XVAR tankp tankn vcont vblow vbhigh 0 vco_varactor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec {per_decade} {start:g} {stop:g}
{lets}
wrdata transfer.txt {columns}
.endc
.end
"""


class DatasheetError(RuntimeError):
    """A run, log, figure or folder that the datasheet needs and can't have."""


# Progress

_STARTED = time.monotonic()
_PRINT = threading.Lock()


def say(text: str) -> None:
    with _PRINT:
        print(f"datasheet {time.monotonic() - _STARTED:6.0f} s: {text}", flush=True)


def now() -> str:
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def shown(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# Log and folder readers

def bench_text(folder: Path, command: bool, post: bool = False) -> str:
    """Printed output of one bench run: command.log, or run.log with post.log after it."""
    names = ["command.log"] if command else ["run.log"] + ["post.log"] * post
    texts = []
    for name in names:
        path = Path(folder) / name
        try:
            texts.append(path.read_text())
        except OSError as error:
            raise DatasheetError(f"{shown(path)}: {error.strerror}") from None
    return "\n".join(texts)


def read_figures(text: str, names: Sequence[str], where: str) -> Dict[str, float]:
    """The named figures of a log; DatasheetError for any missing or garbled one."""
    figures = {}
    for name in names:
        try:
            figures[name] = figure(text, name)
        except MeasureError as error:
            raise DatasheetError(f"{where}: {error}") from None
    return figures


def only_folder(parent: Path) -> Path:
    """The one run folder under parent."""
    try:
        folders = sorted(path for path in Path(parent).iterdir() if path.is_dir())
    except OSError as error:
        raise DatasheetError(f"{shown(parent)}: {error.strerror}") from None
    if len(folders) != 1:
        raise DatasheetError(f"{shown(parent)} holds {len(folders)} run folders, not one")
    return folders[0]


def summary_line(stdout: str, bench: str, corner: str) -> str:
    """What signoff sim printed for the bench's run at the corner."""
    for line in stdout.splitlines():
        if line.startswith(f"{bench} {corner}") and ": " in line:
            return line.split(": ", 1)[1]
    raise DatasheetError(f"signoff printed no line for bench {bench} at {corner}")


def check_summary(summary: str, names: Sequence[str]) -> None:
    """signoff lists every figure of a good run as name=value, and a fault instead of them."""
    missing = [name for name in names if not re.search(rf"(?<![\w.]){re.escape(name)}=[-+0-9.]", summary)]
    if missing:
        raise DatasheetError(f"signoff reports no {', '.join(missing)}: {summary}")


def read_transfer(path: Path) -> Tuple[List[float], Dict[str, List[complex]]]:
    """Frequencies and the complex transfer of each gate from a wrdata file of the transfer deck."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"transfer {shown(path)}: {error.strerror}") from None
    if len(lines) < 3:
        raise DatasheetError(f"transfer {shown(path)} holds {max(len(lines) - 1, 0)} points")

    # map the header onto the gates
    header = lines[0]
    columns = {}
    for gate in GATES:
        for part in ("real", "imag"):
            name = f"{part}(h{gate[4:]})"
            if name not in header:
                raise DatasheetError(f"transfer {shown(path)} has no column {name}")
            columns[gate, part] = header.index(name)

    # read the rows
    freqs: List[float] = []
    gates: Dict[str, List[complex]] = {gate: [] for gate in GATES}
    for number, words in enumerate(lines[1:], 2):
        values = [parse_number(word) for word in words]
        if len(words) != len(header) or any(v is None or not math.isfinite(v) for v in values):
            raise DatasheetError(f"transfer {shown(path)}, line {number}: {' '.join(words)!r}")
        if freqs and values[0] <= freqs[-1]:
            raise DatasheetError(f"transfer {shown(path)}, line {number}: frequency does not rise")
        freqs.append(values[0])
        for gate in GATES:
            gates[gate].append(complex(values[columns[gate, "real"]], values[columns[gate, "imag"]]))
    return freqs, gates


# Measurements

def curve_slope(xs: Sequence[float], ys: Sequence[float]) -> List[float]:
    """dy/dx at each point: central differences inside, one-sided at the ends."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise DatasheetError(f"a slope needs three or more points, got {len(xs)} and {len(ys)}")
    for value in list(xs) + list(ys):
        if value is None or not math.isfinite(value):
            raise DatasheetError(f"curve point {value!r} is not a finite number")
    if any(high <= low for low, high in zip(xs, xs[1:])):
        raise DatasheetError("curve points do not rise in x")
    slopes = [(ys[1] - ys[0]) / (xs[1] - xs[0])]
    slopes += [(ys[i + 1] - ys[i - 1]) / (xs[i + 1] - xs[i - 1]) for i in range(1, len(xs) - 1)]
    slopes.append((ys[-1] - ys[-2]) / (xs[-1] - xs[-2]))
    return slopes


def signed_error_pct(model: float, transistor: float) -> float:
    """Model minus transistor, in percent of the transistor figure."""
    for name, value in (("model", model), ("transistor", transistor)):
        if value is None or not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{name} frequency {value!r} is not a positive number")
    return (model - transistor) / transistor * 100


def worst_error(errors: Dict[str, float]) -> Tuple[str, float]:
    """The key and value of the largest error in magnitude."""
    if not errors:
        raise DatasheetError("no errors to take the worst of")
    for key, value in errors.items():
        if value is None or not math.isfinite(value):
            raise DatasheetError(f"error of {key} is {value!r}")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


def gate_sensitivities(k_low: float, k_high: float) -> Dict[str, float]:
    """Frequency sensitivity of each gate, in MHz/V; the low and high halves each have two gates."""
    for name, value in (("k_low", k_low), ("k_high", k_high)):
        if value is None or not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"gate sensitivity {name} = {value!r} is not positive")
    return {"gatepl": k_low, "gatenl": k_low, "gateph": k_high, "gatenh": k_high}


def modulation_kvco(sensitivities: Dict[str, float], transfers: Dict[str, Sequence[complex]],
                    kvco_dc: float) -> Tuple[List[complex], float]:
    """Kvco against modulation frequency, in MHz/V, and the scale applied.

    Each varactor sees its gate less vcont, so a gate that follows vcont by H takes out
    H of its share. The sum is scaled to kvco_dc at the first frequency, and is negative
    because the frequency falls as vcont rises.
    """
    if set(sensitivities) != set(GATES) or set(transfers) != set(GATES):
        raise DatasheetError(f"modulation needs the gates {', '.join(GATES)}")
    lengths = {len(values) for values in transfers.values()}
    if len(lengths) != 1 or not lengths.pop():
        raise DatasheetError("gate transfers differ in length or are empty")
    if kvco_dc is None or not math.isfinite(kvco_dc) or kvco_dc <= 0:
        raise DatasheetError(f"measured Kvco {kvco_dc!r} is not positive")
    count = len(transfers[GATES[0]])
    raw = [-sum(sensitivities[gate] * (1 - transfers[gate][index]) for gate in GATES)
           for index in range(count)]
    if abs(raw[0]) == 0:
        raise DatasheetError("the gates give no Kvco at the first frequency")
    scale = kvco_dc / abs(raw[0])
    return [value * scale for value in raw], scale


def log_interpolate(freqs: Sequence[float], values: Sequence[complex], at: float) -> complex:
    """Value at one frequency, linear in log frequency between the nearest points."""
    if not freqs[0] <= at <= freqs[-1]:
        raise DatasheetError(f"{at:g} Hz is outside {freqs[0]:g} to {freqs[-1]:g} Hz")
    for index in range(len(freqs) - 1):
        low, high = freqs[index], freqs[index + 1]
        if low <= at <= high:
            share = math.log(at / low) / math.log(high / low)
            return values[index] + (values[index + 1] - values[index]) * share
    return values[-1]


# Signoff configuration and whole runs

def load_config(path: Path, root: Path = ROOT) -> dict:
    """A signoff configuration with its included files merged in."""
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"configuration {shown(path)}: {error}") from None
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(Path(root) / include, root).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            elif isinstance(value, dict):
                config[key] = {**value, **config.get(key, {})}
            else:
                config.setdefault(key, value)
    return config


def typical(corner: dict) -> bool:
    return corner.get("process") == "tt" and all(
        corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))


def point_folders(row: dict, corners: Sequence[dict]) -> List[Tuple[str, str]]:
    """(corner, run folder name) of every run that a row is judged on.

    signoff names a run folder after its corner, then each at condition as _name_value in
    name order, then _sample_N for a mismatch sample. Samples without named corners run at
    the typical corner alone.
    """
    at = sorted((name.lower(), values if isinstance(values, list) else [values])
                for name, values in row.get("at", {}).items())
    samples = row.get("samples", 0)
    names = [corner["name"] for corner in corners]
    if samples and "corners" not in row:
        names = [next((corner["name"] for corner in corners if typical(corner)), names[0])]
    folders = []
    for corner in row.get("corners", names):
        for values in itertools.product(*[values for _, values in at]):
            for sample in range(1, samples + 1) if samples else [None]:
                words = [corner] + [f"{name}={value}" for (name, _), value in zip(at, values)]
                words += [f"sample {sample}"] if sample else []
                folders.append((corner, re.sub(r"[^\w.+-]", "_", " ".join(words))))
    return folders


def read_report(path: Path) -> dict:
    """A report.json of signoff run; DatasheetError if it is missing or garbled."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{shown(path)}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{shown(path)} has no figures or checks")
    return report


def report_row(report: dict, name: str, stretch: bool = False) -> Dict[str, object]:
    """Status, worst value and where of one row in a report; DatasheetError if the row is absent."""
    items = report["checks"].get("spec", {}).get("items", [])
    item = next((item for item in items if item.get("name") == name), None)
    worst = report["figures"].get(f"spec.{name}")
    if item is None and worst is None:
        raise DatasheetError(f"row {name} is not in the report")
    if worst is not None and (isinstance(worst, bool) or not isinstance(worst, (int, float))):
        raise DatasheetError(f"row {name}: worst value {worst!r} is not a number")
    if item is None:
        status = "stretch, not judged" if stretch else "missing"
        where = ""
    else:
        status = {"pass": "met", "fail": "failed"}.get(item.get("status"), str(item.get("status")))
        if item.get("pending"):
            status = f"{status}, pending"
        found = re.search(r"\) at ([^;]+)", item.get("text", ""))
        where = found.group(1) if found else ""
    return {"status": status, "worst": worst, "where": where}


def limit_text(row: dict) -> str:
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def row_table(config: dict, run: Path) -> List[dict]:
    """Every row of the configuration with its figure in each run folder and its report status.

    A row, run or figure that is missing is written as missing with its reason.
    """
    report = read_report(Path(run) / "report.json")
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = []
    for row in config.get("spec", []):
        bench_name, _, figure_name = row["figure"].partition(".")
        bench = benches.get(bench_name, {})
        entry = {
            "name": row["name"], "unit": row.get("unit", ""), "limit": limit_text(row),
            "stretch": bool(row.get("stretch")), "bench": bench_name,
            "source": BENCH_SOURCES.get(bench_name, CORE), "corners": {},
        }

        # figure at each run folder
        for corner, folder in point_folders(row, config.get("corner", [])):
            value, error = None, ""
            try:
                if not bench:
                    raise DatasheetError(f"there is no bench {bench_name}")
                text = bench_text(Path(run) / "spec" / bench_name / folder, "command" in bench,
                                  "post" in bench)
                value = read_figures(text, [figure_name], f"{bench_name}/{folder}")[figure_name]
            except DatasheetError as problem:
                error = str(problem)
            entry["corners"].setdefault(corner, []).append(
                {"folder": folder, "value": value, "error": error})

        # status and worst from the report
        try:
            entry.update(report_row(report, row["name"], entry["stretch"]))
        except DatasheetError as problem:
            entry.update({"status": "missing", "worst": None, "where": str(problem)})
        rows.append(entry)
    return rows


def block_areas(configs: Sequence[Path], run: Path) -> List[dict]:
    """Area of each drawn block from its own configuration's report."""
    areas = []
    for path in configs:
        config = load_config(path)
        name = config.get("name", Path(path).stem)
        for cell in config.get("library", {}).get("cells", []):
            entry = {"config": shown(path), "cell": cell, "area_um2": None, "verdict": "", "error": ""}
            try:
                report = read_report(Path(run) / name / "report.json")
                entry["verdict"] = str(report.get("verdict", ""))
                value = report["figures"].get(f"{cell}.area_um2")
                if value is None:
                    raise DatasheetError(f"{name}/report.json has no {cell}.area_um2")
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                    raise DatasheetError(f"{cell}.area_um2 = {value!r} is not a positive number")
                entry["area_um2"] = float(value)
            except DatasheetError as problem:
                entry["error"] = str(problem)
            areas.append(entry)
    return areas


# Runs

@dataclass
class Run:
    ident: str
    command: str
    corner: str
    folder: str
    source: str
    started: str = ""
    seconds: float = 0.0
    error: str = ""


class Timer:
    def __init__(self, run: Run):
        self.run = run

    def __enter__(self):
        self.began = time.monotonic()
        self.run.started = now()
        return self

    def __exit__(self, *_):
        self.run.seconds = round(time.monotonic() - self.began, 1)
        return False


_CONFIG_CACHE: Dict[str, dict] = {}


def bench_entry(name: str) -> dict:
    if "vco" not in _CONFIG_CACHE:
        _CONFIG_CACHE["vco"] = load_config(ROOT / CONFIG)
    for bench in _CONFIG_CACHE["vco"].get("bench", []):
        if bench["name"] == name:
            return bench
    raise DatasheetError(f"{CONFIG} has no bench {name}")


def signoff_sim(ident: str, bench: str, corner: str, out: Path, names: Sequence[str], source: str,
                at: Sequence[Tuple[str, float]] = ()) -> Tuple[Run, Dict[str, float], Optional[Path]]:
    """One signoff sim of a bench at a corner, and the named figures of its one run."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", shown(out)]
    for name, value in at:
        command += ["--at", f"{name}={value:g}"]
    run = Run(ident, " ".join(command), corner, shown(out), source)
    figures: Dict[str, float] = {}
    folder = None
    say(f"{ident} starts: {run.command}")
    with Timer(run):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.out").write_text(result.stdout + result.stderr)

    # a row outside its limit exits 1 too, so the run is judged by its printed figures
    try:
        entry = bench_entry(bench)
        if result.returncode not in (0, 1):
            last = (result.stderr or result.stdout).strip().splitlines()[-1:] or [""]
            raise DatasheetError(f"signoff sim exited with {result.returncode}: {last[0]}")
        check_summary(summary_line(result.stdout, bench, corner), names)
        folder = only_folder(out / "spec" / bench)
        text = bench_text(folder, "command" in entry, "post" in entry)
        figures = read_figures(text, names, shown(folder))
    except DatasheetError as error:
        run.error = str(error)
    say(f"{ident} {'failed: ' + run.error if run.error else 'done'} after {run.seconds:.0f} s")
    return run, figures, folder


def code_bits(code: int) -> List[Tuple[str, float]]:
    return [(f"b{bit}", (code >> bit) & 1) for bit in (3, 2, 1, 0)]


def fresh(folder: Path) -> Path:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


@contextlib.contextmanager
def environment(**values: str):
    saved = {name: os.environ.get(name) for name in values}
    os.environ.update(values)
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def save_result(step: str, runs: Sequence[Run], data: dict) -> None:
    RESULTS.mkdir(parents=True, exist_ok=True)
    text = json.dumps({"runs": [asdict(run) for run in runs], "data": data}, indent=1)
    (RESULTS / f"{step}.json").write_text(text + "\n")


def load_result(step: str) -> Tuple[List[Run], dict]:
    path = RESULTS / f"{step}.json"
    try:
        stored = json.loads(path.read_text())
        return [Run(**run) for run in stored["runs"]], stored["data"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"step {step} has no stored result ({shown(path)}: {error})") from None


# Steps

def step_model() -> None:
    runs, data = [], {}
    for index, corner in enumerate(CORNERS, 1):
        run, figures, folder = signoff_sim(f"M{index}", "model", corner, OUT / "model" / corner,
                                           MODEL_FIGURES, BENCH_SOURCES["model"])
        if folder and not run.error and not (folder / "model_tables.txt").exists():
            run.error = f"{shown(folder)} has no model_tables.txt"
        runs.append(run)
        data[corner] = {"figures": figures, "folder": shown(folder) if folder else ""}
    save_result("model", runs, data)


def model_folder(model: dict, corner: str) -> Path:
    folder = model.get(corner, {}).get("folder")
    if not folder:
        raise DatasheetError(f"the model run at {corner} left no run folder")
    return ROOT / folder


def step_sweep() -> None:
    import model as model_bench
    from vcobench import tables
    from vcobench.simulate import SimulationError

    model_runs, model = load_result("model")
    coil = tables.coil((ROOT / "benches" / "vco_fixture.spice").read_text())
    runs, data = [], {}
    for index, corner in enumerate(CORNERS, 1):
        folder = fresh(OUT / "sweep" / corner)
        source = next((run for run in model_runs if run.corner == corner), None)
        run = Run(f"S{index}", f"script step: model_run over codes 0 to 15 and vcont 0.2 to 1.0 V "
                  f"in 0.05 V steps, on the tables of run {source.ident if source else 'none'}",
                  corner, shown(folder), MODEL)
        freqs = {str(code): [None] * len(SWEEP_VCONTS) for code in CODES}
        amplitudes = {str(code): [None] * len(SWEEP_VCONTS) for code in CODES}
        failures = []
        say(f"{run.ident} starts: model sweep at {corner}, {len(CODES) * len(SWEEP_VCONTS)} runs")
        with Timer(run):
            try:
                tables_folder = model_folder(model, corner)
                table = tables.read_tables(str(tables_folder / "model_tables.txt"))
                # the model bench's own ngspice start-up file, from its run at this corner
                userinit = ROOT / model[corner]["folder"].split("/spec/")[0] / "spice"
                if not (userinit / ".spiceinit").exists():
                    raise DatasheetError(f"{shown(userinit)} has no .spiceinit")
                points = [(code, position, vcont) for code in CODES
                          for position, vcont in enumerate(SWEEP_VCONTS)]

                def one(point):
                    code, position, vcont = point
                    try:
                        freq, amplitude = model_bench.model_run(table, coil, code, vcont)
                        freqs[str(code)][position] = freq
                        amplitudes[str(code)][position] = amplitude
                    except (SimulationError, MeasureError, OSError) as error:
                        failures.append(f"code {code} vcont {vcont:g}: {error}")

                with environment(SIGNOFF_HEADER=str(tables_folder / "header.spice"),
                                 SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(userinit)):
                    with ThreadPoolExecutor(WORKERS) as pool:
                        list(pool.map(one, points))
            except (DatasheetError, MeasureError) as error:
                failures.append(str(error))
        if failures:
            run.error = f"{len(failures)} failed: " + "; ".join(sorted(failures)[:5])
        say(f"{run.ident} {'failed: ' + run.error if run.error else 'done'} after {run.seconds:.0f} s")
        runs.append(run)
        data[corner] = {"freq_ghz": freqs, "amplitude_v": amplitudes}
    save_result("sweep", runs, {"vcont": list(SWEEP_VCONTS), "corners": data})


def point_jobs() -> list:
    jobs = []
    number = 0
    for corner in POINT_CORNERS:
        for code in POINT_CODES:
            for vcont in POINT_VCONTS:
                number += 1
                out = OUT / "osc" / corner / f"code{code}_vc{vcont:g}"
                jobs.append((f"P{number:02d}", corner, code, vcont, out))
    return jobs


def run_points(pool: ThreadPoolExecutor):
    def one(job):
        ident, corner, code, vcont, out = job
        run, figures, _ = signoff_sim(ident, "osc", corner, out, ("f_ghz",), CORE,
                                      [("vc", vcont)] + code_bits(code))
        point = {"run": ident, "corner": corner, "code": code, "vcont": vcont,
                 "f_ghz": figures.get("f_ghz")}
        return run, point

    futures = [pool.submit(one, job) for job in point_jobs()]

    def finish():
        results = [future.result() for future in futures]
        save_result("points", [run for run, _ in results], {"points": [point for _, point in results]})

    return finish


def run_kvco(pool: ThreadPoolExecutor):
    futures = [pool.submit(signoff_sim, f"K{index}", "kvco", corner, OUT / "kvco" / corner,
                           KVCO_FIGURES, CORE) for index, corner in enumerate(CORNERS, 1)]

    def finish():
        results = [future.result() for future in futures]
        data = {corner: figures for corner, (_, figures, _) in zip(CORNERS, results)}
        save_result("kvco", [run for run, _, _ in results], data)

    return finish


def transfer_run() -> Tuple[Run, dict]:
    """The ac run of the varactor with its bias generator, on the cells of the tt model run."""
    folder = fresh(OUT / "transfer" / "tt")
    run = Run("A1", "script step: ngspice .ac of vco_varactor with vco_bias, vcont 0.6 V, "
              "header.spice and cells.spice of run M1", "tt", shown(folder), "extracted varactor, schematic bias")
    data: dict = {}
    say(f"{run.ident} starts: gate transfer ac run at tt")
    with Timer(run):
        try:
            _, model = load_result("model")
            cells_folder = model_folder(model, "tt")
            lets = "\n".join(f"let h{gate[4:]} = v(xvar.{gate}) / v(vcont)" for gate in GATES)
            columns = " ".join(f"real(h{gate[4:]}) imag(h{gate[4:]})" for gate in GATES)
            deck = TRANSFER_DECK.format(
                corner="tt", header=cells_folder / "header.spice", cells=cells_folder / "cells.spice",
                root=ROOT, vcont=KVCO_VCONT, per_decade=MODULATION_POINTS_PER_DECADE,
                start=MODULATION_START_HZ, stop=MODULATION_STOP_HZ, lets=lets, columns=columns,
            )
            (folder / "transfer.sp").write_text(deck)
            shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
            with open(folder / "transfer.log", "w") as log:
                result = subprocess.run(["ngspice", "-b", "transfer.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT,
                                        env={**os.environ, "PDK": "ihp-sg13g2"})
            text = (folder / "transfer.log").read_text()
            if result.returncode != 0 or re.search(r"(?m)^Error", text):
                raise DatasheetError(f"ngspice failed, see {shown(folder / 'transfer.log')}")
            if "Transient op" in text:
                raise DatasheetError("the operating point fell back to a transient one")
            temperatures = set(re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", text))
            if {float(value) for value in temperatures} != {27.0}:
                raise DatasheetError(f"the ac run ran at {sorted(temperatures)} C, not 27 C")
            freqs, gates = read_transfer(folder / "transfer.txt")
            data = {"freq_hz": freqs,
                    "gates": {gate: [[value.real, value.imag] for value in values]
                              for gate, values in gates.items()}}
        except (DatasheetError, OSError, KeyError) as error:
            run.error = str(error)
    say(f"{run.ident} {'failed: ' + run.error if run.error else 'done'} after {run.seconds:.0f} s")
    return run, data


def run_modulation(pool: ThreadPoolExecutor):
    gate_future = pool.submit(signoff_sim, "G1", "gatenoise", "tt", OUT / "gatenoise" / "tt",
                              GATENOISE_FIGURES, CORE)
    transfer_future = pool.submit(transfer_run)

    def finish():
        gate_run, gate_figures, _ = gate_future.result()
        transfer, transfer_data = transfer_future.result()
        save_result("modulation", [gate_run, transfer],
                    {"gatenoise": gate_figures, "transfer": transfer_data})

    return finish


def run_startup(pool: ThreadPoolExecutor):
    def one():
        run, figures, folder = signoff_sim("U1", "startup", STARTUP_CORNER,
                                           OUT / "startup" / STARTUP_CORNER, STARTUP_FIGURES, CORE)
        envelope = []
        if folder and not run.error:
            from vcobench.envelope import cycle_peaks, read_waveform
            try:
                times, values = read_waveform(str(folder / "tankd.txt"))
                envelope = cycle_peaks(times, values)
                if not envelope:
                    raise MeasureError("tankd.txt holds no whole cycle")
            except MeasureError as error:
                run.error = str(error)
        save_result("startup", [run], {"figures": figures, "envelope": envelope})

    future = pool.submit(one)
    return future.result


def step_noise() -> None:
    names = [name for name, _, _ in NOISE_FIGURES]
    run, figures, _ = signoff_sim("N1", "noise", "tt", OUT / "noise" / "tt", names,
                                  "extracted core, Leeson estimate from .noise")
    save_result("noise", [run], figures)


def step_rows(signoff_run: Path) -> None:
    folder = Path(signoff_run)
    run = Run("R1", f"script step: read the whole signoff run in {folder}", "all",
              str(folder), "extracted blocks, as each row names")
    say(f"{run.ident} starts: rows of {folder}")
    with Timer(run):
        if not (folder / "vco").is_dir():
            raise DatasheetError(f"{folder}/vco does not exist: run make signoff first, "
                                 "or give a finished signoff run folder")
        config = load_config(ROOT / CONFIG)
        rows = row_table(config, folder / "vco")
        report_path = folder / "vco" / "report.json"
        report = read_report(report_path)
        blocks = [path for path in sorted((ROOT / "signoff").glob("*.toml"))
                  if not path.name.endswith(".limits.toml")
                  and load_config(path).get("library", {}).get("layout")]
        areas = block_areas(blocks, folder)
        written = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc)
    missing = sum(1 for row in rows for points in row["corners"].values() for point in points
                  if point["value"] is None)
    say(f"{run.ident} done: {len(rows)} rows, {missing} figures missing, {len(areas)} block areas")
    save_result("rows", [run], {
        "folder": str(folder), "verdict": report.get("verdict", ""),
        "report_written": written.strftime("%Y-%m-%d %H:%M UTC"), "rows": rows, "areas": areas,
    })


# Plots

def plot_style():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def caption(fig, lines: Sequence[str]) -> None:
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, va="bottom", ha="left", wrap=True)


def save(fig, path: Path, dpi: int = 100) -> Path:
    """Write the figure as a PNG of 256 colours, which keeps each plot well under 100 kB."""
    import io

    from PIL import Image

    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=dpi)
    image = Image.open(buffer).convert("RGB").quantize(256)
    image.save(path, optimize=True)
    return path


def step_text(run: Run) -> str:
    return run.command.removeprefix("script step: ")


def run_span(runs: Sequence[Run]) -> str:
    times = sorted(run.started for run in runs if run.started)
    if not times:
        return "not run"
    return times[0] if times[0] == times[-1] else f"{times[0]} to {times[-1][11:]}"


def plot_tuning(results: dict) -> List[str]:
    plt = plot_style()
    from matplotlib import cm

    sweep_runs, sweep = results["sweep"]
    point_runs, points = results["points"]
    model_runs, _ = results["model"]
    vconts = sweep["vcont"]
    written = []

    def panel(axis, corner):
        curves = sweep["corners"][corner]["freq_ghz"]
        for code in CODES:
            values = curves[str(code)]
            xs = [v for v, f in zip(vconts, values) if f is not None]
            ys = [f for f in values if f is not None]
            axis.plot(xs, ys, color=cm.viridis(code / 15), lw=0.9,
                      label=f"code {code}" if code in (0, 8, 15) else None)
        marks = [point for point in points["points"] if point["corner"] == corner and point["f_ghz"]]
        if marks:
            axis.plot([p["vcont"] for p in marks], [p["f_ghz"] for p in marks], "o", mfc="none",
                      mec="black", ms=5, label="extracted core")
        axis.set_xlabel("vcont (V)")
        axis.set_ylabel("frequency (GHz)")
        axis.set_title(corner)

    def ident(runs, corner):
        return ", ".join(run.ident for run in runs if run.corner == corner) or "none"

    # typical corner
    fig, axis = plt.subplots(figsize=(6.4, 4.4))
    fig.subplots_adjust(bottom=0.25, top=0.93)
    panel(axis, "tt")
    axis.legend(fontsize=6.5, loc="upper right")
    axis.set_title("Frequency against vcont at tt, codes 0 (top) to 15 (bottom)")
    tt_points = [run for run in point_runs if run.corner == "tt"]
    caption(fig, [
        f"Lines: Verilog-A model, script step model sweep at tt (run {ident(sweep_runs, 'tt')}, "
        f"{run_span([r for r in sweep_runs if r.corner == 'tt'])}),",
        f"on the tables of signoff sim signoff/vco.toml model --corner tt (run {ident(model_runs, 'tt')}, "
        f"{run_span([r for r in model_runs if r.corner == 'tt'])}).",
        "Circles: extracted core, signoff sim signoff/vco.toml osc --corner tt --at vc=V --at b3..b0 "
        f"(runs {tt_points[0].ident} to {tt_points[-1].ident}, {run_span(tt_points)})." if tt_points
        else "Circles: no transistor point was run.",
    ])
    path = save(fig, DOC / "datasheet_tuning_tt.png", 110)
    plt.close(fig)
    written.append(path)

    # other corners
    others = [corner for corner in CORNERS if corner != "tt"]
    fig, axes = plt.subplots(1, len(others), figsize=(9.6, 3.9), sharey=True)
    fig.subplots_adjust(bottom=0.26, top=0.87, wspace=0.08, left=0.07, right=0.98)
    for axis, corner in zip(axes, others):
        panel(axis, corner)
        if axis is not axes[0]:
            axis.set_ylabel("")
    axes[0].legend(fontsize=6, loc="upper right")
    fig.suptitle("Frequency against vcont at the other corners, codes 0 (top) to 15 (bottom)")
    other_points = [run for run in point_runs if run.corner in others]
    caption(fig, [
        "Lines: Verilog-A model, script step model sweep at each corner (runs "
        f"{', '.join(run.ident for run in sweep_runs if run.corner in others)}, "
        f"{run_span([r for r in sweep_runs if r.corner in others])}), on the tables of signoff sim "
        "signoff/vco.toml model --corner C (runs "
        f"{', '.join(run.ident for run in model_runs if run.corner in others)}, "
        f"{run_span([r for r in model_runs if r.corner in others])}).",
        "Circles: extracted core, signoff sim signoff/vco.toml osc --corner C --at vc=V --at b3..b0 "
        f"at ss_cold and ff_hot ({run_span(other_points)}); ss_hot has no transistor points.",
    ])
    path = save(fig, DOC / "datasheet_tuning_corners.png")
    plt.close(fig)
    written.append(path)
    return written


def model_kvco(sweep: dict, corner: str) -> Tuple[List[float], List[float]]:
    """vcont and the model's Kvco in MHz/V at the Kvco code, from its sweep."""
    values = sweep["corners"][corner]["freq_ghz"][str(KVCO_CODE)]
    if any(value is None for value in values):
        raise DatasheetError(f"the model sweep at {corner} lacks points at code {KVCO_CODE}")
    return list(sweep["vcont"]), [value * 1000 for value in curve_slope(sweep["vcont"], values)]


def plot_kvco(results: dict) -> List[str]:
    plt = plot_style()
    sweep_runs, sweep = results["sweep"]
    kvco_runs, kvco = results["kvco"]
    colors = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:orange")))
    fig, axis = plt.subplots(figsize=(6.4, 4.4))
    fig.subplots_adjust(bottom=0.27, top=0.93)
    for corner in CORNERS:
        try:
            vconts, slopes = model_kvco(sweep, corner)
        except (DatasheetError, KeyError):
            continue
        axis.plot(vconts, [abs(value) for value in slopes], color=colors[corner], lw=1.2,
                  label=f"{corner}, model")
        measured = kvco.get(corner, {}).get("kvco_mhz_per_v")
        if measured:
            axis.plot([KVCO_VCONT], [measured], "o", color=colors[corner], mfc="none", ms=6,
                      label=f"{corner}, extracted core")
    axis.set_xlabel("vcont (V)")
    axis.set_ylabel("|Kvco| (MHz/V)")
    axis.set_title(f"Kvco against vcont at code {KVCO_CODE}")
    axis.legend(fontsize=6.5, ncol=2)
    caption(fig, [
        "Lines: slope of the Verilog-A model's curve (central differences on 0.05 V steps), script step "
        f"model sweep (runs {', '.join(run.ident for run in sweep_runs)}, {run_span(sweep_runs)}).",
        "Circles: extracted core, signoff sim signoff/vco.toml kvco --corner C, vcont 0.5 to 0.7 V "
        f"(runs {', '.join(run.ident for run in kvco_runs)}, {run_span(kvco_runs)}).",
        "The frequency falls as vcont rises, so the slope itself is negative.",
    ])
    path = save(fig, DOC / "datasheet_kvco.png", 110)
    plt.close(fig)
    return [path]


def modulation_curve(results: dict) -> Tuple[List[float], List[complex], float, Dict[str, float]]:
    _, modulation = results["modulation"]
    _, kvco = results["kvco"]
    gate = modulation["gatenoise"]
    transfer = modulation["transfer"]
    if not transfer or not gate:
        raise DatasheetError("the modulation step has no gate sensitivities or transfer")
    sensitivities = gate_sensitivities(gate.get("k_low_mhz_per_v"), gate.get("k_high_mhz_per_v"))
    gates = {name: [complex(*pair) for pair in values] for name, values in transfer["gates"].items()}
    curve, scale = modulation_kvco(sensitivities, gates, kvco.get("tt", {}).get("kvco_mhz_per_v"))
    return transfer["freq_hz"], curve, scale, sensitivities


def plot_modulation(results: dict) -> List[str]:
    plt = plot_style()
    modulation_runs, _ = results["modulation"]
    kvco_runs, _ = results["kvco"]
    freqs, curve, _, _ = modulation_curve(results)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    fig.subplots_adjust(bottom=0.2, top=0.94, hspace=0.08)
    top.semilogx(freqs, [abs(value) for value in curve], color="black")
    top.set_ylabel("|Kvco| (MHz/V)")
    top.set_title("Kvco against modulation frequency at tt, code 8, vcont 0.6 V")
    bottom.semilogx(freqs, [math.degrees(cmath.phase(-value)) for value in curve], color="black")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("modulation frequency (Hz)")
    gate, transfer = modulation_runs
    caption(fig, [
        "Sum over the four gates of the gate sensitivity times one less the gate's transfer from vcont, "
        "scaled to the measured Kvco at tt.",
        f"Sensitivities: extracted core, signoff sim signoff/vco.toml gatenoise --corner tt (run {gate.ident}, "
        f"{gate.started}). Transfer: extracted varactor with the schematic bias, {step_text(transfer)} "
        f"(run {transfer.ident}, {transfer.started}).",
        f"Scale: signoff sim signoff/vco.toml kvco --corner tt "
        f"(run {next((r.ident for r in kvco_runs if r.corner == 'tt'), 'none')}). "
        "A phase of 0 degrees means that the frequency falls in step with a vcont rise.",
    ])
    path = save(fig, DOC / "datasheet_kvco_modulation.png", 110)
    plt.close(fig)
    return [path]


def plot_startup(results: dict) -> List[str]:
    plt = plot_style()
    runs, startup = results["startup"]
    figures = startup["figures"]
    envelope = startup["envelope"]
    if not envelope or not all(name in figures for name in STARTUP_FIGURES):
        raise DatasheetError("the start-up run has no envelope or figures")
    edge = figures["t_edge_ns"]
    t90 = edge + figures["t90_ns"]
    times = [time_s * 1e9 for time_s, _ in envelope]
    values = [value for _, value in envelope]
    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    fig.subplots_adjust(bottom=0.22, top=0.93)
    axis.plot(times, values, color="black", lw=1, label="envelope (peak of each cycle)")
    axis.axvline(edge, color="tab:blue", ls="--", lw=1, label=f"enable edge, {edge:.2f} ns")
    settled = [value for time_ns, value in zip(times, values) if 40 <= time_ns <= 60]
    level = sum(settled) / len(settled) if settled else max(values)
    axis.axvline(t90, color="tab:red", ls=":", lw=1,
                 label=f"90% after {figures['t90_ns']:.2f} ns")
    axis.plot([t90], [0.9 * level], "o", color="tab:red", ms=4)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential tank peak (V)")
    axis.set_title(f"Start-up at {STARTUP_CORNER}, code 8, vcont 0.6 V")
    axis.legend(fontsize=6.5, loc="lower right")
    run = runs[0]
    caption(fig, [
        f"Extracted core, {run.command} (run {run.ident}, {run.started}).",
        f"t90 and ripple ({figures['ripple_pct']:.2f}% over 40 to 60 ns) as the bench prints them; "
        "the 90% marker sits at 90% of the mean peak over 40 to 60 ns.",
    ])
    path = save(fig, DOC / "datasheet_startup.png", 110)
    plt.close(fig)
    return [path]


# Records

def number(value, digits: int) -> str:
    if value is None:
        return "missing"
    return f"{value:.{digits}f}"


def table(header: Sequence[str], rows: Sequence[Sequence[str]]) -> List[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines + [""]


def runs_section(all_runs: List[Run]) -> List[str]:
    lines = ["## Runs", "",
             "Each table below names its runs by the identifiers in this table. Times are the "
             "start of each run.", ""]
    rows = [[run.ident, f"`{run.command}`", run.corner, run.started or "not run",
             f"{run.seconds:.0f} s", run.source, run.error or "ok"] for run in all_runs]
    return lines + table(["Run", "Command or step", "Corner", "Started", "Took", "Source", "Result"], rows)


def model_section(results: dict) -> List[str]:
    runs, model = results["model"]
    lines = ["## Model against transistors at the judged point", "",
             "Code 8, vcont 0.6 V. Verilog-A model against the extracted core, both from the model "
             "testbench (runs " + ", ".join(run.ident for run in runs) + ").", ""]
    rows = []
    for run in runs:
        figures = model.get(run.corner, {}).get("figures", {})
        rows.append([run.corner, run.ident, run.started, number(figures.get("f_model_ghz"), 5),
                     number(figures.get("f_transistor_ghz"), 5), number(figures.get("freq_error_pct"), 4),
                     number(figures.get("model_amplitude_v"), 4), number(figures.get("amplitude_v"), 4)])
    return lines + table(["Corner", "Run", "Started", "Model (GHz)", "Transistors (GHz)", "Error (%)",
                          "Model amplitude (V)", "Balanced amplitude (V)"], rows)


def sweep_section(results: dict) -> List[str]:
    runs, sweep = results["sweep"]
    vconts = sweep["vcont"]
    lines = ["## Frequency and amplitude against vcont (model)", "",
             "Verilog-A model with each corner's tables, in 0.1 V steps of vcont (the plots use 0.05 V). "
             "The amplitude is the differential tank peak of the model.", ""]
    for run in runs:
        curves = sweep["corners"].get(run.corner)
        if not curves:
            lines += [f"No sweep result at {run.corner}.", ""]
            continue
        lines += [f"### {run.corner}", "",
                  f"Run {run.ident} ({run.started}), {step_text(run)}. Frequency in GHz:", ""]
        positions = [vconts.index(v) for v in TABLE_VCONTS]
        rows = [[str(code)] + [number(curves["freq_ghz"][str(code)][p], 4) for p in positions]
                for code in CODES]
        lines += table(["Code"] + [f"{v:.1f} V" for v in TABLE_VCONTS], rows)
        lines += [f"Differential tank amplitude in V, run {run.ident}:", ""]
        ends = [vconts.index(v) for v in POINT_VCONTS]
        rows = [[str(code)] + [number(curves["amplitude_v"][str(code)][p], 3) for p in ends]
                for code in CODES]
        lines += table(["Code"] + [f"{v:.1f} V" for v in POINT_VCONTS], rows)
    return lines


def points_section(results: dict) -> List[str]:
    _, sweep = results["sweep"]
    _, points = results["points"]
    vconts = sweep["vcont"]
    lines = ["## Model against transistor points", "",
             "Model: the sweep above. Transistors: extracted core, `signoff sim signoff/vco.toml osc "
             "--corner C --at vc=V --at b3=.. --at b2=.. --at b1=.. --at b0=..`. Error is the model less "
             "the transistors.", ""]
    rows = []
    errors: Dict[str, Dict[str, float]] = {}
    for point in points["points"]:
        corner, code, vcont = point["corner"], point["code"], point["vcont"]
        curve = sweep["corners"].get(corner, {}).get("freq_ghz", {}).get(str(code))
        model = curve[vconts.index(vcont)] if curve else None
        try:
            error = signed_error_pct(model, point["f_ghz"])
            errors.setdefault(corner, {})[f"code {code}, vcont {vcont:.1f} V"] = error
            shown_error = f"{error:+.3f}"
        except DatasheetError:
            shown_error = "missing"
        rows.append([corner, str(code), f"{vcont:.1f}", number(model, 4), number(point["f_ghz"], 4),
                     shown_error, point["run"]])
    lines += table(["Corner", "Code", "vcont (V)", "Model (GHz)", "Transistors (GHz)", "Error (%)", "Run"],
                   rows)
    worst = {corner: worst_error(values) for corner, values in errors.items()}
    rows = [[corner, where, f"{value:+.3f}"] for corner, (where, value) in worst.items()]
    lines += ["Largest error at each corner:", ""]
    lines += table(["Corner", "Point", "Error (%)"], rows)
    return lines


def kvco_section(results: dict) -> List[str]:
    sweep_runs, sweep = results["sweep"]
    kvco_runs, kvco = results["kvco"]
    lines = ["## Kvco against vcont", "",
             f"Code {KVCO_CODE}. The model's slope is taken from its sweep by central differences on "
             "0.05 V steps (runs " + ", ".join(run.ident for run in sweep_runs) + "). The frequency falls "
             "as vcont rises, so every slope is negative. The chord is the model's slope between 0.5 and "
             "0.7 V, as the kvco testbench takes it on the extracted core (runs "
             + ", ".join(run.ident for run in kvco_runs) + ").", ""]
    header = ["Corner"] + [f"{v:.1f} V" for v in TABLE_VCONTS] + ["Model chord 0.5 to 0.7 V",
                                                                 "Extracted core, kvco testbench"]
    rows = []
    for corner in CORNERS:
        try:
            vconts, slopes = model_kvco(sweep, corner)
            at = [f"{slopes[vconts.index(v)]:.0f}" for v in TABLE_VCONTS]
            curve = sweep["corners"][corner]["freq_ghz"][str(KVCO_CODE)]
            chord = slope(0.5, curve[vconts.index(0.5)], 0.7, curve[vconts.index(0.7)]) * 1000
            chord_text = f"{chord:.1f}"
        except (DatasheetError, MeasureError, KeyError):
            at, chord_text = ["missing"] * len(TABLE_VCONTS), "missing"
        measured = kvco.get(corner, {})
        try:
            transistor = slope(0.5, measured["f_vcont_0p5_ghz"], 0.7, measured["f_vcont_0p7_ghz"]) * 1000
            transistor_text = f"{transistor:.1f}"
        except (MeasureError, KeyError, TypeError):
            transistor_text = "missing"
        rows.append([corner] + at + [chord_text, transistor_text])
    lines += ["Slope in MHz/V:", ""]
    return lines + table(header, rows)


def modulation_section(results: dict) -> List[str]:
    runs, modulation = results["modulation"]
    gate, transfer = runs
    lines = ["## Kvco against modulation frequency", "",
             "Each gate sits on 1.5 Mohm to its bias, so above the gate-bias corner (near 50 kHz) the "
             "gates follow vcont through the varactors and coupling capacitors, and each varactor sees "
             "only part of a vcont change. Kvco(fm) is the sum over the four gates of the gate's "
             "sensitivity times one less its transfer from vcont, scaled to the measured Kvco at tt.", "",
             f"Gate sensitivities: extracted core, run {gate.ident} ({gate.started}), `{gate.command}`. "
             f"Transfers: extracted varactor with the schematic bias generator, run {transfer.ident} "
             f"({transfer.started}), {step_text(transfer)}.", ""]
    try:
        freqs, curve, scale, sensitivities = modulation_curve(results)
    except (DatasheetError, KeyError) as error:
        return lines + [f"No result: {error}", ""]
    gates = {name: [complex(*pair) for pair in values]
             for name, values in modulation["transfer"]["gates"].items()}
    raw_dc = sum(sensitivities.values())
    lines += table(["Figure", "Value"], [
        ["one low gate (gatepl, gatenl)", f"{sensitivities['gatepl']:.1f} MHz/V"],
        ["one high gate (gateph, gatenh)", f"{sensitivities['gateph']:.1f} MHz/V"],
        ["sum of the four gates", f"{raw_dc:.1f} MHz/V"],
        ["scale to the measured Kvco at tt", f"{scale:.4f}"],
    ])
    rows = []
    for freq in MODULATION_TABLE_HZ:
        value = log_interpolate(freqs, curve, freq)
        transfers = [abs(log_interpolate(freqs, gates[gate], freq)) for gate in ("gatepl", "gateph")]
        rows.append([f"{freq:g}", f"{transfers[0]:.4f}", f"{transfers[1]:.4f}", f"{abs(value):.1f}",
                     f"{math.degrees(cmath.phase(-value)):+.2f}"])
    lines += table(["fm (Hz)", "Low gate transfer", "High gate transfer", "Kvco magnitude (MHz/V)", "Phase (deg)"],
                   rows)
    return lines


def slowest_startup(results: dict) -> Optional[Tuple[str, str]]:
    """Corner of the worst startup_time row and the rows run's name, or None without a rows result."""
    if "rows" not in results:
        return None
    runs, data = results["rows"]
    for row in data["rows"]:
        if row["name"] == "startup_time" and row["where"]:
            return row["where"].split()[0], runs[0].ident
    return None


def startup_section(results: dict) -> List[str]:
    runs, startup = results["startup"]
    run = runs[0]
    figures = startup["figures"]
    slowest = slowest_startup(results)
    if slowest is None:
        which = "no rows run was read to say whether it is the slowest corner"
    elif slowest[0] == STARTUP_CORNER:
        which = f"the slowest corner of run {slowest[1]} (startup_time)"
    else:
        which = f"not the slowest corner of run {slowest[1]}, where startup_time is worst at {slowest[0]}"
    lines = ["## Start-up", "",
             f"Extracted core at {STARTUP_CORNER}, {which}; run {run.ident} ({run.started}), "
             f"`{run.command}`.", ""]
    return lines + table(["Figure", "Value"], [
        ["enable edge", number(figures.get("t_edge_ns"), 3) + " ns"],
        ["edge to 90% of the final amplitude", number(figures.get("t90_ns"), 3) + " ns"],
        ["envelope ripple, 40 to 60 ns", number(figures.get("ripple_pct"), 3) + " %"],
    ])


def noise_section(results: dict) -> List[str]:
    runs, figures = results["noise"]
    run = runs[0]
    lines = ["## Phase noise at tt", "",
             f"Extracted core, estimate of the noise testbench (Leeson for the tank term, FM terms for "
             f"the gates, tail and vcont), run {run.ident} ({run.started}), `{run.command}`. Code 8, "
             "vcont 0.6 V, 1 MHz offset.", ""]
    rows = [[name, text, number(figures.get(name), 3), unit] for name, text, unit in NOISE_FIGURES]
    return lines + table(["Figure", "Meaning", "Value", "Unit"], rows)


def rows_section(results: dict) -> List[str]:
    runs, data = results["rows"]
    run = runs[0]
    lines = ["## Sign-off rows at every corner", "",
             f"Read by run {run.ident} ({run.started}) from the whole run `signoff run {CONFIG}` at every "
             f"corner in `{data['folder']}`, whose report.json was written on {data['report_written']} "
             f"with the verdict {data['verdict']}. Each figure comes from the bench log of its run folder (run.log and "
             "post.log of a deck, command.log of a command testbench); the status, worst value and its "
             "place come from report.json. The whole-VCO rows simulate the extracted core.", ""]
    rows = []
    for row in data["rows"]:
        cells = []
        for corner in CORNERS:
            points = row["corners"].get(corner)
            if points is None:
                cells.append("-")
                continue
            cells.append(", ".join(f"{point['value']:.5g}" if point["value"] is not None else "missing"
                                   for point in points))
        worst = f"{row['worst']:.5g}" if row["worst"] is not None else "missing"
        rows.append([row["name"], row["limit"], row["unit"], *cells, worst, row["where"], row["status"],
                     row["source"]])
    lines += table(["Row", "Limit", "Unit", *CORNERS, "Worst", "Where", "Status", "Netlist"], rows)
    reasons = [(row["name"], point["folder"], point["error"]) for row in data["rows"]
               for points in row["corners"].values() for point in points if point["value"] is None]
    if reasons:
        lines += ["Missing figures:", ""]
        lines += table(["Row", "Run folder", "Reason"], reasons)
    lines += ["### Block areas", "",
              f"From the block configurations' own report.json in `{data['folder']}`.", ""]
    lines += table(["Block", "Configuration", "Area (um2)", "Block run verdict"],
                   [[area["cell"], area["config"],
                     f"{area['area_um2']:.1f}" if area["area_um2"] is not None else f"missing ({area['error']})",
                     area["verdict"]] for area in data["areas"]])
    return lines


def compose(results: dict, failures: List[str]) -> None:
    all_runs = [run for step in STEPS if step in results for run in results[step][0]]
    lines = ["# Datasheet records", "",
             "This file is generated by `scripts/datasheet.py` (`make datasheet`) and must not be edited "
             f"by hand. It was written on {now()} from {len(all_runs)} runs.", ""]
    sections = [
        ("model", model_section), ("sweep", sweep_section), ("points", points_section), ("kvco", kvco_section),
        ("modulation", modulation_section), ("startup", startup_section), ("noise", noise_section),
        ("rows", rows_section),
    ]
    body: List[str] = []
    for step, writer in sections:
        try:
            body += writer(results)
        except (DatasheetError, KeyError, ValueError, TypeError) as error:
            failures.append(f"records of step {step}: {error}")
            body += [f"## {step}", "", f"No record: {error}", ""]
    failed = [run for run in all_runs if run.error]
    if failed or failures:
        lines += ["## Failures", ""]
        lines += [f"- run {run.ident} ({run.corner}): {run.error}" for run in failed]
        lines += [f"- {text}" for text in failures]
        lines.append("")
    lines += body + runs_section(all_runs)
    RECORDS.write_text("\n".join(lines).rstrip() + "\n")
    say(f"wrote {shown(RECORDS)}")


# Main

def main() -> int:
    parser = argparse.ArgumentParser(description="datasheet runs, records and plots")
    parser.add_argument("signoff_run", nargs="?", default="build/signoff",
                        help="a finished whole signoff run (default build/signoff)")
    parser.add_argument("--steps", default=",".join(STEPS),
                        help=f"steps to run, with commas; the others are read from {shown(RESULTS)}")
    args = parser.parse_args()
    steps = [step for step in args.steps.split(",") if step]
    unknown = [step for step in steps if step not in STEPS]
    if unknown:
        parser.error(f"unknown step {', '.join(unknown)}; the steps are {', '.join(STEPS)}")
    signoff_run = Path(args.signoff_run)
    if not signoff_run.is_absolute():
        signoff_run = ROOT / signoff_run

    # a rows step without its run can't be done, so stop before any simulation
    if "rows" in steps and not (signoff_run / "vco" / "report.json").exists():
        print(f"datasheet: {signoff_run}/vco/report.json does not exist; run make signoff first, "
              "or give a finished signoff run folder", file=sys.stderr)
        return 1

    say(f"steps {', '.join(steps)}; runs go to {shown(OUT)}")
    failures: List[str] = []

    def guarded(step, action):
        try:
            action()
        except (DatasheetError, MeasureError, OSError) as error:
            failures.append(f"step {step}: {error}")
            say(f"step {step} failed: {error}")

    # model testbench, alone because it runs four ngspice at once
    if "model" in steps:
        guarded("model", step_model)
    if "sweep" in steps:
        guarded("sweep", step_sweep)

    # noise testbench, alone because it runs three at once
    if "noise" in steps:
        guarded("noise", step_noise)

    # single-thread runs, three at a time
    with ThreadPoolExecutor(WORKERS) as pool:
        finishers = []
        for step, start in (("points", run_points), ("kvco", run_kvco), ("modulation", run_modulation),
                            ("startup", run_startup)):
            if step in steps:
                finishers.append((step, start(pool)))
        for step, finish in finishers:
            guarded(step, finish)

    if "rows" in steps:
        guarded("rows", lambda: step_rows(signoff_run))

    # records and plots from every step's stored result
    results = {}
    for step in STEPS:
        try:
            results[step] = load_result(step)
        except DatasheetError as error:
            failures.append(str(error))
    DOC.mkdir(exist_ok=True)
    for plot, needs in ((plot_tuning, ("sweep", "points", "model")), (plot_kvco, ("sweep", "kvco")),
                        (plot_modulation, ("modulation", "kvco")), (plot_startup, ("startup",))):
        if not all(step in results for step in needs):
            failures.append(f"plot {plot.__name__[5:]}: no result of {', '.join(needs)}")
            continue
        try:
            for path in plot(results):
                say(f"wrote {shown(path)}, {path.stat().st_size // 1024} kB")
        except (DatasheetError, KeyError, ValueError) as error:
            failures.append(f"plot {plot.__name__[5:]}: {error}")
    compose(results, failures)

    failed = [run for step in results.values() for run in step[0] if run.error]
    for run in failed:
        say(f"run {run.ident} failed: {run.error}")
    for text in failures:
        say(f"failed: {text}")
    total = sum(1 for step in results.values() for _ in step[0])
    say(f"{total} runs recorded, {len(failed)} failed, {len(failures)} other failures")
    return 1 if failed or failures else 0


if __name__ == "__main__":
    sys.exit(main())
