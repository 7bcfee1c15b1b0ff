"""Offset study of the two bench clocks"""

import re

import pytest

from cesura.pga import clocks
from cesura.pga import offset_study as study

INTERCEPT = study.BY_NAME["intercept"]
STEADY = study.BY_NAME["steady"]


def raw_values(variant, offset_mv=14.1):
    """Return the raw figures of a clean run whose held outputs sit offset_mv above ideal."""
    values = {}
    for gain in study.GAINS:
        for tag, sign in variant.tags():
            values[f"vreset_{tag}_g{gain}"] = study.VREF
            values[f"vout_{tag}_g{gain}"] = study.VREF + sign * study.SWING + offset_mv / 1e3
            values[f"vin_{tag}_g{gain}"] = study.scheduled_vin(gain, sign)
    return values


def log(values):
    return "".join(f"{name:<20}=  {value:.9e}\n" for name, value in values.items())


# Parser

def test_parse_round_trip():
    values = raw_values(STEADY)
    parsed = study.parse_figures("Circuit: * run at tt\n" + log(values), study.names(STEADY))
    print(f"parsed {len(parsed)} figures")
    assert parsed == pytest.approx(values)


def test_parse_refuses_missing():
    values = raw_values(STEADY)
    del values["vout_p2_g16"]
    with pytest.raises(study.StudyError, match="not printed: vout_p2_g16"):
        study.parse_figures(log(values), study.names(STEADY))
    with pytest.raises(study.StudyError, match="not printed"):
        study.parse_figures("", study.names(STEADY))


def test_parse_refuses_repeated():
    values = raw_values(STEADY)
    with pytest.raises(study.StudyError, match="vout_p3_g64 printed twice"):
        study.parse_figures(log(values) + "vout_p3_g64 = 0.9\n", study.names(STEADY))


@pytest.mark.parametrize("line, message", [("vout_p1_g8 = 0.9.1", "not a number"),
                                           ("vout_p1_g8 = nan", "finite"),
                                           ("vout_p1_g8 = -inf", "finite"),
                                           ("vout_p1_g8 = 0.9 V", "unreadable"),
                                           ("vout_p1_g8 =", "unreadable"),
                                           ("vout_p4_g8 = 0.9", "unexpected")])
def test_parse_refuses_garbled(line, message):
    values = raw_values(STEADY)
    del values["vout_p1_g8"]
    with pytest.raises(study.StudyError, match=message):
        study.parse_figures(log(values) + line + "\n", study.names(STEADY))


# Intercept

@pytest.mark.parametrize("held", [[(1, 1.3141), (-1, 0.5141)], [(-1, 0.5141), (1, 1.3141)]])
def test_intercept_in_both_orders(held):
    offset = study.intercept_mv(held)
    print(f"{held}: {offset:+.3f} mV")
    assert offset == pytest.approx(14.1)


def test_intercept_of_unequal_errors():
    # 0.2 mV short on the high side and 0.6 mV over on the low side
    assert study.intercept_mv([(1, 1.2998), (-1, 0.5006)]) == pytest.approx(0.2)
    assert study.intercept_mv([(-1, 0.5006), (1, 1.2998)]) == pytest.approx(0.2)


@pytest.mark.parametrize("held", [[(1, 1.3), (1, 1.3)], [(-1, 0.5)], []])
def test_intercept_needs_one_output_of_each_sign(held):
    with pytest.raises(study.StudyError, match="one output of each sign"):
        study.intercept_mv(held)


def test_offsets_of_the_intercept_run():
    table = study.offsets(INTERCEPT, raw_values(INTERCEPT, offset_mv=-3.5))
    assert table[64] == {"intercept": pytest.approx(-3.5)}


@pytest.mark.parametrize("error, ok", [(1.9e-6, True), (2.1e-6, False), (-2.1e-6, False)])
def test_vin_just_past_the_tolerance(error, ok):
    values = raw_values(INTERCEPT)
    values["vin_low_g32"] += error
    if ok:
        study.offsets(INTERCEPT, values)
    else:
        with pytest.raises(study.StudyError, match="vin_low_g32"):
            study.offsets(INTERCEPT, values)


