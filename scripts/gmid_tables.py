#!/usr/bin/env python3
# gm/ID tables for sg13_lv devices

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
SCRIPT_NAME = "scripts/gmid_tables.py"
KIT = "ihp-sg13g2"

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS = (0.13, 0.25, 0.5, 1.0)
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27},
    "ss_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 100},
    "ss_cold": {"mos": "mos_ss", "res": "res_bcs", "cap": "cap_bcs", "temp": -10},
}
WIDTH_UM = 10.0
FINGERS = 10
VDS = 0.6
RAIL = 1.2
VGS_STEPS = [round(0.2 + 0.01 * k, 3) for k in range(101)]
AC_FREQUENCY = 1e6
GMID_TARGETS = (6, 8, 10, 12, 14, 16, 18)

COLUMNS = (
    "vgs_v",
    "id_w_ua_um",
    "gm_id_per_v",
    "gm_w_us_um",
    "gds_id_per_v",
    "cgg_w_ff_um",
    "cdd_w_ff_um",
    "ft_ghz",
)
OP_PARAMETERS = ("gm", "gds", "cgg", "cgsol", "cgdol", "lp_cgbov", "cdd", "cjd")

GM_AC_TOLERANCE = 1e-3
GDS_AC_TOLERANCE = 1e-2
CGG_TOLERANCE = 1e-3
CDD_TOLERANCE = 0.1
GM_DIFFERENCE_TOLERANCE = 0.02
CHECK_GMID = 12.0


class TableError(Exception):
    pass


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def kit_path():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not (root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise TableError(f"kit {KIT} not found under {root.parent} (set PDK_ROOT)")
    return root


def corner_label(corner):
    setting = CORNERS[corner]
    return f"{corner} ({setting['mos']}, {setting['temp']} C)"


def table_name(device, length, corner):
    return f"{DEVICES[device]}_L{length:.2f}_{corner}.csv"


def find_length(text):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"length {text!r} is not a number")
    for length in LENGTHS:
        if abs(value - length) < 1e-6:
            return length
    choices = ", ".join(f"{length:g}" for length in LENGTHS)
    raise TableError(f"length {text} um is not swept (choose one of {choices})")


# Write decks

