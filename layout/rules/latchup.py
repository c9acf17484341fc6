#!/usr/bin/env python3
import math
import sys

from gdsfile import db, flat, serve, um

TOOL = "latchup"

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B_UM = 20.0  # LU.b (7.2.2), max. space from any N+Activ in PWell to a pSD-PWell tie
DISK_VERTICES = 256


def p_well(layout, cell):
    # PWell is everything that is neither NWell nor PWell:block. The kit's deck
    # also cuts a 1 nm ring along the DigiSub outline out of it, which is kept
    # so that ties and N+ end where the deck's do.
    digisub = flat(layout, cell, DIGISUB)
    extent = db.Region(cell.bbox())
    return (extent - flat(layout, cell, PWELL_BLOCK) - flat(layout, cell, NWELL)
            - (digisub - digisub.sized(-1)))


def circle(radius):
    # The polygon lies inside the circle, so a distance reads long by at most
    # radius * (1 - cos(pi / 256)), 1.5 nm at 20 um, and no violation is missed.
    step = 2 * math.pi / DISK_VERTICES
    return [(round(radius * math.cos(step * k)), round(radius * math.sin(step * k)))
            for k in range(DISK_VERTICES)]


def turn(first, second, third):
    return ((second[0] - first[0]) * (third[1] - first[1])
            - (second[1] - first[1]) * (third[0] - first[0]))


def hull(points):
    points = sorted(set(points))
    if len(points) < 3:
        return points

    def half(ordered):
        chain = []
        for point in ordered:
            while len(chain) >= 2 and turn(chain[-2], chain[-1], point) <= 0:
                chain.pop()
            chain.append(point)
        return chain[:-1]

    return half(points) + half(reversed(points))


def grown(piece, reach):
    # Polygon.minkowski_sum takes about 0.1 s for each piece against the
    # 256-gon, so the sum of two convex polygons is taken as the hull of the
    # vertex sums instead.
    corners = [(point.x, point.y) for point in piece.each_point_hull()]
    outline = hull([(x + dx, y + dy) for x, y in corners for dx, dy in reach])
    return db.Polygon([db.Point(x, y) for x, y in outline])


def beyond(nplus, tie_pieces, radius):
    """The part of nplus farther than radius from every tie."""
    near = tie_pieces.interacting(nplus.sized(radius))
    reach = circle(radius)
    covered = db.Region([grown(piece, reach) for piece in near.each()])
    return nplus - covered


def farthest(rest, tie_pieces, low, high):
    """Smallest radius above low that covers all of rest, and where the last of it lay.

    Rest must be what low leaves uncovered. A radius that leaves some N+
    uncovered leaves it uncovered at every smaller one too, so each step
    carries on only that part.
    """
    while not (left := beyond(rest, tie_pieces, high)).is_empty():
        low, high, rest = high, 2 * high, left
    while high - low > 1:
        middle = (low + high) // 2
        left = beyond(rest, tie_pieces, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, rest.bbox().center()


def measure(layout, cell):
    dbu = layout.dbu
    pwell = p_well(layout, cell)
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)

    # N+ and ties as the rule document (4.2) and the kit's deck derive them.
    # N+ is Activ under neither pSD nor nSD:block, a tie is Activ under pSD,
    # both inside the p-well.
    nplus = ((activ - (psd + flat(layout, cell, NSD_BLOCK))) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()

    # The ties are cut into convex pieces, so that the inside of a guard ring is
    # measured from the ring and not taken as covered. Merged semantics must be
    # off, or the next selection joins the pieces into rings again.
    tie_pieces = ties.decompose_convex_to_region()
    tie_pieces.merged_semantics = False

    # The worst figure is the largest distance from a point of N+ to its
    # nearest tie. Without N+ or without a tie there is no such distance, and
    # the figure is left out.
    figures = [("lub_nplus_regions", nplus.count()), ("lub_ties", ties.count())]
    if nplus.is_empty():
        print(f"{TOOL}: no N+ active in the p-well, so there is no distance to report", file=sys.stderr)
        return figures + [("lub_violations", 0)]
    if ties.is_empty():
        print(f"{TOOL}: no substrate tie, so every N+ region fails and the distance has no bound",
              file=sys.stderr)
        return figures + [("lub_violations", nplus.count())]

    limit = um(layout, LU_B_UM)
    outside = beyond(nplus, tie_pieces, limit)
    if outside.is_empty():
        radius, where = farthest(nplus, tie_pieces, 0, limit)
    else:
        radius, where = farthest(outside, tie_pieces, limit, 2 * limit)

    failing = nplus.interacting(outside)
    for region in failing.each():
        box = region.bbox()
        print(f"{TOOL}: N+ region beyond {LU_B_UM:g} um of a tie, box ({box.left * dbu:.3f}, "
              f"{box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um", file=sys.stderr)
    print(f"{TOOL}: farthest N+ point near ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um", file=sys.stderr)
    return figures + [("lub_violations", failing.count()), ("lub_worst_um", f"{radius * dbu:.3f}")]


def main():
    serve(TOOL, "LU.b: N+ active in the p-well within 20 um of a substrate tie", measure)


if __name__ == "__main__":
    main()
