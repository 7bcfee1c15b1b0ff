"""Clocks, enables and decks of the amplifier's transient benches."""

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

from cesura.sizing.budget import NETWORKS

COMMAND = "python -m cesura.pga.clocks --out benches"

# The port clock in picoseconds from the start of a period. Edges are 2 ns, the slowest that
# the port takes: the reset leaves more charge on a slower phi1 edge, and 10 ns edges moved the
# output offset from +14.5 mV to +25.9 mV at ff, 1.98 V, -40 C.
PERIOD_PS = 62_500_000
EDGE_PS = 2_000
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
    """Simulator settings; a largest step of None leaves each analysis its own."""

    gmin: float = 1e-15
    max_step: str | None = None
    klu: bool = False


SIGN_OFF = Settings()
FINE = Settings(gmin=1e-16, max_step="100n")


@dataclass(frozen=True)
class Period:
    """One clock period: the gain set in its phi1 and the held output it should give.

    A fraction in place of the sign gives an output of that fraction of the swing.
    """

    gain: int
    sign: float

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


# Schedules of the gain and settling analyses

GAIN_SCHEDULE = tuple(Period(g, sign) for g in GAINS for sign in (1, -1))
SETTLE_SCHEDULE = (Period(TOP_GAIN, 1), Period(TOP_GAIN, -1))

# The sine: 1 kHz, so one input period is 16 clock periods, read after one warm-up period
SINE_HZ = 1000
SINE_GAINS = (1, TOP_GAIN)
SINE_SAMPLES = 1_000_000_000_000 // SINE_HZ // PERIOD_PS
SINE_PERIODS = 1 + SINE_SAMPLES


def sine_schedule(gain):
    """Return the periods of one sine analysis: vin at vref, the sine added by its own source."""
    return tuple(Period(gain, 0) for _ in range(SINE_PERIODS))


def sine_vin(gain, k):
    """Return vin at the held-output time of period k of a sine analysis."""
    t = hold_time(k) * 1e-12
    return VREF + SWING / gain * math.sin(2 * math.pi * SINE_HZ * t)


def static_schedule(gain=TOP_GAIN):
    """Return periods at DC inputs equal to the sine's held-output samples, for the transfer curve."""
    return tuple(Period(gain, -math.sin(2 * math.pi * SINE_HZ * hold_time(k) * 1e-12))
                 for k in range(2, SINE_PERIODS + 1))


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
        if not -1 <= period.sign <= 1:
            raise ScheduleError(f"sign {period.sign} is not within ±1")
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


# Decks

@dataclass(frozen=True)
class Analysis:
    """One transient analysis of a deck: its schedule, largest time step and phi2 time grid."""

    name: str
    schedule: tuple
    max_step: str
    grid: bool = False
    sine: int = 0


# The clocked bench reads the models once for all its analyses. The gain steps take a 2 us
# largest step, because at 5 us the held outputs at gains 32 and 64 came out 0.13 mV above a
# run at 100 ns, an error made in phi1. The settling step takes 1 us and a time point every
# 500 ns in phi2, because the settled time is interpolated between time points: at 5 us alone
# it read 3.6 us to 5.7 us long, and at 500 ns alone 0.8 us short of a run at 100 ns.
CLOCKED = (Analysis("gain", GAIN_SCHEDULE, "2u"), Analysis("settle", SETTLE_SCHEDULE, "1u", grid=True),
           *(Analysis(f"sine_g{gain}", sine_schedule(gain), "2u", sine=gain)
             for gain in SINE_GAINS))

SETTLE_GRID_PS = 500_000

# Read the held output a second time this long before phi1 rises
LATE_PS = 1_000


def late_time(k):
    return period_start(k + 1) - LATE_PS


def supply_windows(schedule=GAIN_SCHEDULE):
    """Return {gain: k} of the period over which each gain's current is averaged.

    The window is a whole period from phi1's rise whose period before held the same gain,
    so no enable changes inside it.
    """
    windows = {}
    for k in range(2, len(schedule) + 1):
        gain = schedule[k - 1].gain
        if schedule[k - 2].gain == gain and gain not in windows:
            windows[gain] = k
    missing = sorted({p.gain for p in schedule} - set(windows))
    if missing:
        raise ScheduleError(f"no whole period of the same gain twice for {missing}")
    return windows


SUPPLY_WINDOWS = supply_windows()


def grid_points(schedule, step=SETTLE_GRID_PS):
    """Return the points of a source of no load that put a time point every step in each phi2."""
    points = [(0, (0, 0, 0, 1))]
    for k in range(1, len(schedule) + 1):
        t, level = phi2_edge(k) + EDGE_PS, 0
        while t <= hold_time(k):
            points.append((t, (level, level, 0, 1)))
            t, level = t + step, 1 - level
    return points


