"""Schematic writers."""

import pytest

from cesura import cells, netlist


def test_plain_and_hdl21_agree():
    if not netlist.have_hdl21():
        pytest.fail("Hdl21 is not installed in this environment")
    for circuit, _, _ in cells.primitive_cells():
        plain = sorted((m, n, p["w"], p["l"])
                       for m, n, p in netlist.parse_devices(netlist.plain_spice(circuit)))
        hdl = sorted((m, n, p["w"], p["l"])
                     for m, n, p in netlist.parse_devices(netlist.hdl21_spice(circuit)))
        print(f"{circuit.name}: {len(plain)} devices in both writers")
        assert plain == hdl


def test_plain_subcircuit_header():
    circuit = netlist.Circuit("c", ["top", "bot"])
    circuit.mim("c0", "top", "bot", 5.0, 5.0)
    text = netlist.plain_spice(circuit)
    assert ".subckt c top bot" in text
    assert "xc0 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5" in text


def test_mos_lines_round_trip():
    circuit = netlist.Circuit("c", ["d", "g", "s", "b"])
    circuit.mos("m0", "n", "d", "g", "s", "b", 2.0, 0.15)
    circuit.mos("m1", "p", "d", "g", "s", "b", 4.0, 0.15)
    for text in (netlist.plain_spice(circuit), netlist.hdl21_spice(circuit)):
        devices = netlist.parse_devices(text)
        assert [(m, n, p["w"], p["l"]) for m, n, p in devices] == [
            (netlist.NFET_MODEL, ("d", "g", "s", "b"), 2.0, 0.15),
            (netlist.PFET_MODEL, ("d", "g", "s", "b"), 4.0, 0.15)]


def test_hdl21_refuses_unknown_model():
    if not netlist.have_hdl21():
        pytest.fail("Hdl21 is not installed in this environment")
    circuit = netlist.Circuit("c", ["a", "b"])
    circuit.devices.append(netlist.Device("r0", "nokit_resistor", ("a", "b"), {}))
    with pytest.raises(ValueError):
        netlist.hdl21_spice(circuit)


def test_include_copies_a_cell_flat():
    from cesura import cells
    from cesura.primitives import tgate

    spec = next(spec for spec in cells.TGATES if spec.name == "tgate_4u")
    switch, _, _ = tgate.build(spec)
    top = netlist.Circuit("top", ["x", "y", "clk", "vdd", "vss"])
    top.include(switch, "s1", {"a": "x", "b": "mid", "en": "clk", "vdd": "vdd", "vss": "vss"})
    top.include(switch, "s2", {"a": "mid", "b": "y", "en": "clk", "vdd": "vdd", "vss": "vss"})
    print([(d.name, d.nodes) for d in top.devices])
    assert len(top.devices) == 2 * len(switch.devices)
    nets = {node for device in top.devices for node in device.nodes}
    assert {"x", "y", "mid", "clk", "vdd", "vss", "s1_enb", "s2_enb"} == nets
    assert {d.name for d in top.devices} >= {"s1_mni", "s2_mni"}


def test_include_refuses_a_port_left_open_or_unknown():
    sub = netlist.Circuit("sub", ["a", "b"])
    top = netlist.Circuit("top", ["a"])
    with pytest.raises(ValueError):
        top.include(sub, "x", {"a": "a"})
    with pytest.raises(ValueError):
        top.include(sub, "x", {"a": "a", "b": "b", "c": "c"})
