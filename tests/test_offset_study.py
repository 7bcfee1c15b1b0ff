"""Offset study of the port clock and the earlier gain clock"""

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
    variant = study.Variant("x", "x", (study.EARLIER,), (((0, "p1"), (0, "p2")),))
    with pytest.raises(study.StudyError, match="port clock"):
        study.deck(variant)


# Clocks

def test_port_clock_is_the_generator_s():
    port = study.PORT
    print(port)
    assert port.edge_ps == clocks.EDGE_PS and port.non_overlap_ps == clocks.NON_OVERLAP_PS
    assert (port.phi1_fall_ps, port.phi2_rise_ps, port.phi2_fall_ps) == \
        (clocks.PHI1_FALL_PS, clocks.PHI2_RISE_PS, clocks.PHI2_FALL_PS)
    assert port.read_ps == clocks.HOLD_PS and port.stop_ps == clocks.PERIOD_PS


def test_earlier_clock_is_fixed_at_10ns_edges():
    earlier = study.EARLIER
    print(earlier)
    assert earlier.edge_ps == 10_000 and earlier.non_overlap_ps == 50_000
    assert earlier.phi1_fall_ps == 31_190_000
    assert earlier.phi2_fall_ps == earlier.read_ps == 62_500_000 - 50_000 - 10_000
    assert earlier != study.PORT


@pytest.mark.parametrize("base", [study.PORT, study.EARLIER], ids=["port", "earlier"])
def test_clock_rule_rebuilds_each_clock(base):
    assert study.clock(base.edge_ps, base.non_overlap_ps) == base
    assert study.with_edges(base, base.edge_ps) == base
    wide = study.with_non_overlap(base, 250_000)
    assert wide.non_overlap_ps == 250_000 and wide.edge_ps == base.edge_ps
    assert wide.phi1_fall_ps == base.phi1_fall_ps
    assert wide.phi2_fall_ps == base.phi2_fall_ps - 200_000


def test_sweep_twins_are_the_port_and_earlier_decks():
    level = {name: 1.0 for name, _ in study.CLOCKS}
    level.update({name: 1.0 for name, _ in study.SWEEP_COLUMNS})
    figures = {name: {gain: value for gain in study.GAINS} for name, value in level.items()}
    figures["edge_sweep_2ns"][64] = 1.05
    figures["edge_sweep_10ns"][1] = 0.93
    figures["edge_sweep_5ns"][8] = 9.0
    assert study.sweep_twins(figures) == pytest.approx(0.07)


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


# Clocked bench

def clocked_logs(offset_mv=8.24):
    """Return the post and run logs of a clocked run whose held outputs sit offset_mv high."""
    run = []
    for k, period in enumerate(clocks.GAIN_SCHEDULE, start=1):
        held = period.ideal_out + offset_mv / 1e3
        run += [f"vhold_{k} = {held:.9e} at= 6.2448e-05", f"vlate_{k} = {held:.9e} at= 6.2e-05",
                f"vin_{k} = {period.vin:.9e} at= 6.2448e-05"]
    post = [f"offset_mv_g{gain} = {offset_mv:.4f}" for gain in study.GAINS]
    post += [f"slope_g{gain} = {-gain:.7g}" for gain in study.GAINS]
    return "\n".join(post) + "\n", "\n".join(run) + "\n"


def test_clocked_offsets_round_trip():
    post, run = clocked_logs()
    found = study.clocked_offsets(post, run)
    print(found)
    assert found == {gain: pytest.approx(8.24) for gain in study.GAINS}


@pytest.mark.parametrize("shift, ok", [(0.0009, True), (0.0011, False), (-0.0011, False)])
def test_clocked_offset_just_past_the_intercept(shift, ok):
    post, run = clocked_logs()
    post = post.replace("offset_mv_g16 = 8.2400", f"offset_mv_g16 = {8.24 + shift:.4f}")
    if ok:
        study.clocked_offsets(post, run)
    else:
        with pytest.raises(study.StudyError, match="gain 16 offset"):
            study.clocked_offsets(post, run)


