"""Guard ring generator."""

import pytest

from cesura import cells, netlist
from cesura.primitives import guard_ring


@pytest.mark.parametrize("spec", cells.RINGS, ids=lambda s: s.name)
def test_ports_device_and_ring(spec):
    circuit, canvas, record = guard_ring.build(spec)
    supply = "vss" if spec.kind == "p" else "vdd"
    model = netlist.NFET_MODEL if spec.kind == "p" else netlist.PFET_MODEL
    print(f"{spec.name}: {circuit.ports}")
    assert circuit.ports == ["d", "g", "s", supply]
    assert [(d.model, d.nodes) for d in circuit.devices] == [(model, ("d", "g", "s", supply))]
    assert record["rings"][0]["layers"] == ["tap", "li1", "met1"]
    box = canvas.boundary()
    assert box.width() > spec.inner and box.height() > spec.inner


def test_three_sizes_of_each_kind():
    sizes = {}
    for spec in cells.RINGS:
        sizes.setdefault(spec.kind, set()).add(spec.inner)
    assert {kind: len(found) for kind, found in sizes.items()} == {"p": 3, "n": 3}


def test_ring_too_small_is_refused():
    with pytest.raises(ValueError):
        guard_ring.build(guard_ring.RingSpec("tiny", "p", 2.0))
