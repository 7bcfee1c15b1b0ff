"""Switch sizing: budget reading and the choices of the studies"""

import json
import math

import pytest

from cesura.sizing import switches


def gate_file(tmp_path, scale=1.0):
    figures = {}
    for condition in (switches.SIGNOFF_CORNERS
                      + (switches.CROSSING_NAME, switches.LEAK_CONDITION[0])):
        figures[condition] = {cell: {"ron_vref": scale * r, "ron_max": 1.2 * scale * r}
                              for cell, r in (("tgate_1u", 8e5), ("tgate_4u", 2e5),
                                              ("tgate_16u", 5e4))}
    path = tmp_path / "tgate.json"
    path.write_text(json.dumps({"conditions": list(figures), "figures": figures}))
    return path


def test_missing_gate_file_fails(tmp_path):
    with pytest.raises(switches.BudgetError):
        switches.read_gates(tmp_path / "none.json")


def test_garbled_gate_file_fails(tmp_path):
    path = tmp_path / "tgate.json"
    path.write_text('{"figures": {"tt": {"tgate_1u": {"ron_vref": "x"}}}}')
    with pytest.raises(switches.BudgetError):
        switches.read_gates(path)


def test_zero_resistance_fails(tmp_path):
    with pytest.raises(switches.BudgetError):
        switches.read_gates(gate_file(tmp_path, scale=0.0))


def test_smallest_at_and_just_past_the_limit(tmp_path):
    gates = switches.read_gates(gate_file(tmp_path))
    tau = 5e4 * 1e-12
    print(switches.smallest(gates, "tt", "ron_vref", 1e-12, tau, cells=("tgate_16u",)))
    assert switches.smallest(gates, "tt", "ron_vref", 1e-12, tau, cells=("tgate_16u",)) == \
        ("tgate_16u", 1)
    assert switches.smallest(gates, "tt", "ron_vref", 1e-12, tau * 0.999,
                             cells=("tgate_16u",)) == ("tgate_16u", 2)


def test_smallest_prefers_less_gate_load(tmp_path):
    gates = switches.read_gates(gate_file(tmp_path))
    # Two tgate_1u load a driver less than one tgate_4u, and either order of cells agrees
    tau = 4e5 * 1e-12
    assert switches.smallest(gates, "tt", "ron_vref", 1e-12, tau) == ("tgate_1u", 2)
    assert switches.smallest(gates, "tt", "ron_vref", 1e-12, tau,
                             cells=("tgate_16u", "tgate_4u", "tgate_1u")) == ("tgate_1u", 2)


def reset_table(values):
    return {cell: {corner: {1: 0.0, 16: value, 64: value} for corner in switches.SIGNOFF_CORNERS}
            for cell, value in values.items()}


def test_reset_at_and_just_past_the_offset_limit():
    table = reset_table({"tgate_1u": 0.002, "tgate_4u": 0.020, "tgate_16u": 0.0201})
    assert switches.choose_reset(table) == "tgate_4u"
    table = reset_table({"tgate_1u": 0.002, "tgate_4u": -0.0201, "tgate_16u": 0.05})
    assert switches.choose_reset(table) == "tgate_1u"


def test_reset_picks_the_widest_passing_in_either_order():
    table = reset_table({"tgate_16u": 0.001, "tgate_4u": 0.002, "tgate_1u": 0.05})
    assert switches.choose_reset(table) == "tgate_16u"
    table = reset_table({"tgate_16u": 0.05, "tgate_4u": 0.002, "tgate_1u": 0.001})
    assert switches.choose_reset(table) == "tgate_4u"


def test_reset_none_when_every_candidate_fails():
    assert switches.choose_reset(reset_table({c: 0.03 for c in switches.RESET_CANDIDATES})) is None


