"""Substrate-tie distance and wide-metal spacing on a drawn GDS, measured apart from the kit's DRC deck.

Rules and layers are those of the SG13G2 Layout Rules (Rev. 0.4): LU.b in section 7.2.2, M1.e and
M1.f in 5.16, Mn.e and Mn.f in 5.17, TM2.bR in 5.25, and the GDS numbers in the layer table (chapter 2).
"""

import argparse
import dataclasses
import sys
from pathlib import Path

import gdstk
import numpy as np

# GDS layer and datatype
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}

LATCHUP_DISTANCE = 20.0

# rule, layer, width above, parallel run above, least space (um)
WIDE_METAL_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    # The kit waives TM2.bR inside IND. The core has no inductor, so we check it everywhere.
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# Coordinates are snapped to 0.1 nm in every boolean and offset, so that the half widths below stay on the grid.
PRECISION = 1e-4
SLACK = 2e-4
SLIVER_AREA = 1e-8
ARC_POINTS = 2000


class RuleError(ValueError):
    """The layout can't be read or lacks what a rule needs."""


@dataclasses.dataclass(frozen=True)
class Violation:
    rule: str
    x: float
    y: float
    value: float
    limit: float
    detail: str

    def __str__(self):
        return (f"{self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.value:.3f} um {self.detail}, "
                f"limit {self.limit:g} um")


