"""Loop bench post-processing"""

import pytest

from cesura.measure import loop
from cesura.measure.loop import BenchError

GOOD = {"sum_phi2_mv": 0.0148, "sum_phi1_mv": -0.0131, "dc_phi2_db": 88.2, "dc_phi1_db": 92.7,
        "ugf_phi2_g1_hz": 2.232e6, "ugf_phi1_hz": 1.552e6, "pm_phi2_g1_deg": 77.45,
        "pm_phi1_deg": 110.8}


def log(values=None, extra=()):
    values = dict(GOOD if values is None else values)
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "No. of Data Rows : 1"]
    lines += [f"{name} = {value:e}" for name, value in values.items()]
    return "\n".join(lines + list(extra)) + "\n"


def changed(**figures):
    values = dict(GOOD)
    values.update(figures)
    return log(values)


def test_two_lines_phi2_first():
    lines = loop.judge(log())
    print(lines)
    assert lines == ["pm_deg = 77.4500", "pm_deg = 110.8000"]


@pytest.mark.parametrize("first, second", [(61.0, 72.0), (72.0, 61.0)])
def test_each_state_keeps_its_own_margin(first, second):
    lines = loop.judge(changed(pm_phi2_g1_deg=first, pm_phi1_deg=second))
    assert lines == [f"pm_deg = {first:.4f}", f"pm_deg = {second:.4f}"]


def test_meas_layout_is_read():
    text = log().replace("ugf_phi1_hz = ", "ugf_phi1_hz         =  ")
    assert loop.parse(text)["ugf_phi1_hz"] == pytest.approx(1.552e6)


@pytest.mark.parametrize("name", ["sum_phi2_mv", "sum_phi1_mv"])
@pytest.mark.parametrize("offset, passes", [(49.9, True), (50.1, False), (-49.9, True),
                                            (-50.1, False)])
def test_summing_node_window(name, offset, passes):
    text = changed(**{name: offset})
    if passes:
        assert len(loop.judge(text)) == 2
    else:
        with pytest.raises(BenchError, match="summing node"):
            loop.judge(text)


@pytest.mark.parametrize("name", ["pm_phi2_g1_deg", "pm_phi1_deg"])
@pytest.mark.parametrize("margin, passes", [(0.1, True), (-0.1, False), (180.0, True),
                                            (180.1, False)])
def test_margin_range(name, margin, passes):
    text = changed(**{name: margin})
    if passes:
        assert len(loop.judge(text)) == 2
    else:
        with pytest.raises(BenchError, match="phase margin"):
            loop.judge(text)


@pytest.mark.parametrize("name", ["dc_phi2_db", "dc_phi1_db"])
@pytest.mark.parametrize("gain, passes", [(40.1, True), (39.9, False)])
def test_least_loop_gain(name, gain, passes):
    text = changed(**{name: gain})
    if passes:
        assert len(loop.judge(text)) == 2
    else:
        with pytest.raises(BenchError, match="loop gain"):
            loop.judge(text)


@pytest.mark.parametrize("crossover, passes", [(101.0, True), (99.0, False), (0.99e9, True),
                                               (1.01e9, False)])
def test_crossover_inside_sweep(crossover, passes):
    text = changed(ugf_phi1_hz=crossover)
    if passes:
        assert len(loop.judge(text)) == 2
    else:
        with pytest.raises(BenchError, match="crossover"):
            loop.judge(text)


@pytest.mark.parametrize("name", list(GOOD))
def test_missing_figure_fails(name):
    values = dict(GOOD)
    del values[name]
    with pytest.raises(BenchError, match="not printed"):
        loop.judge(log(values))


@pytest.mark.parametrize("line", ["pm_phi1_deg = nan", "pm_phi1_deg = 7o.1",
                                  "pm_phi1_deg = 70 deg", "ugf_phi1_hz = -1e6",
                                  "pm_phi1_deg ="])
def test_garbled_line_fails(line):
    values = dict(GOOD)
    name = line.split("=")[0].strip()
    del values[name]
    with pytest.raises(BenchError):
        loop.judge(log(values, [line]))


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        loop.judge(log(extra=["pm_phi2_g1_deg = 70.0"]))


def test_failed_measure_fails():
    values = dict(GOOD)
    del values["ugf_phi1_hz"]
    with pytest.raises(BenchError):
        loop.judge(log(values, [" meas ac ugf_phi1_hz when m=1 fall=1 failed!"]))


def test_empty_log_fails():
    with pytest.raises(BenchError, match="not printed"):
        loop.judge("")


def test_post_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop.main() == 2


def test_post_reads_the_run_log(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() == 0
    assert capsys.readouterr().out.splitlines() == ["pm_deg = 77.4500", "pm_deg = 110.8000"]


def test_post_without_log_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() == 1