def loop_results(margins, sums=None):
    """Return loop runs of designs {(units, output side): margin} at every corner."""
    results = {}
    for design, margin in margins.items():
        key = switches.design_key(*design)
        for corner in switches.SIGNOFF_CORNERS:
            results[f"loop {key} {corner} phi1 gain 1"] = {
                "pm_deg": margin, "ugf_hz": 1e5, "sum_dc": (sums or {}).get(design, 0.9)}
    return results


NARROW, WIDE = ("tgate_4u", 1), ("tgate_16u", 2)


def test_phi1_design_at_and_just_past_the_margin():
    results = loop_results({(7, NARROW): 54.99, (7, WIDE): 55.0, (5, NARROW): 70.0})
    designs = [(7, NARROW), (7, WIDE), (5, NARROW)]
    assert switches.choose_phi1_design(results, designs) == (7, WIDE)
    assert switches.choose_phi1_design(results, list(reversed(designs))) == (7, WIDE)


def test_phi1_design_prefers_the_full_tail_then_the_narrow_side():
    results = loop_results({(7, WIDE): 56.0, (6, NARROW): 70.0, (7, ("tgate_16u", 1)): 56.0})
    designs = [(6, NARROW), (7, ("tgate_16u", 1)), (7, WIDE)]
    assert switches.choose_phi1_design(results, designs) == (7, ("tgate_16u", 1))


def test_phi1_design_refuses_a_summing_node_off_vref():
    results = loop_results({(7, WIDE): 60.0, (5, WIDE): 60.0}, sums={(7, WIDE): 0.9501})
    assert switches.choose_phi1_design(results, [(7, WIDE), (5, WIDE)]) == (5, WIDE)


def test_phi1_design_none_when_every_design_fails():
    results = loop_results({(7, WIDE): 50.0})
    assert switches.choose_phi1_design(results, [(7, WIDE)]) is None


def test_phi1_design_missing_runs_fail():
    with pytest.raises(ValueError):
        switches.choose_phi1_design(loop_results({(7, WIDE): 60.0}), [(7, WIDE), (5, WIDE)])


def test_offset_reads_the_last_period():
    assert switches.offsets({"held0": 1.5, "held1": 0.91, "sum1": 0.9}) == pytest.approx(0.01)


# Hold switches of the disabled input groups

def hold_table(hold=800.0, hot=1.0, bleed=1e4, leak=1e-11):
    """Return hold runs at every condition, with the hot corner's resistances scaled by hot."""
    table = {}
    for condition in switches.CONDITIONS:
        scale = hot if condition == "ss_1v62_85c" else 1.0
        table[condition] = {"hold": {w: scale * hold / w for w in switches.HOLD_WIDTHS},
                            "bleed": {length: scale * bleed * length
                                      for length in switches.BLEED_LENGTHS},
                            "leak": leak}
    return table


def test_hold_width_at_and_just_past_the_limit():
    capacitance = 3e-12
    limit = switches.HOLD_TAU_S / capacitance
    print(f"hold limit {limit:.1f} ohm on {capacitance * 1e12:g} pF")
    assert switches.choose_hold(hold_table(hold=limit), capacitance) == 1.0
    assert switches.choose_hold(hold_table(hold=limit * 1.001), capacitance) == 2.0
    assert switches.choose_hold(hold_table(hold=limit * 4.001), capacitance) is None


def test_hold_width_takes_the_worst_condition():
    capacitance = 3e-12
    limit = switches.HOLD_TAU_S / capacitance
    assert switches.choose_hold(hold_table(hold=limit / 1.5, hot=1.501), capacitance) == 2.0
    assert switches.choose_hold(hold_table(hold=limit / 1.5, hot=1.499), capacitance) == 1.0


def test_hold_limit_is_a_decade_above_the_crossover():
    pole = 1 / (2 * math.pi * switches.HOLD_TAU_S)
    print(f"hold pole {pole / 1e6:.1f} MHz, {switches.HOLD_TAU_S * 1e9:.2f} ns")
    assert pole == pytest.approx(10 * switches.GAIN1_CROSSOVER_HZ)


