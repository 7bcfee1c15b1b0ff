"""Switch sizing: budget reading and the choices of the studies"""

import json

import pytest

from cesura.sizing import switches


def gate_file(tmp_path, scale=1.0):
    figures = {}
    for condition in switches.SIGNOFF_CORNERS + (switches.CROSSING_NAME,):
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
