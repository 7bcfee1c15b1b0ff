"""Distortion of the held output from the OTA's finite gain."""

import math

import pytest

from cesura.sizing import distortion

BETA = 2 / 164


def test_constant_gain_gives_no_harmonics():
    found = distortion.harmonics(lambda v: 90.0, BETA)
    print(found)
    assert found["thd_dbc"] < -250


def test_square_law_droop_against_a_hand_calculation():
    # The error 1/(A beta) grows as A falls: e(y) = e0 exp(a y^2), a = k ln(10) / 20 with
    # k = droop / 0.45^2. On y = 0.4 sin(t) the sin(3t) part of y e(y) is the series of
    # e0 a^n / n! 0.4^(2n+1) times the sin(3t) share of sin^(2n+1), C(2n+1, n-1) / 4^n
    centre, edge = 90.0, 84.0
    found = distortion.harmonics(distortion.booked_gain(centre, edge), BETA)
    e0 = 1 / (10 ** (centre / 20) * BETA)
    a = (centre - edge) / 0.45 ** 2 * math.log(10) / 20
    third = sum(e0 * a ** n / math.factorial(n) * 0.4 ** (2 * n + 1) * math.comb(2 * n + 1, n - 1)
                / 4 ** n for n in range(1, 12))
    expected = 20 * math.log10(third / 0.4)
    print(f"HD3 {found['hd3_dbc']:.2f} dBc against {expected:.2f} dBc in closed form")
    assert found["hd3_dbc"] == pytest.approx(expected, abs=0.3)
    assert found["hd2_dbc"] < -200


def test_lopsided_table_gives_second_harmonic_in_either_sense():
    low = distortion.harmonics(distortion.table_gain({450: 80, 900: 90, 1350: 90}), BETA)
    high = distortion.harmonics(distortion.table_gain({450: 90, 900: 90, 1350: 80}), BETA)
    print(low, high)
    assert low["hd2_dbc"] == pytest.approx(high["hd2_dbc"], abs=0.01)
    assert low["hd2_dbc"] > -100


def test_table_gain_interpolates_and_refuses_outside():
    gain_db = distortion.table_gain({"800": 100.0, "1000": 110.0})
    assert gain_db(0.0) == pytest.approx(105.0)
    with pytest.raises(distortion.DistortionError):
        gain_db(0.2)
    with pytest.raises(distortion.DistortionError):
        distortion.table_gain({"900": 100.0})


def test_budget_fails_without_the_ota_gains(tmp_path):
    from cesura.sizing import budget

    with pytest.raises(budget.BudgetError, match="no OTA gains"):
        budget.ota_tt_gains(tmp_path / "ota.json")
    with pytest.raises(budget.BudgetError, match="THD budget"):
        budget.thd_budget(85.5, gains_db={"900": 100.0})
    rows = budget.thd_budget(85.5, gains_db={"400": 100.0, "900": 100.0, "1400": 100.0})
    assert rows["OTA at tt"]["thd_dbc"] < -250