@pytest.mark.parametrize("leak, fails", [({"leak_hold": 2e-11}, False),
                                         ({"other": 2e-11}, True),
                                         ({"leak_hold": "x"}, True),
                                         ({"leak_hold": 0.0}, True),
                                         ({"leak_hold": float("nan")}, True),
                                         (None, True)])
def test_leak_run_is_read_or_fails(leak, fails):
    figures = {} if leak is None else {"leak": leak}
    if fails:
        with pytest.raises(switches.BudgetError):
            switches.read_leak(figures)
    else:
        assert switches.read_leak(figures) == 2e-11


def hold_figures():
    figures = {c: {"r_hold0": 800, "r_hold1": 400, "r_hold2": 200, "r_bleed0": 1e4,
                   "r_bleed1": 2e4, "r_bleed2": 4e4, "r_bleed3": 8e4, "plate_leak": -3e-11}
               for c in switches.CONDITIONS}
    figures["leak"] = {"leak_hold": 2e-11}
    return figures


def test_hold_runs_are_read():
    holds = switches.read_holds(hold_figures())
    assert holds["tt"]["hold"][2.0] == 400 and holds["tt"]["bleed"][4.0] == 4e4
    assert holds["tt"]["leak"] == -3e-11 and "leak" not in holds


def vref_ohms(value):
    return {c: value for c in switches.SIGNOFF_CORNERS}


def test_bleeder_at_and_just_past_the_vref_switches():
    capacitance = 3e-12
    holds = hold_table(bleed=1e4, leak=0)
    assert switches.choose_bleed(holds, capacitance, vref_ohms(8e4)) == 8.0
    assert switches.choose_bleed(holds, capacitance, vref_ohms(8.001e4)) is None
    # One corner just past is enough to refuse
    assert switches.choose_bleed(holds, capacitance, dict(vref_ohms(8e4), fs=8.001e4)) is None


def test_bleeder_just_past_the_leakage_limit():
    capacitance, ratio = 3e-12, switches.disabled_ratio()
    leak = switches.QUARTER_STEP_V / (ratio * 2e4)
    print(f"ratio {ratio:g}, leak {leak * 1e12:.1f} pA at the limit of 2e4 ohm")
    assert switches.choose_bleed(hold_table(bleed=1e4, leak=leak), capacitance,
                                 vref_ohms(0)) == 2.0
    assert switches.choose_bleed(hold_table(bleed=1e4, leak=-leak * 1.001), capacitance,
                                 vref_ohms(0)) == 1.0


def test_bleeder_just_past_the_settling_limit():
    capacitance = switches.VREF_TAU_S / 4e4
    assert switches.choose_bleed(hold_table(bleed=1e4, leak=0), capacitance, vref_ohms(0)) == 4.0
    assert switches.choose_bleed(hold_table(bleed=1e4, leak=0, hot=1.001), capacitance,
                                 vref_ohms(0)) == 2.0


def test_disabled_ratio_is_that_of_gain_16():
    assert switches.disabled_ratio() == 96 / 2


@pytest.mark.parametrize("damage", ["missing condition", "missing figure", "garbled", "zero",
                                    "infinite", "infinite leak"])
def test_broken_hold_runs_fail(damage):
    figures = hold_figures()
    if damage == "missing condition":
        del figures["ff_1v98_85c"]
    elif damage == "missing figure":
        del figures["tt"]["r_hold2"]
    elif damage == "garbled":
        figures["tt"]["r_hold1"] = "4oo"
    elif damage == "zero":
        figures["tt"]["r_hold1"] = 0.0
    elif damage == "infinite":
        figures["tt"]["r_hold1"] = float("inf")
    else:
        figures["tt"]["plate_leak"] = float("inf")
    with pytest.raises(switches.BudgetError):
        switches.read_holds(figures)


