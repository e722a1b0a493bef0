#!/usr/bin/env python3
import sys

import gdstk
import numpy as np

# names as in the kit's sg13g2.lyp; metals are read on datatype 0 only, as the deck does, since pins
# (datatype 2) sit on top of drawn metal and are no mask shapes of their own
LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "IND": (27, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH = 20.0

# rule, line wider than, run above, least space (um)
SPACING = {
    "Metal1": [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)],
    **{f"Metal{n}": [(f"M{n}.e", 0.39, 1.0, 0.24), (f"M{n}.f", 10.0, 10.0, 0.6)] for n in range(2, 6)},
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}


class LayoutError(Exception):
    pass


def layer(shapes, *names):
    return [polygon for name in names for polygon in shapes.get(LAYERS[name], [])]


def load(path, name):
    library = gdstk.read_gds(path, unit=1e-6)
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise LayoutError(f"no cell {name}")

    # flattening skips references to cells that the file lacks, which would hide their shapes
    for cell in [cells[name]] + cells[name].dependencies(True):
        for reference in cell.references:
            if not isinstance(reference.cell, gdstk.Cell):
                raise LayoutError(f"cell {cell.name} places {reference.cell_name}, which the file does not hold")

    # shapes by layer, flattened
    shapes = {}
    for polygon in cells[name].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return shapes


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)


def latchup(shapes):
    # LU.b with the derivations of ihp-sg13g2.drc: pwell is all but NWell and PWell.block, N+ is Activ
    # outside pSD and nSD.block (nSD itself is not needed), and a substrate tie is Activ in pSD in pwell
    wells = layer(shapes, "NWell", "PWell.block")
    nplus = gdstk.boolean(layer(shapes, "Activ"), layer(shapes, "pSD", "nSD.block") + wells, "not")
    ties = gdstk.boolean(gdstk.boolean(layer(shapes, "Activ"), layer(shapes, "pSD"), "and"), wells, "not")

    # reach of the ties
    reach = gdstk.offset(ties, LATCHUP_REACH, join="round", tolerance=720, use_union=True)

    # 7_2_latchup.drc drops only N+ shapes that miss the grown ties altogether; the far part of a long
    # N+ shape is flagged here too, as the rule asks for every part
    for part in gdstk.boolean(nplus, reach, "not"):
        yield ("LU.b", "Activ", *centre(part), f"N+ farther than {LATCHUP_REACH:g} um from a substrate tie")


def edges(polygons):
    """directed boundary edges in nm as rows (ux, uy, line, start, end), interior on the left"""
    # sides in nm, counter-clockwise
    rows = []
    for polygon in polygons:
        points = np.round(polygon.points * 1000).astype(np.int64)
        following = np.roll(points, -1, axis=0)
        if np.sum(points[:, 0] * following[:, 1] - points[:, 1] * following[:, 0]) < 0:
            points, following = points[::-1], np.roll(points[::-1], -1, axis=0)
        rows.append(np.hstack([points, following]))
    if not rows:
        return np.zeros((0, 5), np.int64)
    segments = np.vstack(rows)
    segments = segments[np.any(segments[:, :2] != segments[:, 2:], axis=1)]

    # lines taken one way round
    x1, y1, x2, y2 = segments.T
    step = np.gcd(x2 - x1, y2 - y1)
    sign = np.where((x2 < x1) | ((x2 == x1) & (y2 < y1)), -1, 1)
    ux, uy = sign * (x2 - x1) // step, sign * (y2 - y1) // step
    key = np.column_stack([ux, uy, uy * x1 - ux * y1])
    along = np.column_stack([ux * x1 + uy * y1, ux * x2 + uy * y2])
    low, high = along.min(axis=1), along.max(axis=1)

    # gdstk joins a hole to its outline by a cut that runs there and back, often along a side; summing
    # the signs along each line cancels the cut and leaves the true boundary, with split sides joined again
    key = np.concatenate([key, key])
    place, change = np.concatenate([low, high]), np.concatenate([sign, -sign])
    order = np.lexsort((place, key[:, 2], key[:, 1], key[:, 0]))
    key, place, cover = key[order], place[order], np.cumsum(change[order])
    keep = np.all(key[1:] == key[:-1], axis=1) & (place[1:] > place[:-1]) & (cover[:-1] != 0)
    key, low, high, side = key[:-1][keep], place[:-1][keep], place[1:][keep], np.sign(cover[:-1][keep])

    join = np.all(key[1:] == key[:-1], axis=1) & (side[1:] == side[:-1]) & (low[1:] == high[:-1])
    first, last = np.concatenate([[True], ~join]), np.concatenate([~join, [True]])
    key, low, high, side = key[first], low[first], high[last], side[first]
    return np.column_stack([side[:, None] * key, np.where(side > 0, low, -high), np.where(side > 0, high, -low)])