@pytest.mark.parametrize("edit, message", [
    (lambda post, run: (post.replace("offset_mv_g32 = 8.2400\n", ""), run), "not printed"),
    (lambda post, run: (post + "offset_mv_g32 = 8.2400\n", run), "printed twice"),
    (lambda post, run: (post.replace("offset_mv_g32 = 8.2400", "offset_mv_g32 = 8.24 mV"), run),
     "unreadable"),
    (lambda post, run: ("", run), "not printed"),
    (lambda post, run: (post, run.replace("vhold_9 =", "vhold_9 ")), "unreadable"),
    (lambda post, run: (post, run.replace("vhold_9 =", "vhold_99 =")), "unexpected"),
    (lambda post, run: (post, "\n".join(line for line in run.splitlines()
                                          if not line.startswith("vhold_9 "))), "not printed"),
    (lambda post, run: (post, run + "vhold_3 = 0.9\n"), "printed twice"),
])
def test_clocked_offsets_refuse_a_broken_log(edit, message):
    post, run = edit(*clocked_logs())
    with pytest.raises(study.StudyError, match=message):
        study.clocked_offsets(post, run)


def test_clocked_run_without_its_post_log_fails(tmp_path):
    folder = tmp_path / "spec" / "clocked" / "tt"
    folder.mkdir(parents=True)
    _, run = clocked_logs()
    (folder / "run.log").write_text("Circuit: * run at tt, 1.8 v, 27 c\n" + run)
    with pytest.raises(study.StudyError, match="no post log"):
        study.read_clocked(tmp_path, "tt")
    post, _ = clocked_logs()
    (folder / "post.log").write_text(post)
    assert study.read_clocked(tmp_path, "tt")[0][16] == pytest.approx(8.24)


def test_clocked_run_at_another_corner_fails(tmp_path):
    folder = tmp_path / "spec" / "clocked" / "tt"
    folder.mkdir(parents=True)
    post, run = clocked_logs()
    (folder / "run.log").write_text("Circuit: * run at ff, 1.98 v, -40 c\n" + run)
    (folder / "post.log").write_text(post)
    with pytest.raises(study.StudyError):
        study.read_clocked(tmp_path, "tt")


# Runs

MET = "row gain_error, met on the schematic: -0.01662 % (at least -2, at most 2) at tt"
UNPRINTED = ("row thd, not measured: 1 of 1 runs gave no value: at tt, no line 'thd_dbc = "
             "number' was printed (only: vhold_1, vlate_1); see run.log")
LISTED = "pga:spec:thd                 not built\npga:spec:thd/schematic       not built\n"


def test_a_pending_unprinted_row_is_excused():
    rows = study.excused_rows(f"{MET}\n{UNPRINTED}\nNot a sign-off.\n", LISTED)
    print(rows)
    assert rows == ["thd"]


@pytest.mark.parametrize("output, pending, message", [
    (f"{MET}\n{UNPRINTED}\n", "pga:spec:thd   not built\n", "row thd, not measured"),
    (f"{MET}\n{UNPRINTED}\n", "", "row thd, not measured"),
    (f"{UNPRINTED}\nrow settling, missed on the schematic: 16 us (at most 15) at tt\n", LISTED,
     "row settling, missed"),
    ("row thd, not measured: 1 of 1 runs gave no value: at tt, ngspice failed\n", LISTED,
     "ngspice failed"),
    (f"{MET}\nclocked tt: ngspice failed\n", LISTED, "without a row"),
    ("", LISTED, "without a row"),
])
def test_a_failed_sim_without_that_excuse_fails(output, pending, message):
    with pytest.raises(study.StudyError, match=message):
        study.excused_rows(output, pending)


# Findings

def figures(edge_mv=5.9, gap_mv=0.0, sweep=(7.3, 8.4, 10.7, 14.3, 19.8)):
    """Return every column at every gain, with steps at the edges and the non-overlap."""
    port = 8.24
    level = {"reset_offset": port, "first_port": port, "first_port_wide": port + gap_mv,
             "first_earlier": port + edge_mv, "first_earlier_wide": port + edge_mv + gap_mv}
    for name, _ in study.CHAIN_COLUMNS:
        level[name] = port
    for (name, _), value in zip(study.SWEEP_COLUMNS, sweep):
        level[name] = value
    return {name: {gain: value for gain in study.GAINS} for name, value in level.items()}


def test_causes_cover_every_row():
    found = study.causes(figures(5.9, 0.4))
    for cause, delta in found:
        print(f"{cause.text()}: {delta:+.3f}")
    edges = [delta for cause, delta in found if cause.kind == "edges"]
    gaps = [delta for cause, delta in found if cause.kind == "non-overlap"]
    assert edges == [pytest.approx(5.9)] * 2 and gaps == [pytest.approx(0.4)] * 2
    assert sum(abs(delta) for cause, delta in found if cause.kind not in ("edges", "non-overlap")) \
        == pytest.approx(0)


