import argparse
import sys

import klayout.db as db

from rule_lub import RuleError, read_cell, region, um

# Layer numbers from the PDK's libs.tech/klayout/tech/drc/rule_decks/layers_def.drc
LAYERS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# Rule, layer, line wider than, parallel run above, least space (um)
RULES = (
    ("M1.e", "metal1", 0.3, 1.0, 0.22),
    ("M1.f", "metal1", 10.0, 10.0, 0.6),
    ("M2.e", "metal2", 0.39, 1.0, 0.24),
    ("M2.f", "metal2", 10.0, 10.0, 0.6),
    ("M3.e", "metal3", 0.39, 1.0, 0.24),
    ("M3.f", "metal3", 10.0, 10.0, 0.6),
    ("M4.e", "metal4", 0.39, 1.0, 0.24),
    ("M4.f", "metal4", 10.0, 10.0, 0.6),
    ("M5.e", "metal5", 0.39, 1.0, 0.24),
    ("M5.f", "metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
)

# The smallest space beside a wide line is reported when it lies within this many times the
# rule's own space.
SEARCH = 10


def wide_part(metal, width):
    # An opening by half the width keeps only what is wider than the width. A line exactly as
    # wide as the limit shrinks to nothing.
    return metal.sized(-width // 2).sized(width // 2)


def spaces(metal, wide, space, run):
    # Every space of the layer is taken with shielding, and a pair is kept where one of its
    # edges runs along a wide part for more than the run. A check of the layer against its own
    # wide part misses two wide lines side by side, because each line's edges then shield it.
    boundary = wide.edges()
    pairs = db.EdgePairs()
    for pair in metal.space_check(space, False, db.Region.Projection, None, run + 1, None).each():
        if any((db.Edges([edge]) & boundary).length() > run for edge in (pair.first, pair.second)):
            pairs.insert(pair)
    return pairs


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
    metals = {name: region(layout, cell, layer).merged() for name, layer in LAYERS.items()}

    total = 0
    measured = set()
    for rule, name, width_um, run_um, space_um in RULES:
        width, run, space = (round(value / dbu) for value in (width_um, run_um, space_um))
        metal = metals[name]
        wide = wide_part(metal, width)

        # VIOLATIONS
        pairs = spaces(metal, wide, space, run)
        markers = pairs.polygons().merged()
        count = markers.count()
        total += count
        print(f"{rule.lower().replace('.', '_')}_violations = {count}")
        for marker in markers.each():
            box = marker.bbox()
            least = min(pair.distance() for pair in pairs.each() if box.contains(pair.bbox().center()))
            print(f"# {rule} {um(least, dbu)} um beside a line wider than {width_um:g} um: "
                  f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um")

        # SMALLEST SPACE
        if name in measured:
            continue
        measured.add(name)
        nearby = [pair.distance() for pair in spaces(metal, wide, SEARCH * space, run).each()]
        if wide.is_empty():
            print(f"# {name}: no line wider than {width_um:g} um")
        elif not nearby:
            print(f"# {name}: no space under {SEARCH * space_um:g} um beside a line wider than {width_um:g} um")
        else:
            print(f"{name}_wide_space_um = {um(min(nearby), dbu)}")

    print(f"wide_metal_violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
