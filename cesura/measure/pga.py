"""Gain error, settling and supply current of the amplifier's benches."""

import math
import re

from cesura.measure import finite_figure, run_post, thd
from cesura.pga import clocks

LINE = re.compile(r"^\s*([a-z]+(?:_g?\d+)+)\s*=\s*(\S+)(?:\s+(?:at|from)\s*=.*)?\s*$")
VIN_TOLERANCE = 2e-6

# The quantizer samples the held output, so both readings of a gain must agree within a
# quarter of the 9-bit step over the 0.8 V swing
HOLD_MOVE_LIMIT_MV = 0.4

# Accept a step that the output offset moves by up to half the swing, because the offset
# stored in phi1 shifts the start and the end of the step
STEP_RANGE = (0.5 * clocks.SWING, 1.5 * clocks.SWING)


class BenchError(Exception):
    """The bench output cannot be judged."""


def parse_values(text, names):
    """Return {name: value} of the named raw values, each printed exactly once."""
    wanted = set(names)
    prefixes = tuple(sorted({re.sub(r"\d+$", "", name) for name in names}))
    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith(prefixes) or "=" not in stripped:
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"unreadable line: {stripped}")
        name, number = match.groups()
        if name not in wanted:
            raise BenchError(f"unexpected value {name}")
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = finite_figure(number, line, BenchError)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing[:4])}")
    return values


# Gain

def gain_names(schedule=clocks.GAIN_SCHEDULE):
    return [f"{kind}_{k}" for k in range(1, len(schedule) + 1)
            for kind in ("vhold", "vlate", "vin")]


def gain_pairs(schedule=clocks.GAIN_SCHEDULE):
    """Return {gain: (k of the high output, k of the low output)}, counted from 1."""
    pairs = {}
    for k, period in enumerate(schedule, start=1):
        pairs.setdefault(period.gain, {})
        if period.sign in pairs[period.gain]:
            raise BenchError(f"gain {period.gain} held twice with sign {period.sign}")
        pairs[period.gain][period.sign] = k
    for gain, signs in pairs.items():
        if set(signs) != {1, -1}:
            raise BenchError(f"gain {gain} is held with one sign only")
    return {gain: (signs[1], signs[-1]) for gain, signs in pairs.items()}


def slope_error_pct(gain, vin_high, vin_low, out_high, out_low):
    """Return the slope of the held output against -gain, as an error in percent."""
    if vin_high == vin_low:
        raise BenchError(f"gain {gain}: both inputs at {vin_high} V")
    slope = (out_high - out_low) / (vin_high - vin_low)
    return slope, (slope / -gain - 1) * 100


def hold_move_mv(values, periods):
    """Return the move of the held output from phi2's fall to phi1's rise, the largest of periods."""
    moves = [(values[f"vlate_{k}"] - values[f"vhold_{k}"]) * 1e3 for k in periods]
    return max(moves, key=abs)


def check_hold(gain, move, limit=HOLD_MOVE_LIMIT_MV):
    """Refuse a held output that moves by more than limit (mV) before phi1 rises."""
    if abs(move) > limit:
        raise BenchError(f"gain {gain}: the held output moves {move:+.4f} mV between its two "
                         f"readings, more than {limit:g} mV")


def gain_lines(values, schedule=clocks.GAIN_SCHEDULE):
    """Return the figure lines of the gain steps from their raw values."""

    # Refuse a run whose inputs are not the schedule's
    for k, period in enumerate(schedule, start=1):
        if abs(values[f"vin_{k}"] - period.vin) > VIN_TOLERANCE:
            raise BenchError(f"vin_{k} = {values[f'vin_{k}']} V, not {period.vin:.7g} V")

    lines = []
    for gain, (high, low) in sorted(gain_pairs(schedule).items()):
        slope, error = slope_error_pct(gain, values[f"vin_{high}"], values[f"vin_{low}"],
                                       values[f"vhold_{high}"], values[f"vhold_{low}"])
        offset = ((values[f"vhold_{high}"] + values[f"vhold_{low}"]) / 2 - clocks.VREF) * 1e3
        move = hold_move_mv(values, (high, low))
        check_hold(gain, move)
        lines += [f"slope_g{gain} = {slope:.7g}", f"offset_mv_g{gain} = {offset:.4f}",
                  f"hold_move_mv_g{gain} = {move:.4f}",
                  f"error_pct_g{gain} = {error:.5f}", f"error_pct = {error:.5f}"]
    return lines


def judge_gain(text, schedule=clocks.GAIN_SCHEDULE):
    return gain_lines(parse_values(text, gain_names(schedule)), schedule)


