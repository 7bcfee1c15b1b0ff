"""The amplifier's transient benches against fine settings and the budgets, from make characterise."""

import json
import pathlib

import pytest

pytestmark = pytest.mark.signed

CHECK = pathlib.Path("build/benchcheck/benchcheck.json")


@pytest.fixture(scope="module")
def check():
    if not CHECK.is_file():
        pytest.fail(f"no {CHECK}: run 'make characterise' first")
    return json.loads(CHECK.read_text())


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
    assert set(check["current"]) == {"1", "64"}


def test_gain_error_at_gain_64_against_the_budget(check):
    gain = check["gain"]
    print(f"bench {gain['bench_pct']:+.4f} %, budget's finite-gain term {gain['budget_pct']:+.4f} % "
          f"at {gain['ota_db']} dB, ratio {gain['ratio']:.2f}")
    assert gain["ok"]
