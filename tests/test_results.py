"""Committed results: hashing, writing and the staleness check"""

import hashlib
import json

import pytest

from cesura import results

COMMAND = "build/venv/bin/python -m cesura.example --out doc/results/example.json"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """Return a project folder with a deck and a netlist, and a result made from them."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "build/netlist").mkdir(parents=True)
    (tmp_path / "benches/example.sp").write_text("* example deck\n")
    (tmp_path / "build/netlist/cell.spice").write_text(".subckt cell a b\n.ends\n")
    monkeypatch.chdir(tmp_path)
    inputs = results.hashes(["benches/example.sp", "build/netlist/cell.spice"])
    results.write("example", COMMAND, inputs, {"gain_db": 91.5, "figures": {"tt": [1, 2]}},
                  folder="results")
    return tmp_path


def test_hashes_are_sha256_of_each_file(project):
    found = results.hashes(["build/netlist/cell.spice", "benches/example.sp"])
    print(found)
    assert list(found) == ["benches/example.sp", "build/netlist/cell.spice"]
    assert found["benches/example.sp"] == hashlib.sha256(b"* example deck\n").hexdigest()


def test_hashing_a_missing_file_fails(project):
    with pytest.raises(results.ResultError, match="absent.sp"):
        results.hashes(["benches/example.sp", "benches/absent.sp"])


def test_hashing_nothing_fails(project):
    with pytest.raises(results.ResultError):
        results.hashes([])


def test_cell_inputs_with_and_without_layout():
    print(results.cell_inputs(["tgate_1u"]))
    assert results.cell_inputs(["tgate_1u"]) == ["build/netlist/tgate_1u.spice",
                                                 "build/gds/tgate_1u.gds"]
    assert results.cell_inputs(["cesura_ota"], layout=False) == ["build/netlist/cesura_ota.spice"]


def test_written_result_holds_command_inputs_and_figures(project):
    data = results.read(results.path("example", "results"))
    print(json.dumps(data, indent=1))
    assert list(data)[:2] == ["command", "inputs"]
    assert data["command"] == COMMAND and data["gain_db"] == 91.5
    assert set(data["inputs"]) == {"benches/example.sp", "build/netlist/cell.spice"}


def test_a_fresh_result_passes(project):
    data = results.read(results.path("example", "results"))
    assert results.stale(data) == {}


def test_a_changed_input_fails(project):
    (project / "build/netlist/cell.spice").write_text(".subckt cell a b c\n.ends\n")
    found = results.stale(results.read(results.path("example", "results")))
    print(found)
    assert found == {"build/netlist/cell.spice": "changed"}


def test_a_missing_input_fails(project):
    (project / "benches/example.sp").unlink()
    found = results.stale(results.read(results.path("example", "results")))
    print(found)
    assert found == {"benches/example.sp": "missing"}


@pytest.mark.parametrize("change", ["drop", "empty", "short", "not a dict"])
def test_a_result_without_its_inputs_fails(project, change):
    path = results.path("example", "results")
    data = json.loads(path.read_text())
    if change == "drop":
        del data["inputs"]
    elif change == "empty":
        data["inputs"] = {}
    elif change == "short":
        data["inputs"]["benches/example.sp"] = data["inputs"]["benches/example.sp"][:12]
    else:
        data["inputs"] = ["benches/example.sp"]
    path.write_text(json.dumps(data))
    print(f"inputs section: {change}")
    with pytest.raises(results.ResultError, match="inputs|sha256"):
        results.read(path)
    with pytest.raises(results.ResultError):
        results.stale(data)


@pytest.mark.parametrize("command", [None, "", "  "])
def test_a_result_without_its_command_fails(project, command):
    path = results.path("example", "results")
    data = json.loads(path.read_text())
    data["command"] = command
    if command is None:
        del data["command"]
    path.write_text(json.dumps(data))
    with pytest.raises(results.ResultError, match="command"):
        results.read(path)


@pytest.mark.parametrize("text", ['{"command": "x", "inputs": {', "", "[1, 2]",
                                  '{"command": "x", "inputs": {"a": "' + "0" * 64 + '"}, '
                                  '"gain": NaN}'])
def test_a_garbled_result_fails(project, text):
    path = results.path("example", "results")
    path.write_text(text)
    print(repr(text))
    with pytest.raises(results.ResultError):
        results.read(path)


def test_a_missing_result_fails(project):
    with pytest.raises(results.ResultError):
        results.read(results.path("absent", "results"))


def test_an_input_changed_during_the_run_fails(project):
    inputs = results.hashes(["benches/example.sp"])
    (project / "benches/example.sp").write_text("* edited while running\n")
    with pytest.raises(results.ResultError, match="changed during the run"):
        results.write("moved", COMMAND, inputs, {"gain_db": 1.0}, folder="results")
    assert not results.path("moved", "results").exists()


@pytest.mark.parametrize("figures", [{"timing": {"wall_s": 1.0}}, {"rows": [{"cpu_s": 2.0}]},
                                     {"date": "2026-01-01"}, {"command": "other"},
                                     {"inputs": {}}, {"gain_db": float("nan")}])
def test_an_unstable_or_clashing_figure_is_not_written(project, figures):
    inputs = results.hashes(["benches/example.sp"])
    print(figures)
    with pytest.raises(results.ResultError):
        results.write("bad", COMMAND, inputs, figures, folder="results")
    assert not results.path("bad", "results").exists()


def test_a_rerun_on_the_same_inputs_writes_the_same_bytes(project):
    path = results.path("example", "results")
    first = path.read_bytes()
    inputs = results.hashes(["build/netlist/cell.spice", "benches/example.sp"])
    results.write("example", COMMAND, inputs, {"gain_db": 91.5, "figures": {"tt": [1, 2]}},
                  folder="results")
    assert path.read_bytes() == first
