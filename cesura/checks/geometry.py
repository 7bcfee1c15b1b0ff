"""Geometric checks of built cells."""

import argparse
import itertools
import json
import math
import pathlib
import sys

import klayout.db as kdb

from cesura import rules

# Absorb float noise only, never a real offset
TOLERANCE = 1e-9


class GeometryError(Exception):
    """A cell breaks a geometric property or cannot be checked."""


class Drawing:
    """The flattened, merged layers of one GDS file."""

    def __init__(self, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise GeometryError(f"missing GDS {path}")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise GeometryError(f"unreadable GDS {path}: {error}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise GeometryError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise GeometryError(f"{path} has no shapes")
        self.dbu = self.layout.dbu
        self._regions = {}

    def region(self, name):
        """Return the merged region of a layer name or of the derived gate."""
        if name not in self._regions:
            if name == "gate":
                found = self.region("poly") & self.region("diff")
            elif name in rules.LAYERS:
                index = self.layout.find_layer(*rules.LAYERS[name])
                found = kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))
            else:
                raise GeometryError(f"unknown layer {name!r}")
            # Keep shapes that touch only at a corner apart, because such a joint is no connection
            self._regions[name] = found.merged(True, 0)
        return self._regions[name]

    def polygons(self, name):
        return list(self.region(name).each())

    def point(self, value, where):
        """Convert a record point in um to database units."""
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                           and math.isfinite(v) for v in value)):
            raise GeometryError(f"{where}: {value!r} is not a point [x, y]")
        return kdb.Point(round(value[0] / self.dbu), round(value[1] / self.dbu))

    def um(self, point):
        return f"({point.x * self.dbu:.4f}, {point.y * self.dbu:.4f})"


def containing(polygons, point):
    """Return the indices of the polygons that hold a point, edges included."""
    return [k for k, polygon in enumerate(polygons) if polygon.inside(point)]


def contour_moments(points):
    """Return twice the area and six times the first moments of a contour, unsigned."""
    area = moment_x = moment_y = 0
    for a, b in zip(points, points[1:] + points[:1]):
        cross = a.x * b.y - b.x * a.y
        area += cross
        moment_x += (a.x + b.x) * cross
        moment_y += (a.y + b.y) * cross
    if area < 0:
        return -area, -moment_x, -moment_y
    return area, moment_x, moment_y


def centroid(polygons):
    """Return the area-weighted centroid of polygons, in database units."""
    area = moment_x = moment_y = 0

    # Sum in integers so that only the last division rounds
    for polygon in polygons:
        contours = [(1, list(polygon.each_point_hull()))]
        contours += [(-1, list(polygon.each_point_hole(n))) for n in range(polygon.holes())]
        for sign, points in contours:
            a, mx, my = contour_moments(points)
            area += sign * a
            moment_x += sign * mx
            moment_y += sign * my
    if area <= 0:
        raise GeometryError("no area to take a centroid of")
    return moment_x / (3 * area), moment_y / (3 * area)


def check_centroid(drawing, spec, expected):
    """Prove that every expected group of units has its centroid on the centre of the layer."""
    if not isinstance(spec, dict) or not isinstance(spec.get("groups"), dict) or not spec["groups"]:
        raise GeometryError("centroid record needs a layer and a non-empty map of groups")
    layer = spec.get("layer")
    region = drawing.region(layer)
    if "window" in spec:
        region = region.inside(kdb.Region(window_box(drawing, spec["window"])))
        if region.is_empty():
            raise GeometryError(f"no {layer} shape lies inside the window {spec['window']!r}")
    polygons = list(region.each())

    # Compare the recorded groups with the library's
    found = {group: len(points) if isinstance(points, list) else None
             for group, points in spec["groups"].items()}
    if found != expected:
        raise GeometryError(f"record groups {found} differ from the library's {expected}")

    # Claim one shape for every point
    owner = {}
    centres = {}
    for group, points in spec["groups"].items():
        shapes = []
        for value in points:
            point = drawing.point(value, f"group {group}")
            hits = containing(polygons, point)
            if not hits:
                raise GeometryError(f"point {drawing.um(point)} of group {group} "
                                    f"lies on no {layer} shape")
            if len(hits) > 1:
                raise GeometryError(f"point {drawing.um(point)} of group {group} "
                                    f"lies on {len(hits)} {layer} shapes")
            k = hits[0]
            if k in owner:
                raise GeometryError(f"the {layer} shape under {drawing.um(point)} "
                                    f"is claimed by both {owner[k]} and {group}")
            owner[k] = group
            shapes.append(polygons[k])
        centres[group] = centroid(shapes)

    # Compare every pair of groups
    worst = 0.0
    for (a, first), (b, second) in itertools.combinations(centres.items(), 2):
        dx = (first[0] - second[0]) * drawing.dbu
        dy = (first[1] - second[1]) * drawing.dbu
        if not within_grid(dx, dy):
            raise GeometryError(f"centroids of {a} and {b} differ by ({dx:.4f}, {dy:.4f}) um, "
                                f"more than the {rules.GRID} um grid")
        worst = max(worst, abs(dx), abs(dy))

    # Hold every group to the centre of everything drawn on the layer, dummies included
    box = region.bbox()
    centre = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
    for group, (x, y) in centres.items():
        dx = (x - centre[0]) * drawing.dbu
        dy = (y - centre[1]) * drawing.dbu
        if not within_grid(dx, dy):
            raise GeometryError(f"centroid of {group} lies ({dx:.4f}, {dy:.4f}) um from the "
                                f"{layer} centre {drawing.um(kdb.Point(*centre))}, "
                                f"more than the {rules.GRID} um grid")
        worst = max(worst, abs(dx), abs(dy))
    noun = "group, centroid" if len(centres) == 1 else "groups, centroids"
    return (f"{len(centres)} {noun} within {worst:.4f} um of the {layer} "
            f"centre {drawing.um(kdb.Point(*centre))}")


