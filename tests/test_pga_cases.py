"""Review cases of the amplifier: gain sign, forced offset and gain change"""

import pathlib

import pytest

from cesura.pga import cases
from cesura.pga.cases import CaseError

NETLIST = pathlib.Path("build/netlist/cesura_pga.spice").resolve()
SWING = 0.2
GAIN_ROW_PCT = 2.0
FORCED_V = 0.003
SUBCKT = """.subckt cesura_pga vdd vss vin vref vout ibias phi1 phi2 ein0 ein1 efb0 efb1 efb2 efb3 efb4
xota_in_n
+ ota_d1 sum ota_tail vss
+ sky130_fd_pr__nfet_01v8 w='17.07' l='2'
xota_in_p ota_d2 vref ota_tail vss sky130_fd_pr__nfet_01v8 w='17.07' l='2'
.ends
"""


def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built: run 'make cells' first")
    return NETLIST


# Deck writing and reading

def test_every_edge_has_points_inside():
    points = cases.edge(30.0, False)
    times = [float(p.split("u")[0]) for p in points]
    print(points)
    assert len(points) == 5 and times[0] == 30.0 and times[-1] == pytest.approx(30.002)
    assert all(b > a for a, b in zip(times, times[1:]))


def test_clocks_never_overlap():
    deck = "\n".join(cases.clocks(2)).replace("\n+", " ")
    phi1, phi2 = [line.split("pwl(")[1].rstrip(")").split() for line in deck.splitlines()]
    assert len(phi1) == 2 * (1 + 5 * 3) and len(phi2) == 2 * (1 + 5 * 4)
    assert cases.PHI2_RISE_US - cases.PHI1_FALL_US > cases.EDGE_NS / 1000


def test_forced_copy_moves_only_the_input_gate():
    copy = cases.forced_copy(SUBCKT, 0.003)
    print(copy)
    assert copy.startswith("* Test copy")
    assert ".subckt cesura_pga_vos " in copy
    assert "xota_in_n ota_d1 forced_gate ota_tail vss" in copy
    assert "vforced forced_gate sum dc 0.003" in copy
    assert "xota_in_p ota_d2 vref ota_tail vss" in copy


def test_forced_copy_without_the_device_fails():
    with pytest.raises(CaseError, match="0 devices"):
        cases.forced_copy(SUBCKT.replace("xota_in_n", "xota_in_x"), 0.003)


def test_forced_copy_with_the_gate_elsewhere_fails():
    with pytest.raises(CaseError, match="gate on"):
        cases.forced_copy(SUBCKT.replace("+ ota_d1 sum", "+ ota_d1 vref"), 0.003)


def test_forced_copy_without_the_cell_fails():
    with pytest.raises(CaseError, match="0 subcircuits"):
        cases.forced_copy(SUBCKT.replace("cesura_pga ", "other "), 0.003)


def test_read_figures():
    text = "out_a = 9.0e-01\nout_b            =  7.5e-01\n"
    assert cases.read_figures(text, ["out_a", "out_b"]) == {"out_a": 0.9, "out_b": 0.75}


@pytest.mark.parametrize("text, message", [
    ("out_a = 0.9\n", "not printed"),
    ("out_a = 0.9\nout_b = 0.75\nout_b = 0.75\n", "twice"),
    ("out_a = 0.9\nout_b = 0.7.5\n", "not a number"),
    ("out_a = 0.9\nout_b = nan\n", "finite"),
    ("out_a = 0.9\nout_b = 0.75 V\n", "unreadable"),
    ("", "not printed"),
])
def test_read_figures_refuses(text, message):
    with pytest.raises(CaseError, match=message):
        cases.read_figures(text, ["out_a", "out_b"])


@pytest.mark.parametrize("low, high", [(-0.1, 0.1), (0.1, -0.1)])
def test_slope_in_both_orders(low, high):
    out = {low: 0.9 - 2 * low, high: 0.9 - 2 * high}
    assert cases.slope(low, high, out[low], out[high]) == pytest.approx(-2.0)