def unit_sources(schedule, grid=False):
    """Return {source: (node, points, level)} of the clocks, enables and input of a schedule.

    The input's sine source is left out; alter_sine sets it.
    """
    check_schedule(schedule)
    periods = len(schedule)
    found = {"Vphi1u": ("phi1u", clock_points(periods, 1), analog_level),
             "Vphi2u": ("phi2u", clock_points(periods, 2), analog_level)}
    for pin in ENABLE_PINS:
        values = [int(enables(p.gain)[pin]) for p in schedule]
        found[f"V{pin}u"] = (f"{pin}u", level_points(values), analog_level)
    found["Vin"] = ("vin", level_points([p.vin for p in schedule]), analog_level)
    found["Vgrid"] = ("grid", grid_points(schedule) if grid else [(0, (0, 0, 0, 1))],
                      analog_level)
    return found


def alter_sine(gain=0):
    """Return a control line that gives the sine source in series with vin its amplitude."""
    amplitude = SWING / gain if gain else 0
    return [f"alter @vsine[sin] = [ 0 {amplitude:.9g} {SINE_HZ} 0 0 0 ]"]


def alter_lines(name, points, level):
    """Return a control line that gives a PWL source new points."""
    words = " ".join(f"{t * 1e-12:.12g} {level(*value)}" for t, value in points)
    return [f"alter @{name.lower()}[pwl] = [ {words} ]"]


def scaled_pins():
    """Return the lines that drive each clock and enable pin from its 0-to-1 source at vdd."""
    lines = [f"E{pin} {pin} 0 {pin}u 0 {{vdd}}" for pin in ("phi1", "phi2") + ENABLE_PINS]
    return ["", "* logic levels at vdd"] + lines


def header(name, about, command, settings, notes):
    lines = [f"* {name}: {about}",
             f"* Generated by cesura.pga.clocks ({command}); do not edit.",
             ""]
    lines += [f"* {line}" for line in notes]
    lines += [
        f"* Port clock at 16 kHz: phi1 high from 0 to {number(PHI1_FALL_PS)}, phi2 from "
        f"{number(PHI2_RISE_PS)} to {number(PHI2_FALL_PS)},",
        f"* {EDGE_PS // 1000} ns edges of {EDGE_POINTS} points, {NON_OVERLAP_PS // 1000} ns "
        f"non-overlap. Enables and vin change {number(SET_PS)} into phi1,",
        f"* {number(SETUP_PS)} before phi1 falls. phi1 is high at time zero, so the",
        "* operating point is solved with the reset closed.",
        f".option gmin={settings.gmin:g} method=gear" + (" klu" if settings.klu else ""),
        f".param vref = {VREF:g}",
        "Vdd vdd 0 {vdd}",
        "Vref vref 0 {vref}",
        "Ibias vdd ibias 1u",
        f"Cload vout 0 {LOAD_PF}p",
        "Xdut " + " ".join(PORTS[:1]) + " 0 " + " ".join(PORTS[2:]) + " cesura_pga",
    ]
    return lines


def gain_measures(schedule):
    lines = []
    windows = supply_windows(schedule)
    for k in range(1, len(schedule) + 1):
        at = number(hold_time(k))
        lines += [f"meas tran vhold_{k} find v(vout) at={at}",
                  f"meas tran vlate_{k} find v(vout) at={number(late_time(k))}",
                  f"meas tran vin_{k} find v(vin) at={at}"]
    for gain, k in windows.items():
        lines.append(f"meas tran iavg_g{gain} avg i(vdd) from={number(period_start(k))} "
                     f"to={number(period_start(k + 1))}")
    return lines


def settle_measures(schedule):
    lines = []
    for k in range(1, len(schedule) + 1):
        edge, end = number(phi2_edge(k)), number(hold_time(k))
        lines += [f"meas tran vstart_{k} find v(vout) at={edge}",
                  f"meas tran vend_{k} find v(vout) at={end}",
                  f"let band_{k} = 1e-3 * abs(vend_{k} - vstart_{k})",
                  f"let error_{k} = abs(v(vout) - vend_{k})",
                  f"meas tran tsettled_{k} when error_{k}=$&band_{k} fall=last "
                  f"from={edge} to={end}"]
    return lines


def sine_measures(schedule):
    return held_measures_named("sine", f"_g{schedule[0].gain}_", schedule, 2)


def static_measures(schedule):
    return held_measures_named("static", "_", schedule, 1)


def held_measures_named(kind, tag, schedule, first):
    """Return measures named KINDhold_TAGj and KINDin_TAGj, j counted from 1 at period first."""
    lines = []
    for k in range(first, len(schedule) + 1):
        at = number(hold_time(k))
        j = k - first + 1
        lines += [f"meas tran {kind}hold{tag}{j} find v(vout) at={at}",
                  f"meas tran {kind}in{tag}{j} find v(vin) at={at}"]
    return lines


MEASURES = {"gain": gain_measures, "settle": settle_measures, "static": static_measures}
MEASURES.update({f"sine_g{gain}": sine_measures for gain in SINE_GAINS})


