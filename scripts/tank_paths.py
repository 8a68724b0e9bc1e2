#!/usr/bin/env python3
"""Tank path resistance, inductance and current density"""

import argparse
import heapq
import importlib.util
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import List, Optional

import klayout.db as db
import numpy as np

from layout_rules import LayoutError, read_top
from vcobench.measure import MeasureError, figure

CELLS = ("vco_pair", "vco_varactor", "vco_bank")


@dataclass(frozen=True)
class Metal:
    layer: tuple
    sheet: float  # ohm/sq, typical
    sheet_max: float
    tc: float  # 1/K
    limit: float  # mA/um of width
    narrow: float  # um, at or below which the limit is narrow_limit
    narrow_limit: float  # mA
    thickness: float  # um


@dataclass(frozen=True)
class Cut:
    layer: tuple
    ohm: float  # per cut, typical
    ohm_max: float
    limit: float  # mA per cut


# sheets and temperature coefficients (SG13G2 process specification, section 2.13),
# current limits for 11 years at 105 C (section 2.15) and thickness (section 2.16)
METALS = {
    "Metal1": Metal((8, 0), 0.110, 0.135, 3400e-6, 1.0, 0.36, 0.36, 0.42),
    "Metal2": Metal((10, 0), 0.088, 0.103, 3500e-6, 2.0, 0.3, 0.6, 0.49),
    "Metal3": Metal((30, 0), 0.088, 0.103, 3500e-6, 2.0, 0.3, 0.6, 0.49),
    "Metal4": Metal((50, 0), 0.088, 0.103, 3500e-6, 2.0, 0.3, 0.6, 0.49),
    "Metal5": Metal((67, 0), 0.088, 0.103, 3500e-6, 2.0, 0.3, 0.6, 0.49),
    "TopMetal1": Metal((126, 0), 0.018, 0.021, 3700e-6, 15.0, 0.0, 0.0, 2.0),
    "TopMetal2": Metal((134, 0), 0.011, 0.0145, 3800e-6, 16.0, 0.0, 0.0, 3.0),
}

# via resistance (section 2.14) and current limits (section 2.15)
CUTS = {
    "Via1": Cut((19, 0), 9.0, 20.0, 0.4),
    "Via2": Cut((29, 0), 9.0, 20.0, 0.4),
    "Via3": Cut((49, 0), 9.0, 20.0, 0.4),
    "Via4": Cut((66, 0), 9.0, 20.0, 0.4),
    "TopVia1": Cut((125, 0), 2.2, 4.0, 1.4),
    "TopVia2": Cut((133, 0), 1.1, 2.2, 10.0),
}

# The specification gives its figures at 27 C (section 1.2) and no temperature
# coefficient for the vias, so the vias stay at their max at 100 C.
ROOM = 27.0
HOT = 100.0
CORNERS = ("typ", "max", "hot")

# budgets
OHM_BUDGET = {"vco_pair": 1.0, "vco_varactor": 0.1}
Q_MIN = 50.0
OMEGA = 2 * math.pi * 2.5e9
BITS = (1, 2, 4, 8)
FIXED_SOURCE = "centring capacitor"

# MIM capacitance at its max (section 2.12), fF/um2 and fF/um
MIM_AREA = 1.65
MIM_EDGE = 0.040


class PathError(RuntimeError):
    """A declaration, layout or run log that cannot be judged."""


