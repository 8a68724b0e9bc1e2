#!/usr/bin/env python3
"""Tank path resistance, inductance, current density and coverage"""

import argparse
import heapq
import importlib.util
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional

import klayout.db as db
import numpy as np

from layout_rules import LayoutError, read_top
from vcobench.measure import MeasureError, figure

CELLS = ("vco_pair", "vco_varactor", "vco_bank")
TANK_NETS = ("tankp", "tankn")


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
    below: str
    above: str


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
    "Via1": Cut((19, 0), 9.0, 20.0, 0.4, "Metal1", "Metal2"),
    "Via2": Cut((29, 0), 9.0, 20.0, 0.4, "Metal2", "Metal3"),
    "Via3": Cut((49, 0), 9.0, 20.0, 0.4, "Metal3", "Metal4"),
    "Via4": Cut((66, 0), 9.0, 20.0, 0.4, "Metal4", "Metal5"),
    "TopVia1": Cut((125, 0), 2.2, 4.0, 1.4, "Metal5", "TopMetal1"),
    "TopVia2": Cut((133, 0), 1.1, 2.2, 10.0, "TopMetal1", "TopMetal2"),
}

# device layers: contacts to diffusion and poly, the MIM dielectric and its top plate cuts
CONT = (6, 0)
MIM = (36, 0)
VMIM = (129, 0)
PIN = 2
TEXTS = (2, 25)

# The specification gives its figures at 27 C (section 1.2) and no temperature
# coefficient for the vias, so the vias stay at their own value at 100 C.
ROOM = 27.0
HOT = 100.0
CORNERS = ("typ", "max", "hot", "typ_hot")

# budgets
OHM_BUDGET = {"vco_pair": 1.0, "vco_varactor": 0.1}
Q_MIN = 50.0
OMEGA = 2 * math.pi * 2.5e9
BITS = (1, 2, 4, 8)

# Contacts and cuts within this distance of each other count as one device terminal.
CLUSTER_UM = 0.3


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
    footprint: Optional[db.Region] = field(default=None, repr=False)  # dbu

    def ohm(self, corner):
        if self.kind == "via":
            cut = CUTS[self.layer]
            return (cut.ohm if corner in ("typ", "typ_hot") else cut.ohm_max) / self.cuts
        metal = METALS[self.layer]
        sheet = metal.sheet if corner in ("typ", "typ_hot") else metal.sheet_max
        if corner in ("hot", "typ_hot"):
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
            shapes = db.Region()
            for datatype_of in (layer_of(name),) + ((layer_of(name)[0], PIN),) * (name in METALS):
                index = self.layout.find_layer(*datatype_of)
                if index is not None:
                    shapes += db.Region(self.top.begin_shapes_rec(index))
            self.cache[name] = shapes.merged()
        return self.cache[name]

    def units(self, value):
        return round(value / self.dbu)

    def box(self, window):
        x1, y1, x2, y2 = (self.units(value) for value in window)
        return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def measure_strip(layers, leg, start, end):
    """Integrate length over width of the metal under a straight leg."""
    (x1, y1), (x2, y2) = start, end
    if x1 != x2 and y1 != y2:
        raise PathError(f"{leg.a}-{leg.b}: a strip must run along x or y")
    if (x1, y1) == (x2, y2):
        raise PathError(f"{leg.a}-{leg.b}: a strip needs two distinct points")

    # turn a vertical leg onto the x axis
    metal = layers.region(leg.layer)
    turned = x1 == x2
    if turned:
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
    footprint = db.Region()
    for low, high in zip(stops, stops[1:]):
        slab = corridor & db.Region(db.Box(low, bbox.bottom - 1, high, bbox.top + 1))
        spans = [polygon.bbox() for polygon in slab.each()
                 if polygon.bbox().bottom < middle < polygon.bbox().top]
        if not spans:
            where = (low + high) / 2 * layers.dbu
            raise PathError(f"{leg.a}-{leg.b}: the {leg.layer} strip leaves the metal "
                            f"{where - left * layers.dbu:.3f} um along it")
        widths.append(((high - low) * layers.dbu, spans[0].height() * layers.dbu))
        footprint.insert(spans[0])

    leg.length = (right - left) * layers.dbu
    leg.squares = sum(step / width for step, width in widths)
    leg.narrowest = min(width for _, width in widths)
    leg.widest = max(width for _, width in widths)
    leg.footprint = footprint.transformed(db.Trans(db.Trans.M45)) if turned else footprint
    leg.footprint.merge()


