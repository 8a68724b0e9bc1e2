"""Driven runs for the model tables"""

import cmath
import math
import os
from dataclasses import dataclass
from typing import Dict

from vcobench import tables
from vcobench.simulate import ROOT, code_bits, environment, run_deck

# vco_core instances of each isolated block; the bias generator feeds the varactor gates
BLOCKS = {
    "varactor": ("XVAR", "XBIAS"),
    "bank": ("XBANK",),
}
# instances whose tank current makes the core term: the pair, the buffer input and the bus
CORE = ("XPAIR", "XBUF", "XCWP", "XCWN")

# settling before the window, then whole periods of measurement
SETTLE_PERIODS = 10
WINDOW_PERIODS = 10
# periods over which the common-mode drive of an isolated block rises
RAMP_PERIODS = 5

CONTROL = """
* chgtol: the non-quasi-static charges of the RF bank switches otherwise take ten times the steps
.option method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{save}
tran 2p {stop:.6g} 0 2p
{lets}
wrdata {label}.txt {columns}
.endc
.end
"""

# whole core on the coil, its differential voltage forced and its common mode left free
TANK = """driven tank {label}
.include {header}
.include {netlist}
.include {variant}
.include {root}/benches/vco_fixture.spice

.param vsup={{vdd}}
.param vc={vcont}
.param b3={b3} b2={b2} b1={b1} b0={b0}
Ven enin 0 {{vsup}}

* force the differential tank voltage; 1 mohm breaks the loop of the source with the coil
Vdrive tankp tankd sin(0 {amplitude:.6g} {freq:.9g})
Rdrive tankd tankn 1m
""" + CONTROL

# one block driven with the tank's differential fundamental and common-mode second harmonic
BLOCK = """driven {block} {label}
.include {header}
.include {netlist}
.include {variant}
.include {root}/benches/vco_sources.spice

.param vsup={{vdd}}
.param vc={vcont}
.param b3={b3} b2={b2} b1={b1} b0={b0}
Ven enin 0 {{vsup}}
XDUT tankp tankn outp outn iref vcont en trim3 trim2 trim1 trim0 vdd 0 vco_core

* drive the tank ports about the coil's centre tap; the common mode rises slowly, because
* a step would leave its charge on the gate coupling capacitors for microseconds
Bcm cm vdd v = {common:.6g}*sin({omega2:.9g}*time + {phase:.6g})*min(1, time/{ramp:.6g})
Vtp tankp cm sin(0 {half:.6g} {freq:.9g})
Vtn tankn cm sin(0 {minus:.6g} {freq:.9g})

* hold the divider inputs, which the buffer no longer drives, so that the operating point solves
ROP outp vdd 1g
RON outn vdd 1g
""" + CONTROL


@dataclass
class Point:
    block: str
    amplitude: float
    freq: float
    vcont: float = 0.6
    code: int = 8
    common: complex = 0j

    def label(self) -> str:
        return (f"{self.block}_a{self.amplitude * 1000:.0f}m_f{self.freq / 1e6:.1f}M"
                f"_vc{self.vcont:.2f}_code{self.code}")


def write_variants() -> Dict[str, str]:
    """vco_core copies for the driven runs, written into $SIGNOFF_DIR."""
    folder = environment("SIGNOFF_DIR")
    with open(os.path.join(ROOT, "spice", "vco_core.spice")) as stream:
        core = stream.read()
    texts = {block: tables.keep_instances(core, names) for block, names in BLOCKS.items()}
    texts["tank"] = tables.sense_instances(core, CORE)
    paths = {}
    for block, text in texts.items():
        path = os.path.join(folder, f"vco_core_{block}.spice")
        with open(path, "w") as stream:
            stream.write(text)
        paths[block] = path
    return paths


def run(point: Point, variants: Dict[str, str]) -> Dict:
    """Run one driven point and return its columns and the start of its window."""
    folder = environment("SIGNOFF_DIR")
    label = point.label()
    start = SETTLE_PERIODS / point.freq
    stop = (SETTLE_PERIODS + WINDOW_PERIODS + 0.5) / point.freq
    values = dict(
        block=point.block, label=label, root=ROOT, stop=stop,
        header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
        variant=variants[point.block], vcont=f"{point.vcont:g}",
        **code_bits(point.code),
        amplitude=point.amplitude, freq=point.freq,
    )

    # the whole tank, or one block
    if point.block == "tank":
        deck = TANK.format(
            save="save vdrive#branch v.xdut.vsensep#branch v.xdut.vsensen#branch "
                 "tankp tankn vdd#branch outp outn iref",
            lets="let into_p = -i(vdrive)\nlet into_n = i(vdrive)\n"
                 "let core_p = i(v.xdut.vsensep)\nlet core_n = i(v.xdut.vsensen)\n"
                 "let common = (v(tankp) + v(tankn))/2\nlet supply = -i(vdd)\nlet ref = v(iref)",
            columns="into_p into_n core_p core_n common supply outp outn ref",
            **values,
        )
    else:
        deck = BLOCK.format(
            save="save vtp#branch vtn#branch",
            lets="let into_p = -i(vtp)\nlet into_n = -i(vtn)",
            columns="into_p into_n",
            half=point.amplitude / 2, minus=-point.amplitude / 2,
            common=abs(point.common), phase=cmath.phase(point.common),
            omega2=4 * math.pi * point.freq, ramp=RAMP_PERIODS / point.freq,
            **values,
        )

    run_deck(deck, label, true_op=True)
    columns = tables.read_columns(os.path.join(folder, f"{label}.txt"))
    return {"columns": columns, "start": start}


def window(result: Dict, point: Point, into_p: str = "into_p", into_n: str = "into_n") -> tables.Drive:
    """Per-side admittance of the chosen current pair over the run's window."""
    columns = result["columns"]
    for name in (into_p, into_n):
        if name not in columns:
            raise tables.MeasureError(f"{point.label()} has no column {name}")
    pair = {"time": columns["time"], "into_p": columns[into_p], "into_n": columns[into_n]}
    return tables.drive(pair, point.amplitude, point.freq, result["start"],
                        WINDOW_PERIODS)
