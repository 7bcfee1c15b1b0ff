"""Gain error, settling and supply figures of the amplifier's benches."""

import pytest

from cesura.measure import pga
from cesura.pga import clocks


def figures(lines, name):
    return [float(line.split("=")[1]) for line in lines if line.split("=")[0].strip() == name]


def meas(name, value):
    return f"{name:<20}=  {value:.6e}"


# Gain

def gain_log(error_pct=None, skip=(), extra=(), vin_shift=0.0, late_mv=0.0, moves=None):
    """Return a gain log of an amplifier with the given slope error per gain and 20 mV offset.

    moves gives the held output's move in mV of single periods, counted from 1.
    """
    error_pct = error_pct or {}
    moves = moves or {}
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "No. of Data Rows : 1200"]
    for k, period in enumerate(clocks.GAIN_SCHEDULE, start=1):
        gain = period.gain * (1 + error_pct.get(period.gain, 0.0) / 100)
        out = clocks.VREF + 0.02 - gain * (period.vin - clocks.VREF)
        move = moves.get(k, late_mv)
        for name, value in ((f"vhold_{k}", out), (f"vlate_{k}", out + move * 1e-3),
                            (f"vin_{k}", period.vin + vin_shift)):
            if name not in skip:
                lines.append(meas(name, value))
    return "\n".join(lines + list(extra)) + "\n"


def test_exact_gains_give_zero():
    lines = pga.judge_gain(gain_log())
    print("\n".join(lines))
    assert figures(lines, "error_pct") == pytest.approx([0.0] * 7, abs=2e-4)
    assert figures(lines, "offset_mv_g64") == pytest.approx([20.0], abs=1e-2)
    assert figures(lines, "slope_g64") == pytest.approx([-64.0], rel=1e-6)


def test_seven_lines_in_gain_order():
    lines = pga.judge_gain(gain_log({1: -1.5, 64: 0.5}))
    traced = [line.split("=")[0].strip() for line in lines if line.startswith("error_pct_g")]
    assert traced == [f"error_pct_g{g}" for g in (1, 2, 4, 8, 16, 32, 64)]
    assert figures(lines, "error_pct") == pytest.approx([-1.5, 0, 0, 0, 0, 0, 0.5], abs=2e-4)


@pytest.mark.parametrize("error, past", [(2.01, True), (1.99, False), (-2.01, True),
                                         (-1.99, False)])
def test_just_past_two_percent(error, past):
    lines = pga.judge_gain(gain_log({16: error}))
    [value] = figures(lines, "error_pct_g16")
    print(f"slope {error:+.2f} % reads {value:+.5f} %")
    assert value == pytest.approx(error, abs=2e-4)
    assert (abs(value) > 2.0) is past


def test_non_inverting_amplifier_reads_minus_two_hundred():
    text = gain_log()
    lines = []
    for line in text.splitlines():
        if line.startswith(("vhold_", "vlate_")):
            name, value = line.split("=")
            line = meas(name.strip(), 2 * clocks.VREF - float(value))
        lines.append(line)
    values = figures(pga.judge_gain("\n".join(lines)), "error_pct")
    print(f"non-inverting: {values}")
    assert values == pytest.approx([-200.0] * 7, abs=1e-2)


def test_missing_held_output_fails():
    with pytest.raises(pga.BenchError, match="vhold_7"):
        pga.judge_gain(gain_log(skip=("vhold_7",)))


def replaced(text, name, line):
    return "\n".join(line if row.startswith(f"{name} ") else row for row in text.splitlines())


def test_garbled_value_fails():
    with pytest.raises(pga.BenchError, match="not a number"):
        pga.judge_gain(replaced(gain_log(), "vhold_3", "vhold_3 = 1.3x"))


def test_duplicated_value_fails():
    with pytest.raises(pga.BenchError, match="printed twice"):
        pga.judge_gain(gain_log(extra=[meas("vhold_2", 0.5)]))


@pytest.mark.parametrize("number", ["nan", "inf", "-inf"])
def test_non_finite_value_fails(number):
    with pytest.raises(pga.BenchError, match="finite"):
        pga.judge_gain(replaced(gain_log(), "vhold_5", f"vhold_5 = {number}"))


