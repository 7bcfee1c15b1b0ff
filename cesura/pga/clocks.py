"""Clocks, enables and decks of the amplifier's transient benches."""

import argparse
import pathlib
import sys
from dataclasses import dataclass

from cesura.sizing.budget import NETWORKS

COMMAND = "python -m cesura.pga.clocks --out benches"

# Clock timing in picoseconds from the start of a period
PERIOD_PS = 62_500_000
EDGE_PS = 10_000
EDGE_POINTS = 5
NON_OVERLAP_PS = 50_000
PHI1_FALL_PS = 31_190_000
PHI2_RISE_PS = PHI1_FALL_PS + EDGE_PS + NON_OVERLAP_PS
PHI2_FALL_PS = PERIOD_PS - NON_OVERLAP_PS - EDGE_PS
SET_PS = 2_000_000
SETUP_PS = PHI1_FALL_PS - SET_PS - EDGE_PS
HOLD_PS = PHI2_FALL_PS

VREF = 0.9
SWING = 0.4
LOAD_PF = 2
GAINS = tuple(sorted(NETWORKS))
TOP_GAIN = max(GAINS)

PORTS = ("vdd", "vss", "vin", "vref", "vout", "ibias", "phi1", "phi2", "ein0", "ein1",
         "efb0", "efb1", "efb2", "efb3", "efb4")
ENABLE_PINS = ("ein0", "ein1", "efb0", "efb1", "efb2", "efb3", "efb4")
GROUP_PINS = {"ca": None, "cb": "ein0", "cc": "ein1", "cd": "ein1", "cf8": "efb0",
              "cf4": "efb1", "cf2": "efb2", "cf1a": "efb3", "cf1b": "efb4"}


# Print "Total analysis time (seconds) = ..." and "Total elapsed time (seconds) = ...". This
# ngspice build counts both on the wall clock, the second from its start, models included.
RUN_TIMES = "rusage time\nrusage totalcputime"


class ScheduleError(Exception):
    """A bench schedule that the amplifier's timing rules do not allow."""


@dataclass(frozen=True)
class Settings:
    gmin: float = 1e-15
    max_step: str = "5u"


SIGN_OFF = Settings()
FINE = Settings(gmin=1e-16, max_step="100n")

# The gain bench takes a 2 us largest step, because at 5 us the held outputs at gains 32 and
# 64 came out 0.13 mV above a run at 100 ns, an error made in phi1
GAIN_SIGN_OFF = Settings(max_step="2u")

# Put a time point every 500 ns in phi2 of the settle bench, because the settled time is
# interpolated between time points, and at 5 us it read 3.6 us to 5.7 us long
SETTLE_GRID_PS = 500_000


@dataclass(frozen=True)
class Period:
    """One clock period: the gain set in its phi1 and the held output it should give."""

    gain: int
    sign: int

    @property
    def vin(self):
        return VREF - self.sign * SWING / self.gain

    @property
    def ideal_out(self):
        return VREF + self.sign * SWING


def enables(gain):
    """Return {pin: level} of one gain from the library's input and feedback networks."""
    if gain not in NETWORKS:
        raise ScheduleError(f"no network for gain {gain}")
    inputs, feedback = NETWORKS[gain]
    levels = {pin: False for pin in ENABLE_PINS}
    for group in inputs + feedback:
        if group not in GROUP_PINS:
            raise ScheduleError(f"group {group} has no enable pin")
        if GROUP_PINS[group]:
            levels[GROUP_PINS[group]] = True
    if ("cc" in inputs) != ("cd" in inputs):
        raise ScheduleError(f"gain {gain} enables only one of CC and CD")
    if "ca" not in inputs:
        raise ScheduleError(f"gain {gain} leaves out CA, which has no enable")
    return levels


# Schedules of the three benches

GAIN_SCHEDULE = tuple(Period(g, sign) for g in GAINS for sign in (1, -1))
SETTLE_SCHEDULE = (Period(TOP_GAIN, 1), Period(TOP_GAIN, -1))
SUPPLY_SCHEDULE = (Period(TOP_GAIN, 1), Period(TOP_GAIN, -1), Period(1, 1))

# Periods over which the supply bench averages, counted from 1. The first period has no phi1
# rising edge, so it is not a whole period.
SUPPLY_WINDOWS = {TOP_GAIN: 2, 1: 3}


def period_start(k):
    """Return the start in ps of period k, counted from 1."""
    return (k - 1) * PERIOD_PS


def hold_time(k):
    return period_start(k) + HOLD_PS


def phi2_edge(k):
    return period_start(k) + PHI2_RISE_PS


# Waveforms