def facing(wide, metal, space, run):
    """pairs of a wide edge and an opposite metal edge closer than space over more than run (um)"""
    for ux, uy in set(map(tuple, wide[:, :2].tolist())):
        norm = np.hypot(ux, uy)
        near = wide[(wide[:, 0] == ux) & (wide[:, 1] == uy)]
        far = metal[(metal[:, 0] == -ux) & (metal[:, 1] == -uy)]

        # opposite edges in the wide edge's frame
        line, low, high = -far[:, 2], -far[:, 4], -far[:, 3]
        order = np.argsort(line)
        line, low, high = line[order], low[order], high[order]

        # pairs nearer than space
        lower = np.searchsorted(line, near[:, 2], "right")
        upper = np.searchsorted(line, near[:, 2] + space * 1000 * norm, "left")
        count = upper - lower
        i = np.repeat(np.arange(len(near)), count)
        j = np.repeat(lower - np.cumsum(count) + count, count) + np.arange(count.sum())

        # parallel run
        begin, finish = np.maximum(near[i, 3], low[j]), np.minimum(near[i, 4], high[j])
        hit = finish - begin > run * 1000 * norm
        i, j, begin, finish = i[hit], j[hit], begin[hit], finish[hit]

        # midpoint of the gap
        along, across = (begin + finish) / 2 / norm, (near[i, 2] + line[j]) / 2 / norm
        x, y = (along * ux + across * uy) / norm / 1000, (along * uy - across * ux) / norm / 1000
        gap, overlap = (line[j] - near[i, 2]) / norm / 1000, (finish - begin) / norm / 1000
        yield from zip(np.round(x, 3), np.round(y, 3), gap, overlap)


def spacing(shapes):
    for name, checks in SPACING.items():
        metal = layer(shapes, name)
        lines = edges(gdstk.boolean(metal, [], "or"))

        # TM2.bR is not checked within IND, so inductor turns never count as wide
        source = gdstk.boolean(metal, layer(shapes, "IND"), "not") if name == "TopMetal2" else metal

        # M1.e, M1.f, Mn.e, Mn.f and TM2.bR: wide is what survives an opening by half the width, spaced
        # against all of the layer; on a test layout the kit's deck missed the gap between two wide
        # lines side by side, which this check flags
        for rule, width, run, space in checks:
            wide = gdstk.offset(gdstk.offset(source, -width / 2, use_union=True), width / 2, use_union=True)
            for x, y, gap, overlap in facing(edges(wide), lines, space, run):
                detail = f"space {gap:.3f} um below {space:g} over a run of {overlap:.3f} um"
                yield (rule, name, float(x), float(y), detail)


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py GDS CELL", file=sys.stderr)
        return 2

    # any failure exits 2, so that a check that did not run never passes
    try:
        shapes = load(argv[1], argv[2])
        found = sorted(set(latchup(shapes)) | set(spacing(shapes)))
    except Exception as error:
        print(f"rules: cannot check {argv[2]} in {argv[1]}: {error}", file=sys.stderr)
        return 2

    for rule, name, x, y, detail in found:
        print(f"{rule} {name} at ({x:.3f}, {y:.3f}) um: {detail}")
    print(f"rules: {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