def test_unreadable_line_fails():
    with pytest.raises(pga.BenchError, match="unreadable"):
        pga.judge_gain(gain_log(extra=["vhold_1 = 1.3 volts maybe"]))


def test_failed_measure_leaves_it_missing():
    text = gain_log(skip=("vin_14",), extra=["Error: measure  vin_14  find : out of interval"])
    with pytest.raises(pga.BenchError, match="vin_14"):
        pga.judge_gain(text)


# The log prints seven digits, so a shift is read to half a microvolt
@pytest.mark.parametrize("shift, accepted", [(1.4e-6, True), (2.6e-6, False), (-2.6e-6, False)])
def test_input_just_past_the_schedule(shift, accepted):
    text = gain_log(vin_shift=shift)
    if accepted:
        pga.judge_gain(text)
    else:
        with pytest.raises(pga.BenchError, match="vin_1 "):
            pga.judge_gain(text)


def test_gain_pairs_need_both_signs():
    schedule = (clocks.Period(4, 1), clocks.Period(4, 1))
    with pytest.raises(pga.BenchError):
        pga.gain_pairs(schedule)
    assert pga.gain_pairs((clocks.Period(4, -1), clocks.Period(4, 1))) == {4: (2, 1)}


# Settling

def settle_log(rise_us=10.0, fall_us=12.0, step=0.4, skip=(), extra=()):
    lines = []
    for k, (period, settled) in enumerate(zip(clocks.SETTLE_SCHEDULE, (rise_us, fall_us)),
                                          start=1):
        edge = clocks.phi2_edge(k) * 1e-12
        start = clocks.VREF + 0.02
        values = {f"vstart_{k}": start, f"vend_{k}": start + period.sign * step,
                  f"tsettled_{k}": edge + settled * 1e-6}
        lines += [meas(name, value) for name, value in values.items() if name not in skip]
    return "\n".join(lines + list(extra)) + "\n"


def test_settling_of_each_step():
    lines = pga.judge_settle(settle_log(9.5, 12.25))
    print("\n".join(lines))
    assert figures(lines, "settle_us_rise") == pytest.approx([9.5], abs=1e-4)
    assert figures(lines, "settle_us_fall") == pytest.approx([12.25], abs=1e-4)
    assert figures(lines, "settle_us") == pytest.approx([9.5, 12.25], abs=1e-4)
    assert figures(lines, "step_mv_fall") == pytest.approx([-400.0], abs=1e-3)


@pytest.mark.parametrize("rise, fall", [(15.01, 14.0), (14.0, 15.01)])
def test_just_past_fifteen_us_in_either_step(rise, fall):
    values = figures(pga.judge_settle(settle_log(rise, fall)), "settle_us")
    print(f"rise {rise} us, fall {fall} us: {values}")
    assert max(values) == pytest.approx(15.01, abs=1e-4)
    assert max(values) > 15.0


@pytest.mark.parametrize("step, accepted", [(0.201, True), (0.199, False), (0.599, True),
                                            (0.601, False)])
def test_step_just_past_full_scale(step, accepted):
    if accepted:
        pga.judge_settle(settle_log(step=step))
    else:
        with pytest.raises(pga.BenchError, match="not full scale"):
            pga.judge_settle(settle_log(step=step))


def test_step_of_the_wrong_sign_fails():
    with pytest.raises(pga.BenchError, match="against the sign"):
        pga.judge_settle(settle_log(step=-0.4))


@pytest.mark.parametrize("settled", [0.0, -1.0, 31.21])
def test_settled_outside_phi2_fails(settled):
    with pytest.raises(pga.BenchError, match="outside phi2"):
        pga.judge_settle(settle_log(rise_us=settled))


def test_missing_settled_time_fails():
    with pytest.raises(pga.BenchError, match="tsettled_2"):
        pga.judge_settle(settle_log(skip=("tsettled_2",)))


def test_garbled_settled_time_fails():
    with pytest.raises(pga.BenchError):
        pga.judge_settle(settle_log(skip=("tsettled_1",), extra=["tsettled_1 = 4.1e-05s"]))


# Supply

