"""Band bank unit Q"""

from __future__ import annotations

import math
from typing import Dict, List, Tuple

from vcobench.bank_units import GROUPS, IMAGE, SENSED_CELL, TANK, WEIGHTS, Bank, NetlistError
from vcobench.measure import MeasureError, figure

FREQ_HZ = 2.5e9
CODES = (0,) + WEIGHTS
# deck nodes of the bank's ports
PORTS = {"tankp": "tankp", "tankn": "tankn", "trim3": "trim3", "trim2": "trim2",
         "trim1": "trim1", "trim0": "trim0", "vdd": "vdd", "vss": "0"}

DECK = """bank unit Q on sense ports {label}
.include {header}
.include {netlist}
.include {sensed}

.param code=0
.param bit0={{floor(code/1)-2*floor(code/2)}}
.param bit1={{floor(code/2)-2*floor(code/4)}}
.param bit2={{floor(code/4)-2*floor(code/8)}}
.param bit3={{floor(code/8)-2*floor(code/16)}}

* drive the tank differentially from vdd
Vdd vdd 0 {{vdd}}
Vtp tankp vdd dc 0 ac 0.5
Vtn tankn vdd dc 0 ac 0.5 180

* drive the trim pins
Vb3 pin3 0 {{bit3*vdd}}
Vb2 pin2 0 {{bit2*vdd}}
Vb1 pin1 0 {{bit1*vdd}}
Vb0 pin0 0 {{bit0*vdd}}
R3 pin3 trim3 1k
R2 pin2 trim2 1k
R1 pin1 trim1 1k
R0 pin0 trim0 1k

* place the bank
Xdut {nodes}
+ {cell}

* sense each unit's tank current
{senses}

.control
set num_threads=1
foreach code {codes}
  echo "code $code"
  alterparam code=$code
  reset
  destroy all
  ac lin 1 {freq:g} {freq:g}
{prints}
end
.endc
.end
"""

Runs = Dict[int, Tuple[complex, Dict[str, complex]]]


def unit_deck(bank: Bank, label: str, header: str, netlist: str, sensed: str) -> str:
    """An AC deck that prints the tank voltage and every sense current at each code."""
    ports = bank.cell.ports
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f".subckt {bank.cell.name} has ports {' '.join(ports)}, "
                           f"not {' '.join(PORTS)}")
    senses = bank.sense_nodes()
    nodes = [PORTS[port] for port in ports] + senses
    wrapped = "\n+ ".join(" ".join(nodes[start:start + 8]) for start in range(0, len(nodes), 8))

    # print the complex tank voltage and sense currents
    prints: List[str] = []
    probes = [("vd", "v(tankp) - v(tankn)")] + [(sense, f"i(v{sense})") for sense in senses]
    for name, probe in probes:
        for part in ("real", "imag"):
            prints.append(f"  let value = {part}({probe})")
            prints.append(f'  echo "code{{$code}}_{name}_{part[:2]} = $&value"')

    sources = []
    for index, unit in enumerate(bank.units):
        for tank in TANK:
            sense = unit.sense(index, tank)
            sources.append(f"V{sense} {tank} {sense} dc 0")
    return DECK.format(label=label, header=header, netlist=netlist, sensed=sensed,
                       nodes=wrapped, cell=SENSED_CELL, senses="\n".join(sources),
                       codes=" ".join(str(code) for code in CODES), freq=FREQ_HZ,
                       prints="\n".join(prints))


def read_runs(text: str, bank: Bank) -> Runs:
    """Tank voltage and sense currents at each code from the deck's log."""
    runs: Runs = {}
    for code in CODES:
        def phasor(name: str) -> complex:
            return complex(figure(text, f"code{code}_{name}_re"),
                           figure(text, f"code{code}_{name}_im"))

        runs[code] = (phasor("vd"), {sense: phasor(sense) for sense in bank.sense_nodes()})
    return runs


# arithmetic

