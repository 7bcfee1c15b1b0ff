"""Transmission-gate characterisation parsing."""

import os
import pathlib
import sys

import pytest

from cesura import characterise, results

CELLS = ["tgate_1u", "tgate_16u"]


def log(**changes):
    values = {"ron_max_tgate_1u": "1.2e+04", "ron_max_tgate_16u": "6.8e+02",
              "ron_vref_tgate_1u": "1.0e+04", "ron_vref_tgate_16u": "4.9e+02",
              "leak_pa_tgate_1u": "5.8e-04", "leak_pa_tgate_16u": "1.2e-02",
              "leak_floor_pa_tgate_1u": "1.0e-12", "leak_floor_pa_tgate_16u": "2.0e-12",
              "junction_pa_tgate_1u": "1.0e+00", "junction_pa_tgate_16u": "2.0e+00"}
    values.update(changes)
    lines = ["ron_max_tgate_1u    =  1.2e+04 at=  1.0e+00", "Note: a line of ngspice"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_reads_every_figure():
    table = characterise.parse_log(log(), CELLS)
    print(table)
    assert table["tgate_16u"] == {"ron_max": 680.0, "ron_vref": 490.0, "leak_pa": 0.012,
                                  "leak_floor_pa": 2e-12, "junction_pa": 2.0,
                                  "leak_resolved": True}


@pytest.mark.parametrize("changes", [
    {"leak_pa_tgate_16u": None},           # missing figure
    {"ron_vref_tgate_1u": "1.0e+0x"},      # garbled number
    {"ron_max_tgate_16u": "-5"},           # negative
    {"ron_max_tgate_16u": "nan"},          # not finite
    {"leak_floor_pa_tgate_1u": None},      # no resolution
    {"leak_floor_pa_tgate_1u": "0"},       # a resolution of zero
    {"leak_floor_pa_tgate_1u": "-1e-12"},  # negative resolution
    {"leak_pa_tgate_16u": "-inf"},         # not finite
    {"leak_pa_tgate_16u": "-1.2e-02"},     # from b to a
    {"junction_pa_tgate_16u": None},       # no junction leakage
    {"junction_pa_tgate_1u": "0"},         # a junction leakage of zero
])
def test_bad_logs_fail(changes):
    print(changes)
    with pytest.raises(characterise.CharacterisationError):
        characterise.parse_log(log(**changes), CELLS)


def test_unknown_cell_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.parse_log(log() + "ron_max_tgate_9u = 1.0\n", CELLS)


def test_empty_log_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.parse_log("", CELLS)


def test_worst_in_both_orders():
    low = {"tgate_1u": {"ron_vref": 1.0}}
    high = {"tgate_1u": {"ron_vref": 2.0}}
    assert characterise.worst({"a": low, "b": high}, "tgate_1u", "ron_vref") == ("b", 2.0)
    assert characterise.worst({"a": high, "b": low}, "tgate_1u", "ron_vref") == ("a", 2.0)


@pytest.mark.parametrize("current, resolved, kept", [
    (1.0000001e-12, True, 1.0000001e-12),   # just above the resolution
    (1.0e-12, False, 1.0e-12),              # at the resolution, kept as a bound
    (0.0, False, 1.0e-12),
    (-1.0e-12, False, 1.0e-12),             # at the resolution, the other sense
])
def test_off_current_against_its_resolution(current, resolved, kept):
    figures = characterise.off_current({"leak_pa": current, "leak_floor_pa": 1.0e-12}, "tgate_1u")
    print(f"{current:g} pA with a resolution of 1e-12 pA: {figures}")
    assert figures["leak_resolved"] is resolved
    assert figures["leak_pa"] == kept


def test_off_current_from_b_to_a_fails():
    print("-1.0000001e-12 pA with a resolution of 1e-12 pA")
    with pytest.raises(characterise.CharacterisationError, match="from b to a"):
        characterise.off_current({"leak_pa": -1.0000001e-12, "leak_floor_pa": 1.0e-12}, "tgate_1u")


def test_an_unresolved_off_current_is_read_as_its_bound():
    table = characterise.parse_log(log(leak_pa_tgate_16u="-1.9e-12"), CELLS)
    print(table["tgate_16u"])
    assert table["tgate_16u"]["leak_pa"] == 2e-12
    assert table["tgate_16u"]["leak_resolved"] is False


# ngspice's meas lines carry 7 significant digits, its print lines 11 here
MEAS = "ron_max_tgate_16u    =  4.478000e+02 at=  5.300000e-01"


def log_with(*lines):
    return log(ron_max_tgate_16u=None) + "\n".join(lines) + "\n"


@pytest.mark.parametrize("second", [
    "ron_max_tgate_16u = 8.9557000000e+02",      # the probe's case: twice the meas figure
    "ron_max_tgate_16u = 4.4780006000e+02",      # just past the rounding of both, above
    "ron_max_tgate_16u = 4.4779994000e+02",      # just past, below
    "ron_max_tgate_16u    =  4.478002e+02 at=  5.300000e-01",  # a second meas line, past
])
@pytest.mark.parametrize("order", ["meas first", "print first"])
def test_printings_that_disagree_fail(second, order):
    lines = [MEAS, second] if order == "meas first" else [second, MEAS]
    print(f"{order}: {lines}")
    with pytest.raises(characterise.CharacterisationError, match="two values"):
        characterise.parse_log(log_with(*lines), CELLS)


@pytest.mark.parametrize("second, kept", [
    ("ron_max_tgate_16u = 4.4780005000e+02", 447.80005),   # at the edge of the rounding, above
    ("ron_max_tgate_16u = 4.4779995000e+02", 447.79995),   # at the edge, below
    ("ron_max_tgate_16u = 4.4780000000e+02", 447.8),
    ("ron_max_tgate_16u    =  4.478000e+02 at=  5.300000e-01", 447.8),
    ("ron_max_tgate_16u    =  4.478001e+02 at=  5.300000e-01", None),  # one digit apart
])
@pytest.mark.parametrize("order", ["meas first", "print first"])
def test_printings_within_rounding_agree(second, kept, order):
    lines = [MEAS, second] if order == "meas first" else [second, MEAS]
    table = characterise.parse_log(log_with(*lines), CELLS)
    print(f"{order}: {lines} read as {table['tgate_16u']['ron_max']!r}")
    # of two printings with as many digits, the first is kept
    kept = kept or float(lines[0].split()[2])
    assert table["tgate_16u"]["ron_max"] == kept


def test_two_print_lines_one_digit_apart_fail():
    lines = ["ron_max_tgate_16u = 4.4780000000e+02", "ron_max_tgate_16u = 4.4780000002e+02"]
    print(f"{lines}")
    with pytest.raises(characterise.CharacterisationError, match="two values"):
        characterise.parse_log(log_with(*lines), CELLS)


def test_a_garbled_meas_line_fails():
    line = "ron_max_tgate_16u    =  4.478000e+02 at=  5.300000e-01 extra"
    print(line)
    with pytest.raises(characterise.CharacterisationError, match="unreadable"):
        characterise.parse_log(log_with(line), CELLS)


def test_a_log_as_ngspice_writes_it():
    text = """
Circuit: * run at ff, 1.62 v, 85 c, res low, cap low

No. of Data Rows : 101
ron_max_tgate_1u    =  8.192304e+03 at=  5.200000e-01
ron_max_tgate_16u   =  4.644630e+02 at=  5.300000e-01
ron_vref_tgate_1u   =  7.507726e+03
ron_vref_tgate_16u  =  4.477853e+02
ron_max_tgate_1u = 8.1923040000e+03
ron_max_tgate_16u = 4.6446300000e+02
ron_vref_tgate_1u = 7.5077260000e+03
ron_vref_tgate_16u = 4.4778530000e+02
leak_pa_tgate_1u = 1.3346790879e-07
leak_pa_tgate_16u = 2.2429051542e-06
leak_floor_pa_tgate_1u = 1.6815452822e-14
leak_floor_pa_tgate_16u = 1.6504805135e-14
junction_pa_tgate_1u = 1.6815452822e-02
junction_pa_tgate_16u = 1.6504805135e-02
Note: Simulation executed from .control section
"""
    table = characterise.parse_log(text, CELLS)
    print(table)
    assert table["tgate_16u"] == {"ron_max": 464.463, "ron_vref": 447.7853,
                                  "leak_pa": 2.2429051542e-06, "leak_floor_pa": 1.6504805135e-14,
                                  "junction_pa": 1.6504805135e-02, "leak_resolved": True}


# Run folders as signoff names them, read from its runs of the crossings
@pytest.mark.parametrize("corner, at, name", [
    ("tt", [], "tt"),
    ("ss_1v62_85c", ["temp=-40"], "ss_1v62_85c_temp_-40.0"),
    ("ff_1v98_n40c", ["vdd=1.62", "temp=85"], "ff_1v98_n40c_temp_85.0_vdd_1.62"),
])
def test_folder_names(corner, at, name):
    print(f"{corner} {at} -> {name}")
    assert characterise.folder_name(corner, at) == name


CROSSING = {"process": "ff", "vdd": 1.62, "temp": 85.0}


@pytest.mark.parametrize("header", [
    "Circuit: * run at ff, 1.62 v, 85 c, res low, cap low",
    "Circuit: * run at ff, 1.620 v, 85.0 c",
])
def test_a_matching_header_passes(header):
    print(header)
    characterise.check_header(f"\n{header}\n", CROSSING, "run.log")


@pytest.mark.parametrize("text", [
    "Circuit: * run at ss, 1.62 v, 85 c, res low, cap low",      # another process
    "Circuit: * run at ff, 1.98 v, 85 c, res low, cap low",      # another supply
    "Circuit: * run at ff, 1.63 v, 85 c, res low, cap low",      # 10 mV off
    "Circuit: * run at ff, 1.62 v, -40 c, res low, cap low",     # another temperature
    "Circuit: * run at ff, 1.62 v, -85 c, res low, cap low",     # the sign of the temperature
    "Circuit: * run at ff, 1.62 v, 86 c, res low, cap low",      # 1 C off
    "Circuit: * tgate bench",                                    # no condition
    "",                                                          # no header
    "Circuit: * run at ff, 1.62 v, 85 c\nCircuit: * run at ff, 1.62 v, 85 c",  # two headers
    "Circuit: * run at ff, 1.6x v, 85 c",                        # garbled
])
def test_a_header_of_another_run_fails(text):
    print(repr(text))
    with pytest.raises(characterise.CharacterisationError):
        characterise.check_header(text, CROSSING, "run.log")


FAKE_SIGNOFF = """#!{python}
# Stand-in for signoff sim that writes a tgate run as FAKE_MODE says
import os, pathlib, sys, tomllib
args = sys.argv[1:]
corner = args[args.index("--corner") + 1]
at = sorted(args[k + 1].split("=") for k, word in enumerate(args) if word == "--at")
limits = tomllib.loads(pathlib.Path("signoff/primitives.limits.toml").read_text())
spec = {{c["name"]: c for c in limits["corner"]}}[corner]
ran = {{"vdd": float(spec["vdd"]), "temp": float(spec["temp"])}}
ran.update((key, float(number)) for key, number in at)
mode = os.environ["FAKE_MODE"]
if mode == "nothing":
    sys.exit(0)
name = corner + "".join(f"_{{key}}_{{float(number)}}" for key, number in at)
header = f"{{spec['process']}}, {{ran['vdd']:g}} v, {{ran['temp']:g}} c"
if mode == "crossing":
    name, header = "ff_1v98_n40c_temp_85.0_vdd_1.62", "ff, 1.62 v, 85 c"
elif mode == "header" and name != "ff_1v98_n40c_temp_85.0_vdd_1.62":
    header = "ff, 1.62 v, 85 c"
elif mode == "folder":
    name = corner
runs = pathlib.Path("build/signoff/primitives.sim.tgate/spec/tgate")
if mode == "extra":
    (runs / "tt_stale").mkdir(parents=True, exist_ok=True)
folder = runs / name
folder.mkdir(parents=True, exist_ok=True)
process = "tt ss ff sf fs".split().index(spec["process"])
figure = 1000 + 10 * ran["temp"] + 100 * ran["vdd"] + 5000 * process
lines = [f"Circuit: * run at {{header}}, res low, cap low"]
for cell in ("tgate_1u", "tgate_4u", "tgate_16u"):
    lines += [f"ron_max_{{cell}} = {{figure + 1:.10e}}", f"ron_vref_{{cell}} = {{figure:.10e}}",
              f"leak_pa_{{cell}} = {{figure * 1e-9:.10e}}", f"leak_floor_pa_{{cell}} = 1.0e-15",
              f"junction_pa_{{cell}} = 1.0e-03"]
(folder / "run.log").write_text("\\n".join(lines) + "\\n")
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch, root):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    script.chmod(0o755)
    work = tmp_path / "work"
    (work / "signoff").mkdir(parents=True)
    (work / "signoff/primitives.limits.toml").write_text(
        (root / "signoff/primitives.limits.toml").read_text())
    for name in [characterise.DECK] + results.cell_inputs(["tgate_1u", "tgate_4u", "tgate_16u"]):
        (work / name).parent.mkdir(parents=True, exist_ok=True)
        (work / name).write_text(f"stand-in {name}\n")
    monkeypatch.chdir(work)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")

    def run(mode):
        monkeypatch.setenv("FAKE_MODE", mode)
        out = work / "tgate.json"
        code = characterise.main(["--out", str(out)])
        return code, out

    return run


def test_each_condition_reads_its_own_run(fake_signoff):
    code, out = fake_signoff("own")
    data = results.read(out)
    print(f"command {data['command']}, {len(data['inputs'])} inputs")
    assert data["command"].endswith(f"-m cesura.characterise --out {out}")
    assert "benches/tgate.sp" in data["inputs"] and "build/gds/tgate_16u.gds" in data["inputs"]
    assert results.stale(data) == {}
    vref = {c: data["figures"][c]["tgate_16u"]["ron_vref"] for c in data["conditions"]}
    print(f"exit {code}, ron_vref of tgate_16u by condition: {vref}")
    assert code == 0
    assert vref == {"tt": 1450.0, "ss_1v62_85c": 7012.0, "ff_1v98_n40c": 10798.0,
                    "sf": 16450.0, "fs": 21450.0, "ss_1v62_n40c": 5762.0, "ff_1v62_85c": 12012.0}


def test_a_run_that_writes_nothing_fails(fake_signoff):
    # Only the folder of the ff, 1.62 V, 85 C crossing is there, from an earlier run
    folder = characterise.RUNS / "ff_1v98_n40c_temp_85.0_vdd_1.62"
    folder.mkdir(parents=True)
    lines = ["Circuit: * run at ff, 1.62 v, 85 c, res low, cap low"]
    for cell in ("tgate_1u", "tgate_4u", "tgate_16u"):
        lines += [f"ron_max_{cell} = 2.0e+03", f"ron_vref_{cell} = 1.0e+03",
                  f"leak_pa_{cell} = 1.0e-07"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    code, out = fake_signoff("nothing")
    print(f"signoff writes nothing, an earlier crossing run is left: exit {code}")
    assert code == 1
    assert not out.exists()


@pytest.mark.parametrize("mode", ["crossing", "header", "folder", "extra"])
def test_a_run_of_another_condition_fails(fake_signoff, mode):
    code, out = fake_signoff(mode)
    print(f"signoff writes {mode}: exit {code}")
    assert code == 1
    assert not out.exists()


def test_a_missing_input_fails(fake_signoff):
    pathlib.Path("build/gds/tgate_4u.gds").unlink()
    code, out = fake_signoff("own")
    print(f"no layout of tgate_4u: exit {code}")
    assert code == 1
    assert not out.exists()


def test_a_missing_specification_fails(fake_signoff):
    pathlib.Path("signoff/primitives.limits.toml").unlink()
    code, out = fake_signoff("own")
    print(f"no limits file: exit {code}")
    assert code == 1
    assert not out.exists()
