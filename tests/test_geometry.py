"""Geometric checker."""

import json
import random
import subprocess
import sys

import klayout.db as kdb
import pytest

from cesura import build, cells, layouts, rules
from cesura.checks import geometry
from conftest import ROOT

GRID = rules.GRID
DBU = 0.001


def draw(tmp_path, name, shapes):
    """Write a one-cell GDS of (layer, x0, y0, x1, y1) boxes in um."""
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*rules.LAYERS[layer])).insert(kdb.DBox(*box))
    (tmp_path / "gds").mkdir(exist_ok=True)
    path = tmp_path / "gds" / f"{name}.gds"
    layout.write(str(path))
    return path


def write_record(tmp_path, name, record):
    (tmp_path / "record").mkdir(exist_ok=True)
    (tmp_path / "record" / f"{name}.json").write_text(json.dumps({"cell": name, **record}))


# What the checker must prove of the cells drawn here
PLAN = {"pair": {"groups": {"a": 1, "b": 2}}, "unit": {"groups": {"unit": 1}},
        "guard": {"rings": 1}, "offset": {"groups": {"a": 2, "b": 2}}}


def run(tmp_path, *names, plan=PLAN):
    argv = ["--gds", str(tmp_path / "gds"), "--record", str(tmp_path / "record"), *names]
    return geometry.main(argv, plan=plan)


def failure(tmp_path, capsys, *names):
    """Run the checker, require it to fail and return what it printed."""
    assert run(tmp_path, *names) != 0
    out = capsys.readouterr().out
    print(out)
    return out