def supply_log(currents=None, extra=(), skip=()):
    """Return the supply lines of a clocked log, 15 uA at every gain unless given."""
    currents = currents or {}
    lines = []
    for gain, k in clocks.SUPPLY_WINDOWS.items():
        if gain in skip:
            continue
        value = currents.get(gain, -15.0e-6)
        lines.append(f"iavg_g{gain:<17}=  {value:.6e} from=  {clocks.period_start(k) * 1e-12:.6e} "
                     f"to=  {clocks.period_start(k + 1) * 1e-12:.6e}")
    return "\n".join(lines + list(extra)) + "\n"


def test_a_window_for_every_gain_without_an_enable_change():
    assert sorted(clocks.SUPPLY_WINDOWS) == list(clocks.GAINS)
    for gain, k in clocks.SUPPLY_WINDOWS.items():
        assert clocks.GAIN_SCHEDULE[k - 1].gain == clocks.GAIN_SCHEDULE[k - 2].gain == gain


@pytest.mark.parametrize("g64, g1", [(-30.01e-6, -29e-6), (-29e-6, -30.01e-6)])
def test_supply_just_past_thirty_ua_at_either_gain(g64, g1):
    lines = pga.judge_supply(supply_log({64: g64, 1: g1}))
    values = figures(lines, "idd_ua")
    print(f"{lines}")
    assert sorted(values)[-2:] == pytest.approx([29.0, 30.01], abs=1e-4)
    assert max(values) > 30.0
    assert figures(lines, "idd_ua_g64") == pytest.approx([-g64 * 1e6], abs=1e-4)


def test_current_into_vdd_fails():
    with pytest.raises(pga.BenchError, match="flows into vdd"):
        pga.judge_supply(supply_log({1: 2e-6}))


def test_missing_current_fails():
    with pytest.raises(pga.BenchError, match="iavg_g1"):
        pga.judge_supply(supply_log(skip=(1,)))


def test_garbled_current_fails():
    with pytest.raises(pga.BenchError):
        pga.judge_supply(supply_log({1: -1.4e-5}).replace("-1.400000e-05", "-1.4e-05uA"))


def test_unexpected_window_fails():
    with pytest.raises(pga.BenchError, match="unexpected"):
        pga.judge_supply(supply_log(extra=["iavg_g3 = -1e-05"]))


# The whole clocked run

def sine_log(levels=None, skip=(), vin_shift=0.0, amplitude=0.4):
    """Return the sine lines of a clocked log: held outputs of a sine with harmonics {h: dBc}."""
    import math

    levels = levels or {}
    lines = []
    for gain in clocks.SINE_GAINS:
        for j in range(1, clocks.SINE_SAMPLES + 1):
            vin = clocks.sine_vin(gain, j + 1)
            x = (vin - clocks.VREF) * gain / clocks.SWING
            phase = math.asin(max(-1.0, min(1.0, x)))
            out = clocks.VREF - amplitude * x
            for h, level in levels.get(gain, {}).items():
                out += amplitude * 10 ** (level / 20) * math.sin(h * (2 * math.pi * j / 16))
            for name, value in ((f"sinehold_g{gain}_{j}", out),
                                (f"sinein_g{gain}_{j}", vin + vin_shift)):
                if name not in skip:
                    lines.append(meas(name, value))
    return "\n".join(lines) + "\n"


def clocked_log(**gain):
    return gain_log(**gain) + supply_log() + settle_log() + sine_log()


def test_clocked_run_gives_every_figure():
    lines = pga.judge_clocked(clocked_log(error_pct={64: 0.5}, late_mv=-0.3))
    print("\n".join(lines))
    assert len(figures(lines, "error_pct")) == 7
    assert len(figures(lines, "idd_ua")) == 7
    assert len(figures(lines, "settle_us")) == 2
    assert figures(lines, "error_pct_g64") == pytest.approx([0.5], abs=2e-4)
    assert figures(lines, "hold_move_mv_g1") == pytest.approx([-0.3], abs=1e-3)


def test_hold_move_takes_the_larger_of_two_in_either_order():
    values = {"vhold_1": 1.3, "vlate_1": 1.3002, "vhold_2": 0.5, "vlate_2": 0.4995}
    assert pga.hold_move_mv(values, (1, 2)) == pytest.approx(-0.5)
    assert pga.hold_move_mv(values, (2, 1)) == pytest.approx(-0.5)
    values["vlate_2"] = 0.5001
    assert pga.hold_move_mv(values, (2, 1)) == pytest.approx(0.2)