@dataclass
class Leg:
    kind: str
    a: str
    b: str
    layer: str
    length: float = 0.0  # um
    squares: float = 0.0
    narrowest: float = 0.0  # um
    widest: float = 0.0  # um
    cuts: int = 0

    def ohm(self, corner):
        if self.kind == "via":
            cut = CUTS[self.layer]
            return (cut.ohm if corner == "typ" else cut.ohm_max) / self.cuts
        metal = METALS[self.layer]
        sheet = metal.sheet if corner == "typ" else metal.sheet_max
        if corner == "hot":
            sheet *= 1 + metal.tc * (HOT - ROOM)
        return sheet * self.squares

    def henry(self):
        if self.kind == "via":
            return 0.0
        return inductance(self.length, self.length / self.squares, METALS[self.layer].thickness)

    def density(self, flow):
        """Current per cut or per um of the narrowest width, its limit and unit, from mA."""
        if self.kind == "via":
            return flow / self.cuts, CUTS[self.layer].limit, "mA per cut"
        metal = METALS[self.layer]
        if self.narrowest <= metal.narrow:
            return flow, metal.narrow_limit, "mA"
        return flow / self.narrowest, metal.limit, "mA/um"


def inductance(length, width, thickness):
    """Partial self-inductance of a rectangular bar in H, dimensions in um (Grover, Ruehli)."""
    l_mm = length / 1000
    ratio = (width + thickness) / length
    return 0.2e-9 * l_mm * (math.log(2 / ratio) + 0.5 + 0.2235 * ratio)


# measure the layout

def layer_of(name):
    return METALS[name].layer if name in METALS else CUTS[name].layer


class Layers:
    def __init__(self, path):
        try:
            self.layout, self.top = read_top(str(path))
        except LayoutError as error:
            raise PathError(str(error)) from None
        self.dbu = self.layout.dbu
        self.cache = {}

    def region(self, name):
        if name not in self.cache:
            index = self.layout.find_layer(*layer_of(name))
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.cache[name] = shapes.merged()
        return self.cache[name]

    def units(self, value):
        return round(value / self.dbu)


def measure_strip(layers, leg, start, end):
    """Integrate length over width of the metal under a straight leg."""
    (x1, y1), (x2, y2) = start, end
    if x1 != x2 and y1 != y2:
        raise PathError(f"{leg.a}-{leg.b}: a strip must run along x or y")
    if (x1, y1) == (x2, y2):
        raise PathError(f"{leg.a}-{leg.b}: a strip needs two distinct points")

    # turn a vertical leg onto the x axis
    metal = layers.region(leg.layer)
    if x1 == x2:
        metal = metal.transformed(db.Trans(db.Trans.M45))
        (x1, y1), (x2, y2) = (y1, x1), (y2, x2)
    left, right = sorted((layers.units(x1), layers.units(x2)))
    middle = layers.units(y1)
    bbox = metal.bbox()
    corridor = metal & db.Region(db.Box(left, bbox.bottom - 1, right, bbox.top + 1))

    # sample the width between each pair of vertex positions along the leg
    stops = {left, right}
    for edge in corridor.edges().each():
        stops.update((edge.p1.x, edge.p2.x))
    stops = sorted(stop for stop in stops if left <= stop <= right)
    widths = []
    for low, high in zip(stops, stops[1:]):
        slab = corridor & db.Region(db.Box(low, bbox.bottom - 1, high, bbox.top + 1))
        spans = [polygon.bbox() for polygon in slab.each()
                 if polygon.bbox().bottom < middle < polygon.bbox().top]
        if not spans:
            where = (low + high) / 2 * layers.dbu
            raise PathError(f"{leg.a}-{leg.b}: the {leg.layer} strip leaves the metal "
                            f"{where - left * layers.dbu:.3f} um along it")
        widths.append(((high - low) * layers.dbu, spans[0].height() * layers.dbu))

    leg.length = (right - left) * layers.dbu
    leg.squares = sum(step / width for step, width in widths)
    leg.narrowest = min(width for _, width in widths)
    leg.widest = max(width for _, width in widths)


