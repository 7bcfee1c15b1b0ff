"""Run-time summary of the amplifier's transient benches."""

import pytest

import pathlib

from cesura.pga import cputime

ROOT = pathlib.Path(__file__).resolve().parents[1]

LOG = ("vhold_14            =  5.518159e-01\n"
       "Total analysis time (seconds) = {analysis}\n"
       "Total elapsed time (seconds) = {elapsed} \n"
       "Note: Simulation executed from .control section\n")


def test_reads_both_times():
    assert cputime.read_seconds(LOG.format(analysis=29.05, elapsed=36.7), "log") == (29.05, 36.7)


@pytest.mark.parametrize("text", [
    "vhold_14 = 0.55\n",
    LOG.format(analysis=29.05, elapsed=36.7).replace("Total elapsed", "Total elapsedx"),
    LOG.format(analysis="nan", elapsed=36.7),
    LOG.format(analysis="-1", elapsed=36.7),
    LOG.format(analysis="2x", elapsed=36.7),
    LOG.format(analysis=29.05, elapsed=36.7) + "Total analysis time (seconds) = 30\n",
])
def test_missing_garbled_or_repeated_times_fail(text):
    with pytest.raises(cputime.TimingError):
        cputime.read_seconds(text, "log")


@pytest.mark.parametrize("times", [[(28.0, 36.0), (35.0, 44.0)], [(35.0, 44.0), (28.0, 36.0)]])
def test_worst_run_in_either_order(times):
    row = cputime.summarise("gain", times, 14)
    print(row)
    assert row["worst_period_s"] == pytest.approx(35.0 / 14)
    assert row["per_period_s"] == pytest.approx(31.5 / 14)
    assert row["elapsed_s"] == pytest.approx(80.0)


def test_no_runs_fail(tmp_path):
    with pytest.raises(cputime.TimingError, match="no run of clocked"):
        cputime.bench_runs(tmp_path, "clocked")
    assert cputime.main([str(tmp_path)]) == 1


def test_report_of_a_folder(tmp_path):
    for bench, seconds in (("clocked", 32.0), ("loop", 7.0)):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(LOG.format(analysis=seconds, elapsed=seconds + 8))
    rows = {row["bench"]: row for row in cputime.report(tmp_path)}
    assert rows["clocked"]["per_period_s"] == pytest.approx(32.0 / cputime.PERIODS["clocked"])
    assert "per_period_s" not in rows["loop"]
    assert cputime.main([str(tmp_path)]) == 0


# The worst run is judged, so one slow run fails where the mean would pass

@pytest.mark.parametrize("times", [[(14.0, 20.0), (65.8, 70.0)], [(65.8, 70.0), (14.0, 20.0)]])
def test_one_slow_run_is_over_the_target_in_either_order(times):
    row = cputime.summarise("clocked", times, 14)
    print(row)
    assert row["per_period_s"] < cputime.PERIOD_TARGET_S
    assert cputime.over_target([row]) == ["clocked"]


@pytest.mark.parametrize("seconds, over", [(2.91 * 14, True), (2.89 * 14, False)])
def test_just_past_the_period_target(seconds, over):
    row = cputime.summarise("clocked", [(seconds, seconds + 5)], 14)
    assert (cputime.over_target([row]) == ["clocked"]) is over


# Counts

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[spec]]
name = "gain_error"
figure = "clocked.error_pct"
[[spec]]
name = "gain_error_mc"
figure = "clocked.error_pct"
samples = 40
[[spec]]
name = "settling"
figure = "clocked.settle_us"
[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
"""


def test_rows_that_share_a_bench_share_its_runs():
    runs = cputime.bench_runs_by_rows(LIMITS)
    assert runs == {"clocked": 2 + 40, "loop": 2}
    found = cputime.counts(runs, {"clocked": 16, "loop": 0})
    assert found == {"runs": 44, "periods": 42 * 16}


def test_locked_rows_fit_the_budget():
    text = (ROOT / "signoff" / "pga.limits.toml").read_text()
    runs = cputime.bench_runs_by_rows(text)
    found = cputime.counts(runs)
    print(f"{runs}: {found} against {cputime.BUDGET}")
    assert runs == {"clocked": 45, "loop": 45}
    assert cputime.within_budget(found) == []


@pytest.mark.parametrize("found, past", [
    ({"runs": 225, "periods": 2970}, []),
    ({"runs": 226, "periods": 2970}, ["runs"]),
    ({"runs": 225, "periods": 2971}, ["periods"]),
])
def test_counts_just_past_the_budget(found, past):
    assert cputime.BUDGET == {"runs": 225, "periods": 2970}
    assert [line.split(":")[0] for line in cputime.within_budget(found)] == past


def test_a_bench_that_no_row_reads_fails():
    with pytest.raises(cputime.TimingError, match="loop"):
        cputime.bench_runs_by_rows(LIMITS.replace('figure = "loop.pm_deg"', 'figure = "x.y"'))


def test_limits_without_corners_fail():
    with pytest.raises(cputime.TimingError, match="corner"):
        cputime.bench_runs_by_rows('[[spec]]\nname = "a"\nfigure = "clocked.x"\n')