def measure_via(layers, leg, window):
    frame = db.Region(layers.box(window))
    cuts = layers.region(leg.layer).inside(frame)
    leg.cuts = cuts.count()
    if leg.cuts == 0:
        raise PathError(f"{leg.a}-{leg.b}: no {leg.layer} cut lies wholly inside {tuple(window)}")

    # count only cuts that both metals enclose
    cut = CUTS[leg.layer]
    for metal in (cut.below, cut.above):
        bare = cuts.not_inside(layers.region(metal))
        if not bare.is_empty():
            where = bare.bbox().center().to_dtype(layers.dbu)
            raise PathError(f"{leg.a}-{leg.b}: {bare.count()} {leg.layer} cuts in "
                            f"{tuple(window)} lack {metal} (first near {where.x:.3f}, "
                            f"{where.y:.3f})")
    leg.footprint = cuts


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


# connectivity of the drawn block

class Connectivity:
    """The GDS's nets on the metal stack, with the MIM top plate reached through Vmim."""

    def __init__(self, path):
        try:
            layout, top = read_top(str(path))
        except LayoutError as error:
            raise PathError(str(error)) from None
        top.flatten(-1, True)
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}

        def make(name, spec):
            index = layout.find_layer(*spec)
            if index is None:
                index = layout.layer(*spec)
            return self.l2n.make_layer(index, name)

        # join the stack, pins and labels
        stack = []
        for metal, cut in zip(METALS, list(CUTS) + [None]):
            conductor = make(metal, METALS[metal].layer)
            pin = make(f"{metal}.pin", (METALS[metal].layer[0], PIN))
            self.l2n.connect(conductor)
            self.l2n.connect(pin)
            self.l2n.connect(conductor, pin)
            for datatype in TEXTS:
                text = self.l2n.make_text_layer(
                    layout.layer(METALS[metal].layer[0], datatype), f"{metal}.{datatype}")
                self.l2n.connect(conductor, text)
            self.layers[metal] = conductor
            stack.append(conductor)
            if cut:
                self.layers[cut] = make(cut, CUTS[cut].layer)
                stack.append(self.layers[cut])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        self.layers["MIM"] = make("MIM", MIM)
        self.layers["Vmim"] = make("Vmim", VMIM)
        self.layers["Cont"] = make("Cont", CONT)
        self.l2n.connect(self.layers["MIM"])
        self.l2n.connect(self.layers["MIM"], self.layers["Vmim"])
        self.l2n.connect(self.layers["Vmim"], self.layers["TopMetal1"])
        self.l2n.connect(self.layers["Cont"], self.layers["Metal1"])
        self.l2n.extract_netlist()
        circuits = list(self.l2n.netlist().each_circuit_top_down())
        if not circuits:
            raise PathError(f"{path}: no circuit extracted")
        self.circuit = circuits[0]

        # find the tank nets by their labels
        self.tank = {}
        for net in self.circuit.each_net():
            if net.name in TANK_NETS:
                self.tank[net.name] = net
        missing = [name for name in TANK_NETS if name not in self.tank]
        if missing:
            raise PathError(f"{path}: no net labelled {', '.join(missing)}")
        self.branch = dict(self.tank)
        self.find_plates()

    def region(self, layer):
        return self.layers[layer].dup()

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()

    def net_at(self, layer, point):
        return self.l2n.probe_net(self.layers[layer], point)

    def find_plates(self):
        """Add the far plate of every MIM whose other plate is on a tank net."""
        tank_ids = {net.cluster_id for net in self.tank.values()}
        for plate in self.region("MIM").merged().each():
            inside = plate.bbox().center()
            upper = self.net_at("MIM", inside)
            lower = self.net_at("Metal5", inside)
            if upper is None or lower is None:
                where = inside.to_dtype(self.dbu)
                raise PathError(f"MIM at {where.x:.3f}, {where.y:.3f} has an open plate")
            for near, far in ((upper, lower), (lower, upper)):
                if near.cluster_id in tank_ids and far.cluster_id not in tank_ids:
                    where = inside.to_dtype(self.dbu)
                    self.branch.setdefault(f"plate at {where.x:.3f}, {where.y:.3f}", far)