def measure_via(layers, leg, window):
    x1, y1, x2, y2 = (layers.units(value) for value in window)
    frame = db.Region(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    leg.cuts = layers.region(leg.layer).inside(frame).count()
    if leg.cuts == 0:
        raise PathError(f"{leg.a}-{leg.b}: no {leg.layer} cut lies wholly inside {tuple(window)}")


def measure(layers, declared):
    legs, errors = [], []
    for entry in declared:
        try:
            kind, a, b, layer = entry[:4]
            leg = Leg(kind, str(a), str(b), layer)
            if kind == "strip" and layer in METALS and len(entry) == 6:
                measure_strip(layers, leg, entry[4], entry[5])
            elif kind == "via" and layer in CUTS and len(entry) == 5:
                measure_via(layers, leg, entry[4])
            else:
                raise PathError(f"unknown leg {entry!r}")
            legs.append(leg)
        except PathError as error:
            errors.append(str(error))
        except (TypeError, ValueError) as error:
            errors.append(f"malformed leg {entry!r}: {error}")
    if errors:
        raise PathError("; ".join(errors))
    return legs


# solve the network

class Network:
    def __init__(self, legs, port):
        self.legs = legs
        self.port = port
        # the legs at each node, for the reachability check and the route
        self.adjacent = {port: []}
        for leg in legs:
            self.adjacent.setdefault(leg.a, []).append((leg.b, leg))
            self.adjacent.setdefault(leg.b, []).append((leg.a, leg))
        nodes = set(self.adjacent)
        self.nodes = sorted(nodes - {port})
        self.index = {node: i for i, node in enumerate(self.nodes)}

        # check that every node reaches the port
        reached, todo = {port}, [port]
        while todo:
            node = todo.pop()
            for there, _ in self.adjacent[node]:
                if there not in reached:
                    reached.add(there)
                    todo.append(there)
        stranded = sorted(nodes - reached)
        if stranded:
            raise PathError(f"nodes not joined to the port {port}: {', '.join(stranded)}")
        self.impedance = {corner: self.solve(corner) for corner in CORNERS}

    def solve(self, corner):
        """Transfer resistances between the nodes, with the port at ground."""
        size = len(self.nodes)
        matrix = np.zeros((size, size))
        for leg in self.legs:
            g = 1 / leg.ohm(corner)
            ends = [self.index.get(leg.a), self.index.get(leg.b)]
            for i in ends:
                if i is not None:
                    matrix[i, i] += g
            if None not in ends:
                matrix[ends[0], ends[1]] -= g
                matrix[ends[1], ends[0]] -= g
        return np.linalg.inv(matrix) if size else matrix

    def positions(self, nodes):
        missing = [node for node in nodes if node not in self.index and node != self.port]
        if missing:
            raise PathError(f"nodes in no leg: {', '.join(missing)}")
        return [self.index[node] for node in nodes if node != self.port]

    def ohm(self, nodes, corner):
        """Resistance per source when the same current enters at every node of the group."""
        index = self.positions(nodes)
        return float(self.impedance[corner][np.ix_(index, index)].sum()) / len(nodes)

    def currents(self, entering):
        """Leg currents in mA at the hot corner for DC currents entering at nodes."""
        index = self.positions(list(entering))
        drive = np.zeros(len(self.nodes))
        drive[index] = [entering[node] for node in entering if node != self.port]
        volts = np.concatenate([self.impedance["hot"] @ drive, [0.0]])
        where = {**self.index, self.port: len(self.nodes)}
        return [(volts[where[leg.a]] - volts[where[leg.b]]) / leg.ohm("hot") for leg in self.legs]

    def route(self, source):
        """Legs of the lowest typical resistance from a node to the port."""
        best = {source: 0.0}
        came = {}
        heap = [(0.0, source)]
        while heap:
            cost, node = heapq.heappop(heap)
            if node == self.port:
                break
            if cost > best[node]:
                continue
            for other, leg in self.adjacent[node]:
                total = cost + leg.ohm("typ")
                if total < best.get(other, math.inf):
                    best[other] = total
                    came[other] = (node, leg)
                    heapq.heappush(heap, (total, other))
        legs, node = [], self.port
        while node != source:
            node, leg = came[node]
            legs.append(leg)
        return legs


# read the bank run and netlist

def bank_figures(folder):
    """q_bitN and c_codeN_ff from the bank testbench's run log at ss_hot."""
    logs = sorted(Path(folder).rglob("run.log"))
    if len(logs) != 1:
        raise PathError(f"{folder}: expected one bank run.log, found {len(logs)}")
    log = logs[0]
    if "ss_hot" not in log.parts:
        raise PathError(f"{log}: not a run at ss_hot")

    text = log.read_text(errors="replace")
    figures = {}
    for name in [f"q_bit{bit}" for bit in BITS] + [f"c_code{code}_ff" for code in (0,) + BITS]:
        try:
            value = figure(text, name)
        except MeasureError as error:
            raise PathError(f"{log}: {error}") from None
        if value <= 0:
            raise PathError(f"{log}: {name} = {value} is not a positive number")
        figures[name] = value
    for bit in BITS:
        if figures[f"c_code{bit}_ff"] <= figures["c_code0_ff"]:
            raise PathError(f"{log}: code {bit} adds no capacitance to code 0")
    return figures


def plate_ff(netlist):
    """Largest unit MIM between a tank net and another net, at the kit's max capacitance."""
    path = Path(netlist)
    if not path.is_file():
        raise PathError(f"{netlist}: no such file")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    plates = []
    for line in text.splitlines():
        words = line.lower().split()
        if "cap_cmim" not in words or len(words) < 3:
            continue
        if len({"tankp", "tankn"} & set(words[1:3])) != 1:
            continue
        size = dict(re.findall(r"\b([wl])=([\d.eE+-]+)u\b", line))
        if set(size) != {"w", "l"}:
            raise PathError(f"{netlist}: cannot read the size of {words[0]}")
        w, l = float(size["w"]), float(size["l"])
        plates.append(MIM_AREA * w * l + MIM_EDGE * 2 * (w + l))
    if not plates:
        raise PathError(f"{netlist}: no cap_cmim between a tank net and a unit")
    return max(plates) * 1e-15


def bit_of(source):
    match = re.match(r"bit\s*(\d+)\b", source)
    if not match or int(match.group(1)) not in BITS:
        raise PathError(f"bank source {source!r} names no bit (bit1, bit2, bit4 or bit8)")
    return int(match.group(1))


# judge a block

@dataclass
class Block:
    cell: str
    legs: List[tuple]  # (net, leg, current density, limit, unit)
    sources: List[list]
    bits: List[list]
    failed: bool


def load_declarations(folder, cell):
    path = Path(folder) / f"{cell}.py"
    if not path.is_file():
        raise PathError(f"{path}: no such file")
    if str(path.parent.resolve()) not in sys.path:
        sys.path.insert(0, str(path.parent.resolve()))
    try:
        spec = importlib.util.spec_from_file_location(f"tank_paths_{cell}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        declared = module.tank_paths()
    except Exception as error:  # anything raised by a layout module is a bad declaration
        raise PathError(f"{path}: tank_paths() failed: {error!r}") from None
    if not isinstance(declared, list) or not declared:
        raise PathError(f"{path}: tank_paths() returned no paths")
    return declared


def analyse(cell, declared, gds, bank=None):
    layers = Layers(gds)
    leg_rows, source_rows, bit_rows = [], [], []
    failed = False
    for path in declared:
        try:
            net, port, sources = path["net"], path["port"], dict(path["sources"])
            legs = measure(layers, path["legs"])
            entering = dict(path.get("current_ma", {}))
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise PathError(f"{cell}: malformed path declaration: {error!r}") from None
        if not sources:
            raise PathError(f"{cell} {net}: no sources")
        if cell == "vco_pair" and not entering:
            raise PathError(f"{cell} {net}: no DC current declared for the current-density check")
        network = Network(legs, port)

        # solve the DC currents at the hot corner
        flows = network.currents(entering) if entering else [0.0] * len(legs)
        for leg, flow in zip(legs, flows):
            density, limit, unit = leg.density(abs(flow))
            failed |= density > limit
            leg_rows.append((net, leg, density, limit, unit))

        # judge each source against the port
        for name, node in sources.items():
            ohms = [network.ohm([node], corner) for corner in CORNERS]
            henry = sum(leg.henry() for leg in network.route(node)) if node != port else 0.0
            row = [net, name, *ohms, henry, None, None]
            if cell in OHM_BUDGET:
                row[-2:] = [f"below {OHM_BUDGET[cell]:g} ohm", ohms[1] < OHM_BUDGET[cell]]
                failed |= not row[-1]
            source_rows.append(row)

        # judge the bank bits with both sides at this side's resistance
        if cell == "vco_bank":
            figures, plate = bank
            groups = {bit: [] for bit in BITS}
            for name, node in sources.items():
                if not name.startswith(FIXED_SOURCE):
                    groups[bit_of(name)].append(node)
            for bit, nodes in groups.items():
                if len(nodes) != bit:
                    raise PathError(f"{cell} {net}: bit{bit} has {len(nodes)} units, "
                                    f"expected {bit}")
                ohm = network.ohm(nodes, "hot")
                step = (figures[f"c_code{bit}_ff"] - figures["c_code0_ff"]) / bit * 1e-15
                alone = figures[f"q_bit{bit}"]
                q = 1 / (1 / alone + OMEGA * ohm * plate ** 2 / step)
                failed |= q < Q_MIN
                bit_rows.append([net, bit, ohm, step, plate, alone, q, q >= Q_MIN])
    return Block(cell, leg_rows, source_rows, bit_rows, failed)


# write the report

def tables(block):
    lines = [f"### {block.cell}", ""]
    lines += ["| Net | Leg | Layer | Width (um) | Length (um) | Cuts | R typ (ohm) | R high (ohm) "
              "| L (pH) | DC current | Limit | Verdict |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for net, leg, density, limit, unit in block.legs:
        if leg.kind == "via":
            shape = f"| {leg.layer} | | | {leg.cuts} "
        else:
            width = f"{leg.narrowest:.3g}" if leg.widest - leg.narrowest < 1e-6 else \
                f"{leg.narrowest:.3g} to {leg.widest:.3g}"
            shape = f"| {leg.layer} | {width} | {leg.length:.3g} | "
        lines.append(f"| {net} | {leg.a}-{leg.b} {shape}"
                     f"| {leg.ohm('typ'):.4g} | {leg.ohm('max'):.4g} "
                     f"| {leg.henry() * 1e12:.3g} | {density:.3g} {unit} | {limit:g} {unit} "
                     f"| {'met' if density <= limit else 'over'} |")
    lines += ["", "| Net | Source | R typ (ohm) | R high (ohm) | R high at 100 C (ohm) | L (pH) "
              "| Budget | Verdict |", "|---|---|---|---|---|---|---|---|"]
    for net, name, typ, high, hot, henry, budget, met in block.sources:
        verdict = "" if met is None else ("met" if met else "over")
        lines.append(f"| {net} | {name} | {typ:.4g} | {high:.4g} | {hot:.4g} | {henry * 1e12:.3g} "
                     f"| {budget or 'see bits'} | {verdict} |")
    if block.bits:
        lines += ["", "| Net | Bit | R per unit at 100 C (ohm) | Step per unit (fF) | Plate (fF) "
                  "| Q alone | Q with path | Budget | Verdict |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for net, bit, ohm, step, plate, alone, q, met in block.bits:
            lines.append(f"| {net} | bit{bit} | {ohm:.4g} | {step * 1e15:.4g} | {plate * 1e15:.4g} "
                         f"| {alone:.4g} | {q:.4g} | at least {Q_MIN:g} "
                         f"| {'met' if met else 'over'} |")
    return lines


NOTES = [
    "# Tank paths",
    "",
    "Each source's resistance is taken to its block's tank port through the declared legs, "
    "measured on the drawn GDS with the sheet and via resistances of the SG13G2 process "
    "specification (sections 2.13 and 2.14). The high column uses the max sheet and via "
    "values, and the column at 100 C adds the sheets' temperature coefficients. The vias have "
    "no temperature coefficient in the specification and are taken at their max. The pair and "
    "the varactor are judged at the high corner, and the column at 100 C is given for "
    "information. The bank's bits and the DC currents are taken at 100 C.",
    "",
    "L is the sum of the partial self-inductances of the strips along the lowest-resistance "
    "route, L = 0.2 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l] nH with l in mm "
    "(Grover, Ruehli), where w is the width that gives the strip's resistance and t the metal "
    "thickness of section 2.16. Mutual terms are left out. DC currents are solved at the high "
    "corner at 100 C and compared with the limits of section 2.15, per cut or per um of the "
    "narrowest width.",
    "",
    "A bank bit's Q counts its path as 1/Q = 1/Q_bit + 2 pi f R C_plate^2 / C_step at 2.5 GHz. "
    "R is the resistance per unit at 100 C with every unit of the bit driven at once, so a "
    "trunk shared by n units counts n times. C_plate is the unit MIM at its max capacitance "
    "(section 2.12) and C_step the bit's own step per unit at ss_hot. Both sides are taken at "
    "the net's own R, and the loss of the off state through the same path, which would raise "
    "the Q, is left out.",
    "",
]


def main(argv: Optional[List[str]] = None) -> int:
    parser = argparse.ArgumentParser(description="Measure the tank wiring of the drawn blocks.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), metavar="CELL")
    parser.add_argument("--declarations", default="layout",
                        help="folder of the CELL.py declarations")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn CELL.gds")
    parser.add_argument("--bank-run", default="build/paths/bank_ss_hot",
                        help="--out folder of the bank testbench run at ss_hot")
    parser.add_argument("--bank-netlist", default="build/merged/vco_bank.spice")
    parser.add_argument("--table", default="build/paths/table.md")
    parser.add_argument("--pending", help="pending list whose tank-paths-CELL rows hold a "
                        "block's breach open")
    args = parser.parse_args(argv)
    pending = open_rows(args.pending)

    failed = opened = 0
    lines = list(NOTES)
    for cell in args.cells:
        print(f"tank_paths: {cell}", flush=True)
        try:
            if cell not in CELLS:
                raise PathError(f"unknown block {cell}")
            declared = load_declarations(args.declarations, cell)
            bank = None
            if cell == "vco_bank":
                bank = (bank_figures(args.bank_run), plate_ff(args.bank_netlist))
            block = analyse(cell, declared, Path(args.gds) / f"{cell}.gds", bank)
        except PathError as error:
            print(f"tank_paths: {cell}: {error}", file=sys.stderr)
            lines += [f"### {cell}", "", f"Not measured: {error}", ""]
            failed += 1
            continue
        block_lines = tables(block)
        print("\n".join(block_lines[2:]))
        lines += block_lines + [""]

        # hold a listed breach open, and fail a listed block that no longer breaches
        key = f"tank-paths-{cell}"
        if block.failed and key in pending:
            print(f"tank_paths: {cell} is over its budget, open as {key} in {args.pending}")
            opened += 1
        elif key in pending:
            print(f"tank_paths: {cell} meets its budget, remove {key} from {args.pending}",
                  file=sys.stderr)
            failed += 1
        else:
            failed += block.failed

    # write the notes' table
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text("\n".join(lines))
    print("tank_paths: vias taken at their max at 100 C, the specification gives them no "
          "temperature coefficient")
    print(f"tank_paths: table in {args.table}")
    print("tank_paths: " + ("FAIL" if failed else "OPEN" if opened else "PASS"))
    return 1 if failed else 0


def open_rows(path):
    """Keys of the pending list's rows, one a line with its reason after the key."""
    if path is None:
        return set()
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"tank_paths: cannot read the pending list: {error}") from None
    return {line.split()[0] for line in text.splitlines() if line.strip()}


if __name__ == "__main__":
    sys.exit(main())
