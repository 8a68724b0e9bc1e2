#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing"""

import math
import os
import sys
from dataclasses import dataclass
from typing import Dict, List, Optional, Tuple

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE_UM = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layers: Tuple[str, ...]
    wider_than_um: float
    run_above_um: float
    space_um: float


SPACING_RULES = (
    SpacingRule("M1.e", ("Metal1",), 0.3, 1.0, 0.22),
    SpacingRule("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    SpacingRule("M1.f", ("Metal1",), 10.0, 10.0, 0.6),
    SpacingRule("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    SpacingRule("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)


class LayoutError(RuntimeError):
    """A layout that cannot be read or judged."""


@dataclass
class Finding:
    rule: str
    layer: str
    where: Tuple[float, float]
    value_um: float  # distance to the nearest tie (LU.b) or the space found


def read_top(path: str) -> Tuple[db.Layout, db.Cell]:
    """The layout and its single top cell; LayoutError on anything else."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout: db.Layout, top: db.Cell, layer: Tuple[int, int]) -> db.Region:
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def disc(radius: int, points: int = 64) -> db.Polygon:
    """A polygon inscribed in a circle, so that sizing by it never reaches past the radius."""
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                 round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def tie_findings(layout: db.Layout, top: db.Cell) -> List[Finding]:
    """Every part of an N+ area outside a well that lies more than 20 um from a substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - nwell
    ties = (activ & psd) - nwell

    # grow the ties by the distance and keep what stays outside
    reach = db.Region()
    radius = round(TIE_DISTANCE_UM / layout.dbu)
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(disc(radius), False))
    reach.merge()
    outside = nplus - reach

    # report the farthest corner of each part left outside
    edges = list(ties.edges().each())
    findings = []
    for polygon in outside.each():
        far, where = -1.0, None
        for point in polygon.each_point_hull():
            nearest = min((edge.euclidian_distance(point) for edge in edges), default=math.inf)
            if nearest > far:
                far, where = nearest, point
        findings.append(Finding("LU.b", "Activ", (where.x * layout.dbu, where.y * layout.dbu),
                                far * layout.dbu))
    return findings


def spacing_findings(layout: db.Layout, top: db.Cell) -> List[Finding]:
    """Spaces beside wide lines that are closer than the wide-line rules allow."""
    findings = []
    for rule in SPACING_RULES:
        for name in rule.layers:
            metal = region(layout, top, METALS[name])
            if metal.is_empty():
                continue

            # keep the parts wider than the rule's width
            half = round(rule.wider_than_um / 2 / layout.dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue

            pairs = metal.separation_check(
                wide, round(rule.space_um / layout.dbu), False, db.Region.Projection,
                None, round(rule.run_above_um / layout.dbu) + 1, None)
            for pair in pairs.each():
                centre = pair.bbox().center()
                findings.append(Finding(rule.name, name,
                                        (centre.x * layout.dbu, centre.y * layout.dbu),
                                        pair.distance() * layout.dbu))
    return findings


def check(path: str) -> Dict[str, List[Finding]]:
    layout, top = read_top(path)
    return {"LU.b": tie_findings(layout, top), "spacing": spacing_findings(layout, top)}


def main(argv: Optional[List[str]] = None) -> int:
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("layout_rules: no GDS file given", file=sys.stderr)
        return 2

    failed = 0
    for path in paths:
        print(f"layout_rules: {path}", flush=True)
        try:
            groups = check(path)
        except LayoutError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            failed += 1
            continue

        # report each group
        for group, findings in groups.items():
            print(f"  {group}: {len(findings)} violations")
            for finding in findings:
                x, y = finding.where
                print(f"    {finding.rule} on {finding.layer} at ({x:.2f}, {y:.2f}) um: "
                      f"{finding.value_um:.3f} um")
            failed += bool(findings)

    print("layout_rules: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
