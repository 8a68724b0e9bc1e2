#!/usr/bin/env python3
"""Crossing corners of the whole VCO"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name, process, vdd, temperature, passives
CORNERS = (
    ("ss_cold_wcs", "ss", 1.14, -10, "wcs"),
    ("ff_cold_bcs", "ff", 1.26, -10, "bcs"),
    ("ff_hot_low_bcs", "ff", 1.14, 100, "bcs"),
    ("ff_hot_low_wcs", "ff", 1.14, 100, "wcs"),
    ("ss_hot_bcs", "ss", 1.14, 100, "bcs"),
    ("tt_bcs", "tt", 1.2, 27, "bcs"),
    ("tt_wcs", "tt", 1.2, 27, "wcs"),
)
BENCHES = ("osc", "band", "startup", "pushing", "kvco", "trim", "tuning")

_SECTION = re.compile(r"^\[\[?(\w+)\]?\]\s*$")
_FIGURE = re.compile(r"^(\w+) (\w+): (.*)$")


def sections(text):
    """Split a TOML file into (header, body) pairs at each table header."""
    parts, header, lines = [], None, []
    for line in text.splitlines():
        if _SECTION.match(line):
            parts.append((header, lines))
            header, lines = line.strip(), []
        lines.append(line)
    parts.append((header, lines))
    return parts


def write_config(path):
    """The configuration of the whole VCO with the crossing corners and benches only."""
    source = (ROOT / "signoff" / "vco.toml").read_text()
    out = ['kind = "models"', 'kit = "ihp-sg13g2"', "",
           "[models]", 'no_liberty = "the crossings judge transistor benches only"', ""]

    # keep the library, the layout keys and the chosen benches
    for header, lines in sections(source):
        body = "\n".join(lines).strip()
        if header in ("[library]", "[[cell]]", "[spice]"):
            out += [body, ""]
        elif header == "[[bench]]":
            name = re.search(r'^name = "(\w+)"', body, re.M)
            if name and name.group(1) in BENCHES:
                out += [body, ""]

    for name, process, vdd, temp, passives in CORNERS:
        out += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"',
                f'hbt = "{passives}"', ""]
    path.write_text("\n".join(out))


def run(config, bench, corner, logs):
    log = logs / f"{bench}.{corner}.log"
    with open(log, "w") as stream:
        status = subprocess.run(
            ["signoff", "sim", str(config), bench, "--corner", corner,
             "--out", str(logs.parent / "runs" / f"{bench}.{corner}")],
            cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    figures = ""
    for line in log.read_text().splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) == bench:
            figures = match.group(3)
    return bench, corner, status, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=[corner[0] for corner in CORNERS])
    args = parser.parse_args()

    # write the configuration beside the build
    folder = ROOT / "build" / "crossings"
    logs = folder / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    config = folder / "vco_crossings.toml"
    write_config(config)
    config = config.relative_to(ROOT)

    # run every bench at every crossing, longest first
    jobs = [(bench, corner) for bench in reversed(args.bench or BENCHES)
            for corner in (args.corner or [corner[0] for corner in CORNERS])]
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run, config, bench, corner, logs) for bench, corner in jobs]
        for future in concurrent.futures.as_completed(futures):
            bench, corner, status, figures = future.result()
            failed += status != 0 or not figures
            print(f"{bench} {corner}: {figures or 'no figures'}"
                  + ("" if status == 0 else f" (exit {status})"), flush=True)

    print(f"crossings: {len(jobs) - failed} of {len(jobs)} runs gave figures; logs in {logs}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
