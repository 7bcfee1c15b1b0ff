"""Offset check of the amplifier on the clocked bench's figures."""

import pytest

from cesura.pga import offsets

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_1v62_85c"
process = "ss"
vdd = 1.62
temp = 85
[[spec]]
name = "gain_error"
figure = "clocked.error_pct"
[[spec]]
name = "gain_error_mc"
figure = "clocked.error_pct"
samples = 3
"""

HEADERS = {"tt": "Circuit: * run at tt, 1.8 v, 27 c", "ss_1v62_85c": "Circuit: * run at ss, 1.62 v, 85 c"}


def post(values=None, extra=()):
    """Return post lines with 10 mV at every gain unless given."""
    values = values or {}
    lines = [f"offset_mv_g{gain} = {values.get(gain, 10.0):.4f}" for gain in offsets.GAINS]
    return "\n".join(lines + list(extra)) + "\n"


def table(worst_gain16=10.0, run="ss_1v62_85c"):
    found = {name: {gain: 10.0 for gain in offsets.GAINS} for name in ("tt", "ss_1v62_85c")}
    found[run][16] = worst_gain16
    return found


# Target and window

@pytest.mark.parametrize("offset, fails", [(20.5, True), (19.9, False), (-20.5, True),
                                           (-19.9, False)])
def test_just_past_the_target(offset, fails):
    failures = offsets.judge(table(offset), "")
    print(failures)
    assert bool(failures) is fails


def test_target_miss_on_the_pending_list_with_its_best_figure_passes():
    pending = "pga:spec:gain_error   ...; the reset offset misses its ±20 mV design target, " \
              "best figure +25.94 mV at ff_1v98_n40c\n"
    assert offsets.judge(table(25.94), pending) == []


def test_target_miss_listed_with_another_figure_fails():
    pending = "x  the reset offset misses its target, best figure +24.00 mV\n"
    [failure] = offsets.judge(table(25.94), pending)
    assert "+24.00" in failure and "+25.94" in failure


def test_listed_miss_that_no_longer_fails_must_go():
    pending = "x  the reset offset misses its target, best figure +25.94 mV\n"
    [failure] = offsets.judge(table(19.0), pending)
    assert "remove it" in failure


def test_two_listings_fail():
    pending = "a reset offset best figure +25.94 mV\nb reset offset best figure +25.94 mV\n"
    with pytest.raises(offsets.OffsetError, match="2 times"):
        offsets.judge(table(25.94), pending)


@pytest.mark.parametrize("offset, fails", [(50.01, True), (49.99, False), (-50.01, True)])
def test_window_fails_even_when_the_target_miss_is_listed(offset, fails):
    pending = f"x  reset offset best figure {offset:+.2f} mV\n"
    failures = offsets.judge(table(offset), pending)
    print(failures)
    assert bool(failures) is fails
    assert all("leaves vref" in line for line in failures)


@pytest.mark.parametrize("first, second", [(-22.0, 21.0), (21.0, -22.0)])
def test_worst_in_either_order(first, second):
    found = {"a": {16: first}, "b": {16: second}}
    run, gain, offset = offsets.worst(found)
    assert offset == -22.0 and run == ("a" if first == -22.0 else "b")


def test_no_offsets_fail():
    with pytest.raises(offsets.OffsetError):
        offsets.worst({})
    with pytest.raises(offsets.OffsetError):
        offsets.worst({"tt": {}})


# Reading

def test_reads_every_gain():
    assert offsets.read_offsets(post({64: 14.1}), "log")[64] == 14.1


@pytest.mark.parametrize("text, message", [
    (post().replace("offset_mv_g8 = 10.0000\n", ""), "not printed: offset_mv_g8"),
    (post(extra=["offset_mv_g8 = 3.0"]), "printed twice"),
    (post().replace("offset_mv_g4 = 10.0000", "offset_mv_g4 = 1o.0"), "not a number"),
    (post().replace("offset_mv_g4 = 10.0000", "offset_mv_g4 = nan"), "finite"),
    (post().replace("offset_mv_g4 = 10.0000", "offset_mv_g4 = 10.0 mV"), "unreadable"),
    (post(extra=["offset_mv_g3 = 1.0"]), "unreadable"),
])
def test_missing_repeated_or_garbled_offsets_fail(text, message):
    with pytest.raises(offsets.OffsetError, match=message):
        offsets.read_offsets(text, "log")


def test_runs_are_the_corners_and_the_samples():
    assert offsets.run_names(LIMITS) == ["tt", "ss_1v62_85c", "tt_sample_1", "tt_sample_2",
                                         "tt_sample_3"]


def write_runs(root, names, limits):
    (root / "limits.toml").write_text(limits)
    for name in names:
        run = root / "spec" / "clocked" / name
        run.mkdir(parents=True)
        (run / "run.log").write_text(HEADERS.get(name, HEADERS["tt"]) + "\n")
        (run / "post.log").write_text(post())


def test_folder_of_every_run(tmp_path):
    write_runs(tmp_path, offsets.run_names(LIMITS), LIMITS)
    found = offsets.read_folder(tmp_path, tmp_path / "limits.toml")
    assert sorted(found) == sorted(offsets.run_names(LIMITS))
    print("\n".join(offsets.summary(found)))


def test_folder_missing_a_sample_fails(tmp_path):
    write_runs(tmp_path, offsets.run_names(LIMITS)[:-1], LIMITS)
    with pytest.raises(offsets.OffsetError, match="tt_sample_3"):
        offsets.read_folder(tmp_path, tmp_path / "limits.toml")


def test_run_at_the_wrong_corner_fails(tmp_path):
    write_runs(tmp_path, offsets.run_names(LIMITS), LIMITS)
    (tmp_path / "spec" / "clocked" / "ss_1v62_85c" / "run.log").write_text(HEADERS["tt"] + "\n")
    with pytest.raises(offsets.OffsetError, match="not at ss"):
        offsets.read_folder(tmp_path, tmp_path / "limits.toml")


def test_main_fails_on_a_miss_and_on_a_missing_folder(tmp_path):
    write_runs(tmp_path, offsets.run_names(LIMITS), LIMITS)
    (tmp_path / "pending").write_text("")
    args = [str(tmp_path), "--limits", str(tmp_path / "limits.toml"),
            "--pending", str(tmp_path / "pending")]
    assert offsets.main(args) == 0
    (tmp_path / "spec" / "clocked" / "tt" / "post.log").write_text(post({32: 20.5}))
    assert offsets.main(args) == 1
    assert offsets.main([str(tmp_path / "none")] + args[1:]) == 1