def test_equal_inputs_give_no_slope():
    with pytest.raises(CaseError):
        cases.slope(0.1, 0.1, 0.7, 0.8)


def within_row(slope, gain):
    return abs(slope / -gain - 1) * 100 <= GAIN_ROW_PCT


@pytest.mark.parametrize("slope, passes", [(-63.0, True), (-62.6, False), (-65.0, True),
                                           (-65.4, False), (64.0, False)])
def test_gain_row_window(slope, passes):
    assert within_row(slope, 64) is passes


# Cases on the schematic

def test_gain_sign(tmp_path):
    inputs = {gain: (-SWING / gain, SWING / gain) for gain in (1, 64)}
    names = [f"out_g{g}_{o}_{k}" for g in (1, 64) for o in ("ab", "ba") for k in (0, 1)]
    values, _ = cases.run_deck(cases.sign_deck(netlist(), inputs), tmp_path / "sign", names)
    for gain in (1, 64):
        low, high = inputs[gain]
        for order, first, second in (("ab", low, high), ("ba", high, low)):
            held = values[f"out_g{gain}_{order}_0"], values[f"out_g{gain}_{order}_1"]
            slope = cases.slope(first, second, *held)
            print(f"gain {gain}, order {order}: vin - vref {first * 1e3:+.3f} then "
                  f"{second * 1e3:+.3f} mV, vout {held[0]:.5f} then {held[1]:.5f} V, "
                  f"slope {slope:.3f}")
            assert within_row(slope, gain)
            for vin, vout in ((first, held[0]), (second, held[1])):
                assert (vout - cases.VREF) * vin < 0, "the output moves with the input"


def test_forced_offset_is_about_vos_at_both_gains(tmp_path):
    forced = cases.forced_copy(netlist().read_text(), FORCED_V)
    names = [f"{kind}_g{gain}" for gain in (1, 64) for kind in ("out", "forced")]
    values, _ = cases.run_deck(cases.offset_deck(netlist(), "forced.spice"), tmp_path / "offset",
                               names, files=[("forced.spice", forced)])
    for gain in (1, 64):
        shift = values[f"forced_g{gain}"] - values[f"out_g{gain}"]
        print(f"gain {gain}: {FORCED_V * 1e3:g} mV forced at the input moves the output by "
              f"{shift * 1e3:+.3f} mV")
        assert abs(abs(shift) - FORCED_V) < 0.25 * FORCED_V


def test_gain_change_inside_and_after_phi1(tmp_path):
    old, new = 1, 16
    inputs = (-SWING / new, SWING / new)
    forced = cases.forced_copy(netlist().read_text(), FORCED_V)
    labels = ("early_low", "early_high", "early_vref", "late_vref")
    names = [f"{kind}_{label}" for label in labels for kind in ("out", "forced")]
    deck = cases.change_deck(netlist(), "forced.spice", old, new, inputs)
    values, _ = cases.run_deck(deck, tmp_path / "change", names,
                               files=[("forced.spice", forced)])
    slope = cases.slope(*inputs, values["out_early_low"], values["out_early_high"])
    print(f"gain {old} to {new}, {cases.SETUP_US:g} us before phi1 falls: slope {slope:.3f}")
    assert within_row(slope, new)

    # Show the offset that a change after the reset opens leaves with the forced offset
    early = values["forced_early_vref"] - values["out_early_vref"]
    late = values["forced_late_vref"] - values["out_late_vref"]
    product = (values["out_late_vref"] - values["out_early_vref"]) * 1e3
    print(f"forced {FORCED_V * 1e3:g} mV: output moves {early * 1e3:+.2f} mV with the change "
          f"inside phi1 and {late * 1e3:+.2f} mV with the change {cases.LATE_NS:g} ns after "
          f"phi1 falls; the late change moves the product's own offset by {product:+.2f} mV")
    assert abs(abs(early) - FORCED_V) < 0.25 * FORCED_V
    assert abs(abs(late) - new * FORCED_V) < 0.25 * new * FORCED_V
