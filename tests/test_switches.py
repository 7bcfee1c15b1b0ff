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
    results = {}
    for units, margin in margins.items():
        for corner in switches.SIGNOFF_CORNERS:
            results[f"loop {units} {corner} phi1 gain 1"] = {
                "pm_deg": margin, "ugf_hz": 1e5, "sum_dc": (sums or {}).get(units, 0.9)}
    return results


def test_phi1_units_at_and_just_past_the_margin():
    results = loop_results({7: 54.99, 5: 55.0, 3: 70.0})
    assert switches.choose_phi1_units(results, candidates=(7, 5, 3)) == 5
    results = loop_results({3: 70.0, 5: 55.0, 7: 54.99})
    assert switches.choose_phi1_units(results, candidates=(3, 5, 7)) == 5


def test_phi1_units_refuse_a_summing_node_off_vref():
    results = loop_results({7: 60.0, 5: 60.0}, sums={7: 0.9501, 5: 0.95})
    assert switches.choose_phi1_units(results, candidates=(7, 5)) == 5


def test_phi1_units_missing_runs_fail():
    with pytest.raises(ValueError):
        switches.choose_phi1_units(loop_results({7: 60.0}), candidates=(7, 5))


def test_offset_reads_the_last_period():
    assert switches.offsets({"held0": 1.5, "held1": 0.91, "sum1": 0.9}) == pytest.approx(0.01)
