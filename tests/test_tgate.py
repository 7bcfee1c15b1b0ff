"""Transmission-gate generator."""

import collections

import pytest

from cesura import cells, netlist
from cesura.primitives import tgate


@pytest.mark.parametrize("spec", cells.TGATES, ids=lambda s: s.name)
def test_ports_and_widths(spec):
    circuit, _, _ = tgate.build(spec)
    print(f"{spec.name}: {len(circuit.devices)} devices")
    assert circuit.ports == ["a", "b", "en", "vdd", "vss"]
    width = collections.defaultdict(float)
    for device in circuit.devices:
        width[(device.model, device.nodes)] += device.params["w"]
    assert width[(netlist.NFET_MODEL, ("b", "en", "a", "vss"))] == pytest.approx(spec.nwidth)
    assert width[(netlist.PFET_MODEL, ("a", "enb", "b", "vdd"))] == pytest.approx(spec.pwidth)
    assert width[(netlist.NFET_MODEL, ("enb", "en", "vss", "vss"))] == pytest.approx(tgate.INVERTER[0])
    assert width[(netlist.PFET_MODEL, ("enb", "en", "vdd", "vdd"))] == pytest.approx(tgate.INVERTER[1])


def test_amplifier_switch_size_is_built():
    assert any(s.nwidth == 16.0 and s.pwidth == 32.0 for s in cells.TGATES)


@pytest.mark.parametrize("width, count, finger", [
    (1.0, 1, 1.0), (4.0, 1, 4.0), (4.01, 2, 2.005), (8.0, 2, 4.0), (32.0, 8, 4.0)])
def test_fingers(width, count, finger):
    assert tgate.fingers(width) == (count, pytest.approx(finger))
