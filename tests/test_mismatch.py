"""Mismatch characterisation parsing and statistics."""

import math

import pytest

from cesura import mismatch
from cesura.primitives.matched import MirrorSpec, PairSpec

PAIRS = [PairSpec("diff_pair_n_2u", "abba", 0.5, 0.5), PairSpec("diff_pair_n_4u", "abba", 1.0, 0.15)]
MIRRORS = [MirrorSpec("mirror_n_1to1", "roor", 1, 2.0, 1.0),
           MirrorSpec("mirror_n_1to4", "ooroo", 4, 2.0, 1.0)]
PAIR_FIGURES = mismatch.FIGURES[mismatch.PAIR_BENCH]
MIRROR_FIGURES = mismatch.FIGURES[mismatch.MIRROR_BENCH]
PAIR_NAMES = [spec.name for spec in PAIRS]


def pair_log(**changes):
    values = {"vos_mv_diff_pair_n_2u": "-3.044062439e+00", "vos_mv_diff_pair_n_4u": "3.0396e+00"}
    values.update(changes)
    lines = ["Note: Compatibility modes selected: hs a", "No. of Data Rows : 1"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def mirror_log(out_1to1="1.0100000000e+03", out_1to4="3.9200000000e+03"):
    return (f"ref_na_mirror_n_1to1 = 1.0000000000e+03\nref_na_mirror_n_1to4 = 1.0000000000e+03\n"
            f"out_na_mirror_n_1to1 = {out_1to1}\nout_na_mirror_n_1to4 = {out_1to4}\n")


def test_reads_every_figure():
    table = mismatch.parse_log(pair_log(), PAIR_FIGURES, PAIR_NAMES)
    assert table == {"diff_pair_n_2u": {"vos_mv": -3.044062439},
                     "diff_pair_n_4u": {"vos_mv": 3.0396}}


@pytest.mark.parametrize("changes", [
    {"vos_mv_diff_pair_n_4u": None},         # missing line
    {"vos_mv_diff_pair_n_2u": "-3.0x4e+00"},  # garbled number
    {"vos_mv_diff_pair_n_2u": "nan"},         # not finite
    {"vos_mv_diff_pair_n_4u": "inf"},         # not finite
    {"vos_mv_diff_pair_n_4u": "3.0 mV"},      # trailing words
])
def test_bad_logs_fail(changes):
    with pytest.raises(mismatch.MismatchError):
        mismatch.parse_log(pair_log(**changes), PAIR_FIGURES, PAIR_NAMES)


def test_duplicated_line_fails():
    with pytest.raises(mismatch.MismatchError, match="twice"):
        mismatch.parse_log(pair_log() + "vos_mv_diff_pair_n_4u = 3.0\n", PAIR_FIGURES, PAIR_NAMES)


def test_unknown_cell_fails():
    with pytest.raises(mismatch.MismatchError, match="unknown"):
        mismatch.parse_log(pair_log() + "vos_mv_diff_pair_n_9u = 1.0\n", PAIR_FIGURES, PAIR_NAMES)


def test_empty_log_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.parse_log("", PAIR_FIGURES, PAIR_NAMES)


def test_spread_is_the_sample_standard_deviation():
    mean, sigma = mismatch.spread([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(14 / 3))


def test_spread_of_one_sample_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread([1.0])


def test_pair_table():
    logs = [pair_log(vos_mv_diff_pair_n_2u=str(value)) for value in (-1.0, 1.0, 3.0)]
    table = mismatch.pair_table(logs, PAIRS)
    assert table["diff_pair_n_2u"]["vos_mv"] == [-1.0, 1.0, 3.0]
    assert table["diff_pair_n_2u"]["mean_mv"] == pytest.approx(1.0)
    assert table["diff_pair_n_2u"]["sigma_mv"] == pytest.approx(2.0)
    assert table["diff_pair_n_4u"]["sigma_mv"] == 0.0


def test_mirror_error_uses_the_specified_ratio():
    logs = [mirror_log(), mirror_log(out_1to1="9.9000000000e+02", out_1to4="4.0800000000e+03")]
    table = mismatch.mirror_table(logs, MIRRORS)
    assert table["mirror_n_1to1"]["error_pct"] == pytest.approx([1.0, -1.0])
    assert table["mirror_n_1to4"]["error_pct"] == pytest.approx([-2.0, 2.0])
    assert table["mirror_n_1to4"]["sigma_pct"] == pytest.approx(2 * math.sqrt(2))


def test_negative_mirror_current_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.mirror_table([mirror_log(), mirror_log(out_1to4="-4.0e+03")], MIRRORS)


def write_samples(folder, numbers, text="vos_mv_diff_pair_n_2u = 1.0\n"):
    for k in numbers:
        run = folder / f"tt_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


def test_every_sample_is_read_in_order(tmp_path):
    write_samples(tmp_path, [1, 2, 3])
    assert len(mismatch.sample_logs(tmp_path, 3)) == 3


@pytest.mark.parametrize("numbers", [[1, 3], [1, 2, 3, 4], [2, 3, 4]])
def test_missing_or_extra_sample_fails(tmp_path, numbers):
    write_samples(tmp_path, numbers)
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_logs(tmp_path, 3)


def test_sample_without_log_fails(tmp_path):
    write_samples(tmp_path, [1, 2])
    (tmp_path / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_logs(tmp_path, 2)


def test_no_run_folder_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        mismatch.sample_logs(tmp_path / "absent", 40)


def test_table_names_the_run():
    from cesura import cells

    pairs = {spec.name: {"sigma_mv": 2.0, "estimate_mv": 1.0, "mean_mv": 0.1} for spec in cells.PAIRS}
    mirrors = {spec.name: {"sigma_pct": 4.0, "estimate_pct": 5.0, "mean_pct": -0.2, "gm_id": 21.0}
               for spec in cells.MIRRORS}
    data = {"command": "python -m cesura.mismatch run", "config": "signoff/primitives.toml",
            "samples": 40, "signoff": "signoff 1.6c",
            "inputs": {"benches/pair_offset.sp": "a" * 64, "benches/mirror_error.sp": "b" * 64},
            "pairs": pairs, "mirrors": mirrors}
    text = mismatch.render(data)
    print(text)
    assert text.startswith(".. Generated by cesura.mismatch")
    assert "``python -m cesura.mismatch run``" in text
    assert "benches/mirror_error.sp bbbbbbbbbbbb" in [" ".join(line.split())
                                                     for line in text.splitlines()]
    assert mismatch.render(data) == text
    assert "diff_pair_n_12u  8 × 1.5/1" in text
    assert "0.80" in text

    del data["mirrors"]["mirror_n_1to2"]
    with pytest.raises(KeyError):
        mismatch.render(data)


def test_table_without_inputs_fails():
    from cesura import cells, results

    pairs = {spec.name: {"sigma_mv": 2.0, "estimate_mv": 1.0, "mean_mv": 0.1} for spec in cells.PAIRS}
    mirrors = {spec.name: {"sigma_pct": 4.0, "estimate_pct": 5.0, "mean_pct": -0.2, "gm_id": 21.0}
               for spec in cells.MIRRORS}
    data = {"command": "python -m cesura.mismatch run", "config": "signoff/primitives.toml",
            "samples": 40, "signoff": "signoff 1.6c", "pairs": pairs, "mirrors": mirrors}
    print("a mismatch result without its inputs")
    with pytest.raises(results.ResultError):
        mismatch.render(data)