def window_box(drawing, value):
    """Convert a record window [x0, y0, x1, y1] in um to a box in database units."""
    if (not isinstance(value, list) or len(value) != 4
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                       and math.isfinite(v) for v in value)
            or value[0] >= value[2] or value[1] >= value[3]):
        raise GeometryError(f"window {value!r} is not a box [x0, y0, x1, y1]")
    low = drawing.point(value[:2], "window")
    high = drawing.point(value[2:], "window")
    return kdb.Box(low, high)


def check_centroids(drawing, specs, expected):
    """Prove every named centroid record of a cell that holds several matched structures."""
    if not isinstance(specs, list) or not all(isinstance(spec, dict) for spec in specs):
        raise GeometryError("centroids record needs a list of named centroid records")
    names = [spec.get("name") for spec in specs]
    if sorted(map(str, names)) != sorted(expected) or len(set(names)) != len(names):
        raise GeometryError(f"record names structures {names}, the library {sorted(expected)}")
    return ", ".join(f"{spec['name']}: {check_centroid(drawing, spec, expected[spec['name']])}"
                     for spec in specs)


def within_grid(dx, dy):
    return abs(dx) <= rules.GRID + TOLERANCE and abs(dy) <= rules.GRID + TOLERANCE


def ring_hole(polygons, point, where):
    """Return the ring polygon that holds a point and its one hole."""
    hits = containing(polygons, point)
    if not hits:
        raise GeometryError(f"{where}: point lies on no shape")
    if len(hits) > 1:
        raise GeometryError(f"{where}: point lies on {len(hits)} shapes")
    ring = polygons[hits[0]]
    if ring.holes() != 1:
        state = "open" if ring.holes() == 0 else f"split into {ring.holes()} holes"
        raise GeometryError(f"{where} is {state}")
    return ring, kdb.Polygon(list(ring.each_point_hole(0)))


def check_rings(drawing, rings):
    """Prove that every ring is closed on each of its layers around every device."""
    if not isinstance(rings, list) or not rings:
        raise GeometryError("rings record needs a non-empty list")

    # Gather the devices of the whole cell
    devices = drawing.region("gate") + drawing.region("capm")
    devices.merged_semantics = False
    count = devices.count()
    if count == 0:
        raise GeometryError("ring has nothing to guard: no gate and no capm")
    noun = "device" if count == 1 else "devices"

    shared = [isinstance(r, dict) and r.get("scope") == "shared" for r in rings]
    if any(shared) and not all(shared):
        raise GeometryError("rings record mixes shared rings with rings around every device")
    if all(shared):
        return check_shared_rings(drawing, rings, devices)

    parts = []
    for ring_spec in rings:
        if not isinstance(ring_spec, dict) or not isinstance(ring_spec.get("layers"), list) \
                or not ring_spec["layers"]:
            raise GeometryError(f"ring record {ring_spec!r} needs a name, layers and a point")
        name = ring_spec.get("name", "ring")
        point = drawing.point(ring_spec.get("point"), f"ring {name}")
        for layer in ring_spec["layers"]:
            where = f"{name} on {layer} at {drawing.um(point)}"
            ring, hole = ring_hole(drawing.polygons(layer), point, where)

            # Find devices not wholly in the hole, crossing ones first
            escaped = devices.not_inside(kdb.Region(hole))
            crossing = escaped.overlapping(kdb.Region(ring))
            if not crossing.is_empty():
                centre = next(iter(crossing.each())).bbox().center()
                raise GeometryError(f"device at {drawing.um(centre)} crosses {where}")
            if not escaped.is_empty():
                centre = next(iter(escaped.each())).bbox().center()
                raise GeometryError(f"device at {drawing.um(centre)} lies outside {where}")
        parts.append(f"{name} on {', '.join(ring_spec['layers'])} closed around {count} {noun}")
    return ", ".join(parts)


