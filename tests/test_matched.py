"""Differential pair and current mirror generators."""

import collections
import json
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from cesura import cells, netlist, rules
from cesura.checks import geometry
from cesura.primitives import finger_row, matched
from conftest import ROOT

DBU = 0.001


def devices_by_gate_order(circuit, kind="n"):
    """Return the netlist's devices of one kind in finger order, as the generator names them."""
    model = netlist.NFET_MODEL if kind == "n" else netlist.PFET_MODEL
    return [d for d in circuit.devices if d.model == model]


def body(spec):
    return "vss" if spec.kind == "n" else "vdd"


# Netlists against the specification

@pytest.mark.parametrize("spec", cells.PAIRS, ids=lambda s: s.name)
def test_pair_netlist(spec):
    circuit, _, _ = matched.build_pair(spec)
    print(f"{spec.name}: {[(d.name, d.nodes) for d in circuit.devices]}")
    bulk = body(spec)
    assert circuit.ports == ["d_a", "d_b", "g_a", "g_b", "s", bulk]
    devices = devices_by_gate_order(circuit, spec.kind)
    assert len(devices) == len(circuit.devices) == 2 * len(spec.units) + 2

    # Ends are dummies with every terminal on the source
    for dummy in (devices[0], devices[-1]):
        assert dummy.name.startswith("dummy")
        assert dummy.nodes == ("s", "s", "s", bulk)
    assert not any(d.name.startswith("dummy") for d in devices[1:-1])

    # Each side has its fingers, width and terminals
    width = collections.defaultdict(float)
    for device in devices[1:-1]:
        assert (device.params["w"], device.params["l"]) == (spec.width, spec.length)
        width[device.nodes] += device.params["w"]
    side = 2 * spec.units.count("a") * spec.width
    assert dict(width) == {("d_a", "g_a", "s", bulk): pytest.approx(side),
                           ("d_b", "g_b", "s", bulk): pytest.approx(side)}
    assert spec.side_width() == pytest.approx(side)


@pytest.mark.parametrize("spec", cells.MIRRORS, ids=lambda s: s.name)
def test_mirror_netlist(spec):
    circuit, _, _ = matched.build_mirror(spec)
    print(f"{spec.name}: {[(d.name, d.nodes) for d in circuit.devices]}")
    bulk = body(spec)
    assert circuit.ports == ["d_ref", "d_out", bulk]
    devices = devices_by_gate_order(circuit, spec.kind)
    assert len(devices) == len(circuit.devices)
    for dummy in (devices[0], devices[-1]):
        assert dummy.name.startswith("dummy") and dummy.nodes == (bulk,) * 4
    counts = collections.Counter(d.nodes for d in devices[1:-1])
    reference = counts[("d_ref", "d_ref", bulk, bulk)]
    output = counts[("d_out", "d_ref", bulk, bulk)]
    assert reference + output == len(devices) - 2
    assert output == spec.ratio * reference
    assert {(d.params["w"], d.params["l"]) for d in devices} == {(spec.width, spec.length)}


def test_specified_ratios_and_input_pair_size():
    for kind in ("n", "p"):
        assert sorted(spec.ratio for spec in cells.MIRRORS if spec.kind == kind) == [1, 2, 4]
        assert sorted(spec.units for spec in cells.MIRRORS if spec.kind == kind) == \
            ["ooroo", "oro", "roor"]
        assert sorted(spec.units for spec in cells.PAIRS if spec.kind == kind) == \
            ["abba", "abba", "abbaabba"]
    assert any(spec.side_width() >= 12.0 and spec.length >= 1.0 for spec in cells.PAIRS)


@pytest.mark.parametrize("spec", [s for s in cells.PAIRS + cells.MIRRORS if s.kind == "p"],
                         ids=lambda s: s.name)
def test_pfet_row_sits_in_an_n_well_inside_its_n_tap_ring(spec, drawn):
    build = matched.build_pair if spec in cells.PAIRS else matched.build_mirror
    _, canvas, record = build(spec)
    cell = drawn(canvas)
    well = cell.region("nwell")
    taps = cell.region("tap")
    print(f"{spec.name}: {well.count()} n-well, tap {taps.bbox()}, well {well.bbox()}")
    assert well.count() == 1
    assert (taps - cell.region("nsdm")).is_empty() and (taps & cell.region("psdm")).is_empty()
    assert (cell.region("diff") - cell.region("psdm")).is_empty()

    # The well encloses the ring by diff/tap.10 on every side
    enclosure = round(rules.DIFFTAP_10 / DBU)
    assert (taps.sized(enclosure) - well).is_empty()
    assert not (taps.sized(enclosure + 1) - well).is_empty()


