"""Common-centroid capacitor array generator."""

import collections

import klayout.db as kdb
import pytest

from cesura import cells, rules
from cesura.primitives import cap_array

GRID = rules.GRID


def centroid(points):
    return (sum(p[0] for p in points) / len(points),
            sum(p[1] for p in points) / len(points))


@pytest.mark.parametrize("spec", cells.ARRAYS, ids=lambda s: s.name)
def test_units_per_group_and_ports(spec):
    circuit, _, record = cap_array.build(spec)
    print(f"{spec.name}: {len(circuit.devices)} devices")
    assert circuit.ports == ["top"] + [f"b_{g}" for g in spec.groups] + ["dummy"]
    counts = collections.Counter(d.nodes[1] for d in circuit.devices if d.nodes[0] == "top")
    assert counts == {f"b_{g}": n for g, n in spec.groups.items()}
    dummies = [d for d in circuit.devices if d.nodes == ("dummy", "dummy")]
    assert len(dummies) == 2 * (spec.rows + spec.cols) + 4
    assert len(circuit.devices) == (spec.rows + 2) * (spec.cols + 2)
    groups = record["centroid"]["groups"]
    assert {g: len(points) for g, points in groups.items()} == spec.groups


PGA_ARRAYS = [spec for spec in cells.ARRAYS if spec.name.startswith("cap_array_pga")]


def test_pga_arrays_match_the_amplifier():
    sides = {spec.name: spec.side for spec in PGA_ARRAYS}
    print(f"PGA arrays: {sides}")
    assert sides == {"cap_array_pga": 5.0, "cap_array_pga_7u": 7.0}
    for spec in PGA_ARRAYS:
        assert spec.groups == {"ca": 32, "cb": 32, "cc": 32, "cd": 32,
                               "cf8": 16, "cf4": 8, "cf2": 4, "cf1a": 2, "cf1b": 2}
        assert list(spec.groups) == list(cells.PGA_GROUPS)
        assert sum(spec.groups.values()) == 160
        assert (spec.rows, spec.cols) == (10, 16)


def test_amplifier_array_size():
    # The area budget takes about 160.2 um by 112.5 um for the 7 um array
    spec = next(spec for spec in PGA_ARRAYS if spec.side == 7.0)
    _, canvas, _ = cap_array.build(spec)
    box = canvas.boundary()
    print(f"{spec.name}: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")
    assert box.width() == pytest.approx(160.2, abs=0.1)
    assert box.height() == pytest.approx(112.5, abs=0.1)


def test_same_placement_at_both_unit_sizes():
    placements = [cap_array.place(spec.groups, spec.rows, spec.cols) for spec in PGA_ARRAYS]
    assert placements[0] == placements[1]


@pytest.mark.parametrize("spec", cells.ARRAYS, ids=lambda s: s.name)
def test_every_group_centred(spec):
    _, _, record = cap_array.build(spec)
    groups = record["centroid"]["groups"]
    everything = [p for points in groups.values() for p in points]
    centre = centroid(everything)
    for group, points in groups.items():
        x, y = centroid(points)
        print(f"{spec.name} {group}: centroid ({x:.4f}, {y:.4f})")
        assert abs(x - centre[0]) <= GRID and abs(y - centre[1]) <= GRID


@pytest.mark.parametrize("spec", cells.ARRAYS, ids=lambda s: s.name)
def test_pairs_are_point_symmetric(spec):
    placement = cap_array.place(spec.groups, spec.rows, spec.cols)
    for (r, c), group in placement.items():
        assert placement[(spec.rows - 1 - r, spec.cols - 1 - c)] == group
    assert len(placement) == spec.rows * spec.cols


def test_smallest_groups_at_the_centre():
    placement = cap_array.place(cells.PGA_GROUPS, 10, 16)
    assert {placement[(4, 7)], placement[(4, 8)]} == {"cf1a", "cf1b"}
    assert {placement[(4, 6)], placement[(4, 9)]} == {"cf2"}


@pytest.mark.parametrize("groups, rows, cols", [
    ({"a": 3, "b": 1}, 2, 2),      # odd group
    ({"a": 2, "b": 4}, 2, 2),      # too many units
    ({"a": 2, "b": 2}, 1, 4),      # odd row count
    ({"a": 2, "b": 0}, 2, 1),      # empty group
])
def test_place_refuses(groups, rows, cols):
    with pytest.raises(ValueError):
        cap_array.place(groups, rows, cols)


@pytest.mark.parametrize("spec", cells.ARRAYS, ids=lambda s: s.name)
def test_pins_on_metal(spec, drawn):
    _, canvas, _ = cap_array.build(spec)
    cell = drawn(canvas)
    labels = {}
    for name in ("met2", "met3", "met4"):
        metal = cell.region(name)
        for text in cell.texts(f"{name}.pin"):
            point = text.trans.disp
            assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() == 1
            labels[text.string] = name
    assert set(labels) == {"top", "dummy"} | {f"b_{g}" for g in spec.groups}
    assert labels["top"] == "met4"


@pytest.mark.parametrize("spec", cells.ARRAYS, ids=lambda s: s.name)
def test_no_bottom_plate_route_under_the_summing_node(spec, drawn):
    # Bottom-plate wiring below met3 must stay out from under met4
    _, canvas, _ = cap_array.build(spec)
    cell = drawn(canvas)
    under = (cell.region("met1") + cell.region("met2")) & cell.region("met4")
    print(f"met1 and met2 under met4: {under.area()} nm2")
    assert under.is_empty()

    # Keep the met3 tabs that carry each group's via2 out from under met4 too
    plates = cell.region("capm").sized(round(rules.CAPM_3 * 1000))
    tabs = (cell.region("met3") - plates).interacting(cell.region("via2"))
    print(f"{tabs.count()} bottom-plate tabs on met3")
    assert tabs.count() == sum(spec.groups.values())
    assert (tabs & cell.region("met4")).is_empty()
