"""Latch-up and wide-metal spacing check"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

# kit layers (sg13g2.lyp, layers_def.drc)
LAYERS = {"Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "IND": (27, 0), "NWell": (31, 0),
          "PWell.block": (46, 21), "DigiSub": (60, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

LU_B_LIMIT = 20.0
CIRCLE_POINTS = 256
VIOLATIONS_SHOWN = 50


@dataclass(frozen=True)
class Band:
    rule: str
    layer: str
    space: float
    width: float
    run: float


# Wide-metal bands as the kit's deck has them: Metal1 also needs a run above 1 um and has a 10 um band,
# and TM2.bR, a recommended rule, leaves out wide TopMetal2 under IND.
BANDS = [Band("M1.e", "Metal1", 0.22, 0.3, 1.0), Band("M1.f", "Metal1", 0.6, 10.0, 10.0)]
BANDS += [Band(rule, layer, space, width, run) for layer in ("Metal2", "Metal3", "Metal4", "Metal5")
          for rule, space, width, run in (("Mn.e", 0.24, 0.39, 1.0), ("Mn.f", 0.6, 10.0, 10.0))]
BANDS += [Band("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]


class CheckError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    layer: str
    space: float
    limit: float
    x: float
    y: float

    def describe(self):
        return (f"{self.layer} {self.rule}: space {self.space:.3f} um, limit {self.limit:g} um, "
                f"at ({self.x:.3f}, {self.y:.3f})")


@dataclass
class Result:
    cell: str
    lu_distance: float = None
    lu_point: tuple = None
    lines: list = field(default_factory=list)
    least: dict = field(default_factory=dict)
    violations: list = field(default_factory=list)
    lu_failed: bool = False

    @property
    def nearest(self):
        return min(self.violations, key=lambda violation: violation.space, default=None)

    @property
    def passed(self):
        return not self.lu_failed and not self.violations


def load(path, top_name=None, log=print):
    """Read a GDS file and return (layout, flat top cell)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file (no HEADER record at its start)")
    log(f"reading {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS: {str(error).split(' in Layout.read')[0]}")

    # pick the top cell
    tops = layout.top_cells()
    if top_name is not None:
        if not layout.has_cell(top_name):
            raise CheckError(f"{path}: no cell named {top_name}")
        top = layout.cell(top_name)
    elif len(tops) == 1:
        top = tops[0]
    elif not tops:
        raise CheckError(f"{path}: the layout holds no cell")
    else:
        raise CheckError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), name one with --top")
    if top.bbox().empty():
        raise CheckError(f"{path}: cell {top.name} holds no shapes")

    log(f"flattening {top.name} (database unit {layout.dbu:g} um)")
    top.flatten(True)
    return layout, top


def layer_regions(layout, top):
    """Return {layer name: merged region} of the flat top cell; a layer the file lacks is empty."""
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.shapes(index))
        regions[name].merge()
    return regions