def side_admittance(current_p: complex, current_n: complex, voltage: complex) -> complex:
    """Admittance per side of a balanced element driven by voltage across the tank."""
    if voltage == 0:
        raise MeasureError("the tank voltage is zero")
    return (current_p - current_n) / voltage


def quality(what: str, admittance: complex) -> float:
    """Im(Y)/Re(Y); MeasureError for an admittance without loss or not capacitive."""
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise MeasureError(f"{what}: admittance {admittance} is not finite")
    if admittance.real <= 0:
        raise MeasureError(f"{what}: conductance {admittance.real:.6g} S is not positive")
    if admittance.imag <= 0:
        raise MeasureError(f"{what}: susceptance {admittance.imag:.6g} S is not capacitive")
    return admittance.imag / admittance.real


def unit_ff(admittance: complex, units: int, freq_hz: float = FREQ_HZ) -> float:
    """Capacitance per side of one unit, in fF."""
    return admittance.imag / (2 * math.pi * freq_hz) / units * 1e15


def group_admittance(bank: Bank, runs: Runs, group: str, code: int) -> complex:
    """Admittance per side of every unit of a group together at one code."""
    if code not in runs:
        raise MeasureError(f"no run at code {code}")
    voltage, currents = runs[code]
    total = 0j
    for index in bank.group(group):
        unit = bank.units[index]
        try:
            pair = [currents[unit.sense(index, tank)] for tank in TANK]
        except KeyError as error:
            raise MeasureError(f"no current for sense port {error} at code {code}") from None
        total += side_admittance(pair[0], pair[1], voltage)
    return total


def bank_figures(bank: Bank, runs: Runs) -> Dict[str, float]:
    """On-state and off-state Q and capacitance of each bit and of the image unit."""
    figures: Dict[str, float] = {}
    states: List[float] = []
    for weight in WEIGHTS:
        group = f"bit{weight}"
        on = group_admittance(bank, runs, group, weight)
        off = group_admittance(bank, runs, group, 0)
        figures[f"q_on_{group}"] = quality(f"{group} on", on)
        figures[f"q_off_{group}"] = quality(f"{group} off", off)
        step = on - off
        if step.real == 0:
            raise MeasureError(f"{group} adds no conductance when on")
        figures[f"q_delta_{group}"] = step.imag / step.real
        figures[f"c_on_{group}_ff"] = unit_ff(on, weight)
        figures[f"c_off_{group}_ff"] = unit_ff(off, weight)
        states += [figures[f"q_on_{group}"], figures[f"q_off_{group}"]]

    # the image unit is off at every code
    if bank.group(IMAGE):
        image = [quality(f"image at code {code}", group_admittance(bank, runs, IMAGE, code))
                 for code in sorted(runs)]
        figures["q_off_image"] = min(image)
        figures["c_off_image_ff"] = unit_ff(group_admittance(bank, runs, IMAGE, 0), 1)
        states.append(figures["q_off_image"])

    figures["q_state_min"] = min(states)
    return figures


def describe(bank: Bank) -> List[str]:
    """One line for each group of units, as found in the netlist."""
    lines = []
    for group in GROUPS:
        members = [bank.units[index] for index in bank.group(group)]
        if not members:
            lines.append(f"{group}: no units")
            continue
        switches = sum(len(unit.switches) for unit in members)
        caps = {tank: sum(len(unit.capacitors[tank]) for unit in members) for tank in TANK}
        lines.append(f"{group}: {plural(len(members), 'unit')}, {plural(switches, 'switch')}, "
                     f"{plural(caps['tankp'], 'capacitor')} on tankp and {caps['tankn']} on tankn")
    for name in bank.strays:
        lines.append(f"note: {name} joins the tank to a net without a bank switch and is "
                     "not judged")
    return lines



def plural(count: int, noun: str) -> str:
    if count == 1:
        return f"1 {noun}"
    return f"{count} {noun}es" if noun.endswith("ch") else f"{count} {noun}s"
