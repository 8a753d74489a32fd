import argparse
import math
import os
import sys

import klayout.db as db

# Layer numbers from the PDK's libs.tech/klayout/tech/drc/rule_decks/layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LIMIT_UM = 20.0
RESOLUTION_UM = 0.01
DISC_POINTS = 512


class RuleError(Exception):
    pass


def read_cell(path, name):
    if not os.path.isfile(path):
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if not layout.has_cell(name):
        raise RuleError(f"no cell {name} in {path}")
    return layout, layout.cell(name)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disc(radius):
    # The vertices are rounded towards the centre, so the polygon lies inside the circle and a
    # grown tie never reaches farther than the distance asked for.
    points = []
    for k in range(DISC_POINTS):
        angle = 2 * math.pi * k / DISC_POINTS
        x = radius * math.cos(angle)
        y = radius * math.sin(angle)
        points.append(db.Point(math.trunc(x), math.trunc(y)))
    return db.Polygon(points)


def beyond(nplus, ties, distance):
    if distance <= 0:
        return (nplus - ties).merged()
    near = ties.interacting(nplus.sized(distance))
    return (nplus - near.minkowski_sum(disc(distance))).merged()


def largest_distance(nplus, ties, start, step, reach):
    # Double the distance until every N+ area is covered, then bisect. The first covered distance
    # is an upper bound on the true figure. Only what is left uncovered at the last uncovered
    # distance can lie farther, so each step works on that remainder alone.
    low = 0
    high = start
    remainder = nplus
    while True:
        uncovered = beyond(remainder, ties, high)
        if uncovered.is_empty():
            break
        if high > reach:
            raise RuleError(f"N+ left uncovered by ties grown past the cell's diagonal ({high} units)")
        low, high, remainder = high, 2 * high, uncovered
    while high - low > step:
        middle = (low + high) // 2
        uncovered = beyond(remainder, ties, middle)
        if uncovered.is_empty():
            high = middle
        else:
            low, remainder = middle, uncovered
    return high, remainder


def um(value, dbu):
    return f"{value * dbu:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_cell(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    dbu = layout.dbu
    limit = round(LIMIT_UM / dbu)

    # N+ AREAS AND SUBSTRATE TIES
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    substrate = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    nplus = ((activ - psd - region(layout, cell, NSD_BLOCK)) & substrate).merged()
    ties = ((activ & psd) & substrate).merged().interacting(region(layout, cell, CONT))
    print(f"lub_nplus_areas = {nplus.count()}")
    print(f"lub_ties = {ties.count()}")

    if nplus.is_empty():
        print("lub_far_parts = 0")
        print("# no N+ area outside the NWell")
        return 0
    if ties.is_empty():
        print(f"lub_far_parts = {nplus.count()}")
        print("# no substrate tie, so no distance")
        return 0

    # PARTS BEYOND THE LIMIT
    far = beyond(nplus, ties, limit)
    parts = nplus.interacting(far)
    print(f"lub_far_parts = {parts.count()}")
    for polygon in far.each():
        box = polygon.bbox()
        print(f"# N+ beyond {LIMIT_UM:g} um from every tie: ({um(box.left, dbu)}, {um(box.bottom, dbu)}) "
              f"to ({um(box.right, dbu)}, {um(box.top, dbu)}) um")

    # LARGEST DISTANCE
    box = cell.bbox()
    reach = math.hypot(box.width(), box.height())
    try:
        distance, place = largest_distance(nplus, ties, limit, round(RESOLUTION_UM / dbu), reach)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"lub_max_distance_um = {distance * dbu:.3f}")
    for polygon in place.each():
        centre = polygon.bbox().center()
        print(f"# farthest N+ near ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
