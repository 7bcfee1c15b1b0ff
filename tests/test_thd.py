"""Harmonic distortion of held samples."""

import math

import pytest

from cesura.measure import thd


def record(periods=1, amplitude=0.4, harmonic=None, offset=0.9, phase=0.3):
    """Return held samples of a sine with the given harmonics {h: dBc}, 16 a period."""
    harmonic = harmonic or {}
    n = periods * thd.SAMPLES_PER_PERIOD
    values = []
    for i in range(n):
        angle = 2 * math.pi * i / thd.SAMPLES_PER_PERIOD + phase
        value = offset + amplitude * math.sin(angle)
        for h, level in harmonic.items():
            value += amplitude * 10 ** (level / 20) * math.sin(h * angle + 0.7)
        values.append(value)
    return values


def test_pure_sine_has_no_distortion():
    found = thd.distortion(record(2))
    print(found)
    assert found["fund_v"] == pytest.approx(0.4, rel=1e-9)
    assert found["thd_dbc"] < -250


@pytest.mark.parametrize("level, past", [(-59.9, True), (-60.1, False)])
def test_second_harmonic_just_past_sixty_dbc(level, past):
    found = thd.distortion(record(1, harmonic={2: level}))
    print(found)
    assert found["hd2_dbc"] == pytest.approx(level, abs=1e-6)
    assert found["thd_dbc"] == pytest.approx(level, abs=1e-6)
    assert (found["thd_dbc"] > -60.0) is past


@pytest.mark.parametrize("second, third", [(-70.0, -64.0), (-64.0, -70.0)])
def test_unequal_harmonics_in_either_order(second, third):
    found = thd.distortion(record(1, harmonic={2: second, 3: third}))
    expected = 10 * math.log10(10 ** (second / 10) + 10 ** (third / 10))
    assert found["hd2_dbc"] == pytest.approx(second, abs=1e-6)
    assert found["hd3_dbc"] == pytest.approx(third, abs=1e-6)
    assert found["thd_dbc"] == pytest.approx(expected, abs=1e-6)


def test_harmonic_at_the_clocks_half_is_counted_once():
    values = record(1)
    values = [v + 0.004 * (-1) ** i for i, v in enumerate(values)]
    found = thd.harmonics(values)
    assert found[8] == pytest.approx(0.004, rel=1e-9)


def test_record_of_part_periods_fails():
    with pytest.raises(thd.DistortionError, match="whole periods"):
        thd.distortion(record(2)[:-1])


def test_missing_or_garbled_sample_fails():
    with pytest.raises(thd.DistortionError):
        thd.distortion([])
    values = record(1)
    values[3] = float("nan")
    with pytest.raises(thd.DistortionError):
        thd.distortion(values)
    values[3] = "0.9"
    with pytest.raises(thd.DistortionError):
        thd.distortion(values)


@pytest.mark.parametrize("amplitude, accepted", [(0.4 * 1.049, True), (0.4 * 1.051, False),
                                                 (0.4 * 0.951, True), (0.4 * 0.949, False)])
def test_fundamental_just_past_five_percent(amplitude, accepted):
    if accepted:
        thd.distortion(record(1, amplitude=amplitude))
    else:
        with pytest.raises(thd.DistortionError, match="fundamental"):
            thd.distortion(record(1, amplitude=amplitude))