# Finger order in the drawing

def finger_order(record, devices):
    """Return the group of every drawn gate from left to right, dummies as None."""
    drawn = sorted(x for x, _ in (p for points in record["centroid"]["groups"].values()
                                  for p in points))
    owner = {x: group for group, points in record["centroid"]["groups"].items()
             for x, _ in points}
    return [owner[x] for x in drawn], len(devices)


@pytest.mark.parametrize("spec", cells.PAIRS + cells.MIRRORS, ids=lambda s: s.name)
def test_drawn_order_is_the_unit_order(spec, drawn):
    build = matched.build_pair if spec in cells.PAIRS else matched.build_mirror
    circuit, canvas, record = build(spec)
    order, count = finger_order(record, circuit.devices)
    expected = [unit for unit in spec.units for _ in range(2)]
    print(f"{spec.name}: {''.join(order)}")
    assert order == expected

    # Two more gates are drawn than the groups hold: the dummies at both ends
    cell = drawn(canvas)
    gates = sorted((g.bbox().center().x for g in (cell.region("poly") & cell.region("diff"))
                    .merged().each()))
    assert len(gates) == count == len(expected) + 2
    grouped = sorted(round(x / DBU) for points in record["centroid"]["groups"].values()
                     for x, _ in points)
    assert gates[1:-1] == grouped


def test_row_nets_of_a_common_centroid_pair():
    plan = matched.pair_plan(matched.PairSpec("p", "abba", 1.0, 0.5))
    assert finger_row.fingers(plan) == ["dummy", "a", "a", "b", "b", "b", "b", "a", "a", "dummy"]
    assert finger_row.strip_nets(plan) == ["s", "s", "d_a", "s", "d_b", "s", "d_b", "s", "d_a",
                                           "s", "s"]


# Geometric checks of drawn rows

def build_into(tmp_path, builds):
    for folder in ("gds", "record"):
        (tmp_path / folder).mkdir(exist_ok=True)
    for circuit, canvas, record in builds:
        canvas.write(tmp_path / "gds" / f"{circuit.name}.gds")
        (tmp_path / "record" / f"{circuit.name}.json").write_text(json.dumps(record))


def check(tmp_path, name, capsys):
    code = geometry.main(["--gds", str(tmp_path / "gds"), "--record", str(tmp_path / "record"),
                          name])
    out = capsys.readouterr().out
    print(out)
    return code, out


def test_swapped_finger_fails_the_centroid_check(tmp_path, capsys):
    # Apply the deliberate test bug to a copy of the library and build the pair there
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "cesura", copy / "cesura")
    patch = ROOT / "tests" / "faults" / "swapped_finger.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    print(applied.stdout + applied.stderr)
    assert applied.returncode == 0
    built = subprocess.run([sys.executable, "-m", "cesura.build", "--out", str(tmp_path / "out"),
                            "--plain"], cwd=copy, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    for name in ("diff_pair_n_12u", "diff_pair_p_12u"):
        code, out = check(tmp_path / "out", name, capsys)
        assert code != 0
        assert f"{name}: FAIL centroids of a and b differ" in out


def shift_group(tmp_path, name, group, dx):
    """Move the poly fingers of one group sideways by dx um in the written GDS."""
    path = tmp_path / "gds" / f"{name}.gds"
    record = json.loads((tmp_path / "record" / f"{name}.json").read_text())
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = top.shapes(layout.find_layer(*rules.LAYERS["poly"]))
    points = [kdb.DPoint(x, y) for x, y in record["centroid"]["groups"][group]]
    moved = 0
    for shape in list(shapes.each()):
        box = shape.dbox
        if any(box.contains(p) for p in points):
            shape.dbox = box.moved(dx, 0)
            moved += 1
    assert moved == len(points)
    layout.write(str(path))


@pytest.mark.parametrize("order", [("r", "o"), ("o", "r")], ids=["r first", "o first"])
@pytest.mark.parametrize("dx, fails", [(rules.GRID, False), (rules.GRID + DBU, True),
                                       (-rules.GRID - DBU, True)])
def test_mirror_group_off_centre(tmp_path, capsys, order, dx, fails):
    spec = cells.MIRRORS[-1]
    circuit, canvas, record = matched.build_mirror(spec)
    groups = record["centroid"]["groups"]
    record["centroid"]["groups"] = {g: groups[g] for g in order}
    build_into(tmp_path, [(circuit, canvas, record)])
    shift_group(tmp_path, spec.name, "r", dx)
    code, out = check(tmp_path, spec.name, capsys)
    if fails:
        assert code != 0
        assert f"{spec.name}: FAIL centroid" in out
    else:
        assert code == 0
