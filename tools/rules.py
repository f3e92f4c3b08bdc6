#!/usr/bin/env python3
import argparse
import bisect
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

GRID = 0.001  # um, drawing grid of the kit
NM = 1000

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

# LATCH-UP
TIE_REACH = 20.0  # um, LU.b

# Round joins are drawn as 720-gons that cut inside the true arc by 0.2 nm, so the tie halo
# is grown half a grid step beyond the limit to avoid flagging N+ at exactly 20 um.
HALO_POINTS = 720
HALO_MARGIN = GRID / 2
SAMPLE_STEP = 0.05  # um, along the outline of an uncovered part


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer_name: str
    layer: tuple
    width: float  # um, the line must be wider than this
    run: float  # um, the parallel run must be longer than this
    space: float  # um
    exclude: tuple = ()


def metal_rules():
    rules = [
        SpaceRule("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
        SpaceRule("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ]
    for number, layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]:
        rules.append(SpaceRule(f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24))
        rules.append(SpaceRule(f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6))

    # The kit does not apply this rule to wide lines inside inductor areas.
    rules.append(SpaceRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0, exclude=(IND,)))
    return rules


@dataclass
class Violation:
    rule: str
    value: float  # um
    text: str


class LayoutError(Exception):
    pass


# READING

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise LayoutError(f"{path} can't be read as GDS ({error})") from None

    if cell_name is not None:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise LayoutError(f"{path} has no cell {cell_name}")
        return cells[0]

    # KLayout stores PCell parameters in a cell of its own, which is no layout
    tops = [cell for cell in library.top_level() if cell.name != "$$$CONTEXT_INFO$$$"]
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path} has several top cells ({names}), choose one with --cell")
    return tops[0]


def layers_of(cell):
    shapes = defaultdict(list)
    for polygon in cell.get_polygons(apply_repetitions=True, include_paths=True, depth=None):
        shapes[(polygon.layer, polygon.datatype)].append(polygon)
    return shapes


# POLYGON HELPERS

def merge(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=1e-4)


def subtract(polygons, others):
    if not polygons:
        return []
    if not others:
        return merge(polygons)
    return gdstk.boolean(polygons, others, "not", precision=1e-4)


def intersect(polygons, others):
    if not polygons or not others:
        return []
    return gdstk.boolean(polygons, others, "and", precision=1e-4)


def segments_of(polygons):
    parts = [np.hstack([polygon.points, np.roll(polygon.points, -1, axis=0)]) for polygon in polygons]
    return np.vstack(parts) if parts else np.empty((0, 4))


def outline_samples(points):
    samples = [points]
    for start, end in zip(points, np.roll(points, -1, axis=0)):
        count = max(2, int(np.ceil(np.hypot(*(end - start)) / SAMPLE_STEP)))
        fractions = np.arange(1, count)[:, None] / count
        samples.append(start + fractions * (end - start))
    return np.vstack(samples)


def distance_to_segments(points, segments, chunk=64):
    if len(segments) == 0:
        return np.full(len(points), np.inf)
    start = segments[:, :2]
    along = segments[:, 2:] - start
    length2 = np.maximum(np.sum(along * along, axis=1), 1e-18)
    result = np.empty(len(points))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk]
        offset = block[:, None, :] - start[None, :, :]
        t = np.clip(np.sum(offset * along[None], axis=2) / length2[None], 0.0, 1.0)
        gap = offset - t[..., None] * along[None]
        result[first:first + chunk] = np.sqrt(np.min(np.sum(gap * gap, axis=2), axis=1))
    return result


# LU.B

def check_latchup(shapes):
    # Taps, N+ and wells as the kit's own deck derives them
    activ = shapes.get(ACTIV, [])
    implant = shapes.get(PSD, []) + shapes.get(NSD_BLOCK, [])
    not_pwell = shapes.get(NWELL, []) + shapes.get(PWELL_BLOCK, [])
    n_active = subtract(subtract(activ, implant), not_pwell)
    p_active = intersect(merge(activ), merge(shapes.get(PSD, [])))
    ties = subtract(p_active, not_pwell)

    if not n_active:
        return []

    # Uncovered N+
    halo = gdstk.offset(ties, TIE_REACH + HALO_MARGIN, join="round", tolerance=HALO_POINTS,
                        precision=1e-4) if ties else []
    uncovered = subtract(n_active, halo)

    # The kit's deck only flags N+ areas that don't touch the grown ties at all, and grows the
    # ties by octagons that reach farther along diagonals. We flag any part beyond the true
    # distance, which is stricter for long N+ areas and at corners.
    tie_edges = segments_of(ties)
    violations = []
    for piece in uncovered:
        if piece.area() < GRID * GRID:
            continue

        # Farthest point reported is the worst on the outline, a point inside can be farther
        samples = outline_samples(piece.points)
        distances = distance_to_segments(samples, tie_edges)
        worst = int(np.argmax(distances))
        x, y = samples[worst]
        if np.isinf(distances[worst]):
            text = f"N+ Activ at ({x:.3f}, {y:.3f}) um and no substrate tie in the layout"
        else:
            text = (f"N+ Activ at ({x:.3f}, {y:.3f}) um is {distances[worst]:.3f} um from the nearest"
                    f" substrate tie, limit {TIE_REACH:g} um")
        violations.append(Violation("LU.b", float(distances[worst]), text))

    violations.sort(key=lambda violation: -violation.value)
    return violations


# BOUNDARY EDGES
# An edge is kept per axis as (line, low, high, normal) in integer nm: a vertical edge lies
# on x = line and spans y from low to high, and normal is +1 when the metal is on its low
# side (the outside faces +x or +y).