def clusters(region, distance):
    """Groups of shapes closer than distance (dbu), each as a merged region."""
    groups = region.sized(distance // 2).merged()
    return [region & db.Region(group) for group in groups.each()]


def coverage(conn, legs, stubs):
    """Faults where a branch net's cut or lateral metal belongs to no declared leg."""
    faults = []
    exempt = {}
    for layer, window in stubs:
        exempt.setdefault(layer, db.Region()).insert(window)
    windows = {}
    strips = {}
    for leg in legs:
        target = windows if leg.kind == "via" else strips
        target.setdefault(leg.layer, []).append(leg)
    contact_gap = round(CLUSTER_UM / conn.dbu)

    for name, net in conn.branch.items():
        # every cut in a declared window or a stub
        for cut in CUTS:
            cuts = conn.shapes(net, cut) - exempt.get(cut, db.Region())
            claimed = db.Region()
            for leg in windows.get(cut, []):
                claimed += leg.footprint
            stray = cuts.not_inside(claimed)
            if not stray.is_empty():
                where = stray.bbox().center().to_dtype(conn.dbu)
                faults.append(f"{name}: {stray.count()} {cut} cuts in no declared leg "
                              f"(near {where.x:.3f}, {where.y:.3f})")

        # every metal piece that carries current along it under a declared strip
        for metal in METALS:
            pieces = conn.shapes(net, metal)
            if pieces.is_empty():
                continue
            ends = []
            for cut, spec in CUTS.items():
                if metal in (spec.below, spec.above):
                    ends += [leg.footprint for leg in windows.get(cut, [])]
            if metal == "Metal1":
                ends += clusters(conn.shapes(net, "Cont") & pieces, contact_gap)
            if metal == "Metal5":
                ends += [db.Region(plate) for plate in (conn.region("MIM") & pieces).each()]
            if metal == "TopMetal1":
                ends += [db.Region(plate) for plate in conn.shapes(net, "MIM").each()]
            runs = [leg.footprint for leg in strips.get(metal, [])]
            for piece in pieces.each():
                shape = db.Region(piece)
                touching = [end & shape for end in ends]
                touching = [end - exempt.get(metal, db.Region()) for end in touching
                            if not end.is_empty()]
                touching = [end for end in touching if not end.is_empty()]
                if len(touching) < 2:
                    continue
                joined = touching + [run & shape for run in runs if not (run & shape).is_empty()]
                if not connected(joined):
                    where = piece.bbox().center().to_dtype(conn.dbu)
                    faults.append(f"{name}: {metal} near {where.x:.3f}, {where.y:.3f} joins "
                                  f"{len(touching)} terminals apart with no declared strip")
    return faults


def connected(regions):
    """Whether regions that touch or overlap form one group."""
    reached, todo = {0}, [0]
    while todo:
        here = regions[todo.pop()].sized(1)
        for index, other in enumerate(regions):
            if index not in reached and not (here & other).is_empty():
                reached.add(index)
                todo.append(index)
    return len(reached) == len(regions)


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

    def shared(self, node, own, entering, corner):
        """Power-equivalent resistance of a source of current own at a node, while every
        source draws its current (entering, summed by node)."""
        if node == self.port:
            return 0.0
        row = self.impedance[corner][self.index[node]]
        volts = sum(row[self.index[other]] * amps for other, amps in entering.items()
                    if other != self.port)
        return volts / own

    def currents(self, entering, corner="hot"):
        """Leg currents in mA for currents entering at nodes."""
        self.positions(list(entering))
        drive = np.zeros(len(self.nodes))
        for node, amps in entering.items():
            if node != self.port:
                drive[self.index[node]] += amps
        volts = np.concatenate([self.impedance[corner] @ drive, [0.0]])
        where = {**self.index, self.port: len(self.nodes)}
        return [(volts[where[leg.a]] - volts[where[leg.b]]) / leg.ohm(corner) for leg in self.legs]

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


# read the runs

def run_log(folder, what):
    logs = sorted(log for name in ("run.log", "command.log") for log in Path(folder).rglob(name))
    if len(logs) != 1:
        raise PathError(f"{folder}: expected one {what} log, found {len(logs)}")
    return logs[0], logs[0].read_text(errors="replace")


def positive(log, text, name):
    try:
        value = figure(text, name)
    except MeasureError as error:
        raise PathError(f"{log}: {error}") from None
    if not value > 0:
        raise PathError(f"{log}: {name} = {value} is not a positive number")
    return value


def bank_figures(folder):
    """Each bit's on-state and off-state Q and capacitance per unit from the bank_q run at ss_hot."""
    log, text = run_log(folder, "bank_q")
    if "ss_hot" not in log.parts:
        raise PathError(f"{log}: not a run at ss_hot")
    names = [f"{kind}_bit{bit}{unit}" for bit in BITS
             for kind, unit in (("q_on", ""), ("q_off", ""), ("c_on", "_ff"), ("c_off", "_ff"))]
    return {name: positive(log, text, name) for name in names}


def tank_swing(folder):
    """Frequency in Hz and tank amplitude per side in V rms from an osc run."""
    log, text = run_log(folder, "osc")
    frequency = positive(log, text, "f_ghz") * 1e9
    differential = positive(log, text, "tank_mvpp") * 1e-3
    return frequency, differential / 4 / math.sqrt(2)


# judge a block

@dataclass
class Block:
    cell: str
    legs: List[tuple]  # (net, leg, current, density, limit, unit)
    sources: List[list]
    branches: List[dict]
    bits: List[list] = field(default_factory=list)
    faults: List[str] = field(default_factory=list)

    @property
    def failed(self):
        over = any(flow and density > limit for _, _, flow, density, limit, _ in self.legs)
        budget = any(row[-1] is False for row in self.sources)
        bits = any(not row[-1] for row in self.bits)
        return bool(self.faults) or over or budget or bits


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


def branch_values(network, branches, sources, weights):
    """Netlist resistances of each declared branch, typical at 27 C with a linear tc1.

    weights gives each source's share of the tank current (its capacitance).
    """
    totals = {}
    for name, node in sources.items():
        totals[node] = totals.get(node, 0.0) + weights[name]
    rows = []
    for branch in branches:
        try:
            name, members = branch["name"], list(branch["sources"])
            element, merged = dict(branch["element"]), bool(branch["merged"])
        except (KeyError, TypeError, ValueError) as error:
            raise PathError(f"malformed branch {branch!r}: {error!r}") from None
        unknown = [member for member in members if member not in sources]
        if not members or unknown:
            raise PathError(f"branch {name}: unknown or no sources {unknown}")
        values = {}
        for corner in ("typ", "typ_hot", "max", "hot"):
            ohms = [network.shared(sources[member], weights[member], totals, corner)
                    for member in members]
            values[corner] = [sum(ohms) / len(ohms) ** 2] if merged else ohms
        tc1 = [(hot / room - 1) / (HOT - ROOM) if room > 0 else 0.0
               for room, hot in zip(values["typ"], values["typ_hot"])]
        rows.append({"name": name, "element": element, "merged": merged,
                     "ohm": values["typ"], "tc1": tc1, "ohm_typ_hot": values["typ_hot"],
                     "ohm_hot": values["hot"]})
    return rows


def analyse(cell, declared, gds, swing=None, bank=None):
    """Measure every declared network of a block; swing is (Hz, V rms per side) or None."""
    layers = Layers(gds)
    conn = Connectivity(gds)
    block = Block(cell, [], [], [])
    all_legs, stubs = [], []
    for path in declared:
        try:
            net, port, sources = path["net"], path["port"], dict(path["sources"])
            legs = measure(layers, path["legs"])
            entering = dict(path.get("current_ma", {}))
            capacitance = dict(path.get("c_ff", {}))
            branches = list(path.get("branches", []))
            for layer, window in path.get("stubs", []):
                if layer not in METALS and layer not in CUTS:
                    raise ValueError(f"unknown stub layer {layer}")
                stubs.append((layer, layers.box(window)))
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise PathError(f"{cell}: malformed path declaration: {error!r}") from None
        if not sources:
            raise PathError(f"{cell} {net}: no sources")
        missing = [name for name in sources if name not in capacitance]
        if missing:
            raise PathError(f"{cell} {net}: no c_ff for {', '.join(missing)}")
        if cell == "vco_pair" and not entering:
            raise PathError(f"{cell} {net}: no DC current declared for the current-density check")
        all_legs += legs
        network = Network(legs, port)

        # load the legs with the DC and the tank's RMS current at the hot corner
        flows = [0.0] * len(legs)
        if entering:
            flows = [abs(flow) for flow in network.currents(entering)]
        if swing is not None:
            frequency, volts = swing
            rms = {}
            for name, node in sources.items():
                rms[node] = rms.get(node, 0.0) + 2 * math.pi * frequency * capacitance[name] \
                    * 1e-15 * volts * 1e3
            flows = [math.hypot(dc, ac) for dc, ac in zip(flows, network.currents(rms))]
        for leg, flow in zip(legs, flows):
            density, limit, unit = leg.density(abs(flow))
            block.legs.append((net, leg, flow, density, limit, unit))

        # judge each source against the port
        for name, node in sources.items():
            ohms = [network.ohm([node], corner) for corner in ("typ", "max", "hot")]
            henry = sum(leg.henry() for leg in network.route(node)) if node != port else 0.0
            row = [net, name, *ohms, henry, None, None]
            if cell in OHM_BUDGET and net in TANK_NETS:
                row[-2:] = [f"below {OHM_BUDGET[cell]:g} ohm", ohms[1] < OHM_BUDGET[cell]]
            block.sources.append(row)

        # each branch's resistance for the netlist, with every source drawing its current
        for row in branch_values(network, branches, sources, capacitance):
            row["net"] = net
            block.branches.append(row)

    # check that the declared legs cover every conductor of every branch net
    block.faults += coverage(conn, all_legs, stubs)
    if cell == "vco_bank" and bank is not None:
        block.bits = judge_bits(block.branches, bank)
    return block


def bit_of(text):
    match = re.fullmatch(r"@switch:en(\d)", text)
    if not match or int(match.group(1)) > 3:
        return None
    return 1 << int(match.group(1))


def judge_bits(branches, figures):
    """Each bit's on-state and off-state Q at ss_hot with the high corner's extra resistance."""
    extra = {}  # (bit, tank net) -> extra ohm per unit, top plate and bottom plate
    for row in branches:
        element = row["element"]
        nets = element.get("nets", [])
        bits = [bit_of(net) for net in nets if bit_of(net)]
        tanks = [net for net in nets if net in TANK_NETS]
        if element.get("model") != "cap_cmim" or len(bits) != 1 or len(tanks) != 1:
            continue
        added = [hot - typ for hot, typ in zip(row["ohm_hot"], row["ohm_typ_hot"])]
        extra.setdefault((bits[0], tanks[0]), {}).setdefault(element["at"] in TANK_NETS, []) \
            .extend(added)
    rows = []
    for bit in BITS:
        sides = {}
        for net in TANK_NETS:
            found = extra.get((bit, net), {})
            if True not in found or False not in found:
                raise PathError(f"bit{bit} {net}: no declared top and bottom plate branches")
            sides[net] = sum(sum(values) / len(values) for values in found.values())
        total = sum(sides.values())
        on = 1 / (1 / figures[f"q_on_bit{bit}"]
                  + OMEGA * total * figures[f"c_on_bit{bit}_ff"] * 1e-15 / 2)
        off = 1 / (1 / figures[f"q_off_bit{bit}"]
                   + OMEGA * max(sides.values()) * figures[f"c_off_bit{bit}_ff"] * 1e-15)
        rows.append([bit, total, figures[f"q_on_bit{bit}"], on, figures[f"q_off_bit{bit}"], off,
                     min(on, off) >= Q_MIN])
    return rows


# write the report

def tables(block):
    lines = [f"### {block.cell}", ""]
    lines += ["| Net | Leg | Layer | Width (um) | Length (um) | Cuts | R typ (ohm) | R high (ohm) "
              "| L (pH) | Current | Density | Limit | Verdict |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for net, leg, flow, density, limit, unit in block.legs:
        if leg.kind == "via":
            shape = f"| {leg.layer} | | | {leg.cuts} "
        else:
            width = f"{leg.narrowest:.3g}" if leg.widest - leg.narrowest < 1e-6 else \
                f"{leg.narrowest:.3g} to {leg.widest:.3g}"
            shape = f"| {leg.layer} | {width} | {leg.length:.3g} | "
        load = f"| {flow:.3g} mA | {density:.3g} {unit} | {limit:g} {unit} " \
               f"| {'met' if density <= limit else 'over'} |" if flow else "| none | | | |"
        lines.append(f"| {net} | {leg.a}-{leg.b} {shape}"
                     f"| {leg.ohm('typ'):.4g} | {leg.ohm('max'):.4g} "
                     f"| {leg.henry() * 1e12:.3g} {load}")
    lines += ["", "| Net | Source | R typ (ohm) | R high (ohm) | R high at 100 C (ohm) | L (pH) "
              "| Budget | Verdict |", "|---|---|---|---|---|---|---|---|"]
    for net, name, typ, high, hot, henry, budget, met in block.sources:
        verdict = "" if met is None else ("met" if met else "over")
        lines.append(f"| {net} | {name} | {typ:.4g} | {high:.4g} | {hot:.4g} | {henry * 1e12:.3g} "
                     f"| {budget or 'in the netlist'} | {verdict} |")
    lines += ["", "| Net | Branch | Elements | R in the netlist at 27 C (ohm) | tc1 (1/K) "
              "| R high at 100 C (ohm) |", "|---|---|---|---|---|---|"]
    for row in block.branches:
        ohm = sum(row["ohm"]) / len(row["ohm"])
        tc1 = sum(row["tc1"]) / len(row["tc1"])
        hot = sum(row["ohm_hot"]) / len(row["ohm_hot"])
        lines.append(f"| {row['net']} | {row['name']} | {len(row['ohm'])} | {ohm:.4g} "
                     f"| {tc1:.3g} | {hot:.4g} |")
    if block.bits:
        lines += ["", "| Bit | Extra R per unit, high corner (ohm) | Q on, netlist | Q on, high "
                  "| Q off, netlist | Q off, high | Budget | Verdict |",
                  "|---|---|---|---|---|---|---|---|"]
        for bit, extra, on, on_high, off, off_high, met in block.bits:
            lines.append(f"| bit{bit} | {extra:.4g} | {on:.4g} | {on_high:.4g} | {off:.4g} "
                         f"| {off_high:.4g} | at least {Q_MIN:g} | {'met' if met else 'over'} |")
    if block.faults:
        lines += ["", "Conductors in no declared leg:", ""] + [f"- {fault}" for fault in block.faults]
    return lines


NOTES = [
    "# Tank paths",
    "",
    "Each source's resistance is taken to its network's port through the declared legs, "
    "measured on the drawn GDS with the sheet and via resistances of the SG13G2 process "
    "specification (sections 2.13 and 2.14). The high column uses the max sheet and via "
    "values, and the column at 100 C adds the sheets' temperature coefficients. The vias have "
    "no temperature coefficient in the specification and keep their value at 100 C. The pair "
    "and the varactor's coupling capacitors are judged at the high corner.",
    "",
    "Every branch's power-equivalent series resistance, with every source of its network "
    "drawing its share of the tank current, goes into the merged netlist as a resistor at "
    "the typical values with a linear temperature coefficient. A bank bit's Q at the high "
    "corner adds the difference between the high and typical values at 100 C to the Q that "
    "the bank_q testbench measures at ss_hot with the netlist's resistors: "
    "1/Q_on += 2 pi f R C_on / 2 over both sides, and 1/Q_off += 2 pi f R C_off per side.",
    "",
    "L is the sum of the partial self-inductances of the strips along the lowest-resistance "
    "route, L = 0.2 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l] nH with l in mm "
    "(Grover, Ruehli), where w is the width that gives the strip's resistance and t the metal "
    "thickness of section 2.16. Mutual terms are left out. Each leg carries the DC current "
    "declared for it and the RMS current 2 pi f C V of its sources at the osc testbench's "
    "tank swing, solved at the high corner at 100 C and compared with the limits of section "
    "2.15, per cut or per um of the narrowest width.",
    "",
]


# write the wiring resistors

def resistors(block):
    """The branches grouped by netlist element, as the merged netlist's resistors."""
    groups = {}
    for row in block.branches:
        key = json.dumps(row["element"], sort_keys=True)
        group = groups.setdefault(key, {"element": row["element"], "branches": [],
                                        "ohm": [], "tc1": []})
        group["branches"].append(f"{row['net']} {row['name']}")
        group["ohm"] += row["ohm"]
        group["tc1"] += row["tc1"]
    out = []
    for group in groups.values():
        ohm = sum(group["ohm"]) / len(group["ohm"])
        tc1 = sum(r * t for r, t in zip(group["ohm"], group["tc1"])) / sum(group["ohm"])
        out.append({"element": group["element"], "count": len(group["ohm"]), "ohm": ohm,
                    "tc1": tc1, "branches": group["branches"]})
    return out


def main(argv: Optional[List[str]] = None) -> int:
    parser = argparse.ArgumentParser(description="Measure the tank wiring of the drawn blocks.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), metavar="CELL")
    parser.add_argument("--declarations", default="layout",
                        help="folder of the CELL.py declarations")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn CELL.gds")
    parser.add_argument("--resistors", metavar="DIR",
                        help="write CELL.wires.json for the merged netlists and stop")
    parser.add_argument("--osc-run", help="--out folder of an osc testbench run at a hot corner")
    parser.add_argument("--bank-run", default="build/paths/bank_q_ss_hot",
                        help="--out folder of the bank_q testbench run at ss_hot")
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
            gds = Path(args.gds) / f"{cell}.gds"
            if args.resistors:
                block = analyse(cell, declared, gds)
                target = Path(args.resistors) / f"{cell}.wires.json"
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text(json.dumps({"cell": cell, "resistors": resistors(block)},
                                             indent=1) + "\n")
                print(f"tank_paths: {len(block.branches)} branches written to {target}")
                for fault in block.faults:
                    print(f"tank_paths: {cell}: not yet declared, {fault}")
                continue
            if not args.osc_run:
                raise PathError("no --osc-run for the tank swing")
            swing = tank_swing(args.osc_run)
            bank = bank_figures(args.bank_run) if cell == "vco_bank" else None
            block = analyse(cell, declared, gds, swing, bank)
        except PathError as error:
            print(f"tank_paths: {cell}: {error}", file=sys.stderr)
            lines += [f"### {cell}", "", f"Not measured: {error}", ""]
            failed += 1
            continue
        block_lines = tables(block)
        print("\n".join(block_lines[2:]))
        lines += block_lines + [""]
        for fault in block.faults:
            print(f"tank_paths: {cell}: {fault}", file=sys.stderr)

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

    if args.resistors:
        print("tank_paths: " + ("FAIL" if failed else "resistors written"))
        return 1 if failed else 0

    # write the notes' table
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text("\n".join(lines))
    print("tank_paths: vias keep their value at 100 C, the specification gives them no "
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
