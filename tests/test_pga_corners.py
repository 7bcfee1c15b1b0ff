"""The amplifier's rows at the five corners"""

import pytest

from cesura.characterise import CharacterisationError
from cesura.pga import corners

LIMITS = """\
[[spec]]
name = "gain_error"
figure = "gain.error_pct"
min = -2.0
max = 2.0
[[spec]]
name = "settling"
figure = "settle.settle_us"
max = 15.0
[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55.0
[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 30.0
[[spec]]
name = "noise"
figure = "noise.vn_in_uv"
max = 33.0
stretch = true
"""


def test_rows_come_from_the_locked_limits(root):
    found = corners.rows(root / "signoff/pga.limits.toml")
    print(found)
    assert found["gain"] == ("gain_error", "error_pct", -2.0, 2.0)
    assert found["loop"] == ("phase_margin", "pm_deg", 55.0, None)


def test_a_bench_without_its_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace('figure = "loop.pm_deg"', 'figure = "other.pm_deg"'))
    with pytest.raises(CharacterisationError, match="loop"):
        corners.rows(path)


@pytest.mark.parametrize("figures, misses", [
    ([1.99, -2.0], []), ([2.001, -1.0], [2.001]), ([-1.0, -2.001], [-2.001])])
def test_gain_error_just_past_each_bound(figures, misses):
    row = ("gain_error", "error_pct", -2.0, 2.0)
    worst, found = corners.judge(figures, row)
    print(figures, worst, found)
    assert found == misses


@pytest.mark.parametrize("figures", [[56.0, 54.99], [54.99, 56.0]])
def test_margin_worst_is_the_least_in_both_orders(figures):
    worst, found = corners.judge(figures, ("phase_margin", "pm_deg", 55.0, None))
    assert worst == 54.99 and found == [54.99]


@pytest.mark.parametrize("figures", [[15.01, 7.0], [7.0, 15.01]])
def test_settling_worst_is_the_greatest_in_both_orders(figures):
    worst, found = corners.judge(figures, ("settling", "settle_us", None, 15.0))
    assert worst == 15.01 and found == [15.01]


def test_worst_of_a_two_sided_row_is_the_furthest_out():
    worst, _ = corners.judge([1.5, -1.9, 0.2], ("gain_error", "error_pct", -2.0, 2.0))
    assert worst == -1.9


def test_a_figure_not_printed_fails():
    with pytest.raises(CharacterisationError, match="not printed"):
        corners.values(["idd_ua_g1 = 14.2"], "idd_ua")
    assert corners.values(["idd_ua_g1 = 14.2", "idd_ua = 14.2", "idd_ua = 14.5"],
                          "idd_ua") == [14.2, 14.5]


def test_a_missing_or_foreign_run_fails(tmp_path):
    expected = {"process": "ss", "vdd": 1.62, "temp": 85.0, "corner": "ss_1v62_85c"}
    with pytest.raises(CharacterisationError, match="no run log"):
        corners.read_corner(tmp_path, "supply", expected)
    log = tmp_path / "spec" / "supply" / "ss_1v62_85c" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Circuit: * run at tt, 1.8 v, 27 c, res low, cap low\niavg_g1 = -1.4e-05\n")
    with pytest.raises(CharacterisationError, match="not at ss"):
        corners.read_corner(tmp_path, "supply", expected)