def square(layer, x, y, side=2.0):
    return (layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def ring(layer, outer, width, gap=0.0):
    """Return the boxes of a square ring about the origin, its top side cut by a gap."""
    inner = outer - width
    boxes = [(layer, -outer, -outer, outer, -inner),
             (layer, -outer, -inner, -inner, inner),
             (layer, inner, -inner, outer, inner)]
    if gap:
        boxes += [(layer, -outer, inner, 0.0, outer), (layer, gap, inner, outer, outer)]
    else:
        boxes.append((layer, -outer, inner, outer, outer))
    return boxes


def offset_pair(tmp_path, dx, dy):
    """Draw group a as one unit at (dx, dy) and group b as two units about the origin."""
    shapes = [square("capm", dx, dy), square("capm", 0, -10), square("capm", 0, 10)]
    draw(tmp_path, "pair", shapes)
    groups = {"a": [[dx, dy]], "b": [[0, -10], [0, 10]]}
    write_record(tmp_path, "pair", {"centroid": {"layer": "capm", "groups": groups}})
    return run(tmp_path, "pair")


GUARD_LAYERS = ["tap", "li1", "met1"]


def guard(tmp_path, devices, gap=0.0):
    """Draw a guard ring of 3 um half side on tap, li1 and met1 around some devices."""
    shapes = list(devices)
    for layer in GUARD_LAYERS:
        shapes += ring(layer, 3.0, 0.5, gap)
    draw(tmp_path, "guard", shapes)
    rings = [{"name": "ring", "layers": GUARD_LAYERS, "point": [-2.75, 0.0]}]
    write_record(tmp_path, "guard", {"kind": "guard_ring", "rings": rings})
    return run(tmp_path, "guard")


GATE = [("poly", -0.5, -1.0, 0.5, 1.0), ("diff", -1.0, -0.5, 1.0, 0.5)]


# Centroid proof

@pytest.mark.parametrize("dx, dy", [(GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID), (GRID, -GRID)])
def test_centroids_one_grid_step_apart_pass(tmp_path, capsys, dx, dy):
    assert offset_pair(tmp_path, dx, dy) == 0
    out = capsys.readouterr().out
    print(out)
    assert "pair: 2 groups, centroids within 0.0050 um" in out


@pytest.mark.parametrize("dx, dy", [
    (GRID + DBU, 0), (-GRID - DBU, 0), (0, GRID + DBU), (0, -GRID - DBU),
    (2 * GRID, 0), (-2 * GRID, 0), (0, 2 * GRID), (0, -2 * GRID)])
def test_centroids_further_apart_fail(tmp_path, capsys, dx, dy):
    assert offset_pair(tmp_path, dx, dy) != 0
    out = capsys.readouterr().out
    print(out)
    assert "pair: FAIL centroids of a and b differ" in out


def test_centroid_in_closed_form():
    # Two rectangles of 8 and 6 um2 with centres (2, 1) and (10.5, 3)
    small = kdb.Polygon(kdb.Box(0, 0, 4000, 2000))
    tall = kdb.Polygon(kdb.Box(10000, 0, 11000, 6000))
    x, y = geometry.centroid([small, tall])
    print(f"two rectangles: ({x}, {y}) dbu")
    assert x == pytest.approx((8 * 2000 + 6 * 10500) / 14, abs=1e-6)
    assert y == pytest.approx((8 * 1000 + 6 * 3000) / 14, abs=1e-6)

    # A 10 um square less a 2 um hole centred on (2, 2)
    holed = kdb.Polygon(kdb.Box(0, 0, 10000, 10000))
    holed.insert_hole(kdb.Box(1000, 1000, 3000, 3000))
    x, y = geometry.centroid([holed])
    print(f"square with hole: ({x}, {y}) dbu")
    assert x == pytest.approx((100 * 5000 - 4 * 2000) / 96, abs=1e-6)
    assert y == pytest.approx(x, abs=1e-6)


def test_centroid_comes_from_the_drawing(tmp_path, capsys):
    # Points off the unit centres still name the right units
    shapes = [square("capm", 0.5, 0), square("capm", 0, -10), square("capm", 0, 10)]
    draw(tmp_path, "pair", shapes)
    groups = {"a": [[0.0, 0.0]], "b": [[0.5, -10.5], [-0.5, 10.5]]}
    write_record(tmp_path, "pair", {"centroid": {"layer": "capm", "groups": groups}})
    assert "differ by (0.5000, 0.0000) um" in failure(tmp_path, capsys, "pair")


def test_one_group_needs_its_points_on_shapes(tmp_path, capsys):
    draw(tmp_path, "unit", [square("capm", 0, 0)])
    write_record(tmp_path, "unit", {"centroid": {"layer": "capm", "groups": {"unit": [[0, 0]]}}})
    assert run(tmp_path, "unit") == 0
    write_record(tmp_path, "unit", {"centroid": {"layer": "capm", "groups": {"unit": [[5, 0]]}}})
    out = failure(tmp_path, capsys, "unit")
    assert "unit: 1 group, centroid within 0.0000 um of the capm centre (0.0000, 0.0000)" in out
    assert "lies on no capm shape" in out


def test_one_shape_claimed_twice_fails(tmp_path, capsys):
    draw(tmp_path, "pair", [square("capm", 0, 0), square("capm", 10, 0)])
    groups = {"a": [[0, 0]], "b": [[0.5, 0.5], [10, 0]]}
    write_record(tmp_path, "pair", {"centroid": {"layer": "capm", "groups": groups}})
    assert "claimed by both a and b" in failure(tmp_path, capsys, "pair")


# Ring proof

def test_ring_closed_passes(tmp_path, capsys):
    assert guard(tmp_path, GATE) == 0
    out = capsys.readouterr().out
    print(out)
    assert "guard: ring on tap, li1, met1 closed around 1 device" in out


def test_ring_with_gap_fails(tmp_path, capsys):
    assert guard(tmp_path, GATE, gap=GRID) != 0
    out = capsys.readouterr().out
    print(out)
    assert "ring on tap at (-2.7500, 0.0000) is open" in out


@pytest.mark.parametrize("device, centre", [
    ([("poly", 4.5, -1.0, 5.5, 1.0), ("diff", 4.0, -0.5, 6.0, 0.5)], "(5.0000, 0.0000)"),
    ([square("capm", 6.0, 0.0)], "(6.0000, 0.0000)")], ids=["gate", "capm"])
def test_device_outside_ring_fails(tmp_path, capsys, device, centre):
    assert guard(tmp_path, GATE + device) != 0
    out = capsys.readouterr().out
    print(out)
    assert f"device at {centre} lies outside ring on tap" in out


def test_device_crossing_ring_fails(tmp_path, capsys):
    assert guard(tmp_path, [square("capm", 2.75, 0.0)]) != 0
    out = capsys.readouterr().out
    print(out)
    assert "device at (2.7500, 0.0000) crosses ring on tap" in out


def test_ring_without_device_fails(tmp_path, capsys):
    assert guard(tmp_path, []) != 0
    out = capsys.readouterr().out
    print(out)
    assert "nothing to guard" in out


def test_ring_hole_in_closed_form(tmp_path):
    path = draw(tmp_path, "guard", ring("met1", 3.0, 1.0))
    drawing = geometry.Drawing(path)
    point = drawing.point([-2.5, 0.0], "ring")
    _, hole = geometry.ring_hole(drawing.polygons("met1"), point, "ring")
    print(f"hole {hole.bbox()}, {hole.area()} dbu2")
    assert hole.bbox() == kdb.Box(-2000, -2000, 2000, 2000)
    assert hole.area() == 4000 * 4000
    assert hole.num_points() == 4


# Inputs that cannot be checked

def test_empty_gds_fails(tmp_path, capsys):
    draw(tmp_path, "pair", [])
    write_record(tmp_path, "pair", {"centroid": {"layer": "capm", "groups": {"a": [[0, 0]]}}})
    assert "has no shapes" in failure(tmp_path, capsys, "pair")


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    noise = random.Random(7)
    (tmp_path / "gds" / "pair.gds").write_bytes(bytes(noise.randrange(256) for _ in range(2048)))
    write_record(tmp_path, "pair", {"centroid": {"layer": "capm", "groups": {"a": [[0, 0]]}}})
    assert "pair: FAIL unreadable GDS" in failure(tmp_path, capsys, "pair")


def test_missing_gds_fails(tmp_path, capsys):
    write_record(tmp_path, "pair", {"centroid": {"layer": "capm", "groups": {"a": [[0, 0]]}}})
    assert "pair: FAIL missing GDS" in failure(tmp_path, capsys)


def test_garbled_record_fails(tmp_path, capsys):
    draw(tmp_path, "pair", [square("capm", 0, 0)])
    (tmp_path / "record").mkdir()
    (tmp_path / "record" / "pair.json").write_text('{"cell": "pair", "centroid": {"lay')
    assert "pair: FAIL unreadable record" in failure(tmp_path, capsys, "pair")


def test_unknown_layer_fails(tmp_path, capsys):
    draw(tmp_path, "pair", [square("capm", 0, 0)])
    write_record(tmp_path, "pair", {"centroid": {"layer": "nokit_capm", "groups": {"a": [[0, 0]]}}})
    assert "unknown layer 'nokit_capm'" in failure(tmp_path, capsys, "pair")


def test_ring_point_on_no_shape_fails(tmp_path, capsys):
    shapes = GATE + ring("tap", 3.0, 0.5)
    draw(tmp_path, "guard", shapes)
    rings = [{"name": "ring", "layers": ["tap"], "point": [0.0, 2.0]}]
    write_record(tmp_path, "guard", {"rings": rings})
    assert "point lies on no shape" in failure(tmp_path, capsys, "guard")


def test_record_without_property_or_cell_fails(tmp_path, capsys):
    assert run(tmp_path, plan={}) != 0
    draw(tmp_path, "pair", [square("capm", 0, 0)])
    write_record(tmp_path, "pair", {"kind": "cap_array"})
    assert run(tmp_path, "pair") != 0
    out = failure(tmp_path, capsys, "other")
    assert "no cells to check" in out
    assert "the library asks for centroid, the record has no centroid" in out
    assert "other: FAIL not a cell of the library" in out


# Library cells

def build_library(tmp_path):
    """Write every cell of the library into tmp_path/gds and tmp_path/record."""
    assert build.main(["--out", str(tmp_path), "--plain"]) == 0


def test_library_cells_pass(tmp_path, capsys):
    build_library(tmp_path)
    assert geometry.main(["--gds", str(tmp_path / "gds"), "--record", str(tmp_path / "record")]) == 0
    out = capsys.readouterr().out
    print(out)
    total = len(layouts.names())
    assert f"geometry: {total} of {total} cells pass" in out
    assert "tgate_16u: nothing to prove" in out


def library_failure(tmp_path, capsys):
    assert geometry.main(["--gds", str(tmp_path / "gds"), "--record", str(tmp_path / "record")]) != 0
    out = capsys.readouterr().out
    print(out)
    return out


def test_cell_without_record_fails(tmp_path, capsys):
    # Cut the ring of guard_ring_p_6u and delete its record
    build_library(tmp_path)
    cut = subprocess.run([sys.executable, "tests/faults/ring_gap.py",
                          str(tmp_path / "gds" / "guard_ring_p_6u.gds")], cwd=ROOT)
    assert cut.returncode == 0
    (tmp_path / "record" / "guard_ring_p_6u.json").unlink()
    out = library_failure(tmp_path, capsys)
    assert "guard_ring_p_6u: FAIL missing record" in out
    assert "tgate_1u: nothing to prove" in out
    assert f"geometry: 1 of {len(layouts.names())} cells fail" in out


def test_stray_record_and_missing_switch_fail(tmp_path, capsys):
    build_library(tmp_path)
    (tmp_path / "record" / "nokit_cell.json").write_text('{"cell": "nokit_cell"}')
    (tmp_path / "gds" / "tgate_4u.gds").unlink()
    out = library_failure(tmp_path, capsys)
    assert "nokit_cell: FAIL record for a cell that the library does not have" in out
    assert "tgate_4u: FAIL missing GDS" in out


def test_record_for_a_switch_fails(tmp_path, capsys):
    build_library(tmp_path)
    (tmp_path / "record" / "tgate_1u.json").write_text('{"cell": "tgate_1u", "centroid": {}}')
    out = library_failure(tmp_path, capsys)
    assert "tgate_1u: FAIL record found for a cell that the library gives nothing to prove" in out


@pytest.mark.parametrize("keep", [["ca"], ["ca", "cb", "cc", "cd", "cf8", "cf4", "cf2"]],
                         ids=["ca only", "without cf1"])
def test_record_with_groups_left_out_fails(tmp_path, capsys, keep):
    build_library(tmp_path)
    path = tmp_path / "record" / "cap_array_pga.json"
    record = json.loads(path.read_text())
    groups = record["centroid"]["groups"]
    record["centroid"]["groups"] = {g: groups[g] for g in keep}
    path.write_text(json.dumps(record))
    out = library_failure(tmp_path, capsys)
    assert "cap_array_pga: FAIL record groups" in out
    assert "differ from the library's" in out


def test_record_with_a_unit_left_out_fails(tmp_path, capsys):
    build_library(tmp_path)
    path = tmp_path / "record" / "cap_array_pga.json"
    record = json.loads(path.read_text())
    record["centroid"]["groups"]["cb"].pop()
    path.write_text(json.dumps(record))
    assert "'cb': 31" in library_failure(tmp_path, capsys)


# Groups off the centre of the layer

def offset_groups(tmp_path, dx, dy):
    """Draw groups a and b sharing a centroid at (dx, dy), inside four dummies about the origin."""
    shapes = [square("capm", -20, 0), square("capm", 20, 0),
              square("capm", 0, -20), square("capm", 0, 20),
              square("capm", dx - 10, dy), square("capm", dx + 10, dy),
              square("capm", dx, dy - 10), square("capm", dx, dy + 10)]
    draw(tmp_path, "offset", shapes)
    groups = {"a": [[dx - 10, dy], [dx + 10, dy]], "b": [[dx, dy - 10], [dx, dy + 10]]}
    write_record(tmp_path, "offset", {"centroid": {"layer": "capm", "groups": groups}})
    return run(tmp_path, "offset")


@pytest.mark.parametrize("dx, dy", [(GRID, 0), (-GRID, 0), (0, GRID), (0, -GRID)])
def test_groups_one_grid_step_off_centre_pass(tmp_path, capsys, dx, dy):
    assert offset_groups(tmp_path, dx, dy) == 0
    out = capsys.readouterr().out
    print(out)
    assert "offset: 2 groups, centroids within 0.0050 um of the capm centre" in out


@pytest.mark.parametrize("dx, dy", [(6.0, 0), (GRID + DBU, 0), (-GRID - DBU, 0),
                                    (0, GRID + DBU), (0, -GRID - DBU)])
def test_groups_off_centre_fail(tmp_path, capsys, dx, dy):
    assert offset_groups(tmp_path, dx, dy) != 0
    out = capsys.readouterr().out
    print(out)
    assert "offset: FAIL centroid of a lies" in out


# Rings that only touch

def test_ring_joined_at_a_corner_point_fails(tmp_path, capsys):
    # The top side is two pieces that meet only at the point (0, 3)
    shapes = list(GATE)
    for layer in GUARD_LAYERS:
        shapes += [(layer, -3.0, -3.0, 3.0, -2.5), (layer, -3.0, -2.5, -2.5, 3.0),
                   (layer, 2.5, -2.5, 3.0, 3.5), (layer, -3.0, 2.5, 0.0, 3.0),
                   (layer, 0.0, 3.0, 3.0, 3.5)]
    draw(tmp_path, "guard", shapes)
    rings = [{"name": "ring", "layers": GUARD_LAYERS, "point": [-2.75, 0.0]}]
    write_record(tmp_path, "guard", {"rings": rings})
    out = failure(tmp_path, capsys, "guard")
    assert "ring on tap at (-2.7500, 0.0000) is open" in out


# Several matched structures and shared rings in one cell

def structure(cx):
    """Return the units and groups of a pair about (cx, 0): a left and right, b below and above."""
    shapes = [square("capm", cx - 5, 0), square("capm", cx + 5, 0),
              square("capm", cx, -5), square("capm", cx, 5)]
    return shapes, {"a": [[cx - 5, 0], [cx + 5, 0]], "b": [[cx, -5], [cx, 5]]}


def windowed(tmp_path, dx, window=None):
    """Draw a pair about (0, 0) and one about (30 + dx, 0), and prove each in its own window."""
    left, left_groups = structure(0.0)
    right, right_groups = structure(30.0 + dx)
    draw(tmp_path, "several", left + right)
    records = [{"name": "left", "layer": "capm", "window": window or [-10, -10, 10, 10],
                "groups": left_groups},
               {"name": "right", "layer": "capm", "window": [20, -10, 40, 10],
                "groups": right_groups}]
    write_record(tmp_path, "several", {"centroids": records})
    plan = {"several": {"centroids": {"left": {"a": 2, "b": 2}, "right": {"a": 2, "b": 2}}}}
    return run(tmp_path, "several", plan=plan)


def test_each_structure_is_held_to_its_own_window(tmp_path, capsys):
    assert windowed(tmp_path, 0.0) == 0
    out = capsys.readouterr().out
    print(out)
    assert "left: 2 groups, centroids within 0.0000 um of the capm centre (0.0000, 0.0000)" in out
    assert "right: 2 groups, centroids within 0.0000 um of the capm centre (30.0000, 0.0000)" in out


@pytest.mark.parametrize("window, message", [
    ([-10, -10, 10], "is not a box"), ([10, -10, -10, 10], "is not a box"),
    ([-10, -10, "10", 10], "is not a box"), ([50, 50, 60, 60], "no capm shape lies inside")],
    ids=["three numbers", "reversed", "text", "empty"])
def test_garbled_or_empty_window_fails(tmp_path, capsys, window, message):
    assert windowed(tmp_path, 0.0, window) != 0
    out = capsys.readouterr().out
    print(out)
    assert message in out


def test_window_that_takes_in_a_stranger_fails(tmp_path, capsys):
    # The left window reaches the right pair's first unit, which moves its centre
    assert windowed(tmp_path, 0.0, [-10, -10, 27, 10]) != 0
    out = capsys.readouterr().out
    print(out)
    assert ("several: FAIL centroid of a lies (-10.0000, 0.0000) um from the capm centre "
            "(10.0000" in out)


@pytest.mark.parametrize("dx", [GRID + DBU, -GRID - DBU])
def test_structure_off_its_window_centre_fails(tmp_path, capsys, dx):
    # Move the right pair's b units only, so that a and b part
    left, left_groups = structure(0.0)
    right, right_groups = structure(30.0)
    right[2:] = [square("capm", 30 + dx, -5), square("capm", 30 + dx, 5)]
    right_groups["b"] = [[30 + dx, -5], [30 + dx, 5]]
    draw(tmp_path, "several", left + right)
    records = [{"name": "left", "layer": "capm", "window": [-10, -10, 10, 10],
                "groups": left_groups},
               {"name": "right", "layer": "capm", "window": [20, -10, 40, 10],
                "groups": right_groups}]
    write_record(tmp_path, "several", {"centroids": records})
    plan = {"several": {"centroids": {"left": {"a": 2, "b": 2}, "right": {"a": 2, "b": 2}}}}
    assert run(tmp_path, "several", plan=plan) != 0
    out = capsys.readouterr().out
    print(out)
    assert "several: FAIL centroids of a and b differ" in out


def test_structure_missing_from_the_record_fails(tmp_path, capsys):
    left, left_groups = structure(0.0)
    draw(tmp_path, "several", left)
    records = [{"name": "left", "layer": "capm", "window": [-10, -10, 10, 10],
                "groups": left_groups}]
    write_record(tmp_path, "several", {"centroids": records})
    plan = {"several": {"centroids": {"left": {"a": 2, "b": 2}, "right": {"a": 2, "b": 2}}}}
    assert run(tmp_path, "several", plan=plan) != 0
    out = capsys.readouterr().out
    print(out)
    assert "record names structures ['left']" in out


def shared(tmp_path, devices, gap=0.0, scopes=("shared", "shared")):
    """Draw two rings side by side, the left one about the origin, with some devices."""
    shapes = list(devices)
    for layer in GUARD_LAYERS:
        shapes += ring(layer, 3.0, 0.5, gap)
        shapes += [(layer, x0 + 10, y0, x1 + 10, y1) for _, x0, y0, x1, y1 in ring(layer, 3.0, 0.5)]
    draw(tmp_path, "two", shapes)
    rings = [{"name": "left", "layers": GUARD_LAYERS, "point": [-2.75, 0.0], "scope": scopes[0]},
             {"name": "right", "layers": GUARD_LAYERS, "point": [7.25, 0.0], "scope": scopes[1]}]
    write_record(tmp_path, "two", {"rings": rings})
    return run(tmp_path, "two", plan={"two": {"rings": 2}})


RIGHT_GATE = [("poly", 9.5, -1.0, 10.5, 1.0), ("diff", 9.0, -0.5, 11.0, 0.5)]


def test_shared_rings_pass(tmp_path, capsys):
    assert shared(tmp_path, GATE + RIGHT_GATE + [square("capm", 20, 0)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "left on tap, li1, met1 closed around 1 device, right on tap" in out


def test_gate_outside_shared_rings_fails(tmp_path, capsys):
    stray = [("poly", 19.5, -1.0, 20.5, 1.0), ("diff", 19.0, -0.5, 21.0, 0.5)]
    assert shared(tmp_path, GATE + RIGHT_GATE + stray) != 0
    out = capsys.readouterr().out
    print(out)
    assert "device at (20.0000, 0.0000) lies inside no ring" in out


def test_shared_ring_with_gap_fails(tmp_path, capsys):
    assert shared(tmp_path, GATE + RIGHT_GATE, gap=GRID) != 0
    out = capsys.readouterr().out
    print(out)
    assert "left on tap at (-2.7500, 0.0000) is open" in out


def test_shared_ring_without_device_fails(tmp_path, capsys):
    assert shared(tmp_path, GATE) != 0
    out = capsys.readouterr().out
    print(out)
    assert "right guards no device" in out


def test_capacitor_crossing_a_shared_ring_fails(tmp_path, capsys):
    assert shared(tmp_path, GATE + RIGHT_GATE + [square("capm", 12.75, 0.0)]) != 0
    out = capsys.readouterr().out
    print(out)
    assert "device at (12.7500, 0.0000) crosses right on tap" in out


def test_shared_and_whole_rings_mixed_fail(tmp_path, capsys):
    assert shared(tmp_path, GATE + RIGHT_GATE, scopes=("shared", None)) != 0
    out = capsys.readouterr().out
    print(out)
    assert "mixes shared rings" in out
