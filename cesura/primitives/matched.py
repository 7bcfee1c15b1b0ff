"""Interdigitated differential pair and ratioed current mirror in a guard ring."""

from dataclasses import dataclass

from cesura import rules
from cesura.draw import Canvas
from cesura.netlist import Circuit
from cesura.primitives import finger_row
from cesura.primitives.guard_ring import draw_ring
from cesura.primitives.mos import LANDING, TAP, via1

CLEARANCE = 0.5     # row to the ring's inner edge
PIN = 0.3


@dataclass(frozen=True)
class PairSpec:
    name: str
    units: str           # unit order, for example "abba"; each unit is two fingers
    width: float         # finger width, um
    length: float
    kind: str = "n"      # "n": nfet_01v8 in a p-tap ring; "p": pfet_01v8 in an n-well with an n-tap ring

    def side_width(self):
        return 2 * self.units.count("a") * self.width


@dataclass(frozen=True)
class MirrorSpec:
    name: str
    units: str           # unit order of the reference (r) and output (o) devices
    ratio: int           # output current over reference current, as specified
    width: float         # unit finger width, um
    length: float
    kind: str = "n"


def body_net(kind):
    return "vss" if kind == "n" else "vdd"


def pair_plan(spec):
    return finger_row.RowPlan(
        units=tuple(spec.units), gates={"a": ("g_a", "below"), "b": ("g_b", "above")},
        drains={"a": "d_a", "b": "d_b"}, source="s", buses=("d_b", "d_a"))


def mirror_plan(spec):
    return finger_row.RowPlan(
        units=tuple(spec.units), gates={"r": ("d_ref", "below"), "o": ("d_ref", "below")},
        drains={"r": "d_ref", "o": "d_out"}, source=body_net(spec.kind), buses=("d_ref", "d_out"))


def build_row(name, ports, plan, width, length, kind, cell_kind):
    """Return the netlist, layout and record of one row of fingers in its tap ring."""
    body = body_net(kind)
    ring_kind = "p" if kind == "n" else "n"
    circuit = Circuit(name, ports)
    finger_row.netlist(circuit, plan, kind, width, length, body)
    canvas = Canvas(name)
    shapes, points = finger_row.draw_row(canvas, plan, kind, width, length)

    # Close the ring around everything drawn
    box = canvas.boundary()
    point = draw_ring(canvas, ring_kind, box.left - CLEARANCE, box.bottom - CLEARANCE,
                      box.right + CLEARANCE, box.top + CLEARANCE)

    # Cover the pfet row and its n-tap ring with one n-well
    if kind == "p":
        well = CLEARANCE + TAP + rules.DIFFTAP_10
        canvas.box("nwell", box.left - well, box.bottom - well, box.right + well, box.top + well)

    # Tie a source on the body net to the ring's bottom side on met2, so that the met1 ring keeps one hole
    source = shapes[plan.source]
    if plan.source == body:
        landing = LANDING
        for x in (source.left + landing / 2, source.right - landing / 2):
            y = (source.bottom + source.top) / 2
            via1(canvas, x, y)
            via1(canvas, x, point[1])
            canvas.box("met2", x - landing / 2, point[1], x + landing / 2, y)

    # Label the drains and gates on met2 and the source and ring on met1
    for net in ports:
        if net == body:
            canvas.pin("met1", net, box.left, point[1] - PIN / 3, box.left + 2 * PIN,
                       point[1] + PIN / 3)
            continue
        shape = shapes[net]
        if isinstance(shape, tuple):
            canvas.pin("met1", net, *shape)
            continue
        metal = "met1" if net == plan.source else "met2"
        canvas.pin(metal, net, shape.right - 2 * PIN, shape.bottom, shape.right, shape.top)

    record = {"cell": name, "kind": cell_kind,
              "centroid": {"layer": "gate", "groups": points},
              "rings": [{"name": "ring", "layers": ["tap", "li1", "met1"],
                         "point": [(box.left + box.right) / 2, point[1]]}]}
    return circuit, canvas, record


def build_pair(spec):
    ports = ["d_a", "d_b", "g_a", "g_b", "s", body_net(spec.kind)]
    return build_row(spec.name, ports, pair_plan(spec), spec.width, spec.length, spec.kind,
                     "diff_pair")


def build_mirror(spec):
    ports = ["d_ref", "d_out", body_net(spec.kind)]
    return build_row(spec.name, ports, mirror_plan(spec), spec.width, spec.length, spec.kind,
                     "mirror")
