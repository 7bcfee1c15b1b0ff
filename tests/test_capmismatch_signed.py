"""Capacitor array mismatch of make characterise against the kit's MiM formula."""

import math
import pathlib
import re
import statistics
import subprocess

import pytest

from cesura import capmismatch, cells, kit, results

pytestmark = pytest.mark.signed

TABLE = results.path("capmismatch")

# Accept a factor of 1.4 either way. Forty samples give a standard deviation
# to about 11 % (one standard error), so 1.4 is three standard errors and a
# factor of 2 is more than six.
FACTOR = 1.4

# Single units, each with its own draw, in one run
UNITS = 300
SIDES = [5.0, 7.0]


def figures():
    try:
        data = results.read(TABLE)
    except results.ResultError as error:
        pytest.fail(f"{error}: run 'make characterise' and commit doc/results")
    assert data["samples"] == 40 and data["corner"] == "tt"
    assert data["array"] == "cap_array_pga_7u" and data["netlists"] == "extracted"
    return data


def array_spec():
    return next(spec for spec in cells.ARRAYS if spec.name == "cap_array_pga_7u")


@pytest.fixture(scope="module")
def kit_model():
    return capmismatch.kit_mim_mismatch()


def test_kit_mim_formula(kit_model):
    print(f"kit: sw_mm_cmim {kit_model.coefficient:g}, offset {kit_model.offset_um:g} um, "
          f"{100 * kit_model.unit_sigma(7.0):.4f} % for a 7 um unit")
    assert kit_model.coefficient == pytest.approx(4.7e-3)
    assert kit_model.offset_um == pytest.approx(0.15)
    assert 100 * kit_model.unit_sigma(7.0) == pytest.approx(0.0657, abs=1e-4)


def test_unit_spread_against_the_kit_formula(tmp_path, kit_model):
    # Read each unit's capacitance from its AC current at 1 MHz
    lines = ["* single MiM units", kit.models("tt", mismatch=True).rstrip(), ".option seed=17",
             ".temp 27"]
    for s, side in enumerate(SIDES):
        for k in range(UNITS):
            lines += [f"V{s}_{k} t{s}_{k} 0 dc 0.9 ac 1",
                      f"X{s}_{k} t{s}_{k} b{s}_{k} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}",
                      f"Vb{s}_{k} b{s}_{k} 0 0"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for s in range(len(SIDES)):
        for k in range(UNITS):
            lines += [f"let c{s}_{k} = abs(imag(i(vb{s}_{k}))) / (2 * pi * 1e6) * 1e15",
                      f"print c{s}_{k}"]
    lines += [".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(kit.SPICEINIT)
    (tmp_path / "units.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "units.sp"], capture_output=True, text=True,
                            cwd=tmp_path)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    capacitances = {}
    for match in re.finditer(r"^c(\d+)_(\d+) = (\S+)$", result.stdout, re.M):
        capacitances.setdefault(int(match.group(1)), []).append(float(match.group(3)))
    for s, side in enumerate(SIDES):
        assert len(capacitances.get(s, [])) == UNITS
        simulated = statistics.stdev(capacitances[s]) / statistics.fmean(capacitances[s])
        expected = kit_model.unit_sigma(side)
        print(f"{side:g} um unit: {100 * simulated:.4f} % over {UNITS}, "
              f"kit formula {100 * expected:.4f} %")
        assert simulated == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("ratio", [f"{a}/{b}" for a, b in capmismatch.RATIOS])
def test_ratio_spread_against_the_kit_formula(ratio, kit_model):
    row = figures()["ratios"][ratio]
    spec = array_spec()
    a, b = ratio.split("/")
    assert len(row["values"]) == 40 and all(math.isfinite(value) for value in row["values"])
    assert row["units"] == [spec.groups[a], spec.groups[b]]
    recomputed = 100 * statistics.stdev(row["values"]) / statistics.fmean(row["values"])
    assert row["sigma_pct"] == pytest.approx(recomputed)

    # The mean stays at the drawn unit ratio
    assert row["mean"] == pytest.approx(spec.groups[a] / spec.groups[b], rel=0.005)

    estimate = 100 * kit_model.ratio_sigma(spec.side, spec.groups[a], spec.groups[b])
    print(f"{spec.name} {ratio}: sigma {row['sigma_pct']:.4f} % over 40 samples, "
          f"kit formula {estimate:.4f} %, ratio {row['sigma_pct'] / estimate:.2f}")
    assert capmismatch.within_factor(row["sigma_pct"], estimate, FACTOR)


@pytest.mark.xfail(strict=True, reason="the gain budget books the binned library's 2.8 %·um per "
                   "unit, about six times the combined models' sw_mm_cmim of 0.47 %·um, which "
                   "signoff loads and the samples follow")
def test_gain_sixteen_spread_against_the_gain_budget(kit_model):
    from cesura.sizing import budget as budgets

    row = figures()["ratios"]["ca/cf1a"]
    spec = array_spec()
    model = budgets.kit_mim()
    booked = budgets.booked_model(model, budgets.binned_slope())
    budget = booked.unit_sigma_pct(spec.side) * math.sqrt(
        1 / spec.groups["ca"] + 1 / spec.groups["cf1a"])
    print(f"ca/cf1a: sigma {row['sigma_pct']:.4f} % over 40 samples, gain budget {budget:.3f} %")
    assert capmismatch.within_factor(row["sigma_pct"], budget, FACTOR)