def read_layout(path, cell=None):
    """The top cell's name and its flattened polygons by (layer, datatype), in um."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise RuleError(f"{path}: not a readable GDS file ({error})") from None

    if cell is None:
        # KLayout keeps PCell parameters in an extra top cell of this name
        tops = [top for top in library.top_level() if top.name != "$$$CONTEXT_INFO$$$"]
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)) or "none"
            raise RuleError(f"{path}: expected one top cell, found {len(tops)} ({names}); name one with --cell")
        top = tops[0]
    else:
        matches = [candidate for candidate in library.cells if candidate.name == cell]
        if not matches:
            raise RuleError(f"{path}: no cell named {cell}")
        top = matches[0]

    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return top.name, shapes


def _boolean(first, second, operation):
    pieces = gdstk.boolean(first, second, operation, precision=PRECISION)
    return [piece for piece in pieces if piece.area() > SLIVER_AREA]


def _offset(polygons, distance, join="miter"):
    return gdstk.offset(polygons, distance, join=join, tolerance=ARC_POINTS if join == "round" else 2,
                        precision=PRECISION, use_union=True)


def _centre(polygons):
    corners = np.concatenate([polygon.points for polygon in polygons])
    low, high = corners.min(axis=0), corners.max(axis=0)
    return (low + high) / 2


def latchup(shapes):
    """LU.b: every part of N+ active outside a well within 20 um of a substrate tie (pSD active outside a well)."""
    activ = shapes.get(ACTIV, [])
    wells = shapes.get(NWELL, []) + shapes.get(PWELL_BLOCK, [])
    n_plus = _boolean(_boolean(activ, shapes.get(PSD, []) + shapes.get(NSD_BLOCK, []), "not"), wells, "not")
    ties = _boolean(_boolean(activ, shapes.get(PSD, []), "and"), wells, "not")
    if not n_plus:
        raise RuleError("LU.b: no N+ active outside a well (Activ 1/0 without pSD 14/0 and NWell 31/0)")
    if not ties:
        raise RuleError("LU.b: N+ active outside a well but no substrate tie (Activ 1/0 under pSD 14/0, outside NWell)")

    # One database unit of slack covers the chords of the round offset.
    reach = _offset(ties, LATCHUP_DISTANCE + 1e-3, join="round")
    span = np.ptp(np.concatenate([polygon.points for polygon in n_plus + ties]), axis=0)
    violations = []
    for area in n_plus:
        if not _boolean(area, reach, "not"):
            continue

        # worst point by bisection on the tie offset
        near, far = LATCHUP_DISTANCE, float(np.hypot(*span)) + 1.0
        while far - near > 2e-4:
            middle = (near + far) / 2
            if _boolean(area, _offset(ties, middle, join="round"), "not"):
                near = middle
            else:
                far = middle
        x, y = _centre(_boolean(area, _offset(ties, near, join="round"), "not"))
        violations.append(Violation("LU.b", x, y, (near + far) / 2, LATCHUP_DISTANCE, "from the nearest substrate tie"))
    return violations, len(n_plus), len(ties)


def _edges(polygons):
    """Start points, unit directions, lengths and outward normals of every edge, collinear pieces joined."""
    starts, ends = [], []
    for polygon in polygons:
        points = polygon.points
        following = np.roll(points, -1, axis=0)
        if np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]) < 0:
            points = points[::-1]
        incoming = points - np.roll(points, 1, axis=0)
        outgoing = np.roll(points, -1, axis=0) - points
        cross = incoming[:, 0] * outgoing[:, 1] - incoming[:, 1] * outgoing[:, 0]
        bend = np.abs(cross) > 1e-9 * np.hypot(*incoming.T) * np.hypot(*outgoing.T)
        corners = points[bend | (np.einsum("ij,ij->i", incoming, outgoing) < 0)]
        starts.append(corners)
        ends.append(np.roll(corners, -1, axis=0))
    starts, ends = np.concatenate(starts), np.concatenate(ends)
    lengths = np.hypot(*(ends - starts).T)
    keep = lengths > 1e-9
    starts, ends, lengths = starts[keep], ends[keep], lengths[keep]
    directions = (ends - starts) / lengths[:, None]
    normals = np.stack([directions[:, 1], -directions[:, 0]], axis=1)
    return starts, directions, lengths, normals


def _open_run(metal, base, direction, normal, distance, low, high):
    """The longest stretch of [low, high] along an edge with no metal across the gap in front of it."""
    if high <= low:
        return low, low
    gap = gdstk.Polygon([base + direction * low + normal * 1e-3, base + direction * high + normal * 1e-3,
                         base + direction * high + normal * (distance - 1e-3), base + direction * low + normal * (distance - 1e-3)])
    projections = [(piece.points - base) @ direction for piece in _boolean(gap, metal, "and")]
    blocked = sorted((along.min(), along.max()) for along in projections)
    best, start = (low, low), low
    for begin, end in blocked + [(high, high)]:
        if begin - start > best[1] - best[0]:
            best = (start, begin)
        start = max(start, end)
    return best


def _spacing(rule, metal, width, run, space):
    # Opening by half the width keeps the parts wider than it; the 0.2 nm extra drops lines of exactly that width.
    wide = _offset(_offset(metal, -(width / 2 + SLACK)), width / 2 + SLACK)
    if not wide:
        return []
    starts, directions, lengths, normals = _edges(metal)
    violations = {}
    for wide_start, wide_direction, wide_length, _ in zip(*_edges(wide)):
        wide_end = wide_start + wide_direction * wide_length
        gap = np.einsum("ij,ij->i", wide_start - starts, normals)
        facing = (directions @ wide_direction < -1 + 1e-9) & (gap > 3e-3) & (gap < space - SLACK)
        for index in np.flatnonzero(facing):
            base, direction, normal, distance = starts[index], directions[index], normals[index], gap[index]
            along = sorted([(wide_start - base) @ direction, (wide_end - base) @ direction])
            low, high = _open_run(metal, base, direction, normal, distance, max(0.0, along[0]), min(lengths[index], along[1]))
            if high - low <= run + SLACK:
                continue
            x, y = base + direction * (low + high) / 2 + normal * distance / 2
            key = (round(x, 4), round(y, 4))
            detail = f"space over a {high - low:.3f} um run beside a line wider than {width:g} um"
            violations[key] = Violation(rule, x, y, distance, space, detail)
    return list(violations.values())


def wide_metal_spacing(shapes):
    """M1.e, M1.f, Mn.e, Mn.f and TM2.bR on every metal layer that has shapes; Metal1 must have some."""
    merged = {name: _boolean(shapes.get(layer, []), [], "or") for name, layer in METALS.items()}
    if not merged["Metal1"]:
        raise RuleError("wide-metal spacing: no Metal1 (8/0) shapes")
    violations = []
    for rule, name, width, run, space in WIDE_METAL_RULES:
        if merged[name]:
            violations += _spacing(rule, merged[name], width, run, space)
    return violations, [name for name in METALS if merged[name]]


def worst(violations):
    """The worst violation of each rule: the farthest N+ point, or the narrowest space."""
    chosen = {}
    for violation in violations:
        sign = 1 if violation.rule == "LU.b" else -1
        best = chosen.get(violation.rule)
        if best is None or sign * violation.value > sign * best.value:
            chosen[violation.rule] = violation
    return chosen


def check(path, cell=None):
    """The cell's name, every violation and a summary line."""
    name, shapes = read_layout(path, cell)
    tie_violations, areas, ties = latchup(shapes)
    metal_violations, layers = wide_metal_spacing(shapes)
    violations = tie_violations + metal_violations

    scope = f"checked {areas} N+ areas against {ties} ties, spacing on {', '.join(layers)}"
    if not violations:
        return name, violations, f"rules: PASS, 0 violations in {name}; {scope}"
    counts = {}
    for violation in violations:
        counts[violation.rule] = counts.get(violation.rule, 0) + 1
    worst_text = "; ".join(f"{rule} {counts[rule]}, worst {item.value:.3f} um at ({item.x:.3f}, {item.y:.3f})"
                           for rule, item in worst(violations).items())
    return name, violations, f"rules: FAIL, {len(violations)} violations in {name} ({worst_text}); {scope}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top-level cell)")
    args = parser.parse_args(argv)
    try:
        _, violations, summary = check(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    for violation in violations:
        print(violation)
    print(summary)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
