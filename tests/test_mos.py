"""Transistor drawing."""

import pytest

from cesura import cells, netlist
from cesura.draw import Canvas
from cesura.primitives import mos


@pytest.mark.parametrize("origin", [0.0, 0.0025, 0.0049, 1.2345])
@pytest.mark.parametrize("fingers", [1, 4])
def test_gates_keep_their_length_off_grid(drawn, origin, fingers):
    canvas = Canvas(f"m{fingers}")
    geometry = mos.draw_mos(canvas, "n", origin, -origin, 2.0, 0.15, fingers)
    cell = drawn(canvas)
    gates = (cell.region("poly") & cell.region("diff")).merged()
    widths = sorted({round(g.bbox().width()) for g in gates.each()})
    print(f"origin {origin}: {gates.count()} gates {widths} nm wide")
    assert gates.count() == fingers and widths == [150]
    assert len(geometry.gates) == fingers


def test_diffusion_length():
    assert mos.mos_length(0.15, 1) == pytest.approx(0.73)
    assert mos.mos_length(0.5, 3) == pytest.approx(3 * 0.5 + 4 * 0.29)


@pytest.mark.parametrize("built", [c for c in cells.primitive_cells()
                                   if any(d.model != netlist.MIM_MODEL for d in c[0].devices)],
                         ids=lambda c: c[0].name)
def test_drawn_gates_match_the_netlist(drawn, built):
    circuit, canvas, _ = built
    cell = drawn(canvas)
    gates = (cell.region("poly") & cell.region("diff")).merged()
    layout = sorted((round(g.bbox().height()), round(g.bbox().width())) for g in gates.each())
    schematic = sorted((round(d.params["w"] * 1000), round(d.params["l"] * 1000))
                       for d in circuit.devices)
    print(f"{circuit.name}: {len(layout)} gates drawn, {len(schematic)} in the netlist")
    assert layout == schematic
