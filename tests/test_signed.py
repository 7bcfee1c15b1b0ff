"""Checks on the figures of a finished signoff run of the primitives."""

import os
import pathlib
import re

import pytest

from cesura.primitives import mim

pytestmark = pytest.mark.signed

RUN = pathlib.Path("build/signoff/primitives")


def kit_mim_parameters():
    """Read the nominal area capacitance and dimension offset of cap_mim_m3_1."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    text = (kit / "libs.tech/combined/continuous/parameters_cap_nom.spice").read_text()
    area = re.search(r"sw_cap_mim_ca\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    offset = re.search(r"sw_cap_mim_dw\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not area or not offset:
        pytest.fail("the kit's MiM parameters could not be read")
    return float(area.group(1)) * 1e15, float(offset.group(1)) * 1e6


def wiring_between(netlist, a, b):
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C") and {words[1], words[2]} == {a, b}:
            total += float(words[3]) * 1e15
    return total


def bench_figure(corner, name):
    log = RUN / "spec" / "caparray" / corner / "post.log"
    if not log.is_file():
        pytest.fail(f"no caparray output at {corner}: run 'make signoff' first")
    for line in log.read_text().splitlines():
        if line.startswith(f"{name} ="):
            return float(line.split("=")[1])
    pytest.fail(f"{name} not printed at {corner}")


def test_unit_capacitance_against_the_kit_model():
    area, offset = kit_mim_parameters()
    print(f"kit: {area:g} fF/um2, offset {offset:g} um")
    assert area == pytest.approx(2.0) and offset == pytest.approx(0.15)

    # Ca (w + dw) (l + dw) for the amplifier's 5 um unit
    hand = mim.unit_capacitance_ff(5.0, area, offset)
    assert hand == pytest.approx(53.045, abs=1e-3)
    measured = bench_figure("tt", "unit_ff_mim_unit_5u0")
    wiring = wiring_between(RUN / "netlists" / "mim_unit_5u0.spice", "top", "bot")
    print(f"hand {hand:.3f} fF + wiring {wiring:.3f} fF, bench {measured:.3f} fF")
    assert measured == pytest.approx(hand + wiring, rel=0.005)
    assert measured == pytest.approx(hand, rel=0.1)
    assert wiring < 0.06 * hand
