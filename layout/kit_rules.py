#!/usr/bin/env python3
"""Latch-up reach (LU.b) and wide-metal spacing of drawn cells, against the kit's layout rules."""

import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"

LU_B_LIMIT = 20.0

# rule, layer, line wider than, parallel run above, least space (um)
WIDE_SPACE = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[rule for n in range(2, 6) for rule in ((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                                             (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# a cell with devices has shapes on these, so their absence means wrong layers
REQUIRED_LAYERS = ["Activ.drawing", "Metal1.drawing"]

USED_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.drawing", "nSD.block", "NWell.drawing", "PWell.drawing",
               "PWell.block", "IND.drawing", *sorted({f"{layer}.drawing" for _, layer, *_ in WIDE_SPACE})]

# the figure of a wide-space rule looks this many times its limit for the nearest neighbour
SEARCH = 10

# The reach disc is a polygon with its corners on the radius, so the reach is
# overstated by at most 2 nm at 20 um.
DISC_POINTS = 256

BISECTION_STEPS = 64

GDS_HEADER = bytes([0x00, 0x06, 0x00, 0x02])


class RuleError(Exception):
    pass


def kit_layers():
    """Layer numbers by name (Activ.drawing and so on) from the kit's KLayout layer properties."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")

    # PDK may name another kit on this machine, so the kit folder is named here
    technology_file = Path(root) / KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyt"
    if not technology_file.is_file():
        raise RuleError(f"no KLayout technology file {technology_file}")
    technology = db.Technology()
    technology.load(str(technology_file))
    properties = Path(technology.eff_layer_properties_file())
    if not properties.is_file():
        raise RuleError(f"no layer properties file {properties}")

    layers = {}
    try:
        entries = list(ElementTree.parse(properties).iter("properties"))
    except ElementTree.ParseError as error:
        raise RuleError(f"{properties} is not readable: {error}") from None
    for entry in entries:
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layers[name] = db.LayerInfo.from_string(source)
    missing = [name for name in USED_LAYERS if name not in layers]
    if missing:
        raise RuleError(f"{properties} names no layer {', '.join(missing)}")
    return layers


class Cell:
    """Shapes of one cell, flattened, by kit layer name."""

    def __init__(self, path, layers):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"no file {path}")
        with open(path, "rb") as stream:
            if stream.read(len(GDS_HEADER)) != GDS_HEADER:
                raise RuleError(f"{path} is not a GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path} is not a readable GDS file: {error}") from None

        tops = [cell.name for cell in self.layout.top_cells()]
        if path.stem not in tops:
            raise RuleError(f"{path} has no top cell {path.stem} (top cells: {', '.join(tops) or 'none'})")
        self.cell = self.layout.cell(path.stem)
        self.layers = layers
        self.dbu = self.layout.dbu

        for name in REQUIRED_LAYERS:
            if self.region(name).is_empty():
                raise RuleError(f"{path} has no shapes on {name} {self.layers[name]}")

    def region(self, name):
        index = self.layout.find_layer(self.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def units(self, microns):
        return round(microns / self.dbu)


def latch_up_reach(cell):
    """Farthest distance (um) from N+ active in the p-well to a substrate tie.

    None where there is no N+ active in the p-well, infinity where there is no tie.
    """
    activ = cell.region("Activ.drawing")
    psd = cell.region("pSD.drawing")

    # derived layers (layout rules, special layer configuration)
    world = db.Region(cell.cell.bbox().enlarged(1))
    pwell = (world - (cell.region("NWell.drawing") | cell.region("PWell.block"))) | cell.region("PWell.drawing")
    nsd = (world - (psd | cell.region("nSD.block"))) | cell.region("nSD.drawing")
    nplus = (activ & nsd) & pwell
    ties = (activ & psd).inside(pwell)

    if nplus.is_empty():
        return None
    if ties.is_empty():
        return float("inf")

    def covered(reach):
        disc = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), DISC_POINTS)
        return (nplus - ties.minkowski_sum(disc)).is_empty()

    box = cell.cell.bbox()
    low, high = 0, 2 * (box.width() + box.height()) + 2
    if not covered(high):
        raise RuleError("the latch-up reach search found no bound")

    # bisection to one database unit
    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    if high - low > 1:
        raise RuleError("the latch-up reach search did not converge")
    return high * cell.dbu


def wide_space(cell, layer, width, run, limit):
    """Least space (um) beside parts wider than width over a parallel run above run, or a reason there is none."""
    metal = cell.region(f"{layer}.drawing")
    if metal.is_empty():
        return f"none, no {layer} shapes"
    candidates = metal
    if layer == "TopMetal2":
        # TM2.bR is not checked within IND regions
        candidates = metal - cell.region("IND.drawing")
    half = cell.units(width / 2)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return f"none, no {layer} line wider than {width:g} um"

    def spaces(distance):
        pairs = metal.separation_check(wide, cell.units(distance), False, db.Region.Projection, None,
                                       cell.units(run) + 1, None)
        return [pair.distance() for pair in pairs.each()]

    # The verdict comes from the check at the limit itself. Beyond it, a slanted
    # edge can have a longer run within the search distance than within the
    # limit, so only spaces at or above the limit are taken from the search.
    violations = spaces(limit)
    if violations:
        return min(violations) * cell.dbu
    clear = [space for space in spaces(SEARCH * limit) if space >= cell.units(limit)]
    if not clear:
        return f"none, no {layer} within {SEARCH * limit:g} um of a line wider than {width:g} um over a run above {run:g} um"
    return min(clear) * cell.dbu


def check(path, layers):
    """Print one line a rule for one cell, and return the rules it fails."""
    name = Path(path).stem
    try:
        cell = Cell(path, layers)
    except RuleError as error:
        print(f"{name} error: {error}")
        return ["error"]

    failed = []
    try:
        reach = latch_up_reach(cell)
    except RuleError as error:
        print(f"{name} LU.b max_distance_um = not measured, {error} limit {LU_B_LIMIT:g} FAIL")
        failed.append("LU.b")
    else:
        if reach is None:
            figure, passed = "none, no N+ active outside an n-well", True
        elif reach == float("inf"):
            figure, passed = "none, no substrate tie for the N+ active outside an n-well", False
        else:
            figure, passed = f"{reach:.3f}", reach <= LU_B_LIMIT
        print(f"{name} LU.b max_distance_um = {figure} limit {LU_B_LIMIT:g} {'pass' if passed else 'FAIL'}")
        if not passed:
            failed.append("LU.b")

    for rule, layer, width, run, limit in WIDE_SPACE:
        space = wide_space(cell, layer, width, run, limit)
        if isinstance(space, str):
            figure, passed = space, True
        else:
            figure, passed = f"{space:.3f}", space >= limit
        print(f"{name} {rule} min_space_um = {figure} limit {limit:g} {'pass' if passed else 'FAIL'}")
        if not passed:
            failed.append(rule)
    return failed


def main(paths):
    if not paths:
        print("usage: kit_rules.py CELL.gds ...", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
    except RuleError as error:
        print(f"kit_rules FAIL: {error}")
        return 1

    failures = []
    for path in paths:
        failures += [f"{Path(path).stem} {rule}" for rule in check(path, layers)]
    print("kit_rules " + (f"FAIL: {', '.join(failures)}" if failures else "pass"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