def circle(radius):
    """An inscribed polygon of a circle, so that growing by it never overstates the reach."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def farthest_from(area, targets):
    """Return (distance in dbu, uncovered region just short of it) of the point of area farthest from targets."""
    box = area.bbox() + targets.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    residue = area.dup()
    while high - low > 1:
        middle = (low + high) // 2
        left = area - targets.minkowski_sum(circle(middle))
        if left.is_empty():
            high = middle
        else:
            low, residue = middle, left
    return high, residue


def check_latchup(regions, extent, dbu, result, log=print):
    # derive PWell, N+ and ties
    log("LU.b: deriving N+ active and substrate ties outside NWell")
    digisub = regions["DigiSub"]
    pwell = db.Region(extent) - regions["NWell"] - regions["PWell.block"] - (digisub - digisub.sized(-1))
    activ, psd = regions["Activ"], regions["pSD"]
    nplus = (activ - (psd + regions["nSD.block"])) & pwell
    ties = (activ & psd) & pwell
    log(f"LU.b: {nplus.count()} N+ areas, {ties.count()} substrate ties")

    if nplus.is_empty():
        result.lines.append("LU.b: no N+ active area outside NWell, nothing to check")
        return
    if ties.is_empty():
        center = nplus.bbox().center()
        result.lu_failed = True
        result.lu_distance = math.inf
        result.lu_point = (center.x * dbu, center.y * dbu)
        result.lines.append(f"LU.b: FAIL, {nplus.count()} N+ areas outside NWell and no substrate tie at all")
        return

    # Bound every N+ point, where the kit's deck only asks that each N+ shape touch the grown ties,
    # since the rule covers any portion of N+ Activ. Bisect the reach down to one database unit.
    log("LU.b: measuring the farthest N+ point from a tie")
    distance, residue = farthest_from(nplus, ties)
    point = next(residue.each()).bbox().center()
    result.lu_distance = distance * dbu
    result.lu_point = (point.x * dbu, point.y * dbu)
    result.lu_failed = distance > round(LU_B_LIMIT / dbu)
    verdict = "FAIL" if result.lu_failed else "pass"
    result.lines.append(f"LU.b: {verdict}, farthest N+ point is {result.lu_distance:.3f} um from a substrate tie, "
                        f"limit {LU_B_LIMIT:g} um, at ({result.lu_point[0]:.3f}, {result.lu_point[1]:.3f})")


def check_band(regions, dbu, band, result, log=print):
    metal = regions[band.layer]
    label = f"{band.layer} {band.rule} ({band.space:g} um beside wider than {band.width:g} um, run above {band.run:g} um)"

    # open out the wide lines
    half = round(band.width / 2 / dbu)
    source = metal - regions["IND"] if band.rule == "TM2.bR" else metal
    wide = source.sized(-half).sized(half)
    log(f"{band.layer} {band.rule}: {wide.count()} lines wider than {band.width:g} um")
    result.least[band.layer, band.rule] = None
    if wide.is_empty():
        result.lines.append(f"{label}: no line wider than {band.width:g} um")
        return

    # Measure the layer's own spaces and keep those beside a wide line: a separation check against the
    # wide lines, as in the kit's deck, shields two wide lines from each other. Search twice the limit
    # so that a clean layer still gives its least space.
    window = round(2 * band.space / dbu)
    run = round(band.run / dbu)
    pairs = metal.space_check(window, False, db.Region.Projection, None, run + 1, None)

    # keep pairs beside wide lines
    boundary = wide.edges()
    found = []
    for pair in pairs.each():
        beside = db.Edges([pair.first, pair.second]) & boundary
        if any(edge.length() > run for edge in beside.each()):
            found.append(pair)
    log(f"{band.layer} {band.rule}: {len(found)} neighbours within {2 * band.space:g} um of a wide line")
    if not found:
        result.lines.append(f"{label}: no neighbour within {2 * band.space:g} um of a wide line")
        return

    # flag pairs under the limit
    least = min(pair.distance() for pair in found) * dbu
    result.least[band.layer, band.rule] = least
    failed = []
    for pair in found:
        if pair.distance() < round(band.space / dbu):
            center = pair.bbox().center()
            failed.append(Violation(band.rule, band.layer, pair.distance() * dbu, band.space,
                                    center.x * dbu, center.y * dbu))
    failed.sort(key=lambda violation: (violation.space, violation.x, violation.y))
    result.violations += failed
    verdict = f"FAIL, {len(failed)} violation{'' if len(failed) == 1 else 's'}" if failed else "pass"
    result.lines.append(f"{label}: {verdict}, least space {least:.3f} um")


def check(path, top_name=None, log=print):
    layout, top = load(path, top_name, log)
    regions = layer_regions(layout, top)
    if all(regions[name].is_empty() for name in ["Activ"] + METALS):
        raise CheckError(f"{path}: cell {top.name} holds neither Activ nor any checked metal")
    result = Result(top.name)
    check_latchup(regions, top.bbox(), layout.dbu, result, log)
    for band in BANDS:
        check_band(regions, layout.dbu, band, result, log)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed where the file has more than one")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.top, log=lambda text: print(f"rule_check: {text}", flush=True))
    except CheckError as error:
        print(f"ERROR: {error}")
        return 2

    # report rules and violations
    print(f"== {result.cell}")
    for line in result.lines:
        print(line)
    for violation in result.violations[:VIOLATIONS_SHOWN]:
        print(f"violation: {violation.describe()}")
    if len(result.violations) > VIOLATIONS_SHOWN:
        print(f"violation: {len(result.violations) - VIOLATIONS_SHOWN} more not shown")
    if result.nearest:
        print(f"nearest violation: {result.nearest.describe()}")
    failures = len(result.violations) + result.lu_failed
    print(f"rule_check: {'FAIL' if failures else 'pass'}, {failures} violation{'' if failures == 1 else 's'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