@pytest.mark.parametrize("part", ["vlate_3", "iavg_g16", "tsettled_1"])
def test_clocked_run_missing_a_reading_fails(part):
    lines = [line for line in clocked_log().splitlines() if not line.startswith(f"{part} ")]
    with pytest.raises(pga.BenchError, match=part):
        pga.judge_clocked("\n".join(lines))


# Held output through the non-overlap

PAIRS = pga.gain_pairs()


@pytest.mark.parametrize("gain", [1, 64])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("which", [0, 1])
def test_hold_move_just_past_the_limit_fails(gain, sign, which):
    # The larger move sits in the gain's first or second period, the other one moves less
    # and the other way
    big, small = PAIRS[gain][which], PAIRS[gain][1 - which]
    moves = {big: sign * 0.401, small: -sign * 0.2}
    print(f"gain {gain}: periods {big} and {small} move {moves[big]:+.3f} and "
          f"{moves[small]:+.3f} mV")
    with pytest.raises(pga.BenchError, match=f"gain {gain}: the held output moves"):
        pga.judge_gain(gain_log(moves=moves))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("which", [0, 1])
def test_hold_move_just_within_the_limit_passes(sign, which):
    big, small = PAIRS[16][which], PAIRS[16][1 - which]
    lines = pga.judge_gain(gain_log(moves={big: sign * 0.399, small: -sign * 0.2}))
    assert figures(lines, "hold_move_mv_g16") == pytest.approx([sign * 0.399], abs=1e-4)


def test_hold_check_at_the_limit():
    pga.check_hold(1, 0.4)
    pga.check_hold(1, -0.4)
    with pytest.raises(pga.BenchError):
        pga.check_hold(1, 0.40001)
    with pytest.raises(pga.BenchError):
        pga.check_hold(1, -0.40001)


def test_hold_move_of_the_old_plate_timing_fails():
    # The input plates returned to vref on phi2's fall and moved the output by 150 mV
    with pytest.raises(pga.BenchError, match="gain 1"):
        pga.judge_clocked(clocked_log(moves={PAIRS[1][1]: 150.0}))


# Distortion

def test_sine_gives_thd_at_both_gains():
    lines = pga.judge_sine(sine_log())
    print("\n".join(lines))
    assert len(figures(lines, "thd_dbc")) == 2
    assert figures(lines, "fund_v_g64") == pytest.approx([0.4], rel=1e-5)
    assert max(figures(lines, "thd_dbc")) < -100


@pytest.mark.parametrize("level, past", [(-59.9, True), (-60.1, False)])
def test_second_harmonic_just_past_sixty_dbc_at_gain_64(level, past):
    [value] = figures(pga.judge_sine(sine_log({64: {2: level}})), "thd_dbc_g64")
    print(f"HD2 of {level} dBc reads THD {value:.3f} dBc")
    assert value == pytest.approx(level, abs=0.01)
    assert (value > -60.0) is past


@pytest.mark.parametrize("second, third", [(-70.0, -66.0), (-66.0, -70.0)])
def test_unequal_harmonics_in_either_order(second, third):
    lines = pga.judge_sine(sine_log({1: {2: second, 3: third}}))
    assert figures(lines, "hd2_dbc_g1") == pytest.approx([second], abs=0.01)
    assert figures(lines, "hd3_dbc_g1") == pytest.approx([third], abs=0.01)


def test_sine_off_its_amplitude_fails():
    with pytest.raises(pga.BenchError, match="fundamental"):
        pga.judge_sine(sine_log(amplitude=0.37))


def test_missing_or_shifted_sine_sample_fails():
    with pytest.raises(pga.BenchError, match="sinehold_g64_7"):
        pga.judge_sine(sine_log(skip=("sinehold_g64_7",)))
    with pytest.raises(pga.BenchError, match="sinein_g1_1 "):
        pga.judge_sine(sine_log(vin_shift=3e-6))


def test_garbled_sine_sample_fails():
    text = replaced(sine_log(), "sinehold_g1_3", "sinehold_g1_3 = 0.9x")
    with pytest.raises(pga.BenchError):
        pga.judge_sine(text)
