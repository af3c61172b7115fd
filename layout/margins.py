import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_GDS = ROOT / "build" / "layout" / "fosgami_core.gds"

# kit layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LUB_LIMIT_UM = 20.0
LUB_RESOLUTION_UM = 0.001
CIRCLE_POINTS = 360

# name, layer, width above, run above, space (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# Spaces are searched only this far beyond the required space. A layout in
# which no wide line has a neighbour that close reports this value as its
# margin, which is then a lower bound.
SEARCH_BEYOND_UM = 5.0


class MarginError(Exception):
    pass


def read_top(path, cell_name):
    if not path.is_file():
        raise MarginError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))

    # top cell
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MarginError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise MarginError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise MarginError(f"cell {cell.name} is empty")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])


def latchup_regions(layout, cell):
    def layer(spec):
        return shapes(layout, cell, spec)

    activ = layer(ACTIV)
    psd = layer(PSD)
    digisub = layer(DIGISUB)

    # The kit deck's derivations: pwell is everything outside NWell and
    # PWellBlock (less the DigiSub outline), N+ active is active without pSD or
    # nSD block, and a substrate tie is P+ active in pwell. A tie counts here
    # only if it holds a contact under Metal1, because a floating P+ island
    # ties nothing.
    wells = layer(NWELL) + layer(PWELL_BLOCK) + (digisub - digisub.sized(-to_dbu(layout, 0.001)))
    n_active = (activ - (psd + layer(NSD_BLOCK))) - wells
    p_taps = (activ & psd) - wells
    contacts = layer(CONT) & layer(METAL1)
    ties = p_taps.interacting(contacts & p_taps)

    if n_active.is_empty():
        raise MarginError("no N+ active outside a well")
    if ties.is_empty():
        raise MarginError("no substrate tie (P+ active outside NWell with a contact under Metal1)")
    return n_active, ties


def grow(region, radius):
    # Region.minkowski_sum takes seconds on a tie ring with holes, so the
    # same disc sum is built from a band along every edge and a disc at every
    # vertex, which is about a hundred times faster.
    disc = circle(radius)
    pieces = region.dup()
    for polygon in region.each():
        for edge in polygon.each_edge():
            normal = db.Vector(round(-edge.dy() * radius / edge.length()),
                               round(edge.dx() * radius / edge.length()))
            pieces.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
            pieces.insert(disc.moved(edge.p1.x, edge.p1.y))
    return pieces.merged()


def uncovered(n_active, ties, radius):
    return n_active - grow(ties, radius)


def lub_distance(layout, cell):
    n_active, ties = latchup_regions(layout, cell)

    # bisect on the grown ties
    span = n_active.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(span.width(), span.height())) + 1
    step = max(1, to_dbu(layout, LUB_RESOLUTION_UM))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(n_active, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # The polygon inside the circle grows the ties slightly short, so the
    # upper bound (high) is reported and errs on the safe side.
    rest = list(uncovered(n_active, ties, low).each())
    worst = max(rest, key=lambda polygon: polygon.area()).bbox().center()
    return high * layout.dbu, (worst.x * layout.dbu, worst.y * layout.dbu)


def wide_space_margin(layout, cell):
    best = None
    for name, gds_layer, width, run, space in WIDE_RULES:
        metal = shapes(layout, cell, gds_layer)
        if metal.is_empty():
            continue

        # wide part by opening
        half = to_dbu(layout, width / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue

        # Check the metal against itself and keep pairs with one side along the
        # wide part for longer than the run. A two-layer check against the wide
        # part, as in the kit deck, misses notches inside one polygon.
        run_dbu = to_dbu(layout, run)
        pairs = metal.space_check(to_dbu(layout, space + SEARCH_BEYOND_UM), min_projection=run_dbu + 1)
        for pair in pairs.each():
            beside = max((db.Edges([edge]) & wide).length() for edge in (pair.first, pair.second))
            if beside <= run_dbu:
                continue
            margin = pair.distance() * layout.dbu - space
            if best is None or margin < best[0]:
                centre = pair.bbox().center()
                best = (margin, name, space, (centre.x * layout.dbu, centre.y * layout.dbu))
    return best


def match_netlist(path, cell_name):
    """the simulated netlist must be of the cell whose geometry is measured"""
    if not path.is_file():
        raise ValueError(f"cannot read netlist {path}")
    names = [line.split()[1].lower() for line in path.read_text(errors="replace").splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if cell_name.lower() not in names:
        raise ValueError(f"netlist {path} holds no subcircuit {cell_name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing margins of a layout")
    parser.add_argument("gds", nargs="?", default=str(DEFAULT_GDS))
    parser.add_argument("--cell", help="top cell, if the file has more than one")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist that must hold the measured cell (default: $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_top(Path(arguments.gds), arguments.cell)
        if arguments.netlist:
            match_netlist(Path(arguments.netlist), cell.name)
        distance, lub_place = lub_distance(layout, cell)
        wide = wide_space_margin(layout, cell)
    except Exception as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1

    # figures only once everything is judged
    print(f"lub_distance_um = {distance:.3f}")
    print(f"lub_margin_um = {LUB_LIMIT_UM - distance:.3f}")
    print(f"lub worst point: x {lub_place[0]:.3f} um, y {lub_place[1]:.3f} um")
    if wide is None:
        print(f"wide_space_margin_um = {SEARCH_BEYOND_UM:.3f}")
        print(f"wide space worst: no wide line has a neighbour within {SEARCH_BEYOND_UM:g} um of its required space")
    else:
        margin, name, space, place = wide
        print(f"wide_space_margin_um = {margin:.3f}")
        print(f"wide space worst: {name} at x {place[0]:.3f} um, y {place[1]:.3f} um "
              f"(space {margin + space:.3f} um against {space:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
