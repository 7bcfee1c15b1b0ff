"""Run-time summary of the amplifier's transient benches."""

import pytest

from cesura.pga import cputime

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
    with pytest.raises(cputime.TimingError, match="no run of gain"):
        cputime.bench_runs(tmp_path, "gain")
    assert cputime.main([str(tmp_path)]) == 1


def test_report_of_a_folder(tmp_path):
    for bench, seconds in (("gain", 28.0), ("settle", 7.0), ("supply", 6.0)):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(LOG.format(analysis=seconds, elapsed=seconds + 8))
    rows = {row["bench"]: row for row in cputime.report(tmp_path)}
    assert rows["gain"]["per_period_s"] == pytest.approx(2.0)
    assert rows["settle"]["per_period_s"] == pytest.approx(3.5)
    assert cputime.main([str(tmp_path)]) == 0