def boundary(polygon):
    lines = {0: defaultdict(list), 1: defaultdict(list)}
    skipped = 0
    points = np.rint(polygon.points / GRID).astype(np.int64)
    x, y = points[:, 0], points[:, 1]
    if np.dot(x, np.roll(y, -1)) - np.dot(np.roll(x, -1), y) < 0:
        points = points[::-1]
    for start, end in zip(points, np.roll(points, -1, axis=0)):
        dx, dy = end - start
        if dx == 0 and dy == 0:
            continue
        if dy == 0:
            low, high = sorted((int(start[0]), int(end[0])))
            lines[1][int(start[1])].append((low, high, -int(np.sign(dx))))
        elif dx == 0:
            low, high = sorted((int(start[1]), int(end[1])))
            lines[0][int(start[0])].append((low, high, int(np.sign(dy))))
        else:
            skipped += 1

    # Boolean results join holes to their outline by a cut, whose two edges cancel here
    edges = {0: [], 1: []}
    for axis in (0, 1):
        for line in sorted(lines[axis]):
            steps = defaultdict(int)
            for low, high, normal in lines[axis][line]:
                steps[low] += normal
                steps[high] -= normal
            net = 0
            stops = sorted(steps)
            for low, high in zip(stops, stops[1:]):
                net += steps[low]
                if net == 0:
                    continue
                normal = 1 if net > 0 else -1
                last = edges[axis][-1] if edges[axis] else None
                if last and last[0] == line and last[2] == low and last[3] == normal:
                    edges[axis][-1] = (line, last[1], int(high), normal)
                else:
                    edges[axis].append((line, int(low), int(high), normal))
    return edges, skipped


# WIDE-LINE SPACING
# Manhattan edges only: the parallel run of edges at an angle isn't defined here, so they are
# counted and reported as not checked.

def check_spacing(shapes, rule, metal):
    if not metal:
        return [], 0
    excluded = [shape for layer in rule.exclude for shape in shapes.get(layer, [])]
    half = rule.width / 2
    space = round(rule.space * NM)
    run = round(rule.run * NM)

    # Metal outline
    facing = {axis: {1: [], -1: []} for axis in (0, 1)}
    skipped = 0
    for owner, polygon in enumerate(metal):
        edges, angled = boundary(polygon)
        skipped += angled
        for axis in (0, 1):
            for line, low, high, normal in edges[axis]:
                facing[axis][normal].append((line, low, high, owner))
    coordinates = {}
    for axis in (0, 1):
        for normal in (1, -1):
            facing[axis][normal].sort()
            coordinates[(axis, normal)] = [edge[0] for edge in facing[axis][normal]]

    # As in the kit's deck, a wide part is not checked against its own polygon (notches are
    # left to the plain space rule) and shapes in the gap don't hide a farther neighbour.
    found = {}
    for owner, polygon in enumerate(metal):
        lines = subtract([polygon], excluded) if excluded else [polygon]
        wide = gdstk.offset(lines, -half, join="miter", precision=1e-4) if lines else []
        wide = gdstk.offset(wide, half, join="miter", precision=1e-4) if wide else []
        for part in wide:
            edges, _ = boundary(part)
            for axis in (0, 1):
                for line, low, high, normal in edges[axis]:
                    nearest, farthest = (line, line + space) if normal > 0 else (line - space, line)
                    first = bisect.bisect_right(coordinates[(axis, -normal)], nearest)
                    last = bisect.bisect_left(coordinates[(axis, -normal)], farthest)
                    for other, other_low, other_high, other_owner in facing[axis][-normal][first:last]:
                        start, end = max(low, other_low), min(high, other_high)
                        if other_owner != owner and end - start > run:
                            near, far = sorted((line, other))
                            found[(axis, near, far, start, end)] = far - near

    violations = []
    for (axis, near, far, low, high), gap in found.items():
        middle, along = (near + far) / 2 / NM, (low + high) / 2 / NM
        x, y = (middle, along) if axis == 0 else (along, middle)
        text = (f"{rule.layer_name} space {gap / NM:.3f} um over a {(high - low) / NM:.3f} um run at"
                f" ({x:.3f}, {y:.3f}) um beside a line wider than {rule.width:g} um, limit {rule.space:g} um")
        violations.append(Violation(rule.name, gap / NM, text))
    violations.sort(key=lambda violation: violation.value)
    return violations, skipped


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-up and wide-line spacing rules of IHP SG13G2 on a GDS file.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="cell to check when the file has several top cells")
    args = parser.parse_args(argv)

    try:
        cell = load(args.gds, args.cell)
    except LayoutError as error:
        print(f"rules: FAILED TO RUN: {error}", file=sys.stderr)
        return 2

    shapes = layers_of(cell)
    violations = check_latchup(shapes)
    counts = {"LU.b": len(violations)}
    worst = {"LU.b": violations[0].value if violations else None}
    skipped = {}
    merged = {}
    for rule in metal_rules():
        if rule.layer not in merged:
            merged[rule.layer] = merge(shapes.get(rule.layer, []))
        found, not_checked = check_spacing(shapes, rule, merged[rule.layer])
        violations += found
        counts[rule.name] = len(found)
        worst[rule.name] = found[0].value if found else None
        if not_checked:
            skipped[rule.layer_name] = not_checked

    for violation in violations:
        print(f"{violation.rule:7s} {violation.text}")
    for layer_name, count in skipped.items():
        print(f"note    {layer_name}: {count} edges at an angle were not checked for wide-line spacing")

    total = len(violations)
    parts = [f"{name} {count} (worst {worst[name]:.3f} um)" for name, count in counts.items() if count]
    status = "PASS" if total == 0 else "FAIL"
    detail = f": {', '.join(parts)}" if parts else ""
    print(f"rules: {status} {cell.name} in {args.gds}, {len(counts)} checks, {total} violations{detail}")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
