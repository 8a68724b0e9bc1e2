#!/usr/bin/env python3
"""Merge extracted MOS fingers"""

# Magic writes one device per gate finger. Fingers that share gate, bulk, model and size,
# and the same pair of diffusion nets in either order, become one instance of the kit's
# device with m set to their count. Each diffusion net keeps the sum of its junction areas
# and perimeters, spread evenly over the m copies, so the netlist keeps every junction and
# wire capacitance while ngspice sees one device instead of tens.
#
# The RF variant is taken from the schematic's device of the same model and size, because
# the extraction gives it to every device whose gate shares a net with an RF device (the
# bank's DC pull devices share the switch gate).

import re
import sys
from collections import OrderedDict
from typing import Dict, List, Optional, Tuple

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DIFFUSION = ("ad", "pd", "as", "ps")
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
_NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk]?)$", re.I)


class NetlistError(ValueError):
    """A netlist line that cannot be read."""


def value(text: str) -> float:
    match = _NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    suffix = match.group(2).lower()
    scale = 1e6 if suffix == "meg" else _SCALE[suffix]
    return float(match.group(1)) * scale


def is_mos(words: List[str]) -> bool:
    return len(words) > 5 and words[0][:1] in "Xx" and words[5] in MOS_MODELS


def parse_device(line: str) -> Tuple[str, List[str], str, "OrderedDict[str, str]"]:
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"short device line: {line!r}")
    name, nodes, model = words[0], words[1:5], words[5]
    parameters: "OrderedDict[str, str]" = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"parameter without a value in {line!r}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    return name, nodes, model, parameters


def size_key(model: str, parameters: Dict[str, str]) -> tuple:
    return model, round(value(parameters["w"]) * 1e9), round(value(parameters["l"]) * 1e9)


def radio_sizes(lines: List[str]) -> Dict[tuple, bool]:
    """Whether each MOS model and finger size of a schematic is on the RF variant."""
    sizes: Dict[tuple, bool] = {}
    for line in lines:
        words = line.split("$")[0].split()
        if is_mos(words):
            _, _, model, parameters = parse_device(" ".join(words))
            key = size_key(model, parameters)
            radio = parameters.get("rfmode", "0") == "1"
            if sizes.setdefault(key, radio) != radio:
                raise NetlistError(f"{model} w={parameters['w']} l={parameters['l']} is both "
                                   "on and off the RF variant in the schematic")
    return sizes


def merge(lines: List[str], radio: Optional[Dict[tuple, bool]] = None) -> List[str]:
    """The netlist with parallel MOS fingers merged; other lines are kept as they are."""
    out: List[str] = []
    groups: Dict[tuple, dict] = OrderedDict()
    for line in lines:
        if not is_mos(line.split()):
            if line.strip().lower().startswith(".ends"):
                out += emit(groups)
                groups = OrderedDict()
            out.append(line)
            continue

        # group the finger
        name, (drain, gate, source, bulk), model, parameters = parse_device(line)
        for dimension in ("w", "l"):
            if dimension not in parameters or value(parameters[dimension]) <= 0:
                raise NetlistError(f"{name} has no valid {dimension}")
        size = size_key(model, parameters)
        if radio is not None and size in radio:
            parameters.pop("rfmode", None)
            if radio[size]:
                parameters["rfmode"] = "1"
        if "m" in parameters and value(parameters["m"]) != 1:
            raise NetlistError(f"{name} already has m={parameters['m']}")
        others = tuple((key, text) for key, text in parameters.items()
                       if key not in DIFFUSION and key != "m")
        diffusions = tuple(sorted({drain, source}))
        key = (model, gate, bulk, diffusions, others)
        group = groups.setdefault(key, {"name": name, "count": 0,
                                        "area": {}, "perimeter": {}})
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(parameters.get(area, "0"))
            group["perimeter"][net] = (group["perimeter"].get(net, 0.0)
                                       + value(parameters.get(perimeter, "0")))
    out += emit(groups)
    return out


def emit(groups: Dict[tuple, dict]) -> List[str]:
    lines = []
    for (model, gate, bulk, diffusions, others), group in groups.items():
        count = group["count"]
        drain, source = diffusions if len(diffusions) == 2 else diffusions * 2
        shares = 1 if drain != source else 2

        # spread each net's junction over the copies
        def each(kind: str, net: str) -> float:
            return group[kind][net] / count / shares

        fields = [group["name"], drain, gate, source, bulk, model]
        fields += [f"{key}={text}" for key, text in others]
        fields += [f"ad={each('area', drain):.6g}", f"pd={each('perimeter', drain):.6g}",
                   f"as={each('area', source):.6g}", f"ps={each('perimeter', source):.6g}",
                   f"m={count}"]
        lines.append(" ".join(fields))
    return lines


def main(argv: List[str]) -> int:
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice",
              file=sys.stderr)
        return 2
    source, schematic, target = argv
    print(f"merge_fingers: {source} -> {target}", flush=True)
    try:
        with open(source) as stream:
            lines = stream.read().splitlines()
        with open(schematic) as stream:
            radio = radio_sizes(stream.read().splitlines())
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{source} holds no subcircuit")
        merged = merge(lines, radio)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    before = sum(is_mos(line.split()) for line in lines)
    after = sum(is_mos(line.split()) for line in merged)
    with open(target, "w") as stream:
        stream.write("* fingers merged by scripts/merge_fingers.py from Magic's extraction\n")
        stream.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} MOS fingers became {after} instances", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