def test_budget_gives_the_committed_holds(tmp_path):
    gates = switches.read_gates(gate_file(tmp_path))
    capacitance = 32 * switches.UNIT_F
    limit = switches.HOLD_TAU_S / capacitance
    static = switches.static_choice(gates, hold_table(hold=limit * 1.01, bleed=1e5, leak=0))
    print(static["input_hold"], static["input_bleed"])
    assert static["input_hold"] == {"cb": 2.0, "cc": 2.0, "cd": 2.0}
    # Two tgate_1u of 8e5 ohm at tt need a bleeder of at least 4e5 ohm
    assert static["input_bleed"] == {"cb": 4.0, "cc": 4.0, "cd": 4.0}


def test_transient_deck_runs_on_the_port_clock():
    deck = switches.transient_deck("t", "x.spice", "tt", switches.amplifier.ENABLES[0], 0.9)
    print(deck[-400:])
    assert "meas tran held1 find v(vout) at=124.948u" in deck
    assert "Vphi1 phi1 0 pwl(" in deck and "Vphi2 phi2 0 pwl(" in deck
    assert "{0.5*vdd}" in deck


# Figures of the crossings

def test_worst_in_either_order():
    assert switches.worst([0.1, -0.3, 0.2]) == -0.3
    assert switches.worst([-0.3, 0.1, 0.2]) == -0.3
    assert switches.worst([0.3, -0.3]) == 0.3
    assert switches.worst([-0.3, 0.3]) == 0.3


def post_log(tmp_path, lines):
    path = tmp_path / "post.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_post_log_is_read(tmp_path):
    path = post_log(tmp_path, ["a_g1 = 1.5", "b = -2e-3", "other = 7"])
    assert switches.read_post(path, ["a_g1", "b"]) == {"a_g1": 1.5, "b": -2e-3}


@pytest.mark.parametrize("lines, message", [
    (["a_g1 = 1.5"], "no b"),
    (["a_g1 = 1.5", "b = 1", "b = 1"], "twice"),
    (["a_g1 = 1.5", "b = 1.x"], "not a number"),
    (["a_g1 = 1.5", "b = nan"], "finite"),
    ([], "no a_g1"),
])
def test_broken_post_log_fails(tmp_path, lines, message):
    with pytest.raises(switches.RunError, match=message):
        switches.read_post(post_log(tmp_path, lines), ["a_g1", "b"])


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(switches.RunError, match="missing"):
        switches.read_post(tmp_path / "post.log", ["a"])


def crossing_figures(error=0.1, settle=(9.0, 10.0), move=0.0, pm=(70.0, 80.0)):
    clocked = {}
    for g in switches.GAINS:
        clocked.update({f"error_pct_g{g}": error if g == 64 else 0.01, f"offset_mv_g{g}": g / 4,
                        f"hold_move_mv_g{g}": move if g == 2 else 0.0,
                        f"idd_ua_g{g}": 15 + g / 100})
    clocked["settle_us_rise"], clocked["settle_us_fall"] = settle
    loop = {"phi2_g1": {"pm_deg": pm[0], "ugf_hz": 2e6}, "phi1": {"pm_deg": pm[1], "ugf_hz": 1e5}}
    return {"command": "signoff sim", "clocked": clocked, "loop": loop}


def test_crossing_rows_take_the_worst_in_either_order():
    signoff = {"ss_1v62_n40c": crossing_figures(error=-0.5, settle=(12.0, 10.0), move=-0.01),
               "ff_1v98_85c": crossing_figures(error=0.4, settle=(9.0, 11.0), move=0.02)}
    rows = {row[0]: row[1:] for row in switches.crossing_rows(signoff)}
    print(rows)
    assert rows["gain error (%)"][:2] == ["-0.500", "+0.400"]
    assert rows["settling (µs)"][:2] == ["12.00", "11.00"]
    assert rows["supply current (µA)"][:2] == ["15.64", "15.64"]
    assert rows["offset (mV)"][:2] == ["+16.00", "+16.00"]
    assert rows["hold move (mV)"][:2] == ["-0.0100", "+0.0200"]
    assert rows["phase margin, phi2 gain 1 (°)"][:2] == ["70.0", "70.0"]
