#!/usr/bin/env python3
"""Put tank wiring resistance into a merged netlist"""

import json
import sys
from typing import Dict, List, Tuple

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class WireError(ValueError):
    """A resistor that cannot be placed."""


def elements(lines: List[str]) -> Dict[str, Tuple[int, List[str]]]:
    """Line index and words of every cap_cmim and MOS instance."""
    found = {}
    for index, line in enumerate(lines):
        words = line.split("$")[0].split()
        if len(words) > 3 and words[0][:1] in "Xx" and words[3] == "cap_cmim":
            found[words[0]] = (index, words)
        elif len(words) > 5 and words[0][:1] in "Xx" and words[5] in MOS_MODELS:
            found[words[0]] = (index, words)
    return found


def radio(words: List[str]) -> bool:
    return "rfmode=1" in (word.lower() for word in words[6:])


def switch_nets(found, enable: str) -> set:
    """Diffusion nets of the RF MOS whose gate is on the enable net."""
    nets: set = set()
    for _, words in found.values():
        if len(words) > 5 and words[5] in MOS_MODELS and radio(words) and words[2] == enable:
            nets.update((words[1], words[3]))
    return nets


def matches(net: str, pattern: str, found) -> bool:
    if pattern.startswith("@switch:"):
        return net in switch_nets(found, pattern.split(":", 1)[1])
    return net == pattern


def resolve(found, element: dict) -> list:
    """(instance, terminal position or positions) of every element that a selector names."""
    model = element.get("model")
    hits = []
    if model == "cap_cmim":
        first, second = element["nets"]
        at = element["at"]
        if at not in (first, second):
            raise WireError(f"{element!r}: at names neither net")
        far = second if at == first else first
        for name, (_, words) in found.items():
            if words[3] != "cap_cmim":
                continue
            for position, other in ((1, 2), (2, 1)):
                if matches(words[position], at, found) and matches(words[other], far, found):
                    hits.append((name, position))
                    break
    elif model in MOS_MODELS:
        terminal, net = element["terminal"], element["net"]
        gate = element.get("gate")
        for name, (_, words) in found.items():
            if len(words) < 6 or words[5] != model or not radio(words):
                continue
            if gate is not None and not matches(words[2], gate, found):
                continue
            if terminal == "g":
                positions = [2] if matches(words[2], net, found) else []
            elif terminal == "d":
                positions = [p for p in (1, 3) if matches(words[p], net, found)]
            elif terminal == "channel":
                # drain, source and bulk together, for a varactor whose three sit on one net
                positions = [p for p in (1, 3, 4) if matches(words[p], net, found)]
                positions = [tuple(positions)] if positions else []
            else:
                raise WireError(f"unknown terminal {terminal!r}")
            if len(positions) > 1:
                raise WireError(f"{name} has both diffusions on {net}; use the channel terminal")
            hits += [(name, position) for position in positions]
    else:
        raise WireError(f"unknown model in {element!r}")
    return hits


def insert(lines: List[str], wires: List[dict], generator: str) -> List[str]:
    """The netlist with each resistor in series at the terminals its selector names."""
    found = elements(lines)

    # resolve every selector on the netlist as extracted, before any terminal moves
    placed = []
    for wire in wires:
        hits = resolve(found, wire["element"])
        if len(hits) != wire["count"]:
            raise WireError(f"{wire['element']} matches {len(hits)} elements, "
                            f"{wire['count']} resistances were computed for it")
        placed += [(name, position, wire) for name, position in hits]

    # move each terminal onto a new node behind its resistor
    words_of = {name: list(words) for name, (_, words) in found.items()}
    added = {}
    for number, (name, position, wire) in enumerate(placed, start=1):
        if wire["ohm"] <= 0:
            raise WireError(f"{wire['branches']}: resistance {wire['ohm']} is not positive")
        words = words_of[name]
        positions = position if isinstance(position, tuple) else (position,)
        net = words[positions[0]]
        node = f"wire{number}"
        for each in positions:
            words[each] = node
        added.setdefault(name, []).append(
            f"RWIRE{number} {net} {node} {wire['ohm']:.6g} tc1={wire['tc1']:.6g}")

    out = [f"* tank wiring resistance from {generator}"] if placed else []
    for index, line in enumerate(lines):
        name = line.split()[0] if line.split() else ""
        if name in added and found[name][0] == index:
            out += added[name]
            comment = line.split("$", 1)[1] if "$" in line else None
            line = " ".join(words_of[name]) + (f" ${comment}" if comment else "")
        out.append(line)
    return out


def main(argv: List[str]) -> int:
    if len(argv) != 3:
        print("usage: wire_resistors.py MERGED.spice WIRES.json OUT.spice", file=sys.stderr)
        return 2
    source, table, target = argv
    print(f"wire_resistors: {source} with {table} -> {target}", flush=True)
    try:
        with open(source) as stream:
            lines = stream.read().splitlines()
        with open(table) as stream:
            data = json.load(stream)
        wires = data["resistors"]
        out = insert(lines, wires, "scripts/tank_paths.py and scripts/wire_resistors.py")
    except (OSError, KeyError, TypeError, ValueError) as error:
        print(f"wire_resistors: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as stream:
        stream.write("\n".join(out) + "\n")
    count = sum(line.startswith("RWIRE") for line in out)
    print(f"wire_resistors: {count} resistors placed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