def ramp(start, low, high):
    """Return the points of one edge from low to high, EDGE_POINTS points over EDGE_PS."""
    steps = EDGE_POINTS - 1
    return [(start + EDGE_PS * i // steps, (low, high, i, steps)) for i in range(EDGE_POINTS)]


def clock_points(periods, phase):
    """Return the (ps, level) points of phi1 or phi2 over a number of periods.

    phi1 is high at time zero, so that the operating point is solved with the reset closed.
    """
    points = []
    for k in range(1, periods + 1):
        start = period_start(k)
        if phase == 1:
            if k == 1:
                points.append((0, (1, 1, 0, 1)))
            else:
                points += ramp(start, 0, 1)
            points += ramp(start + PHI1_FALL_PS, 1, 0)
        else:
            if k == 1:
                points.append((0, (0, 0, 0, 1)))
            points += ramp(start + PHI2_RISE_PS, 0, 1)
            points += ramp(start + PHI2_FALL_PS, 1, 0)
    return points


def level_points(values):
    """Return the points of a signal that takes one value a period and changes SET_PS into phi1."""
    points = [(0, (values[0], values[0], 0, 1))]
    for k in range(2, len(values) + 1):
        before, after = values[k - 2], values[k - 1]
        if after != before:
            points += ramp(period_start(k) + SET_PS, before, after)
    return points


def check_schedule(schedule):
    """Require every enable change to fall inside phi1 with the set-up time before phi1 falls."""
    if not schedule:
        raise ScheduleError("an empty schedule")
    for period in schedule:
        if period.sign not in (1, -1):
            raise ScheduleError(f"sign {period.sign} is not ±1")
        enables(period.gain)
    if not 0 < SET_PS < SET_PS + EDGE_PS < PHI1_FALL_PS:
        raise ScheduleError("enables change outside phi1")
    if SETUP_PS <= 0 or PHI2_RISE_PS - PHI1_FALL_PS - EDGE_PS != NON_OVERLAP_PS:
        raise ScheduleError("the clocks overlap or leave no set-up time")


def number(ps):
    """Return a time in ps as an ngspice number in microseconds."""
    whole, part = divmod(ps, 1_000_000)
    return f"{whole}.{part:06d}".rstrip("0").rstrip(".") + "u"


def clock_level(low, high, i, steps):
    """Return a logic level on the way from low to high as a deck expression of vdd."""
    fraction = (low * (steps - i) + high * i) / steps
    if fraction == 0:
        return "0"
    if fraction == 1:
        return "{vdd}"
    return f"{{{fraction:g}*vdd}}"


def analog_level(low, high, i, steps):
    return f"{(low * (steps - i) + high * i) / steps:.9g}"


def pwl_source(name, node, points, level):
    """Return the lines of a PWL source, a few points a line."""
    words = [f"{number(t)} {level(*value)}" for t, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for i in range(0, len(words), 4):
        lines.append("+ " + " ".join(words[i:i + 4]))
    lines[-1] += ")"
    return lines


def sources(schedule):
    """Return the clock, enable and input sources of a schedule."""
    check_schedule(schedule)
    periods = len(schedule)
    lines = ["* clocks"]
    lines += pwl_source("Vphi1", "phi1", clock_points(periods, 1), clock_level)
    lines += pwl_source("Vphi2", "phi2", clock_points(periods, 2), clock_level)
    lines += ["", "* enables"]
    for pin in ENABLE_PINS:
        values = [int(enables(p.gain)[pin]) for p in schedule]
        lines += pwl_source(f"V{pin}", pin, level_points(values), clock_level)
    lines += ["", "* input"]
    lines += pwl_source("Vin", "vin", level_points([p.vin for p in schedule]), analog_level)
    return lines


# Decks

def header(name, about, command, settings, schedule, notes):
    periods = len(schedule)
    lines = [f"* {name}: {about}",
             f"* Generated by cesura.pga.clocks ({command}); do not edit.",
             ""]
    lines += [f"* {line}" for line in notes]
    lines += [
        f"* Clocks at 16 kHz: phi1 high from 0 to {number(PHI1_FALL_PS)}, phi2 from "
        f"{number(PHI2_RISE_PS)} to {number(PHI2_FALL_PS)},",
        f"* {EDGE_PS // 1000} ns edges of {EDGE_POINTS} points, {NON_OVERLAP_PS // 1000} ns "
        f"non-overlap. Enables and vin change {number(SET_PS)} into phi1,",
        f"* {number(SETUP_PS)} before phi1 falls. phi1 is high at time zero, so the",
        "* operating point is solved with the reset closed.",
        f".option gmin={settings.gmin:g} method=gear",
        f".param vref = {VREF:g}",
        "Vdd vdd 0 {vdd}",
        "Vref vref 0 {vref}",
        "Ibias vdd ibias 1u",
        f"Cload vout 0 {LOAD_PF}p",
        "Xdut " + " ".join(PORTS[:1]) + " 0 " + " ".join(PORTS[2:]) + " cesura_pga",
        "",
    ]
    lines += sources(schedule)
    lines += ["", ".control", f"tran 1u {number(periods * PERIOD_PS)} 0 {settings.max_step}"]
    return lines


def grid_source(schedule, step=SETTLE_GRID_PS):
    """Return a source of no load whose PWL points put a time point every step in each phi2."""
    points = [(0, (0, 0, 0, 1))]
    for k in range(1, len(schedule) + 1):
        t, level = phi2_edge(k) + EDGE_PS, 0
        while t <= hold_time(k):
            points.append((t, (level, level, 0, 1)))
            t, level = t + step, 1 - level
    return ["", "* time grid in phi2"] + pwl_source("Vgrid", "grid", points, analog_level) + \
        ["Rgrid grid 0 1meg"]


def gain_deck(settings=GAIN_SIGN_OFF, command=COMMAND):
    notes = ["Two periods a gain, with vin = vref - 0.4 V / G and vref + 0.4 V / G, from",
             "gain 1 to 64. The held output and vin are read where phi2 starts to fall.",
             "The largest step is 2 us, because at 5 us the held outputs at gains 32 and 64",
             "came out 0.13 mV above those of a run at 100 ns."]
    lines = header("gain", "held output of cesura_pga at every gain, for the slope against -G",
                   command, settings, GAIN_SCHEDULE, notes)
    for k in range(1, len(GAIN_SCHEDULE) + 1):
        at = number(hold_time(k))
        lines.append(f"meas tran vhold_{k} find v(vout) at={at}")
        lines.append(f"meas tran vin_{k} find v(vin) at={at}")
    return lines + [RUN_TIMES, ".endc", ".end", ""]


def settle_deck(settings=SIGN_OFF, command=COMMAND):
    notes = [f"Two periods at gain {TOP_GAIN} with full-scale inputs of either sign. The",
             "settled time is the last time the output enters a band of 0.1 % of its step",
             "around its value where phi2 starts to fall. A source of no load puts a time",
             "point every 500 ns in phi2, because the time is interpolated between points."]
    lines = header("settle", f"settling of cesura_pga at gain {TOP_GAIN} into {LOAD_PF} pF",
                   command, settings, SETTLE_SCHEDULE, notes)
    control = lines.index(".control")
    lines[control - 1:control - 1] = grid_source(SETTLE_SCHEDULE)
    for k in range(1, len(SETTLE_SCHEDULE) + 1):
        edge, end = number(phi2_edge(k)), number(hold_time(k))
        lines += [f"meas tran vstart_{k} find v(vout) at={edge}",
                  f"meas tran vend_{k} find v(vout) at={end}",
                  f"let band_{k} = 1e-3 * abs(vend_{k} - vstart_{k})",
                  f"let error_{k} = abs(v(vout) - vend_{k})",
                  f"meas tran tsettled_{k} when error_{k}=$&band_{k} fall=last "
                  f"from={edge} to={end}"]
    return lines + [RUN_TIMES, ".endc", ".end", ""]


def supply_deck(settings=SIGN_OFF, command=COMMAND):
    notes = [f"Two periods at gain {TOP_GAIN} with outputs of either sign, then one at gain 1.",
             "The vdd current, the 1 uA bias included, is averaged over the second",
             "period and over the third, each a whole period from the rise of phi1."]
    lines = header("supply", "average vdd current of cesura_pga at 16 kHz",
                   command, settings, SUPPLY_SCHEDULE, notes)
    for gain, k in SUPPLY_WINDOWS.items():
        lines.append(f"meas tran iavg_g{gain} avg i(vdd) from={number(period_start(k))} "
                     f"to={number(period_start(k + 1))}")
    return lines + [RUN_TIMES, ".endc", ".end", ""]


DECKS = {"gain": gain_deck, "settle": settle_deck, "supply": supply_deck}


def write(folder, settings=None, command=COMMAND):
    """Write the three decks, each with its own sign-off settings unless settings is given."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, deck in DECKS.items():
        path = folder / f"{name}.sp"
        text = deck(command=command) if settings is None else deck(settings, command)
        path.write_text("\n".join(text))
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the amplifier's transient decks.")
    parser.add_argument("--out", default="benches")
    parser.add_argument("--fine", action="store_true",
                        help="gmin 1e-16 S and a 100 ns largest step, for the settings check")
    args = parser.parse_args(argv)
    settings = FINE if args.fine else None
    command = f"python -m cesura.pga.clocks --out {args.out}" + (" --fine" if args.fine else "")
    try:
        write(args.out, settings, command)
    except (OSError, ScheduleError) as error:
        print(f"clocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
