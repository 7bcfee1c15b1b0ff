"""Substrate-tap guard ring around one transistor."""

from dataclasses import dataclass

from cesura import rules
from cesura.draw import Canvas
from cesura.netlist import Circuit
from cesura.primitives.mos import TAP, draw_mos, draw_tap_strip

# Clearance of the guarded transistor's outline from the ring, well beyond
# difftap.3 and the implant spacings
CLEARANCE = 0.5
PIN = 0.3


@dataclass(frozen=True)
class RingSpec:
    name: str
    kind: str            # "p": p+ tap ring on vss around an nfet; "n": n+ tap ring in an n-well on vdd around a pfet
    inner: float         # clear inner side of the ring, um
    width: float = 1.0   # guarded transistor
    length: float = 0.15


def draw_ring(canvas, kind, x0, y0, x1, y1):
    """Draw a closed tap ring whose inner edge is the box (x0, y0, x1, y1)."""
    draw_tap_strip(canvas, kind, x0 - TAP, y0 - TAP, x1 + TAP, y0)
    draw_tap_strip(canvas, kind, x0 - TAP, y1, x1 + TAP, y1 + TAP)
    draw_tap_strip(canvas, kind, x0 - TAP, y0, x0, y1, extend=TAP / 2)
    draw_tap_strip(canvas, kind, x1, y0, x1 + TAP, y1, extend=TAP / 2)
    return (x0 - TAP / 2, y0 - TAP / 2)


def build(spec):
    """Return the netlist, layout and ring record of one guard ring cell."""
    supply = "vss" if spec.kind == "p" else "vdd"
    device = "n" if spec.kind == "p" else "p"
    circuit = Circuit(spec.name, ["d", "g", "s", supply])
    circuit.mos("m0", device, "d", "g", "s", supply, spec.width, spec.length)

    # Find the transistor's outline, then draw it centred in the ring
    scratch = draw_mos(Canvas("scratch"), device, 0.0, 0.0, spec.width, spec.length, 1)
    left, bottom, right, top = scratch.outline
    canvas = Canvas(spec.name)
    mos = draw_mos(canvas, device, -(left + right) / 2, -(bottom + top) / 2,
                   spec.width, spec.length, 1)
    half = spec.inner / 2
    clearance = min(half - abs(c) for c in mos.outline)
    if clearance < CLEARANCE:
        raise ValueError(f"{spec.name}: ring too small for its transistor")
    point = draw_ring(canvas, spec.kind, -half, -half, half, half)
    if spec.kind == "n":
        well = half + TAP + rules.DIFFTAP_10
        canvas.box("nwell", -well, -well, well, well)

    # Label the terminals on met1
    for net, box in (("d", mos.drain), ("s", mos.source), ("g", mos.gate)):
        canvas.pin("met1", net, *box)
    ring_y = point[1]
    canvas.pin("met1", supply, -PIN, ring_y - PIN / 3, PIN, ring_y + PIN / 3)

    record = {"cell": spec.name, "kind": "guard_ring",
              "rings": [{"name": "ring", "layers": ["tap", "li1", "met1"],
                         "point": [0.0, ring_y]}]}
    return circuit, canvas, record
