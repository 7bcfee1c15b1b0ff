"""Capacitor array mismatch: kit formula, sample folders and statistics."""

import math

import pytest

from cesura import capmismatch

GLOBAL = """.param
+ sw_mm_cvpp = 9.000e-03 ;  Vertical Plate capacitors
+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor Ca CBCM data
"""

CAPACITORS = """* MIM Capacitor Model
.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1
+ w=1 l=1
+
.param  wc = {w+sw_cap_mim_dw*1e6}
+ lc = {l+sw_cap_mim_dw*1e6}
+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}

c1 c0  c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
"""

PARAMETERS = (".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*"
              "GAUSS(0,0.027,1)\n"
              ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*"
              "AGAUSS(0,2.4e-08,1)\n")

GROUPS = {"ca": 32, "cb": 32, "cf1a": 2, "cf1b": 2}
CORNERS = ["tt", "ss_1v62_85c", "ff_1v98_n40c", "sf", "fs"]


def sample_log(**changes):
    values = {"ca": "3.4194540041e+03", "cb": "3.4189743853e+03", "cf1a": "2.1381041118e+02",
              "cf1b": "2.1392116194e+02"}
    values.update(changes)
    lines = ["Note: Compatibility modes selected: hs a", "cap_mim_unit_7u0__unit = 1.0665e+02"]
    lines += [f"cap_arr__{group} = {value}" for group, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def write_samples(folder, count, corners=(), skip=None):
    for name in [f"tt_sample_{k}" for k in range(1, count + 1) if k != skip] + list(corners):
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(f"{name}\n")


def test_reads_the_kit_formula():
    model = capmismatch.read_mim_mismatch(GLOBAL, CAPACITORS, PARAMETERS)
    print(model)
    assert model.coefficient == pytest.approx(4.7e-3)
    assert model.offset_um == pytest.approx(0.15)

    # 4.7e-3 / 7.15 for a 7 um unit, times sqrt(1/32 + 1/2) for gain 16
    assert model.unit_sigma(7.0) == pytest.approx(6.5734e-4, rel=1e-4)
    assert model.ratio_sigma(7.0, 32, 2) == pytest.approx(4.7912e-4, rel=1e-4)
    assert model.ratio_sigma(7.0, 2, 32) == model.ratio_sigma(7.0, 32, 2)
    assert model.ratio_sigma(5.0, 2, 2) == pytest.approx(4.7e-3 / 5.15 * math.sqrt(1.0))


@pytest.mark.parametrize("part, old, new", [
    ("global", "sw_mm_cmim = 4.700e-03", "sw_mm_cmim_x = 4.700e-03"),    # missing
    ("global", "sw_mm_cmim = 4.700e-03", "sw_mm_cmim = 0.0"),            # zero
    ("global", "sw_mm_cmim = 4.700e-03", "sw_mm_cmim = 4.7e-0x"),        # garbled
    ("global", "+ sw_mm_cvpp", "+ sw_mm_cmim = 1e-3\n+ sw_mm_cvpp"),     # twice
    ("capacitors", "sw_mm_cmim/sqrt(wc*lc*mult)", "sw_mm_cmim/(wc*lc*mult)"),   # other form
    ("capacitors", "wc = {w+sw_cap_mim_dw*1e6}", "wc = {w}"),                 # no offset
    ("capacitors", "sky130_fd_pr__cap_mim_m3_1 c0", "sky130_fd_pr__cap_mim_m3_9 c0"),  # no model
    ("parameters", "sw_cap_mim_dw", "sw_cap_mim_dx"),                     # no offset parameter
    ("parameters", "1.5e-07+corner_factor", "1.5e-05+corner_factor"),     # offset of 15 um
])
def test_bad_kit_text_fails(part, old, new):
    texts = {"global": GLOBAL, "capacitors": CAPACITORS, "parameters": PARAMETERS}
    assert old in texts[part]
    texts[part] = texts[part].replace(old, new)
    with pytest.raises(capmismatch.CapMismatchError):
        capmismatch.read_mim_mismatch(texts["global"], texts["capacitors"], texts["parameters"])


def test_missing_kit_fails(tmp_path):
    with pytest.raises(capmismatch.CapMismatchError, match="cannot be read"):
        capmismatch.kit_mim_mismatch(tmp_path / "nokit")


@pytest.mark.parametrize("simulated, inside", [
    (1.0, True),
    (1.399, True), (1.401, False),          # just inside and past the upper bound
    (1 / 1.399, True), (1 / 1.401, False),  # and the lower one
])
def test_within_factor(simulated, inside):
    assert capmismatch.within_factor(simulated, 1.0, 1.4) is inside
    # Swap the two figures: the test is symmetric in ratio
    assert capmismatch.within_factor(1.0, simulated, 1.4) is inside


@pytest.mark.parametrize("simulated, estimate, factor", [
    (0.0, 1.0, 1.4), (1.0, 0.0, 1.4), (1.0, 1.0, 1.0), (float("nan"), 1.0, 1.4)])
def test_within_factor_refuses_meaningless_figures(simulated, estimate, factor):
    with pytest.raises(capmismatch.CapMismatchError):
        capmismatch.within_factor(simulated, estimate, factor)


def test_sample_logs_in_order_beside_the_corner_runs(tmp_path):
    write_samples(tmp_path, 12, CORNERS)
    logs = capmismatch.sample_logs(tmp_path, 12, CORNERS)
    assert logs == [f"tt_sample_{k}\n" for k in range(1, 13)]


@pytest.mark.parametrize("count, skip, corners, found", [
    (12, 7, CORNERS, 12),            # a sample missing
    (13, None, CORNERS, 12),         # one more sample than asked for
    (12, None, CORNERS + ["ss_sample_1"], 12),   # a sample at another corner
    (12, None, CORNERS + ["nokit"], 12),          # an unknown run
    (0, None, [], 12),               # an empty folder
])
def test_bad_sample_folders_fail(tmp_path, count, skip, corners, found):
    write_samples(tmp_path, count, corners, skip)
    with pytest.raises(capmismatch.CapMismatchError):
        capmismatch.sample_logs(tmp_path, found, CORNERS)


def test_missing_folder_and_log_fail(tmp_path):
    with pytest.raises(capmismatch.CapMismatchError):
        capmismatch.sample_logs(tmp_path / "absent", 3, CORNERS)
    write_samples(tmp_path, 3)
    (tmp_path / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(capmismatch.CapMismatchError, match="not written"):
        capmismatch.sample_logs(tmp_path, 3, CORNERS)


def test_reads_the_group_capacitances():
    values = capmismatch.group_capacitances(sample_log(), "arr", GROUPS)
    assert values == {"ca": 3419.4540041, "cb": 3418.9743853, "cf1a": 213.81041118,
                      "cf1b": 213.92116194}


@pytest.mark.parametrize("changes", [
    {"cf1a": None},            # missing line
    {"cf1b": "2.1392x16e+02"},  # garbled number
    {"ca": "nan"},             # not finite
    {"cb": "-3.4e+03"},        # negative
    {"ca": "3.4e+03 fF"},      # trailing words
])
def test_bad_sample_logs_fail(changes):
    with pytest.raises(capmismatch.CapMismatchError):
        capmismatch.group_capacitances(sample_log(**changes), "arr", GROUPS)


def test_duplicated_line_fails():
    with pytest.raises(capmismatch.CapMismatchError, match="twice"):
        capmismatch.group_capacitances(sample_log() + "cap_arr__cf1a = 2.14e+02\n", "arr", GROUPS)


def test_empty_log_fails():
    with pytest.raises(capmismatch.CapMismatchError):
        capmismatch.group_capacitances("", "arr", GROUPS)


def test_ratio_spread_by_hand():
    # 16, 16.5 and 15.5: mean 16, sample sigma 0.5, so 3.125 %
    samples = [{"ca": 32.0, "cb": 30.0, "cf1a": 2.0, "cf1b": 2.0},
               {"ca": 33.0, "cb": 32.0, "cf1a": 2.0, "cf1b": 1.0},
               {"ca": 31.0, "cb": 34.0, "cf1a": 2.0, "cf1b": 4.0}]
    table = capmismatch.ratio_table(samples)
    assert table["ca/cf1a"]["values"] == [16.0, 16.5, 15.5]
    assert table["ca/cf1a"]["mean"] == pytest.approx(16.0)
    assert table["ca/cf1a"]["sigma_pct"] == pytest.approx(3.125)
    assert table["cb/cf1a"]["sigma_pct"] == pytest.approx(100 * 1.0 / 16.0)

    # 1, 2 and 0.5: mean 7/6, sigma sqrt(7/12)
    assert table["cf1a/cf1b"]["sigma_pct"] == pytest.approx(100 * math.sqrt(7 / 12) / (7 / 6))

    groups = capmismatch.group_table(samples, ["ca", "cf1a"])
    assert groups["ca"]["mean_ff"] == pytest.approx(32.0)
    assert groups["ca"]["sigma_pct"] == pytest.approx(100 / 32)
    assert groups["cf1a"]["sigma_pct"] == 0.0


def test_one_sample_gives_no_spread():
    with pytest.raises(capmismatch.CapMismatchError):
        capmismatch.ratio_table([{"ca": 32.0, "cb": 32.0, "cf1a": 2.0, "cf1b": 2.0}])
