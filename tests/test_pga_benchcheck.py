"""Comparison of the transient benches with fine settings and with the budgets."""

import math

import pytest

from cesura.pga import benchcheck
from cesura.sizing import budget


def test_fine_config_takes_the_fine_decks():
    text = benchcheck.CONFIG.read_text()
    fine = benchcheck.fine_config(text, "build/benchcheck/decks")
    for bench in benchcheck.BENCHES:
        assert f'deck = "build/benchcheck/decks/{bench}.sp"' in fine
        assert f'deck = "benches/{bench}.sp"' not in fine


def test_fine_config_without_a_deck_fails():
    text = benchcheck.CONFIG.read_text().replace('deck = "benches/clocked.sp"', "")
    with pytest.raises(benchcheck.CheckError, match="clocked"):
        benchcheck.fine_config(text, "x")


@pytest.mark.parametrize("name, coarse, fine, ok", [
    ("error_pct_g64", 0.0311, 0.0110, False), ("error_pct_g64", 0.0290, 0.0110, True),
    ("vhold_mv_3", 1300.101, 1300.0, False), ("vhold_mv_3", 1300.099, 1300.0, True),
    ("settle_us_rise", 13.51, 13.0, False), ("settle_us_rise", 13.49, 13.0, True),
    ("settle_us_fall", 12.49, 13.0, False),
    ("idd_ua_g1", 14.343, 14.2, False), ("idd_ua_g1", 14.341, 14.2, True),
])
def test_just_past_each_tolerance(name, coarse, fine, ok):
    [row] = benchcheck.compare({name: coarse}, {name: fine})
    print(row)
    assert row[-1] is ok


def test_findings_seventeen_and_eighteen_are_caught():
    # Default gmin: gain about 1 % low and settling 28.8 us against 7.7 us
    rows = benchcheck.compare({"error_pct_g64": -1.0, "settle_us_rise": 28.8},
                              {"error_pct_g64": 0.0, "settle_us_rise": 7.7})
    assert not any(row[-1] for row in rows)
    # A skipped clock edge: one held sample 6 mV off
    [row] = benchcheck.compare({"vhold_mv_5": 1306.0}, {"vhold_mv_5": 1300.0})
    assert not row[-1]


def test_different_figures_fail():
    with pytest.raises(benchcheck.CheckError):
        benchcheck.compare({"settle_us_rise": 10.0}, {"settle_us_fall": 10.0})


def test_unknown_figure_fails():
    with pytest.raises(benchcheck.CheckError):
        benchcheck.compare({"thd_dbc": -70.0}, {"thd_dbc": -70.0})


def test_figures_keep_the_traced_names():
    values = benchcheck.figures(["slope_g1 = -0.99", "error_pct_g1 = 0.1", "error_pct = 0.1",
                                 "settle_us_rise = 9.0", "settle_us = 9.0"])
    assert values == {"error_pct_g1": 0.1, "settle_us_rise": 9.0}


def branches(total_bias):
    switching = [budget.Branch("switch gates", 0.5, "")]
    return [budget.Branch("reference", total_bias, "")] + switching


@pytest.mark.parametrize("bench, ok", [(12.0, True), (11.9, False), (20.0, True), (20.1, False),
                                       (32.0, False), (8.0, False)])
def test_current_just_past_the_ratio_and_a_factor_of_two(bench, ok):
    check = benchcheck.current_check(bench, branches(15.5))
    print(check)
    assert check["budget_ua"] == pytest.approx(16.0)
    assert check["bias_ua"] == pytest.approx(15.5) and check["switching_ua"] == pytest.approx(0.5)
    assert check["ok"] is ok


BOOKED = 0.433


@pytest.mark.parametrize("bench, predicted, ok", [(-0.02, -0.02, True), (-0.041, -0.02, False),
                                                  (-0.0099, -0.02, False), (0.02, -0.02, False),
                                                  (-0.039, -0.02, True)])
def test_gain_within_a_factor_of_two_of_the_sign(bench, predicted, ok):
    assert benchcheck.gain_check(bench, predicted, BOOKED)["ok"] is ok


def test_low_ota_gain_fails_against_the_booked_term():
    # An OTA of 78 dB at both held outputs predicts its own -1.02 %, within the ratio
    predicted = benchcheck.finite_gain_pct({500: 78.0, 1300: 78.0}, [500.0, 1300.0])
    booked = benchcheck.booked_finite_pct(85.5)
    check = benchcheck.gain_check(-1.02, predicted, booked)
    print(f"predicted {predicted:+.3f} %, booked {booked:.3f} %: {check}")
    assert predicted == pytest.approx(-1.02, abs=0.01)
    assert booked == pytest.approx(0.433, abs=0.001)
    assert check["ratio_ok"] and not check["booked_ok"] and not check["ok"]


@pytest.mark.parametrize("bench, ok", [(-0.432, True), (-0.434, False), (0.434, False)])
def test_just_past_the_booked_term(bench, ok):
    assert benchcheck.gain_check(bench, bench, 0.433)["booked_ok"] is ok


