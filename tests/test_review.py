"""Reset-offset post-processing"""

import pathlib

import pytest

from cesura.characterise import CharacterisationError
from cesura.pga import review

UNIT_FF = 102.245
# Steps of 49.49 mV at the two-unit gains and in proportion elsewhere, as at tt
STEPS = {1: 3.093, 2: 6.186, 4: 12.37, 8: 24.75, 16: 49.49, 32: 49.49, 64: 49.49}


def figures(steps=STEPS, stored_mv=-0.01):
    values = {}
    for gain, step in steps.items():
        values[f"step_mv_g{gain}"] = step
        values[f"offset_mv_g{gain}"] = step + stored_mv
    return values


def log(values):
    return "".join(f"{name} = {value:e}\n" for name, value in values.items())


def test_parse_round_trip():
    values = figures()
    assert review.parse_log(log(values)) == pytest.approx(values)


@pytest.mark.parametrize("line, message", [("offset_mv_g8 = 2.4.7", "not a number"),
                                           ("offset_mv_g8 = inf", "finite"),
                                           ("offset_mv_g8 = 24 mV", "unreadable")])
def test_parse_refuses_garbled(line, message):
    values = figures()
    del values["offset_mv_g8"]
    with pytest.raises(CharacterisationError, match=message):
        review.parse_log(log(values) + line + "\n")


def test_parse_refuses_missing_and_twice():
    values = figures()
    with pytest.raises(CharacterisationError, match="twice"):
        review.parse_log(log(values) + "step_mv_g1 = 3\n")
    del values["step_mv_g64"]
    with pytest.raises(CharacterisationError, match="not printed"):
        review.parse_log(log(values))
    with pytest.raises(CharacterisationError, match="not printed"):
        review.parse_log("")


def test_charge_from_the_top_gain():
    charge = review.charge_fc(figures(), UNIT_FF)
    print(f"{charge:+.3f} fC")
    assert charge == pytest.approx(-49.49 * 2 * UNIT_FF / 1000)
    assert review.predicted_mv(charge, 1, UNIT_FF) == pytest.approx(49.49 / 16)


def test_steps_in_proportion_pass():
    assert review.prediction_errors(figures(), UNIT_FF) == []


@pytest.mark.parametrize("gain, step, passes", [(8, 24.75 * 1.099, True), (8, 24.75 * 1.101, False),
                                                (8, 24.75 * 0.901, True), (8, 24.75 * 0.899, False),
                                                (1, 3.0931 * 1.098, True), (1, 3.0931 * 1.102, False)])
def test_step_just_past_the_prediction(gain, step, passes):
    steps = dict(STEPS)
    steps[gain] = step
    errors = review.prediction_errors(figures(steps), UNIT_FF)
    assert (errors == []) is passes


@pytest.mark.parametrize("offset, target, window", [(19.9, False, False), (20.1, True, False),
                                                     (-20.1, True, False), (49.9, True, False),
                                                     (50.1, True, True), (-50.1, True, True)])
def test_targets(offset, target, window):
    found = review.misses("tt", {16: offset})
    print(found)
    assert any("target" in line for line in found) is target
    assert any("swing" in line for line in found) is window


def fake_runs(monkeypatch, tmp_path, offset_ff):
    """Stand the bench's runs in for signoff, with one offset at ff and 5 mV elsewhere."""
    monkeypatch.setattr(review, "signoff_sim", lambda *args, **kwargs: (1.0, 1.0))
    monkeypatch.setattr(review, "only_folders", lambda folder, names: None)
    monkeypatch.setattr(review.results, "hashes", lambda paths: {"benches/reset_offset.sp": "0" * 64})
    monkeypatch.setattr(review.results, "stale", lambda result, root=".": {})

    def read_run(folder, expected):
        steps = {gain: step * 5.0 / 49.49 for gain, step in STEPS.items()}
        if pathlib.Path(folder).name == "ff_1v98_n40c":
            steps = {gain: step * offset_ff / 49.49 for gain, step in STEPS.items()}
        return figures(steps, stored_mv=0.0)
    monkeypatch.setattr(review, "read_run", read_run)
    (tmp_path / "pending").write_text("")
    return tmp_path / "reset_offset.json", tmp_path / "pending"


@pytest.mark.parametrize("offset, fails", [(20.5, True), (19.9, False)])
def test_characterisation_fails_on_a_target_miss(monkeypatch, tmp_path, offset, fails):
    out, pending = fake_runs(monkeypatch, tmp_path, offset)
    if fails:
        with pytest.raises(CharacterisationError, match="miss"):
            review.run(out, samples=2, pending=pending)
    else:
        review.run(out, samples=2, pending=pending)
    assert out.is_file()


@pytest.mark.parametrize("step, passes", [(0.299, True), (0.301, False), (-0.299, True),
                                          (-0.301, False)])
def test_small_step_is_held_to_the_floor(step, passes):
    steps = {gain: 0.0 for gain in STEPS}
    steps[2] = step
    assert (review.prediction_errors(figures(steps), UNIT_FF) == []) is passes
