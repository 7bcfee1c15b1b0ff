"""Ratio error computation of the mirror bench."""

import pytest

from cesura import cells
from conftest import ROOT
from cesura.measure import mirror
from cesura.primitives.matched import MirrorSpec

MIRRORS = [MirrorSpec("m1", "roor", 1, 2.0, 1.0), MirrorSpec("m4", "ooroo", 4, 2.0, 1.0)]


def log(out1=1.0e-6, out4=4.0e-6, ref1=1.0e-6, ref4=1.0e-6):
    return ("Note: noise line\n"
            f"iref_m1 = {ref1:.10e}\niout_m1 = {out1:.10e}\nvref_m1 = 5.5e-01\n"
            f"iref_m4 = {ref4:.10e}\niout_m4 = {out4:.10e}\nvref_m4 = 5.8e-01\n")


def without(cell):
    return "".join(line + "\n" for line in log().splitlines() if f"_{cell} =" not in line)


def figures(lines, name):
    return [float(line.split("=")[1]) for line in lines if line.startswith(f"{name} =")]


def test_exact_ratios_give_zero():
    lines = mirror.judge(log(), MIRRORS)
    print("\n".join(lines))
    assert figures(lines, "ratio_error_pct") == pytest.approx([0.0, 0.0], abs=1e-9)
    assert figures(lines, "ratio_m4") == pytest.approx([4.0])


def test_hand_computed_errors():
    # 4.1 uA against 4 x 1 uA is +2.5 %, 0.98 uA against 1 uA is -2 %
    lines = mirror.judge(log(out1=0.98e-6, out4=4.1e-6), MIRRORS)
    print("\n".join(lines))
    assert figures(lines, "error_pct_m1") == pytest.approx([-2.0])
    assert figures(lines, "error_pct_m4") == pytest.approx([2.5])
    assert figures(lines, "ratio_error_pct") == pytest.approx([-2.0, 2.5])


@pytest.mark.parametrize("scale, expected", [(1.0101, 1.01), (0.9899, -1.01)])
def test_just_past_one_percent(scale, expected):
    lines = mirror.judge(log(out4=4.0e-6 * scale), MIRRORS)
    error = figures(lines, "error_pct_m4")[0]
    print(f"output at {scale} x 4 uA reads {error:+.5f} %")
    assert error == pytest.approx(expected, abs=1e-9)
    assert abs(error) > 1.0


def test_cells_in_either_order_keep_their_errors():
    forward = mirror.judge(log(out1=1.02e-6, out4=3.96e-6), MIRRORS)
    reversed_log = "\n".join(reversed(log(out1=1.02e-6, out4=3.96e-6).splitlines()))
    backward = mirror.judge(reversed_log, MIRRORS)
    print(f"forward {forward}\nbackward {backward}")
    assert forward == backward
    assert figures(forward, "error_pct_m1") == pytest.approx([2.0])
    assert figures(forward, "error_pct_m4") == pytest.approx([-1.0])


def test_ratio_comes_from_the_specification():
    # The same currents judged against a specified 3:1 instead of 4:1
    three = [MIRRORS[0], MirrorSpec("m4", "ooroo", 3, 2.0, 1.0)]
    four = figures(mirror.judge(log(out4=3.0e-6), MIRRORS), "error_pct_m4")[0]
    judged = figures(mirror.judge(log(out4=3.0e-6), three), "error_pct_m4")[0]
    print(f"3 uA out of 1 uA: {four:+.3f} % against 4:1, {judged:+.3f} % against 3:1")
    assert four == pytest.approx(-25.0)
    assert judged == pytest.approx(0.0, abs=1e-9)


def test_library_ratios_are_the_specified_ones():
    ratios = {spec.name: spec.ratio for spec in cells.MIRRORS}
    print(f"library ratios {ratios}")
    assert ratios == {"mirror_n_1to1": 1, "mirror_n_1to2": 2, "mirror_n_1to4": 4,
                      "mirror_p_1to1": 1, "mirror_p_1to2": 2, "mirror_p_1to4": 4}


def test_bench_prints_every_library_mirror_on_its_own_body():
    deck = (ROOT / "benches" / "mirror.sp").read_text()
    for spec in cells.MIRRORS:
        body = "0" if spec.kind == "n" else "vdd"
        instances = [line.split() for line in deck.splitlines()
                     if line.startswith("X") and line.split()[-1] == spec.name]
        print(f"{spec.name}: {instances}")
        assert len(instances) == 1 and instances[0][3] == body
        for side in ("iref", "iout"):
            assert deck.count(f"let {side}_{spec.name} = ") == 1
            assert f" {side}_{spec.name} " in deck


def test_pfet_mirror_is_judged_against_its_ratio():
    specs = [MirrorSpec("m1", "roor", 1, 2.0, 1.0, "p"), MirrorSpec("m4", "ooroo", 4, 2.0, 1.0, "p")]
    lines = mirror.judge(log(out1=1.005e-6, out4=3.9e-6), specs)
    print("\n".join(lines))
    assert figures(lines, "error_pct_m1") == pytest.approx([0.5])
    assert figures(lines, "error_pct_m4") == pytest.approx([-2.5])


@pytest.mark.parametrize("reference, accepted", [(1.0009e-6, True), (1.0011e-6, False),
                                                  (0.9991e-6, True), (0.9989e-6, False)])
def test_reference_just_past_a_tenth_of_a_percent(reference, accepted):
    text = log(ref4=reference, out4=4 * reference)
    print(f"reference {reference:.4e} A, accepted {accepted}")
    if accepted:
        assert figures(mirror.judge(text, MIRRORS), "error_pct_m4") == pytest.approx([0.0], abs=1e-9)
        return
    with pytest.raises(mirror.BenchError):
        mirror.judge(text, MIRRORS)


@pytest.mark.parametrize("text", [
    "",                                                     # nothing printed
    log().replace("iout_m4 = 4.0000000000e-06\n", ""),      # a line missing
    log().replace("iref_m1", "vref_x1"),                    # a reference missing
    without("m4"),                                          # a cell missing
    log().replace("_m4 = ", "_m9 = "),                      # a cell missing, another unknown
    log() + "iout_m9 = 1.0e-06\n",                          # an unknown cell
    log() + "iout_m1 = 1.0e-06\n",                          # printed twice
    log().replace("4.0000000000e-06", "nan"),               # not finite
    log().replace("4.0000000000e-06", "inf"),               # not finite
    log().replace("4.0000000000e-06", "-4.0e-06"),          # negative
    log().replace("4.0000000000e-06", "0.0"),               # zero
    log().replace("4.0000000000e-06", "4.0e-0x"),           # garbled number
    log().replace("iout_m4 = ", "iout_m4 "),                # garbled line
    log().replace("iout_m4 = ", "iout_ = "),                # no cell
    log(ref4=4.0e-6, out4=1.0e-6),                          # reference and output swapped
])
def test_bad_output_fails(text):
    with pytest.raises(mirror.BenchError) as caught:
        mirror.judge(text, MIRRORS)
    print(f"refused: {caught.value}")


def test_main_needs_the_run_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mirror.main() == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mirror.main() == 1
    assert "run.log" in capsys.readouterr().err


def test_main_prints_the_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(mirror.cells, "MIRRORS", MIRRORS)
    (tmp_path / "run.log").write_text(log(out4=4.04e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mirror.main() == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "error_pct_m4 = 1.00000" in printed
    assert printed.count("ratio_error_pct = ") == 2
