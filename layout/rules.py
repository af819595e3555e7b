import argparse
import functools
import math
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LATCH-UP
TIE_REACH = 20.0  # um, LU.b
CIRCLE_POINTS = 128

# WIDE-LINE SPACING
# rule, metal, width above, run above, space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


# READING

def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read it ({error})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no cells")
    if len(tops) > 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, choose one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def read_layers(layout, cell):
    wanted = [ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, IND, *METAL.values()]
    layers = {layer: flat(layout, cell, layer) for layer in wanted}
    if all(region.is_empty() for region in layers.values()):
        raise LayoutError(f"cell {cell.name} has no shapes on the layers measured here")
    return layers


# RULES

def circle(radius):
    # Drawn inside the true circle, so the reach is short by at most 6 nm and never long.
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def far_from_tie(layers, dbu):
    wells = layers[NWELL] + layers[PWELL_BLOCK]
    nplus = layers[ACTIV] - layers[PSD] - layers[NSD_BLOCK] - wells
    ties = (layers[ACTIV] & layers[PSD]) - wells

    # Grow the ties by a circle, not by sizing, because octagon or square
    # corners would reach up to 8 % or 41 % past 20 um on the diagonals.
    reach = ties.minkowski_sum(circle(TIE_REACH / dbu))
    return nplus - reach


def close_to_wide_line(layers, dbu, metal_name, width, run, space):
    metal = layers[METAL[metal_name]]
    candidates = metal - layers[IND] if metal_name == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)

    # Shielding is off because the wide copy coincides with its own line,
    # and a shielded check then misses two wide lines facing each other.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    return pairs.polygons().merged()


def checks():
    yield "LU.b", far_from_tie
    for name, metal_name, width, run, space in WIDE_RULES:
        yield name, functools.partial(close_to_wide_line, metal_name=metal_name, width=width, run=run, space=space)


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    layers = read_layers(layout, cell)
    results = {}
    for name, check in checks():
        try:
            markers = check(layers, layout.dbu)
        except RuntimeError as error:
            raise LayoutError(f"{name} could not be measured ({error})")
        results[name] = sorted((box.center().x * layout.dbu, box.center().y * layout.dbu)
                               for box in (marker.bbox() for marker in markers.each()))
    return results


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure, flattened (default: the top cell)")
    args = parser.parse_args(argv)

    try:
        results = measure(args.gds, args.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, locations in results.items():
        count = f"{len(locations)} violation" + ("" if len(locations) == 1 else "s")
        where = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in locations)
        print(f"{name:7s} {count}" + (f" at {where} um" if locations else ""))
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