def clocked_deck(settings=None, command=COMMAND, analyses=CLOCKED):
    """Return the lines of the clocked bench: one deck, one model read, several analyses."""
    settings = settings or SIGN_OFF
    notes = ["Gain steps: two periods a gain from 1 to 64, with vin = vref - 0.4 V / G and",
             "vref + 0.4 V / G. The held output is read where phi2 starts to fall and again",
             f"{LATE_PS // 1000} ns before phi1 rises, and the vdd current, the 1 uA bias "
             "included, is",
             "averaged over the second period of each gain, a whole period from phi1's rise.",
             f"Settling step: two periods at gain {TOP_GAIN} with full-scale inputs of either "
             "sign. The",
             "settled time is the last time the output enters a band of 0.1 % of its step",
             "around its value where phi2 starts to fall. A source of no load puts a time",
             "point every 500 ns in phi2, because the time is interpolated between points.",
             f"Sine: {SINE_PERIODS} periods at each of gains "
             f"{' and '.join(map(str, SINE_GAINS))} with a {SINE_HZ} Hz sine of 0.4 V / G on vin,",
             "from a source in series with the input's; the held outputs of the last "
             f"{SINE_SAMPLES} are one",
             "whole input period.",
             "Each analysis gives the 0-to-1 sources its own schedule by alter."]
    lines = header("clocked", "gain error, THD, settling and supply current of cesura_pga at "
                   "16 kHz",
                   command, settings, notes)
    first = unit_sources(analyses[0].schedule, analyses[0].grid)
    for group, names in (("clocks", ("Vphi1u", "Vphi2u")),
                         ("enables", tuple(f"V{pin}u" for pin in ENABLE_PINS)),
                         ("input", ("Vin",)), ("time grid in phi2", ("Vgrid",))):
        lines += ["", f"* {group}"]
        for name in names:
            node, points, level = first[name]
            lines += pwl_source(name, node, points, level)
    lines[lines.index("Vin vin 0 pwl(")] = "Vin vin vsine pwl("
    lines += ["Vsine vsine 0 sin(0 0 1k)", "Rgrid grid 0 1meg"] + scaled_pins()
    lines += ["", ".control"]
    for n, analysis in enumerate(analyses):
        stop = number(len(analysis.schedule) * PERIOD_PS)
        step = settings.max_step or analysis.max_step
        if n:
            for name, (node, points, level) in unit_sources(analysis.schedule,
                                                             analysis.grid).items():
                lines += alter_lines(name, points, level)
            lines += alter_sine(analysis.sine)
        lines += [f"* {analysis.name}", f"tran 1u {stop} 0 {step}"]
        lines += MEASURES[analysis.name](analysis.schedule)
    return lines + [RUN_TIMES, ".endc", ".end", ""]


# Reset offset

OFFSET_READ_PS = 100_000


def reset_offset_deck(settings=None, command=COMMAND):
    """Return the lines of the reset-offset bench: each gain's first period with vin at vref."""
    settings = settings or SIGN_OFF
    notes = ["One period a gain with vin at vref, each from its own operating point with",
             "phi1 high. The output is read 100 ns before phi1 falls (the offset that the",
             "reset stores) and where phi2 starts to fall; the enables are DC levels of vdd",
             "set before each run."]
    lines = header("reset_offset", "output offset of cesura_pga at every gain with vin at vref, "
                   "from the reset switch's charge", command, settings, notes)
    lines[lines.index("Ibias vdd ibias 1u") + 1:lines.index("Ibias vdd ibias 1u") + 1] = \
        ["Vin vin 0 {vref}"]
    lines += ["", "* clocks"]
    lines += pwl_source("Vphi1u", "phi1u", clock_points(1, 1), analog_level)
    lines += pwl_source("Vphi2u", "phi2u", clock_points(1, 2), analog_level)
    lines += ["", "* enables, scaled from vdd"]
    first = enables(GAINS[0])
    lines += [f"E{pin} {pin} 0 vdd 0 {int(first[pin])}" for pin in ENABLE_PINS]
    lines += [f"E{pin} {pin} 0 {pin}u 0 {{vdd}}" for pin in ("phi1", "phi2")]
    lines += ["", ".control"]
    stop = number(PERIOD_PS - NON_OVERLAP_PS)
    for gain in GAINS:
        step = settings.max_step or "2u"
        lines.append(f"* gain {gain}")
        lines += [f"alter e{pin.lower()} gain = {int(on)}" for pin, on in enables(gain).items()]
        lines += [f"tran 10n {stop} 0 {step}",
                  f"meas tran phi1_g{gain} find v(vout) at={number(PHI1_FALL_PS - OFFSET_READ_PS)}",
                  f"meas tran phi2_g{gain} find v(vout) at={number(HOLD_PS)}",
                  f"let offset_mv_g{gain} = (phi2_g{gain} - {VREF:g}) * 1000",
                  f"let step_mv_g{gain} = (phi2_g{gain} - phi1_g{gain}) * 1000",
                  f"print offset_mv_g{gain} step_mv_g{gain}"]
    return lines + [RUN_TIMES, ".endc", ".end", ""]


DECKS = {"clocked": clocked_deck, "reset_offset": reset_offset_deck}


def write(folder, settings=None, command=COMMAND):
    """Write the decks, each with its own sign-off settings unless settings is given."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, deck in DECKS.items():
        path = folder / f"{name}.sp"
        path.write_text("\n".join(deck(settings, command)))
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
