"""Ratio error computation of the caparray bench."""

import pytest

from cesura.measure import caparray
from cesura.primitives.cap_array import ArraySpec

ARRAY = ArraySpec("arr", 5.0, 2, 3, {"a": 2, "b": 4})
UNITS = {"u5": 5.0}


def log(a=100.0, b=210.0, unit=55.0):
    return (f"noise line\ncap_u5__unit = {unit:e}\n"
            f"cap_arr__a = {a:e}\ncap_arr__b = {b:e}\n")


def test_hand_computed_unequal_groups():
    # 310 fF over 6 units: a's share is 103.333 fF, b's 206.667 fF
    errors = caparray.ratio_errors({"a": 100.0, "b": 210.0}, {"a": 2, "b": 4})
    assert errors["a"] == pytest.approx(-3.2258, abs=1e-4)
    assert errors["b"] == pytest.approx(1.6129, abs=1e-4)


def test_both_orders_give_the_same_errors():
    forward = caparray.ratio_errors({"a": 100.0, "b": 210.0}, {"a": 2, "b": 4})
    backward = caparray.ratio_errors({"b": 210.0, "a": 100.0}, {"b": 4, "a": 2})
    assert forward == pytest.approx(backward)
    swapped = caparray.ratio_errors({"a": 210.0, "b": 100.0}, {"a": 4, "b": 2})
    assert swapped["a"] == pytest.approx(forward["b"])
    assert swapped["b"] == pytest.approx(forward["a"])


def test_judge_prints_one_line_per_group():
    lines = caparray.judge(log(), [ARRAY], UNITS)
    figures = [line for line in lines if line.startswith("ratio_error_pct")]
    assert len(figures) == 2
    assert "unit_ff_u5 = 55.0000" in lines
    assert "ratio_arr__a = -3.22581" in lines


def test_equal_units_give_zero():
    lines = caparray.judge(log(a=110.0, b=220.0), [ARRAY], UNITS)
    values = [float(line.split("=")[1]) for line in lines if line.startswith("ratio_error_pct")]
    assert values == pytest.approx([0.0, 0.0], abs=1e-9)


@pytest.mark.parametrize("text", [
    "",                                                   # nothing printed
    log().replace("cap_arr__b", "cap_arr__c"),            # a group missing
    log().replace("cap_u5__unit", "cap_u7__unit"),        # a unit missing
    log() + "cap_arr__a = 1.0e+02\n",                      # printed twice
    log().replace("2.100000e+02", "nan"),                 # not finite
    log().replace("2.100000e+02", "-2.1e+02"),            # negative
    log().replace("2.100000e+02", "2.1e+0x"),             # garbled number
    log().replace("cap_arr__b = ", "cap_arr__b "),        # garbled line
    log() + "cap_stray__x = 1.0\n",                        # unknown figure
])
def test_bad_output_fails(text):
    with pytest.raises(caparray.BenchError):
        caparray.judge(text, [ARRAY], UNITS)


def test_main_needs_the_run_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert caparray.main() == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert caparray.main() == 1
    assert "run.log" in capsys.readouterr().err
