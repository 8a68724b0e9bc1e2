"""Steady VCO runs"""

import os
import re
import subprocess
from dataclasses import dataclass
from typing import Dict, Optional, Set

from vcobench.measure import MeasureError, figure

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# settled run of 30 ns, frequency from 20 rising crossings of outp minus outn after 20 ns
STEADY = """save outp outn
tran 2p 30n 0 2p
let outd = v(outp) - v(outn)
meas tran tstart when outd=0 rise=1 td=20n
meas tran tstop when outd=0 rise=21 td=20n
let f_ghz = 20 / (tstop - tstart) / 1e9
echo "f_ghz = $&f_ghz"
"""

DECK = """steady run {label}
.include {header}
{temperature}
.include {netlist}
.include {root}/spice/vco_core.spice
.include {root}/benches/vco_fixture.spice

.param vsup={vsup}
.param vc={vcont}
.param b3={b3} b2={b2} b1={b1} b0={b0}
Ven enin 0 {{vsup}}
Ikick tankn tankp pulse(0 1u 0 10p 10p 0.48n 1)

* chgtol: the non-quasi-static charges of the RF bank switches otherwise take ten times the steps
.option method=gear reltol=1e-4 chgtol=1e-13
.control
set num_threads=1
{steady}.endc
.end
"""

_TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class SimulationError(RuntimeError):
    """An ngspice run that failed or gave no frequency."""


@dataclass
class Setting:
    code: int
    vcont: float = 0.6
    vdd: Optional[float] = None
    temp: Optional[float] = None

    def label(self) -> str:
        parts = [f"code{self.code}", f"vc{self.vcont:g}"]
        if self.vdd is not None:
            parts.append(f"vdd{self.vdd:g}")
        if self.temp is not None:
            parts.append(f"t{self.temp:g}")
        return "_".join(parts)


def code_bits(code: int) -> Dict[str, int]:
    """The band code as the decks' parameters b3 to b0."""
    return {f"b{bit}": (code >> bit) & 1 for bit in range(4)}


def temperatures(log: str) -> Set[float]:
    """Every temperature that an ngspice log says it ran at."""
    return {float(value) for value in _TEMPERATURE.findall(log)}


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this testbench through signoff")
    return value


def steady_frequency(setting: Setting) -> float:
    """Frequency in GHz of one settled run at the corner that signoff set."""
    if not 0 <= setting.code <= 15:
        raise ValueError(f"code {setting.code} is outside 0 to 15")
    label = setting.label()

    # write the deck
    deck = DECK.format(
        label=label,
        header=environment("SIGNOFF_HEADER"),
        netlist=environment("SIGNOFF_NETLIST"),
        root=ROOT,
        temperature="" if setting.temp is None else f".temp {setting.temp:g}",
        vsup="{vdd}" if setting.vdd is None else f"{setting.vdd:g}",
        vcont=f"{setting.vcont:g}",
        steady=STEADY, **code_bits(setting.code),
    )
    text = run_deck(deck, label, setting.temp)

    try:
        return figure(text, "f_ghz")
    except MeasureError as error:
        raise SimulationError(f"{label}: {error}") from None


def run_deck(deck: str, label: str, temp: Optional[float] = None, true_op: bool = False) -> str:
    """Run one deck in $SIGNOFF_DIR and return its log; SimulationError if ngspice failed.

    With true_op, an operating point that fell back to a transient one fails as well.
    """
    folder = environment("SIGNOFF_DIR")
    path = os.path.join(folder, f"{label}.sp")
    with open(path, "w") as stream:
        stream.write(deck)

    # run ngspice
    log_path = os.path.join(folder, f"{label}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT
        )
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or "\nError" in text or text.startswith("Error"):
        raise SimulationError(f"ngspice failed on {label}, see {log_path}")

    # check the temperature it ran at
    if temp is not None:
        ran_at = temperatures(text)
        if ran_at != {float(temp)}:
            raise SimulationError(f"{label} ran at {sorted(ran_at)} C, not {temp} C")
    if true_op and "Transient op" in text:
        raise SimulationError(f"{label}: the operating point fell back to a transient one")
    return text
