"""Unit MiM capacitor generator."""

import pytest

from cesura import netlist, rules
from cesura.primitives import mim


@pytest.mark.parametrize("side", [4.0, 5.0, 7.0])
def test_unit_ports_and_device(side):
    circuit, canvas, record = mim.unit_cell("u", side)
    print(f"unit {side} um: ports {circuit.ports}")
    assert circuit.ports == ["top", "bot"]
    assert len(circuit.devices) == 1
    device = circuit.devices[0]
    assert device.model == netlist.MIM_MODEL
    assert device.nodes == ("top", "bot")
    assert device.params == {"w": side, "l": side}
    assert record["centroid"] == {"layer": "capm", "groups": {"unit": [[0.0, 0.0]]}}


def test_unit_layout_layers(drawn):
    _, canvas, _ = mim.unit_cell("u5", 5.0)
    cell = drawn(canvas)
    capm = cell.region("capm").bbox()
    plate = cell.region("met3").bbox()
    assert capm.width() == 5000 and capm.height() == 5000
    assert plate.width() == 5000 + 2 * round(rules.CAPM_3 * 1000)
    assert cell.region("via3").count() > 1
    labels = {text.string for name in ("met3.pin", "met4.pin") for text in cell.texts(name)}
    assert labels == {"top", "bot"}


def test_model_capacitance_hand_value():
    # 2 fF/um2 on (5 + 0.15) um squared
    assert mim.unit_capacitance_ff(5.0) == pytest.approx(53.045, abs=1e-3)
    assert mim.unit_capacitance_ff(4.0) == pytest.approx(34.445, abs=1e-3)


def test_pitch_keeps_plates_apart():
    pitch = mim.unit_pitch(5.0)
    assert pitch - mim.plate_size(5.0) == pytest.approx(rules.CAPM_2B)
    assert pitch == pytest.approx(6.48)
