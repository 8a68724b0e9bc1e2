"""Band bank units and their sense ports"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from typing import Callable, Dict, List, Optional, Set, Tuple

CELL = "vco_bank"
SENSED_CELL = "vco_bank_sensed"
TANK = ("tankp", "tankn")
SIDE = {"tankp": "p", "tankn": "n"}
ENABLES = {"en0": 1, "en1": 2, "en2": 4, "en3": 8}
OFF_GATE = "vss"
WEIGHTS = (1, 2, 4, 8)
IMAGE = "image"
GROUPS = tuple(f"bit{weight}" for weight in WEIGHTS) + (IMAGE,)
CAPACITOR = "cap_cmim"
SWITCH_MODELS = ("sg13_lv_nmos",)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
WIRE = "rwire"
GROUND = "0"

# nodes of each element kind by its first letter; X instances are read up to their model
_NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
               "w": 2, "e": 4, "g": 4, "m": 4, "s": 4, "k": 0}
_SPACED_EQUALS = re.compile(r"\s*=\s*")
_INLINE_COMMENT = re.compile(r"(\s\$|;).*$")


class NetlistError(ValueError):
    """A netlist that cannot be read, or a bank whose units are not as drawn."""


@dataclass
class Element:
    name: str
    nodes: List[str]
    rest: List[str]

    @property
    def letter(self) -> str:
        return self.name[0].lower()

    @property
    def model(self) -> str:
        return self.rest[0].lower() if self.letter == "x" and self.rest else ""

    @property
    def is_wire(self) -> bool:
        return self.letter == "r" and self.name.lower().startswith(WIRE)

    def parameter(self, key: str) -> Optional[str]:
        for word in self.rest:
            name, _, text = word.partition("=")
            if name.lower() == key and text:
                return text
        return None

    def line(self, nodes: Optional[List[str]] = None) -> str:
        return " ".join([self.name, *(self.nodes if nodes is None else nodes), *self.rest])


@dataclass
class Subcircuit:
    name: str
    ports: List[str]
    parameters: List[str]
    elements: List[Element] = field(default_factory=list)
    controls: List[str] = field(default_factory=list)


@dataclass
class Unit:
    group: str
    switches: List[str]
    capacitors: Dict[str, List[str]]
    nets: Set[str]

    def sense(self, index: int, side: str) -> str:
        return f"sense{index}{SIDE[side]}"


@dataclass
class Bank:
    cell: Subcircuit
    units: List[Unit]
    # (element index, node index) moved onto the sense node of (unit index, tank net)
    moves: Dict[Tuple[int, int], Tuple[int, str]]
    strays: List[str]

    def group(self, name: str) -> List[int]:
        return [index for index, unit in enumerate(self.units) if unit.group == name]

    def sense_nodes(self) -> List[str]:
        return [unit.sense(index, side) for index, unit in enumerate(self.units) for side in TANK]


# reading

def logical_lines(text: str) -> List[str]:
    """Netlist lines with comments dropped and continuations joined."""
    lines: List[str] = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = _INLINE_COMMENT.sub("", stripped).strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        elif stripped:
            lines.append(stripped)
    return lines


def parse_element(line: str) -> Element:
    words = _SPACED_EQUALS.sub("=", line).split()
    name = words[0]
    letter = name[0].lower()
    if letter == "x":
        end = next((index for index, word in enumerate(words)
                    if "=" in word or word.lower() == "params:"), len(words))
        if end < 3:
            raise NetlistError(f"instance without nodes or model: {line!r}")
        return Element(name, [node.lower() for node in words[1:end - 1]], words[end - 1:])
    if letter not in _NODE_COUNT:
        raise NetlistError(f"cannot read element {name}: {line!r}")
    count = _NODE_COUNT[letter]
    if len(words) < count + 1:
        raise NetlistError(f"{name} has fewer than {count} nodes: {line!r}")
    return Element(name, [node.lower() for node in words[1:count + 1]], words[count + 1:])


def read_subcircuits(text: str) -> Dict[str, Subcircuit]:
    """Every .subckt of a netlist by its lower-case name."""
    cells: Dict[str, Subcircuit] = {}
    current: Optional[Subcircuit] = None
    for line in logical_lines(text):
        words = _SPACED_EQUALS.sub("=", line).split()
        keyword = words[0].lower()

        # open and close a definition
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} is nested in .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(f"unnamed .subckt: {line!r}")
            ports = [word.lower() for word in words[2:] if "=" not in word
                     and word.lower() != "params:"]
            parameters = [word for word in words[2:] if "=" in word]
            current = Subcircuit(words[1].lower(), ports, parameters)
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            cells[current.name] = current
            current = None
            continue

        # keep the body
        if current is None:
            continue
        if keyword.startswith("."):
            current.controls.append(line)
        else:
            current.elements.append(parse_element(line))
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return cells


def flatten(cells: Dict[str, Subcircuit], name: str) -> Subcircuit:
    """The cell with every instance of another cell of the same netlist expanded in place.

    Inner nets become INSTANCE_NET, as in Magic's extraction (xu0_a), and inner elements
    keep their letter: XCP of XU0 becomes xxu0_xcp.
    """
    if name not in cells:
        raise NetlistError(f"the netlist has no .subckt {name}")
    top = cells[name]
    flat = Subcircuit(top.name, list(top.ports), list(top.parameters), [], list(top.controls))

    def expand(elements: List[Element], rename: Callable[[str], str], prefix: str,
               stack: Tuple[str, ...]) -> None:
        for element in elements:
            nodes = [rename(node) for node in element.nodes]
            child = cells.get(element.model)
            if child is None:
                flat.elements.append(Element(f"{element.letter}{prefix}{element.name.lower()}"
                                             if prefix else element.name, nodes, element.rest))
                continue

            # expand an instance of another cell
            if child.name in stack:
                raise NetlistError(f"{child.name} instantiates itself through {element.name}")
            if child.parameters or len(element.rest) > 1 or child.controls:
                raise NetlistError(f"cannot flatten {element.name}: {child.name} takes "
                                   "parameters or holds control lines")
            if len(nodes) != len(child.ports):
                raise NetlistError(f"{element.name} gives {len(nodes)} nodes to {child.name}, "
                                   f"which has {len(child.ports)} ports")
            instance = f"{prefix}{element.name.lower()}"
            ports = dict(zip(child.ports, nodes))

            def inner(node: str, ports: Dict[str, str] = ports, instance: str = instance) -> str:
                if node in ports:
                    return ports[node]
                return node if node == GROUND else f"{instance}_{node}"

            expand(child.elements, inner, f"{instance}_", stack + (child.name,))

    expand(top.elements, lambda node: node, "", (top.name,))
    return flat


# finding the units

class _Clusters:
    """Nets joined by wiring resistors, which stand for one drawn net."""

    def __init__(self, elements: List[Element]) -> None:
        self.parent: Dict[str, str] = {}
        for element in elements:
            if element.is_wire:
                self.join(*element.nodes)

    def find(self, node: str) -> str:
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first: str, second: str) -> None:
        self.parent[self.find(first)] = self.find(second)


def _group_of_gate(gate: str, clusters: _Clusters, nodes: Set[str]) -> Optional[str]:
    for enable, weight in ENABLES.items():
        if enable in nodes and clusters.find(enable) == gate:
            return f"bit{weight}"
    if clusters.find(OFF_GATE) == gate:
        return IMAGE
    return None


def find_units(cell: Subcircuit) -> Bank:
    """The bank's units, found by connectivity, and where each unit's tank current enters.

    A unit is a set of nets joined by RF NMOS switches whose gate is en0 to en3 (or vss,
    for the image unit held off), with the cap_cmim elements between those nets and tankp
    or tankn. Wiring resistors (RWIRE) are followed, so a unit's sense point is at the tank
    end of its resistor chain.
    """
    elements = cell.elements
    for tank in TANK + (OFF_GATE,):
        if tank not in cell.ports:
            raise NetlistError(f".subckt {cell.name} has no port {tank}")
    nodes = {node for element in elements for node in element.nodes}
    for enable in ENABLES:
        if enable not in nodes:
            raise NetlistError(f".subckt {cell.name} has no net {enable}")
    clusters = _Clusters(elements)
    tank_side = {clusters.find(tank): tank for tank in TANK}
    if len(tank_side) != 2:
        raise NetlistError("tankp and tankn are joined by wiring resistors")
    fixed = {clusters.find(port) for port in cell.ports} | {clusters.find(GROUND)}

    # join the nets that bank switches connect
    plates = _Clusters([])
    gates: Dict[str, Set[str]] = {}
    switches: Dict[str, List[str]] = {}
    for element in elements:
        if (element.letter != "x" or element.model not in SWITCH_MODELS
                or element.parameter("rfmode") != "1" or len(element.nodes) != 4):
            continue
        drain, gate, source, _ = (clusters.find(node) for node in element.nodes)
        group = _group_of_gate(gate, clusters, nodes)
        inner = [net for net in (drain, source) if net not in fixed]
        if group is None or not inner:
            continue
        for net in inner:
            plates.find(net)
        if len(inner) == 2:
            plates.join(*inner)
        root = plates.find(inner[0])
        gates.setdefault(root, set()).add(group)
        switches.setdefault(root, []).append(element.name)

    # gather each unit's nets and switches
    members: Dict[str, Set[str]] = {}
    for net in plates.parent:
        members.setdefault(plates.find(net), set()).add(net)
    unit_groups: Dict[str, Set[str]] = {}
    unit_switches: Dict[str, List[str]] = {}
    for root, groups in gates.items():
        unit_groups.setdefault(plates.find(root), set()).update(groups)
        unit_switches.setdefault(plates.find(root), []).extend(switches[root])

    # take the capacitors from each unit to the tank
    capacitors: Dict[str, Dict[str, List[str]]] = {}
    strays: List[str] = []
    for element in elements:
        if element.model != CAPACITOR or len(element.nodes) != 2:
            continue
        first, second = (clusters.find(node) for node in element.nodes)
        if (first in tank_side) == (second in tank_side):
            continue
        tank, plate = (first, second) if first in tank_side else (second, first)
        if plate in fixed:
            continue
        if plate not in plates.parent:
            strays.append(element.name)
            continue
        sides = capacitors.setdefault(plates.find(plate), {side: [] for side in TANK})
        sides[tank_side[tank]].append(element.name)

    # give each unit the one enable that drives it
    units: List[Unit] = []
    for root in sorted(capacitors, key=lambda root: min(members[root])):
        groups = unit_groups[root]
        if len(groups) != 1:
            raise NetlistError(f"switches {', '.join(sorted(unit_switches[root]))} join one "
                               f"unit but are driven as {', '.join(sorted(groups))}")
        units.append(Unit(groups.pop(), sorted(unit_switches[root]), capacitors[root],
                          members[root]))
    units.sort(key=lambda unit: (GROUPS.index(unit.group), min(unit.nets)))
    _check_counts(units)

    bank = Bank(cell, units, {}, strays)
    _place_senses(bank, clusters, tank_side)
    return bank


def _check_counts(units: List[Unit]) -> None:
    for group in GROUPS:
        members = [unit for unit in units if unit.group == group]
        per_side = {side: sum(len(unit.capacitors[side]) for unit in members) for side in TANK}
        if group == IMAGE:
            if len(members) > 1 or any(count != len(members) for count in per_side.values()):
                raise NetlistError(f"the image units are {len(members)}, with "
                                   f"{per_side['tankp']} capacitors on tankp and "
                                   f"{per_side['tankn']} on tankn, not one or none")
            continue
        weight = int(group[3:])
        if len(members) != weight or any(count != weight for count in per_side.values()):
            raise NetlistError(f"{group} has {len(members)} units, with {per_side['tankp']} "
                               f"capacitors on tankp and {per_side['tankn']} on tankn, "
                               f"not {weight}")


def _place_senses(bank: Bank, clusters: _Clusters, tank_side: Dict[str, str]) -> None:
    elements = bank.cell.elements
    owner = {clusters.find(net): index for index, unit in enumerate(bank.units)
             for net in unit.nets}
    attached: Dict[str, List[Tuple[int, int]]] = {}
    for index, element in enumerate(elements):
        for terminal, node in enumerate(element.nodes):
            attached.setdefault(node, []).append((index, terminal))

    # every element between the tank and a unit's own nets enters through the unit's sense
    for index, element in enumerate(elements):
        if element.is_wire or not any(clusters.find(node) in tank_side for node in element.nodes):
            continue
        reached = {owner[clusters.find(node)] for node in element.nodes
                   if clusters.find(node) in owner}
        if not reached:
            continue
        if len(reached) > 1:
            raise NetlistError(f"{element.name} joins units "
                               f"{', '.join(str(unit) for unit in sorted(reached))}")
        unit = reached.pop()
        for terminal, node in enumerate(element.nodes):
            cluster = clusters.find(node)
            if cluster not in tank_side:
                continue
            tank = tank_side[cluster]
            move = _tank_end(elements, attached, index, terminal, tank)
            if bank.moves.setdefault(move, (unit, tank)) != (unit, tank):
                raise NetlistError(f"{elements[move[0]].name} carries the tank current of two "
                                   "units")


def _tank_end(elements: List[Element], attached: Dict[str, List[Tuple[int, int]]],
              index: int, terminal: int, tank: str) -> Tuple[int, int]:
    """The element and node at the tank end of the wiring resistors from one terminal."""
    start = elements[index].name
    seen = {index}
    while elements[index].nodes[terminal] != tank:
        node = elements[index].nodes[terminal]
        others = [(other, end) for other, end in attached[node] if other != index]
        if len(others) != 1 or not elements[others[0][0]].is_wire:
            raise NetlistError(f"the wiring from {tank} to {start} branches at {node}, so "
                               f"the current of {start} cannot be told from the rest")
        index, end = others[0]
        if index in seen:
            raise NetlistError(f"the wiring from {tank} to {start} loops at {node}")
        seen.add(index)
        terminal = 1 - end
    return index, terminal


# writing the sensed copy

def plate_devices(bank: Bank) -> Set[int]:
    """Indices of the MOS on a unit's plate nets that are not on the RF variant yet.

    The netlists keep the plates' pull devices quasi-static, because on the RF variant they
    double the time of every whole-VCO transient, so the Q testbench puts them on it here.
    """
    clusters = _Clusters(bank.cell.elements)
    plates = set().union(*(unit.nets for unit in bank.units))
    found = set()
    for index, element in enumerate(bank.cell.elements):
        if (element.letter != "x" or element.model not in MOS_MODELS or len(element.nodes) != 4
                or element.parameter("rfmode") == "1"):
            continue
        drain, _, source, _ = (clusters.find(node) for node in element.nodes)
        if drain in plates or source in plates:
            found.add(index)
    return found


def sensed_netlist(bank: Bank, name: str = SENSED_CELL) -> str:
    """The bank as .subckt NAME with one sense port per unit and tank net after its ports."""
    cell = bank.cell
    senses = bank.sense_nodes()
    used = {node for element in cell.elements for node in element.nodes}
    clash = sorted(used.intersection(senses))
    if clash:
        raise NetlistError(f"the bank already has nets named {', '.join(clash)}")

    lines = [f"* {cell.name} with a sense port on the tank side of each unit",
             f".subckt {name} {' '.join(cell.ports)}"]
    lines += [f"+ {' '.join(senses[start:start + 8])}" for start in range(0, len(senses), 8)]
    lines += cell.controls
    radio = plate_devices(bank)
    for index, element in enumerate(cell.elements):
        nodes = list(element.nodes)
        for terminal in range(len(nodes)):
            move = bank.moves.get((index, terminal))
            if move is not None:
                unit, tank = move
                nodes[terminal] = bank.units[unit].sense(unit, tank)
        if index in radio:
            rest = [word for word in element.rest if not word.lower().startswith("rfmode=")]
            element = Element(element.name, element.nodes, rest + ["rfmode=1"])
        lines.append(element.line(nodes))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
