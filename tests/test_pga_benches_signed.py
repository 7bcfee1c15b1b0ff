"""The clocked bench against fine settings, KLU and the budgets, from the committed result."""

import re

import pytest

from cesura import results
from cesura.pga import clocks

pytestmark = pytest.mark.signed


@pytest.fixture(scope="module")
def check():
    return results.read(results.path("benchcheck"))


def test_sign_off_settings_agree_with_fine_ones(check):
    rows = check["settings"]
    for row in rows:
        print(f"{row['name']}: {row['sign_off']:.6g} against {row['fine']:.6g} "
              f"(within {row['allowed']:.3g})")
    assert len(rows) > 30
    assert all(row["ok"] for row in rows)


def test_supply_current_within_its_budget(check):
    for gain, current in check["current"].items():
        print(f"gain {gain}: {current['bench_ua']:.3f} uA against {current['budget_ua']:.3f} uA "
              f"({current['bias_ua']:.3f} uA bias, {current['switching_ua']:.3f} uA switching)")
        assert current["ok"]
    assert set(check["current"]) == {str(gain) for gain in clocks.GAINS}


def test_gain_error_at_gain_64_against_the_budget(check):
    gain = check["gain"]
    print(f"bench {gain['bench_pct']:+.4f} %, budget's finite-gain term {gain['budget_pct']:+.4f} % "
          f"at {gain['ota_db']} dB, ratio {gain['ratio']:.2f}")
    assert gain["ok"]


def test_klu_is_set_only_where_it_agrees(check):
    klu = check["klu"]
    print(f"KLU against the default solver: {'agrees' if klu['agrees'] else 'differs in'} "
          f"{', '.join(klu['differ'])}")
    for row in klu["rows"]:
        if not row["ok"]:
            print(f"  {row['name']}: {row['default']:.6g} against {row['klu']:.6g}")
    text = "\n".join(clocks.clocked_deck())
    uses_klu = bool(re.search(r"^\.option .*\bklu\b", text, re.M))
    assert len(klu["rows"]) > 30
    assert uses_klu == klu["agrees"]


def test_harmonics_agree_with_fine_static_and_budget(check):
    from cesura.pga import benchcheck

    thd = check["thd"]
    print(f"gain {thd['gain']}: floor {thd['floor_dbc']:.1f} dBc (fine run's "
          f"{thd['numerical_floor_dbc']:.1f} dBc), bench HD2 {thd['bench']['hd2_dbc']:.1f} dBc, "
          f"HD3 {thd['bench']['hd3_dbc']:.1f} dBc")
    assert thd["floor_dbc"] >= benchcheck.THD_FLOOR_DBC
    assert set(thd["others"]) == {"fine", "static", "budget"}
    rows, failures = benchcheck.thd_agreement(thd["bench"], thd["others"], thd["floor_dbc"])
    for row in rows:
        print(f"  {row['harmonic']} {row['method']}: {row['other']:.1f} dBc")
    assert failures == []