def verdict_data(ratio):
    gain = benchcheck.gain_check(-0.0166 * ratio, -0.0166, BOOKED)
    return {"current": {"64": {"ok": True}}, "gain": gain}


@pytest.mark.parametrize("ratio, ok", [(3.05, False), (1.0, True), (1.99, True), (2.01, False)])
def test_gain_ratio_past_two_fails_the_check(ratio, ok):
    data = verdict_data(ratio)
    if ok:
        benchcheck.verdict([], data)
    else:
        with pytest.raises(benchcheck.CheckError, match="gain error"):
            benchcheck.verdict([], data)


def test_failed_comparison_exits_non_zero(monkeypatch):
    def failing(out, simulate):
        benchcheck.verdict([], verdict_data(3.05))
    monkeypatch.setattr(benchcheck, "run", failing)
    assert benchcheck.main([]) == 1


def test_untraced_names_may_repeat_with_other_values():
    assert benchcheck.figures(["error_pct = 0.1", "error_pct = 0.2", "error_pct_g1 = 0.1"]) == \
        {"error_pct_g1": 0.1}


def test_two_values_under_one_name_fail():
    with pytest.raises(benchcheck.CheckError, match="settle_us_rise"):
        benchcheck.figures(["settle_us_rise = 9.0", "settle_us_rise = 9.5"])
    assert benchcheck.figures(["settle_us_rise = 9.0", "settle_us_rise = 9.0"]) == \
        {"settle_us_rise": 9.0}


def test_empty_comparison_fails():
    with pytest.raises(benchcheck.CheckError, match="no figures"):
        benchcheck.compare({}, {})


def test_finite_gain_from_the_ota_gains():
    beta = 2 / budget.summing_units()
    gains = {500: 100.0, 900: 110.0, 1300: 90.0}
    expected = -(100 / (1 + 1e5 * beta) + 100 / (1 + 10 ** 4.5 * beta)) / 2
    assert benchcheck.finite_gain_pct(gains, [520.0, 1290.0]) == pytest.approx(expected)


@pytest.mark.parametrize("levels", [[500, 550], [550, 500]])
def test_nearest_level_in_either_order(levels):
    assert benchcheck.nearest_level(levels, 540.0) == 550
    assert benchcheck.nearest_level(levels, 510.0) == 500
    assert benchcheck.nearest_level(levels, 525.0) == 500


def test_steps_are_compared_as_held_outputs():
    [row] = benchcheck.compare({"step_mv_rise": 400.11}, {"step_mv_rise": 400.0})
    assert not row[-1]


def test_offsets_are_compared_and_slopes_left_to_the_error():
    values = benchcheck.figures(["slope_g4 = -3.99", "offset_mv_g4 = 12.8"])
    assert values == {"offset_mv_g4": 12.8}
    [row] = benchcheck.compare({"offset_mv_g4": 12.91}, {"offset_mv_g4": 12.8})
    assert not row[-1]


# Distortion

def harmonics(hd2, hd3):
    return {"hd2_dbc": hd2, "hd3_dbc": hd3}


@pytest.mark.parametrize("other, ok", [(-72.9, True), (-73.1, False), (-67.1, True),
                                       (-66.9, False)])
def test_harmonic_above_the_floor_just_past_three_db(other, ok):
    rows, failures = benchcheck.thd_agreement(harmonics(-70.0, -100.0),
                                              {"fine": harmonics(other, -100.0)}, -80.0)
    print(rows)
    assert (not failures) is ok


@pytest.mark.parametrize("bench, other", [(-85.0, -95.0), (-95.0, -85.0)])
def test_both_below_the_floor_agree_in_either_order(bench, other):
    rows, failures = benchcheck.thd_agreement(harmonics(bench, -100.0),
                                              {"static": harmonics(other, -100.0)}, -80.0)
    assert failures == [] and not any(row["above_floor"] for row in rows)


@pytest.mark.parametrize("bench, other", [(-79.0, -90.0), (-90.0, -79.0)])
def test_one_above_the_floor_must_agree_in_either_order(bench, other):
    rows, failures = benchcheck.thd_agreement(harmonics(-100.0, bench),
                                              {"budget": harmonics(-100.0, other)}, -80.0)
    assert len(failures) == 1 and "hd3_dbc" in failures[0]


def test_a_garbled_harmonic_above_the_floor_fails():
    with pytest.raises(benchcheck.CheckError):
        benchcheck.thd_agreement(harmonics(-70.0, -100.0),
                                 {"fine": harmonics(float("nan"), -100.0)}, -80.0)


def test_numerical_floor_of_a_known_difference():
    # A difference of 0.1 mV rms on a 0.4 V fundamental is a sine of 0.1414 mV, -69.03 dBc
    sign_off = {f"sinehold_mv_g64_{j}": 900.0 for j in range(1, 17)}
    fine = {name: value + (0.1 if j % 2 else -0.1)
            for j, (name, value) in enumerate(sign_off.items())}
    floor = benchcheck.numerical_floor_dbc(sign_off, fine, 0.4)
    assert floor == pytest.approx(20 * math.log10(math.sqrt(2) * 1e-4 / 0.4), abs=1e-9)
    assert floor == pytest.approx(-69.03, abs=0.01)
