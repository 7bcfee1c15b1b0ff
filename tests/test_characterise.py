"""Transmission-gate characterisation parsing."""

import pytest

from cesura import characterise

CELLS = ["tgate_1u", "tgate_16u"]


def log(**changes):
    values = {"ron_max_tgate_1u": "1.2e+04", "ron_max_tgate_16u": "6.8e+02",
              "ron_vref_tgate_1u": "1.0e+04", "ron_vref_tgate_16u": "4.9e+02",
              "leak_pa_tgate_1u": "5.8e-04", "leak_pa_tgate_16u": "1.2e-02"}
    values.update(changes)
    lines = ["ron_max_tgate_1u    =  1.2e+04 at=  1.0e+00", "Note: a line of ngspice"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_reads_every_figure():
    table = characterise.parse_log(log(), CELLS)
    assert table["tgate_16u"] == {"ron_max": 680.0, "ron_vref": 490.0, "leak_pa": 0.012}


@pytest.mark.parametrize("changes", [
    {"leak_pa_tgate_16u": None},           # missing figure
    {"ron_vref_tgate_1u": "1.0e+0x"},      # garbled number
    {"ron_max_tgate_16u": "-5"},           # negative
    {"ron_max_tgate_16u": "nan"},          # not finite
])
def test_bad_logs_fail(changes):
    with pytest.raises(characterise.CharacterisationError):
        characterise.parse_log(log(**changes), CELLS)


def test_unknown_cell_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.parse_log(log() + "ron_max_tgate_9u = 1.0\n", CELLS)


def test_empty_log_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.parse_log("", CELLS)


def test_worst_in_both_orders():
    low = {"tgate_1u": {"ron_vref": 1.0}}
    high = {"tgate_1u": {"ron_vref": 2.0}}
    assert characterise.worst({"a": low, "b": high}, "tgate_1u", "ron_vref") == ("b", 2.0)
    assert characterise.worst({"a": high, "b": low}, "tgate_1u", "ron_vref") == ("a", 2.0)