def check_shared_rings(drawing, rings, devices):
    """Prove rings that share a cell: each closed, none crossed, every gate inside one of them.

    A MiM capacitor may lie outside every ring, because it sits over the substrate on
    its own metal, but it may not cross one.
    """
    gates = drawing.region("gate")
    gates.merged_semantics = False
    guarded = kdb.Region()
    guarded.merged_semantics = False
    parts = []
    for ring_spec in rings:
        if not isinstance(ring_spec.get("layers"), list) or not ring_spec["layers"]:
            raise GeometryError(f"ring record {ring_spec!r} needs a name, layers and a point")
        name = ring_spec.get("name", "ring")
        point = drawing.point(ring_spec.get("point"), f"ring {name}")
        inside = gates.dup()
        for layer in ring_spec["layers"]:
            where = f"{name} on {layer} at {drawing.um(point)}"
            ring, hole = ring_hole(drawing.polygons(layer), point, where)
            crossing = devices.overlapping(kdb.Region(ring))
            if not crossing.is_empty():
                centre = next(iter(crossing.each())).bbox().center()
                raise GeometryError(f"device at {drawing.um(centre)} crosses {where}")
            inside = inside.inside(kdb.Region(hole))
        if inside.is_empty():
            raise GeometryError(f"{name} guards no device")
        guarded += inside
        count = inside.count()
        parts.append(f"{name} on {', '.join(ring_spec['layers'])} closed around {count} "
                     f"{'device' if count == 1 else 'devices'}")
    unguarded = gates.not_inside(guarded)
    if not unguarded.is_empty():
        centre = next(iter(unguarded.each())).bbox().center()
        raise GeometryError(f"device at {drawing.um(centre)} lies inside no ring")
    return ", ".join(parts)


def read_record(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise GeometryError(f"missing record {path}")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise GeometryError(f"unreadable record {path}: {error}") from None
    if not isinstance(record, dict):
        raise GeometryError(f"record {path} is not an object")
    return record


def check_cell(gds, record_path, name, plan):
    """Check one cell against the library's plan and return its summary, or raise GeometryError."""
    if not plan:
        if not pathlib.Path(gds).is_file():
            raise GeometryError(f"missing GDS {gds}")
        if pathlib.Path(record_path).exists():
            raise GeometryError("record found for a cell that the library gives nothing to prove")
        return "nothing to prove (no matched group and no ring)"
    record = read_record(record_path)
    if record.get("cell") != name:
        raise GeometryError(f"record names cell {record.get('cell')!r}")
    for key, proof in (("groups", "centroid"), ("centroids", "centroids"), ("rings", "rings")):
        if (key in plan) != (proof in record):
            wanted = "asks for" if key in plan else "gives nothing to prove for"
            raise GeometryError(f"the library {wanted} {proof}, the record "
                                f"{'has' if proof in record else 'has no'} {proof}")
    drawing = Drawing(gds)
    if drawing.top.name != name:
        raise GeometryError(f"top cell of {gds} is {drawing.top.name}")

    parts = []
    if "groups" in plan:
        parts.append(check_centroid(drawing, record["centroid"], plan["groups"]))
    if "centroids" in plan:
        parts.append(check_centroids(drawing, record["centroids"], plan["centroids"]))
    if "rings" in plan:
        if not isinstance(record["rings"], list) or len(record["rings"]) != plan["rings"]:
            raise GeometryError(f"record lists {record['rings']!r}, the library "
                                f"{plan['rings']} ring(s)")
        parts.append(check_rings(drawing, record["rings"]))
    return ", ".join(parts)


def main(argv=None, plan=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", type=pathlib.Path, help="folder of CELL.gds")
    parser.add_argument("--record", default="build/record", type=pathlib.Path,
                        help="folder of CELL.json")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells to check, else every cell of the library")
    args = parser.parse_args(argv)
    if plan is None:
        from cesura import layouts
        plan = layouts.geometry_plan()

    # Take the cells from the library, and refuse records of cells it does not have
    names = args.cells or list(plan)
    stray = sorted(path.stem for path in args.record.glob("*.json") if path.stem not in plan)
    if not names:
        print("geometry: FAIL no cells to check")
        return 1

    # Check every cell and report each one as it goes
    failed = []
    for name in stray:
        failed.append(name)
        print(f"{name}: FAIL record for a cell that the library does not have", flush=True)
    for name in names:
        try:
            if name not in plan:
                raise GeometryError("not a cell of the library")
            summary = check_cell(args.gds / f"{name}.gds", args.record / f"{name}.json", name,
                                 plan[name])
            print(f"{name}: {summary}", flush=True)
        except GeometryError as error:
            failed.append(name)
            print(f"{name}: FAIL {error}", flush=True)
        except Exception as error:
            # Count a crash as a failure, since a check that cannot run never passes
            failed.append(name)
            print(f"{name}: FAIL check crashed: {type(error).__name__}: {error}", flush=True)

    total = len(names) + len(stray)
    if failed:
        print(f"geometry: {len(failed)} of {total} cells fail: {' '.join(failed)}")
        return 1
    print(f"geometry: {total} of {total} cells pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
