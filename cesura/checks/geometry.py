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
            self._regions[name] = found.merged()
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


def check_centroid(drawing, spec):
    """Prove that every group of units shares one centroid."""
    if not isinstance(spec, dict) or not isinstance(spec.get("groups"), dict) or not spec["groups"]:
        raise GeometryError("centroid record needs a layer and a non-empty map of groups")
    layer = spec.get("layer")
    polygons = drawing.polygons(layer)

    # Claim one shape for every point
    owner = {}
    centres = {}
    for group, points in spec["groups"].items():
        if not isinstance(points, list) or not points:
            raise GeometryError(f"group {group} has no points")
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

    if len(centres) == 1:
        (x, y), = centres.values()
        return f"1 group, centroid at ({x * drawing.dbu:.4f}, {y * drawing.dbu:.4f}) um"

    # Compare every pair of groups
    worst = 0.0
    for (a, first), (b, second) in itertools.combinations(centres.items(), 2):
        dx = (first[0] - second[0]) * drawing.dbu
        dy = (first[1] - second[1]) * drawing.dbu
        if abs(dx) > rules.GRID + TOLERANCE or abs(dy) > rules.GRID + TOLERANCE:
            raise GeometryError(f"centroids of {a} and {b} differ by ({dx:.4f}, {dy:.4f}) um, "
                                f"more than the {rules.GRID} um grid")
        worst = max(worst, abs(dx), abs(dy))
    return f"{len(centres)} groups, centroids within {worst:.4f} um"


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


def check_cell(gds, record_path, name):
    """Check one cell and return its summary, or raise GeometryError."""
    record = read_record(record_path)
    if record.get("cell") != name:
        raise GeometryError(f"record names cell {record.get('cell')!r}")
    if "centroid" not in record and "rings" not in record:
        raise GeometryError("record asks for no centroid and no ring")
    drawing = Drawing(gds)
    if drawing.top.name != name:
        raise GeometryError(f"top cell of {gds} is {drawing.top.name}")

    parts = []
    if "centroid" in record:
        parts.append(check_centroid(drawing, record["centroid"]))
    if "rings" in record:
        parts.append(check_rings(drawing, record["rings"]))
    return ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", type=pathlib.Path, help="folder of CELL.gds")
    parser.add_argument("--record", default="build/record", type=pathlib.Path,
                        help="folder of CELL.json")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check, else every record")
    args = parser.parse_args(argv)

    names = args.cells or sorted(path.stem for path in args.record.glob("*.json"))
    if not names:
        print(f"geometry: FAIL no records in {args.record}")
        return 1

    # Check every cell and report each one as it goes
    failed = []
    for name in names:
        try:
            summary = check_cell(args.gds / f"{name}.gds", args.record / f"{name}.json", name)
            print(f"{name}: {summary}", flush=True)
        except GeometryError as error:
            failed.append(name)
            print(f"{name}: FAIL {error}", flush=True)
        except Exception as error:
            # Count a crash as a failure, since a check that cannot run never passes
            failed.append(name)
            print(f"{name}: FAIL check crashed: {type(error).__name__}: {error}", flush=True)

    if failed:
        print(f"geometry: {len(failed)} of {len(names)} cells fail: {' '.join(failed)}")
        return 1
    print(f"geometry: {len(names)} of {len(names)} cells pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