# Settling

def settle_names(schedule=clocks.SETTLE_SCHEDULE):
    return [f"{kind}_{k}" for k in range(1, len(schedule) + 1)
            for kind in ("vstart", "vend", "tsettled")]


def settle_time_us(k, period, start, end, settled):
    """Return the settling time in us of period k from its phi2 edge."""
    step = end - start
    if not STEP_RANGE[0] <= abs(step) <= STEP_RANGE[1]:
        raise BenchError(f"period {k}: a step of {step * 1e3:.1f} mV is not full scale")
    if math.copysign(1, step) != period.sign:
        raise BenchError(f"period {k}: the output stepped {step * 1e3:+.1f} mV, "
                         f"against the sign of {period.sign:+d}")
    edge, hold = clocks.phi2_edge(k) * 1e-12, clocks.hold_time(k) * 1e-12
    if not edge < settled <= hold:
        raise BenchError(f"period {k}: settled at {settled:.6g} s, outside phi2 "
                         f"({edge:.6g} s to {hold:.6g} s)")
    return (settled - edge) * 1e6


def settle_lines(values, schedule=clocks.SETTLE_SCHEDULE):
    lines = []
    for k, period in enumerate(schedule, start=1):
        time = settle_time_us(k, period, values[f"vstart_{k}"], values[f"vend_{k}"],
                              values[f"tsettled_{k}"])
        side = "rise" if period.sign > 0 else "fall"
        step = (values[f"vend_{k}"] - values[f"vstart_{k}"]) * 1e3
        lines += [f"step_mv_{side} = {step:.3f}", f"settle_us_{side} = {time:.4f}",
                  f"settle_us = {time:.4f}"]
    return lines


def judge_settle(text, schedule=clocks.SETTLE_SCHEDULE):
    return settle_lines(parse_values(text, settle_names(schedule)), schedule)


# Supply current

def supply_names(windows=clocks.SUPPLY_WINDOWS):
    return [f"iavg_g{gain}" for gain in windows]


def supply_lines(values, windows=clocks.SUPPLY_WINDOWS):
    lines = []
    for gain in sorted(windows):
        current = -values[f"iavg_g{gain}"] * 1e6
        if current <= 0:
            raise BenchError(f"gain {gain}: {current:g} uA flows into vdd")
        lines += [f"idd_ua_g{gain} = {current:.4f}", f"idd_ua = {current:.4f}"]
    return lines


def judge_supply(text, windows=clocks.SUPPLY_WINDOWS):
    return supply_lines(parse_values(text, supply_names(windows)), windows)


# Distortion

def sine_names(gains=clocks.SINE_GAINS):
    return [f"{kind}_g{gain}_{j}" for gain in gains for j in range(1, clocks.SINE_SAMPLES + 1)
            for kind in ("sinehold", "sinein")]


def sine_lines(values, gains=clocks.SINE_GAINS):
    """Return the distortion lines of the sine analyses from their held outputs."""
    lines = []
    for gain in gains:
        held = []
        for j in range(1, clocks.SINE_SAMPLES + 1):
            expected = clocks.sine_vin(gain, j + 1)
            if abs(values[f"sinein_g{gain}_{j}"] - expected) > VIN_TOLERANCE:
                raise BenchError(f"sinein_g{gain}_{j} = {values[f'sinein_g{gain}_{j}']} V, "
                                 f"not {expected:.7g} V")
            held.append(values[f"sinehold_g{gain}_{j}"])
        try:
            found = thd.distortion(held)
        except thd.DistortionError as error:
            raise BenchError(f"gain {gain}: {error}") from None
        lines += [f"fund_v_g{gain} = {found['fund_v']:.6f}",
                  f"hd2_dbc_g{gain} = {found['hd2_dbc']:.3f}",
                  f"hd3_dbc_g{gain} = {found['hd3_dbc']:.3f}",
                  f"thd_dbc_g{gain} = {found['thd_dbc']:.3f}", f"thd_dbc = {found['thd_dbc']:.3f}"]
    return lines


def judge_sine(text, gains=clocks.SINE_GAINS):
    return sine_lines(parse_values(text, sine_names(gains)), gains)


# The clocked bench

def clocked_names():
    return gain_names() + supply_names() + settle_names() + sine_names()


def judge_clocked(text):
    """Return the figure lines of one clocked run, or raise BenchError."""
    values = parse_values(text, clocked_names())
    return (gain_lines(values) + supply_lines(values) + settle_lines(values)
            + sine_lines(values))


def main():
    return run_post("clocked", judge_clocked, BenchError)