# Decks

@pytest.mark.parametrize("phase", [1, 2])
def test_own_edges_give_the_port_clock(phase):
    assert study.single_period_clock(study.PORT, phase) == clocks.clock_points(1, phase)


@pytest.mark.parametrize("variant", study.VARIANTS, ids=lambda v: v.name)
def test_every_deck_holds_the_bench_rules(variant):
    text = "\n".join(study.deck(variant))
    lines = text.splitlines()
    print(f"{variant.name}: {len(lines)} lines")
    assert lines[0].startswith(f"* offset_{variant.name}: ")
    assert ".option gmin=1e-15 method=gear" in lines
    assert "Ibias vdd ibias 1u" in lines and "Cload vout 0 2p" in lines
    trans = [line for line in lines if line.startswith("tran ")]
    assert trans and all(line.endswith(" 0 2u") for line in trans)
    assert len(trans) == len(study.GAINS) * len(variant.chains)
    for timing in variant.timings:
        # Every clock edge holds its points inside it
        inside = [number for number in re.findall(r"(\S+u) \{0\.5\*vdd\}", text)]
        assert study.number(timing.phi1_fall_ps + timing.edge_ps // 2) in inside
    printed = re.findall(r"^meas tran (\S+) ", text, re.M)
    assert sorted(printed) == sorted(study.names(variant))


def test_a_chain_needs_the_port_clock():
    variant = study.Variant("x", "x", (study.RESET,), (((0, "p1"), (0, "p2")),))
    with pytest.raises(study.StudyError, match="port clock"):
        study.deck(variant)


def test_config_lists_the_study_decks_alone():
    decks = {"first_port": "build/study/offset/decks/offset_first_port.sp"}
    text = study.study_config(study.CONFIG.read_text(), decks)
    assert 'include = "signoff/pga.limits.toml"' in text
    assert "[library]" in text and 'init = ["set num_threads=1"]' in text
    assert text.count("[[bench]]") == 1 and 'name = "offset_first_port"' in text
    assert "benches/" not in text


def test_config_without_the_limits_fails():
    text = study.CONFIG.read_text().replace('include = "signoff/pga.limits.toml"', "")
    with pytest.raises(study.StudyError, match="does not include"):
        study.study_config(text, {})


# Findings

def figures(edge_mv=5.9, gap_mv=0.0):
    """Return columns at every gain along the path, with a step at the edges and the gap."""
    level = {"reset_offset": 8.24, "first_reset": 8.24, "first_reset_edges": 8.24,
             "first_edge_2ns": 8.24 + gap_mv}
    for column in ("first_port", "steady_p1", "steady_p3", "intercept", "gain"):
        level[column] = level["first_edge_2ns"] + edge_mv
    return {column: {gain: value for gain in study.GAINS} for column, value in level.items()}


def test_steps_add_up_to_the_two_benches():
    found = study.steps(figures(5.9, 0.4))
    assert sum(step[3] for step in found) == pytest.approx(6.3)


def test_steps_over_fewer_runs_join_their_changes():
    partial = figures()
    del partial["first_reset_edges"]
    [joined] = [step for step in study.steps(partial) if step[1] == "first_reset"]
    assert "phi1 length" in joined[0] and "non-overlap" in joined[0]


@pytest.mark.parametrize("edge_mv, gap_mv, named", [(5.9, 0.4, "10 ns edges"),
                                                    (0.4, 5.9, "50 ns non-overlap")])
def test_findings_name_the_largest_step(edge_mv, gap_mv, named):
    text = " ".join(study.findings(figures(edge_mv, gap_mv), study.TT).split())
    print(text)
    assert f"the one to {named}" in text


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("worst, noted", [(20.01, True), (-20.01, True), (19.99, False)])
def test_target_note_just_past_the_target(worst, noted, first):
    offsets = {1: worst, 16: 0.5} if first else {1: 0.5, 16: worst}
    data = {"corners": {study.TT: {"figures": {"gain": {gain: 1.0 for gain in study.GAINS}}},
                        study.FF: {"figures": {"gain": offsets}}}}
    note = study.target_note(data)
    print(note)
    assert bool(note) is noted
