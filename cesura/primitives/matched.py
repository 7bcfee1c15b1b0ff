"""Interdigitated differential pair and ratioed current mirror in a guard ring."""

from dataclasses import dataclass

from cesura.draw import Canvas
from cesura.netlist import Circuit
from cesura.primitives import finger_row
from cesura.primitives.guard_ring import draw_ring
from cesura.primitives.mos import LANDING, via1

CLEARANCE = 0.5     # row to the ring's inner edge
PIN = 0.3


@dataclass(frozen=True)
class PairSpec:
    name: str
    units: str           # unit order, for example "abba"; each unit is two fingers
    width: float         # finger width, um
    length: float

    def side_width(self):
        return 2 * self.units.count("a") * self.width


@dataclass(frozen=True)
class MirrorSpec:
    name: str
    units: str           # unit order of the reference (r) and output (o) devices
    ratio: int           # output current over reference current, as specified
    width: float         # unit finger width, um
    length: float


def pair_plan(spec):
    return finger_row.RowPlan(
        units=tuple(spec.units), gates={"a": ("g_a", "below"), "b": ("g_b", "above")},
        drains={"a": "d_a", "b": "d_b"}, source="s", buses=("d_b", "d_a"))


def mirror_plan(spec):
    return finger_row.RowPlan(
        units=tuple(spec.units), gates={"r": ("d_ref", "below"), "o": ("d_ref", "below")},
        drains={"r": "d_ref", "o": "d_out"}, source="vss", buses=("d_ref", "d_out"))


def build_row(name, ports, plan, width, length, kind):
    """Return the netlist, layout and record of one row of nfet fingers in a p-tap ring."""
    circuit = Circuit(name, ports)
    finger_row.netlist(circuit, plan, "n", width, length, "vss")
    canvas = Canvas(name)
    shapes, points = finger_row.draw_row(canvas, plan, "n", width, length)

    # Close the ring around everything drawn
    box = canvas.boundary()
    point = draw_ring(canvas, "p", box.left - CLEARANCE, box.bottom - CLEARANCE,
                      box.right + CLEARANCE, box.top + CLEARANCE)

    # Tie a source on vss to the ring's bottom side on met2, so that the met1 ring keeps one hole
    source = shapes[plan.source]
    if plan.source == "vss":
        landing = LANDING
        for x in (source.left + landing / 2, source.right - landing / 2):
            y = (source.bottom + source.top) / 2
            via1(canvas, x, y)
            via1(canvas, x, point[1])
            canvas.box("met2", x - landing / 2, point[1], x + landing / 2, y)

    # Label the drains and gates on met2 and the source and ring on met1
    for net in ports:
        if net == "vss":
            canvas.pin("met1", net, box.left, point[1] - PIN / 3, box.left + 2 * PIN,
                       point[1] + PIN / 3)
            continue
        shape = shapes[net]
        if isinstance(shape, tuple):
            canvas.pin("met1", net, *shape)
            continue
        metal = "met1" if net == plan.source else "met2"
        canvas.pin(metal, net, shape.right - 2 * PIN, shape.bottom, shape.right, shape.top)

    record = {"cell": name, "kind": kind,
              "centroid": {"layer": "gate", "groups": points},
              "rings": [{"name": "ring", "layers": ["tap", "li1", "met1"],
                         "point": [(box.left + box.right) / 2, point[1]]}]}
    return circuit, canvas, record


def build_pair(spec):
    return build_row(spec.name, ["d_a", "d_b", "g_a", "g_b", "s", "vss"], pair_plan(spec),
                     spec.width, spec.length, "diff_pair")


def build_mirror(spec):
    return build_row(spec.name, ["d_ref", "d_out", "vss"], mirror_plan(spec),
                     spec.width, spec.length, "mirror")
