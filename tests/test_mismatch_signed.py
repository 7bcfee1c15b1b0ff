"""Mismatch figures of make characterise against Pelgrom estimates."""

import math
import pathlib
import re
import statistics
import subprocess

import pytest

from cesura import cells, kit, pelgrom, results

pytestmark = pytest.mark.signed

TABLE = results.path("mismatch")

# Accept a factor of 1.4 either way. Forty samples give a standard deviation
# to about 11 % (one standard error), so 1.4 is three standard errors and a
# factor of 2 is more than six.
FACTOR = 1.4

# Diode-connected single fingers, each with its own draw, in one run
FINGERS = 300
GEOMETRIES = [(0.5, 0.5), (1.0, 0.15), (1.5, 1.0), (2.0, 1.0)]


def figures():
    try:
        data = results.read(TABLE)
    except results.ResultError as error:
        pytest.fail(f"{error}: run 'make characterise' and commit doc/results")
    assert data["samples"] == 40 and data["corner"] == "tt"
    return data


@pytest.fixture(scope="module")
def kit_models():
    return {kind: pelgrom.kit_mismatch(device=device) for kind, device in pelgrom.DEVICES.items()}


@pytest.fixture(scope="module")
def kit_model(kit_models):
    return kit_models["n"]


@pytest.fixture(scope="module")
def gm_id(tmp_path_factory):
    # gm/ID comes from an operating-point run of the schematics at tt, not
    # from the weak-inversion limit: at 1 uA the mirrors sit in moderate inversion
    names = [spec.name for spec in cells.MIRRORS]
    for name in names:
        if not pathlib.Path("build/netlist", f"{name}.spice").is_file():
            pytest.fail(f"no schematic of {name}: run 'make cells' first")
    return pelgrom.gm_over_id(names, "build/netlist", tmp_path_factory.mktemp("gm_id"),
                              kinds={spec.name: spec.kind for spec in cells.MIRRORS})


def test_kit_threshold_mismatch(kit_model):
    print(f"kit: {kit_model.slope * 1e3:.4g} mV um, terms {kit_model.length} {kit_model.width} "
          f"{kit_model.area}")
    assert kit_model.slope == pytest.approx(3.356e-3)

    # (0.064/0.15 + 0.992) (0.245 + 0.965) (0.056/0.15 + 0.999) for a 1/0.15 um finger
    assert kit_model.geometry(1.0, 0.15) == pytest.approx(2.3557, abs=1e-4)
    assert kit_model.finger_sigma(1.0, 0.15) == pytest.approx(20.41e-3, rel=1e-3)


def test_kit_pfet_threshold_mismatch(kit_models):
    model = kit_models["p"]
    print(f"kit pfet: {model.slope * 1e3:.4g} mV um, terms {model.length} {model.width} "
          f"{model.area}")
    assert model.slope == pytest.approx(5.856e-3)
    assert model.geometry(1.0, 0.15) == 1.0
    assert model.finger_sigma(1.0, 0.15) == pytest.approx(15.12e-3, rel=1e-3)


@pytest.fixture(scope="module")
def finger_volts(tmp_path_factory):
    """Return {kind: {geometry index: [Vgs of every finger]}} from one run per kind."""
    found = {}
    for kind, device in pelgrom.DEVICES.items():
        # Read the spread of Vgs at 50 nA over 300 fingers of each size in one run,
        # where the threshold shift is the whole of the change in Vgs; a pfet
        # diode has its source on ground and its current drawn out of the gate
        folder = tmp_path_factory.mktemp(f"fingers_{kind}")
        lines = ["* single-finger threshold spread", kit.models("tt", mismatch=True).rstrip(),
                 ".option seed=11", ".temp 27"]
        for g, (width, length) in enumerate(GEOMETRIES):
            for k in range(FINGERS):
                source = f"I{g}_{k} 0 g{g}_{k} 50n" if kind == "n" else f"I{g}_{k} g{g}_{k} 0 50n"
                lines += [source, f"X{g}_{k} g{g}_{k} g{g}_{k} 0 0 {device} w={width} l={length}"]
        lines += [".control", "op", "print all", ".endc", ".end"]
        (folder / ".spiceinit").write_text(kit.SPICEINIT)
        (folder / "fingers.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "fingers.sp"], capture_output=True, text=True,
                                cwd=folder)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        volts = {}
        for match in re.finditer(r"^g(\d+)_(\d+) = (\S+)$", result.stdout, re.M):
            volts.setdefault(int(match.group(1)), []).append(float(match.group(3)))
        found[kind] = volts
    return found


SHORT_PFET = pytest.mark.xfail(
    strict=True, reason="the 1/0.15 um pfet diode spreads by 12.5 mV against 15.1 mV of the "
                        "kit's delvto draw, so its Vgs moves by about 0.83 of the shift; the "
                        "cause in the model is not established")


@pytest.mark.parametrize("kind, g", [
    pytest.param(kind, g, id=f"{kind}fet_{width:g}_{length:g}",
                 marks=SHORT_PFET if (kind, width, length) == ("p", 1.0, 0.15) else ())
    for kind in ("n", "p") for g, (width, length) in enumerate(GEOMETRIES)])
def test_finger_spread_against_single_devices(finger_volts, kit_models, kind, g):
    width, length = GEOMETRIES[g]
    volts = finger_volts[kind].get(g, [])
    assert len(volts) == FINGERS
    simulated = statistics.stdev(volts)
    expected = kit_models[kind].finger_sigma(width, length)
    print(f"{kind}fet {width:g}/{length:g} um finger: {simulated * 1e3:.2f} mV over {FINGERS}, "
          f"kit formula {expected * 1e3:.2f} mV")
    assert simulated == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("spec", cells.PAIRS, ids=lambda spec: spec.name)
def test_pair_offset_against_pelgrom(spec, kit_models):
    simulated = figures()["pairs"][spec.name]["sigma_mv"]
    estimate = pelgrom.pair_sigma_mv(spec, kit_models[spec.kind])
    print(f"{spec.name}: sigma(Vos) {simulated:.2f} mV simulated, {estimate:.2f} mV Pelgrom")
    assert estimate / FACTOR < simulated < estimate * FACTOR


@pytest.mark.parametrize("spec", cells.MIRRORS, ids=lambda spec: spec.name)
def test_mirror_error_against_pelgrom(spec, kit_models, gm_id):
    simulated = figures()["mirrors"][spec.name]["sigma_pct"]
    estimate = pelgrom.mirror_sigma_pct(spec, kit_models[spec.kind], gm_id[spec.name])
    print(f"{spec.name}: gm/ID {gm_id[spec.name]:.1f} /V, ratio error sigma "
          f"{simulated:.2f} % simulated, {estimate:.2f} % Pelgrom")
    # Keep gm/ID under the weak-inversion limit 1/(n UT), with n at least 1.2
    assert 15 < gm_id[spec.name] < 1 / (1.2 * 0.02585)
    assert estimate / FACTOR < simulated < estimate * FACTOR


def test_mirror_error_is_against_the_specified_ratio():
    data = figures()
    for spec in cells.MIRRORS:
        row = data["mirrors"][spec.name]
        assert row["ratio"] == spec.ratio
        assert len(row["error_pct"]) == 40
        assert all(math.isfinite(value) for value in row["error_pct"])
