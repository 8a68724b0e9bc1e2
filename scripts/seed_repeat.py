#!/usr/bin/env python3
"""Mismatch draw repeatability"""

# Runs the trim testbench's steady deck at code 8 under the kit's tt mismatch models,
# twice with seed 1 and once with seed 2, to show that separate ngspice runs with the
# same seed see the same mismatch sample.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from vcobench.simulate import Setting, steady_frequency  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ["vco_pair", "vco_varactor", "vco_bank", "vco_tail", "vco_bias", "vco_buffer"]
HEADER = f""".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch
.lib {MODELS}/cornerRES.lib res_typ_mismatch
.lib {MODELS}/cornerCAP.lib cap_typ_mismatch
.option seed={{seed}}
.temp 27
.param vdd=1.2
"""
SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
"""


def run(label: str, seed: int, work: Path) -> float:
    folder = work / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(HEADER.format(seed=seed))
    (folder / "cells.spice").write_text(
        "".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS)
    )
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = {
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SPICE_USERINIT_DIR": str(folder),
        "PDK": "ihp-sg13g2",
    }
    os.environ.update(environment)
    return steady_frequency(Setting(code=8))


def main() -> int:
    work = ROOT / "build" / "work" / "seed_repeat"
    runs = {"seed1_first": 1, "seed1_second": 1, "seed2": 2}

    # run the three draws one after another, since the environment is shared
    results = {}
    for label, seed in runs.items():
        print(f"running {label}", flush=True)
        results[label] = run(label, seed, work)
        print(f"{label}: f_ghz = {results[label]:.6f}", flush=True)

    same = results["seed1_first"] == results["seed1_second"]
    differs = results["seed2"] != results["seed1_first"]
    print(f"same seed repeats: {same}, other seed differs: {differs}")
    return 0 if same and differs else 1


if __name__ == "__main__":
    sys.exit(main())