def write_spiceinit(work, kit):
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set rndseed=1",
    ]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi {osdi / (name + '.osdi')}")
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_text(device, corner, kit, stem):
    setting = CORNERS[corner]
    models = kit / "libs.tech" / "ngspice" / "models"
    subckt = DEVICES[device]
    count = len(LENGTHS)
    lines = [
        f"gm/ID sweep {subckt} {corner}",
        f".lib {models / 'cornerMOSlv.lib'} {setting['mos']}",
        f".lib {models / 'cornerRES.lib'} {setting['res']}",
        f".lib {models / 'cornerCAP.lib'} {setting['cap']}",
        f".temp {setting['temp']}",
        "",
    ]

    # Bias the devices
    if device == "nmos":
        rail = "0"
        gate_values = VGS_STEPS
        drain_voltage = VDS
    else:
        rail = "rail"
        lines.append(f"vrail rail 0 {RAIL}")
        gate_values = [round(RAIL - vgs, 3) for vgs in VGS_STEPS]
        drain_voltage = round(RAIL - VDS, 3)
    lines.append(f"vg g 0 dc {gate_values[0]} ac 0")
    for index, length in enumerate(LENGTHS, 1):
        lines += [
            f"vgate{index} g g{index} dc 0 ac 0",
            f"vdrain{index} d{index} 0 dc {drain_voltage} ac 0",
            f"xm{index} d{index} g{index} {rail} {rail} {subckt} "
            f"w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}",
        ]

    op_vectors = [f"i(vdrain{i})" for i in range(1, count + 1)]
    for i in range(1, count + 1):
        op_vectors += [f"@n.xm{i}.n{subckt}[{name}]" for name in OP_PARAMETERS]
    gate_vectors = []
    drain_vectors = []
    for i in range(1, count + 1):
        gate_vectors += [f"cgg{i}", f"gm{i}"]
        drain_vectors += [f"cdd{i}", f"gds{i}"]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        f"foreach gate {' '.join(f'{value:.3f}' for value in gate_values)}",
        "  alter vg dc=$gate",
        "",
        "  * solve the operating point",
        "  op",
        f"  wrdata {stem}_op.txt {' '.join(op_vectors)}",
        "",
        "  * drive the gate",
        "  alter vg acmag=1",
        f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
    ]
    for i in range(1, count + 1):
        lines += [
            f"  let cgg{i} = real(imag(i(vgate{i})) / (2 * pi * frequency))",
            f"  let gm{i} = real(real(i(vdrain{i})))",
        ]
    lines += [
        f"  wrdata {stem}_acg.txt {' '.join(gate_vectors)}",
        "  alter vg acmag=0",
        "",
        "  * drive the drains",
    ]
    lines += [f"  alter vdrain{i} acmag=1" for i in range(1, count + 1)]
    lines.append(f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
    for i in range(1, count + 1):
        lines += [
            f"  let cdd{i} = real(imag(i(vdrain{i})) / (2 * pi * frequency))",
            f"  let gds{i} = real(real(i(vdrain{i})))",
        ]
    lines += [
        f"  wrdata {stem}_acd.txt {' '.join(drain_vectors)}",
    ]
    lines += [f"  alter vdrain{i} acmag=0" for i in range(1, count + 1)]
    lines += [
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Run ngspice

def run_deck(device, corner, work, kit):
    stem = f"{DEVICES[device]}_{corner}"
    for suffix in ("_op.txt", "_acg.txt", "_acd.txt", ".log"):
        (work / (stem + suffix)).unlink(missing_ok=True)
    deck = work / f"{stem}.sp"
    deck.write_text(deck_text(device, corner, kit, stem))

    environment = dict(os.environ, PDK=KIT)
    started = time.monotonic()
    with open(work / f"{stem}.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=work,
            env=environment,
            stdout=log,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        )
    elapsed = time.monotonic() - started

    log_text = (work / f"{stem}.log").read_text(errors="replace")
    errors = [line.strip() for line in log_text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0:
        raise TableError(f"{stem}: ngspice exited with {result.returncode} (see {work / stem}.log)")
    if errors:
        raise TableError(f"{stem}: ngspice reported {errors[0]!r} (see {work / stem}.log)")

    data = {}
    for suffix in ("_op.txt", "_acg.txt", "_acd.txt"):
        data.update(read_wrdata(work / (stem + suffix)))
    return stem, data, elapsed


def read_wrdata(path):
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no data")
    columns = {}
    names = None
    rows = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            names = fields
            continue
        if names is None or len(values) != len(names):
            raise TableError(f"{path}:{number}: unparsed line")
        for name, value in zip(names, values):
            columns.setdefault(name, []).append(value)
        rows += 1
    if rows != len(VGS_STEPS):
        raise TableError(f"{path}: {rows} points instead of {len(VGS_STEPS)}")
    return {name: np.array(values) for name, values in columns.items()}


# Build tables

def op_value(data, device, index, name):
    return data[f"@n.xm{index}.n{DEVICES[device]}[{name}]"]


def build_table(device, data, index):
    subckt = DEVICES[device]
    drain_current = np.abs(data[f"i(vdrain{index})"])
    gm = op_value(data, device, index, "gm")
    gds = op_value(data, device, index, "gds")

    # Take both capacitances from the ac runs, because the reported PSP values
    # leave out the gate-bulk overlap and part of the short-channel drain charge.
    cgg = np.abs(data[f"cgg{index}"])
    cdd = np.abs(data[f"cdd{index}"])
    vgs = np.array(VGS_STEPS)

    table = {
        "vgs_v": vgs,
        "id_w_ua_um": drain_current / WIDTH_UM * 1e6,
        "gm_id_per_v": gm / drain_current,
        "gm_w_us_um": gm / WIDTH_UM * 1e6,
        "gds_id_per_v": gds / drain_current,
        "cgg_w_ff_um": cgg / WIDTH_UM * 1e15,
        "cdd_w_ff_um": cdd / WIDTH_UM * 1e15,
        "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
    }
    for name, values in table.items():
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise TableError(f"{subckt} L={LENGTHS[index - 1]:g} um: column {name} is empty or not finite")
    if np.any(gm <= 0) or np.any(drain_current <= 0):
        raise TableError(f"{subckt} L={LENGTHS[index - 1]:g} um: gm or ID is not positive")
    return table


def check_small_signal(device, data, index, table):
    def op(name):
        return op_value(data, device, index, name)

    drain_current = np.abs(data[f"i(vdrain{index})"])
    gm = op("gm")
    gds = op("gds")
    gm_ac = np.abs(data[f"gm{index}"])
    gds_ac = np.abs(data[f"gds{index}"])
    cgg_ac = np.abs(data[f"cgg{index}"])
    cdd_ac = np.abs(data[f"cdd{index}"])

    # Add the gate-bulk overlap, which PSP leaves out of its reported cgg
    cgg_op = op("cgg") + op("cgsol") + op("cgdol") + FINGERS * op("lp_cgbov")
    cdd_op = op("cdd") + op("cgdol") + op("cjd")

    # Compare gm with dID/dVGS near the check point
    vgs = np.array(VGS_STEPS)
    gm_id = table["gm_id_per_v"]
    k = int(np.argmin(np.abs(gm_id[1:-1] - CHECK_GMID))) + 1
    slope = (drain_current[k + 1] - drain_current[k - 1]) / (vgs[k + 1] - vgs[k - 1])
    difference = slope / gm[k] - 1

    deviations = {
        "gm": np.max(np.abs(gm_ac / gm - 1)),
        "gds": np.max(np.abs(gds_ac / gds - 1)),
        "cgg": np.max(np.abs(cgg_ac / cgg_op - 1)),
    }
    deviations["cdd"] = np.max(np.abs(cdd_op / cdd_ac - 1))

    label = f"{DEVICES[device]} L={LENGTHS[index - 1]:.2f}"
    print(f"  {label}: VGS={vgs[k]:.2f} V gm={gm[k] * 1e3:.4f} mS, "
          f"dID/dVGS={slope * 1e3:.4f} mS ({difference * 100:+.2f} %), "
          f"Cgg ac={cgg_ac[k] * 1e15:.2f} fF op={cgg_op[k] * 1e15:.2f} fF, "
          f"Cdd ac={cdd_ac[k] * 1e15:.2f} fF op={cdd_op[k] * 1e15:.2f} fF")
    print(f"  {label}: worst ac against op over the sweep: "
          f"gm {deviations['gm'] * 100:.3f} %, gds {deviations['gds'] * 100:.3f} %, "
          f"Cgg {deviations['cgg'] * 100:.3f} %, Cdd {deviations['cdd'] * 100:.1f} %")

    failures = []
    if abs(difference) > GM_DIFFERENCE_TOLERANCE:
        failures.append(f"{label}: gm differs from dID/dVGS by {difference * 100:.2f} %")
    if deviations["gm"] > GM_AC_TOLERANCE:
        failures.append(f"{label}: ac gm differs from op gm by {deviations['gm'] * 100:.3f} %")
    if deviations["gds"] > GDS_AC_TOLERANCE:
        failures.append(f"{label}: ac gds differs from op gds by {deviations['gds'] * 100:.3f} %")
    if deviations["cgg"] > CGG_TOLERANCE:
        failures.append(f"{label}: ac Cgg differs from op Cgg by {deviations['cgg'] * 100:.3f} %")

    # Hold Cdd only loosely, because the csd that PSP reports at short L
    # disagrees with its own ac Jacobian by a few percent of Cdd.
    if deviations["cdd"] > CDD_TOLERANCE:
        failures.append(f"{label}: ac Cdd differs from op Cdd by {deviations['cdd'] * 100:.1f} %")
    return failures


# Write and read tables

def header_lines(device, length, corner):
    return [
        f"# generated by {SCRIPT_NAME}, corner {corner_label(corner)}",
        f"# device {DEVICES[device]}, W = {WIDTH_UM:g} um in ng = {FINGERS}, L = {length:g} um, "
        f"|VDS| = {VDS} V, source and bulk at the rail",
        "# pmos voltages and currents are magnitudes",
        "# Cgg and Cdd are terminal capacitances with the other terminals at ac ground",
    ]


def write_table(path, device, length, corner, table):
    lines = header_lines(device, length, corner)
    lines.append(",".join(COLUMNS))
    for k in range(len(table["vgs_v"])):
        lines.append(",".join(f"{table[name][k]:.6g}" for name in COLUMNS))
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    if not path.is_file():
        raise TableError(f"table {path} not found (build the tables with "
                         f"python3 {SCRIPT_NAME})")
    rows = []
    header = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(",")
        if header is None:
            if tuple(fields) != COLUMNS:
                raise TableError(f"{path}:{number}: unexpected column header")
            header = fields
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS):
            raise TableError(f"{path}:{number}: unparsed line")
        rows.append(values)
    if not rows:
        raise TableError(f"{path}: table is empty")
    array = np.array(rows)
    return {name: array[:, i] for i, name in enumerate(COLUMNS)}


def interpolate(table, column, target):
    values = table[column]

    # Stay on the branch above the gm/ID peak
    start = int(np.argmax(values)) if column == "gm_id_per_v" else 0

    for k in range(start, len(values) - 1):
        low, high = values[k], values[k + 1]
        if not min(low, high) <= target <= max(low, high):
            continue
        fraction = 0.0 if high == low else (target - low) / (high - low)
        return {name: table[name][k] + fraction * (table[name][k + 1] - table[name][k])
                for name in COLUMNS}
    return None


def three_digits(value):
    decimals = max(0, 2 - int(math.floor(math.log10(abs(value))))) if value else 2
    return f"{value:.{decimals}f}"


def write_summary(path, tables):
    corners = ", ".join(corner_label(corner) for corner in CORNERS)
    lines = [
        f"<!-- generated by {SCRIPT_NAME} from corners {corners} -->",
        "",
        "# gm/ID summary for sg13_lv devices",
        "",
        f"Every row is interpolated from the swept tables of a device with W = {WIDTH_UM:g} um "
        f"in ng = {FINGERS} fingers at |VDS| = {VDS} V, with source and bulk at the rail. "
        "The pmos voltages and currents are magnitudes. Cgg and Cdd are terminal capacitances "
        "with the other terminals at ac ground, so Cdd contains the drain junction, the "
        "gate-drain overlap and the intrinsic part. An entry of n/a means that the sweep of "
        "|VGS| from 0.2 V to 1.2 V does not reach that gm/ID.",
    ]
    for device in DEVICES:
        for corner in CORNERS:
            lines += [
                "",
                f"## {DEVICES[device]}, {corner_label(corner)}",
                "",
                "| L (um) | gm/ID (1/V) | ID/W (uA/um) | gm/W (uS/um) | fT (GHz) "
                "| Cgg/W (fF/um) | Cdd/W (fF/um) | VGS (V) |",
                "| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
            ]
            for length in LENGTHS:
                table = tables[(device, length, corner)]
                for target in GMID_TARGETS:
                    row = interpolate(table, "gm_id_per_v", target)
                    if row is None:
                        cells = ["n/a"] * 6
                    else:
                        cells = [
                            three_digits(row['id_w_ua_um']),
                            three_digits(row['gm_w_us_um']),
                            three_digits(row['ft_ghz']),
                            f"{row['cgg_w_ff_um']:.3f}",
                            f"{row['cdd_w_ff_um']:.3f}",
                            f"{row['vgs_v']:.3f}",
                        ]
                    lines.append(f"| {length:g} | {target} | " + " | ".join(cells) + " |")
    path.write_text("\n".join(lines) + "\n")


# Run commands

def build(arguments):
    kit = kit_path()
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    work = Path(arguments.work).resolve()
    out = Path(arguments.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work, kit)

    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    print(f"sweeping {len(jobs)} decks in {work} with {arguments.jobs} ngspice runs at a time")

    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_deck, device, corner, work, kit): (device, corner)
                   for device, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            device, corner = futures[future]
            try:
                stem, data, elapsed = future.result()
            except TableError as error:
                print(f"FAIL {error}")
                failures.append(str(error))
                continue
            print(f"{stem}: {len(VGS_STEPS)} points at {len(LENGTHS)} lengths in {elapsed:.1f} s")
            results[(device, corner)] = data

    # Check each table
    tables = {}
    for device, corner in jobs:
        if (device, corner) not in results:
            continue
        data = results[(device, corner)]
        print(f"checking {DEVICES[device]} {corner}")
        for index, length in enumerate(LENGTHS, 1):
            try:
                table = build_table(device, data, index)
            except TableError as error:
                print(f"FAIL {error}")
                failures.append(str(error))
                continue
            problems = check_small_signal(device, data, index, table)
            for problem in problems:
                print(f"FAIL {problem}")
            failures += problems
            tables[(device, length, corner)] = table

    if failures:
        print(f"{len(failures)} failures, no tables written", file=sys.stderr)
        return 1

    # Write the tables and the summary
    for (device, length, corner), table in tables.items():
        write_table(out / table_name(device, length, corner), device, length, corner, table)
    summary = out / "gmid_summary.md"
    write_summary(summary, tables)
    print(f"wrote {len(tables)} tables and {summary.name} to {out}")
    return 0


def lookup(arguments):
    length = find_length(arguments.length)
    path = Path(arguments.out).resolve() / table_name(arguments.device, length, arguments.corner)
    table = read_table(path)

    if arguments.gmid is not None:
        column, target, label = "gm_id_per_v", arguments.gmid, f"gm/ID = {arguments.gmid:g} 1/V"
    else:
        column, target, label = "id_w_ua_um", arguments.idw, f"ID/W = {arguments.idw:g} uA/um"
    row = interpolate(table, column, target)
    if row is None:
        values = table[column]
        raise TableError(f"{label} is outside {path.name} "
                         f"(range {values.min():.4g} to {values.max():.4g})")

    print(f"{DEVICES[arguments.device]} L = {length:g} um, {corner_label(arguments.corner)}, {label}")
    print(f"  VGS     {row['vgs_v']:10.4f} V")
    print(f"  ID/W    {row['id_w_ua_um']:10.4g} uA/um")
    print(f"  gm/ID   {row['gm_id_per_v']:10.4g} 1/V")
    print(f"  gm/W    {row['gm_w_us_um']:10.4g} uS/um")
    print(f"  gds/ID  {row['gds_id_per_v']:10.4g} 1/V")
    print(f"  Cgg/W   {row['cgg_w_ff_um']:10.4g} fF/um")
    print(f"  Cdd/W   {row['cdd_w_ff_um']:10.4g} fF/um")
    print(f"  fT      {row['ft_ghz']:10.4g} GHz")

    # Scale to a drain current
    if arguments.id_ua is not None:
        width = arguments.id_ua / row["id_w_ua_um"]
        print(f"at ID = {arguments.id_ua:g} uA")
        print(f"  W       {width:10.4g} um")
        print(f"  gm      {row['gm_id_per_v'] * arguments.id_ua / 1e3:10.4g} mS")
        print(f"  gds     {row['gds_id_per_v'] * arguments.id_ua:10.4g} uS")
        print(f"  Cgg     {row['cgg_w_ff_um'] * width:10.4g} fF")
        print(f"  Cdd     {row['cdd_w_ff_um'] * width:10.4g} fF")
    return 0


def parse_arguments(argv):
    if not argv or argv[0].startswith("-") and argv[0] not in ("-h", "--help"):
        argv = ["build"] + list(argv)

    parser = argparse.ArgumentParser(description="Build and read gm/ID tables of the sg13_lv devices.")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="sweep the devices and write the tables (default)")
    build_parser.add_argument("--out", default=str(REPO / "build" / "gmid"), help="table folder")
    build_parser.add_argument("--work", default=str(REPO / "build" / "work" / "gmid"),
                              help="folder for decks and ngspice output")
    build_parser.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                              help="ngspice runs at a time")

    lookup_parser = commands.add_parser("lookup", help="interpolate a row from the built tables")
    lookup_parser.add_argument("device", choices=tuple(DEVICES))
    lookup_parser.add_argument("length", help="channel length in um")
    lookup_parser.add_argument("corner", choices=tuple(CORNERS))
    target = lookup_parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--gmid", type=positive, help="gm/ID in 1/V")
    target.add_argument("--idw", type=positive, help="current density in uA/um")
    lookup_parser.add_argument("--id-ua", type=positive, help="drain current in uA to size a device for")
    lookup_parser.add_argument("--out", default=str(REPO / "build" / "gmid"), help="table folder")

    return parser.parse_args(argv)


def main(argv):
    arguments = parse_arguments(argv)
    try:
        if arguments.command == "lookup":
            return lookup(arguments)
        return build(arguments)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