def test_causes_need_every_column():
    partial = figures()
    del partial["first_port_wide"]
    with pytest.raises(study.StudyError, match="first_port_wide"):
        study.causes(partial)


@pytest.mark.parametrize("edge_mv, gap_mv, named", [(5.9, 0.4, "10 ns edges"),
                                                    (0.4, 5.9, "250 ns non-overlap"),
                                                    (-5.9, 0.4, "10 ns edges"),
                                                    (0.4, -5.9, "250 ns non-overlap")])
def test_findings_name_the_largest_cause(edge_mv, gap_mv, named):
    text = " ".join(study.findings(figures(edge_mv, gap_mv), study.TT).split())
    print(text)
    assert f"Of the causes below, {named}" in text
    assert f"more than {min(abs(edge_mv), abs(gap_mv)):.3f} mV" in text


@pytest.mark.parametrize("sweep, rising", [((7.3, 8.4, 10.7, 14.3, 19.8), True),
                                           ((7.3, 8.4, 10.7, 10.7, 19.8), False),
                                           ((8.4, 7.3, 10.7, 14.3, 19.8), False)])
def test_findings_say_whether_the_sweep_rises(sweep, rising):
    text = " ".join(study.findings(figures(sweep=sweep), study.FF).split())
    print(text)
    assert ("which rises with every slower edge" in text) is rising
    assert ("which does not rise with every slower edge" in text) is not rising


def corner_data(columns_tt, columns_ff):
    data = {"corners": {}}
    for corner, extra in ((study.TT, columns_tt), (study.FF, columns_ff)):
        table = {name: {gain: 1.0 for gain in study.GAINS} for name, _ in study.TARGET_COLUMNS}
        table.update(extra)
        data["corners"][corner] = {"figures": table}
    return data


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("worst, noted", [(20.01, True), (-20.01, True), (19.99, False),
                                          (-19.99, False)])
def test_target_note_just_past_the_target(worst, noted, first):
    offsets = {gain: 0.5 for gain in study.GAINS}
    offsets[1 if first else 64] = worst
    note = study.target_note(corner_data({}, {"first_earlier": offsets}))
    print(note)
    assert bool(note) is noted
    if noted:
        assert f"{worst:+.2f} mV at ff, 1.98 V, -40 °C" in note[0]


@pytest.mark.parametrize("values, shown", [((21.0, -25.0), "-25.00"), ((-25.0, 21.0), "-25.00"),
                                           ((25.0, -21.0), "+25.00")])
def test_target_note_keeps_the_sign_of_the_worst(values, shown):
    offsets = {gain: 0.5 for gain in study.GAINS}
    offsets[16], offsets[32] = values
    note = " ".join(study.target_note(corner_data({"clocked": offsets}, {})))
    print(note)
    assert f"the clocked bench reaches {shown} mV at tt" in note


# Page

def page_data(excused=("thd",)):
    corner = {"figures": figures(), "timing": {
        "study": {"wall_s": 60.0, "cpu_s": 250.0, "excused_rows": []},
        "reference": {"wall_s": 20.0, "cpu_s": 30.0, "excused_rows": list(excused)}}}
    return {"run": study.COMMAND, "netlist": "3d7bf7657abe",
            "decks": {variant.name: "0123456789ab" for variant in study.VARIANTS},
            "references": {bench: "ba9876543210" for bench in study.REFERENCE_BENCHES},
            "corners": {study.TT: corner, study.FF: corner}}


def test_page_says_how_it_was_made_and_names_its_runs():
    text = study.page(page_data())
    lines = text.splitlines()
    print("\n".join(lines[:12]))
    assert lines[0] == (".. Generated by cesura.pga.offset_study (python -m "
                        "cesura.pga.offset_study --out doc/offset_study.rst); do not edit.")
    for variant in study.VARIANTS:
        assert f"offset_{variant.name} " in text
    assert "reset_offset " in text and "clocked " in text
    assert "Causes at gain 16" in text and "CPU" not in text and "cpu" not in text
    assert "the thd row at tt and ff, 1.98 V, -40 °C" in " ".join(text.split())


def test_page_without_a_failed_exit_says_nothing_of_it():
    text = " ".join(study.page(page_data(excused=())).split())
    assert "signoff sim`` command exits" not in text
