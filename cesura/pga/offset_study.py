"""Output offset under the two bench clocks"""

import argparse
import json
import os
import pathlib
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass

from cesura import characterise
from cesura.characterise import CharacterisationError
from cesura.measure import finite_figure, run_timed
from cesura.measure import pga as measure
from cesura.pga import cputime, review
from cesura.pga.characterise_ota import deck_hash
from cesura.pga.clocks import (EDGE_POINTS, EDGE_PS, NON_OVERLAP_PS, PERIOD_PS, PHI1_FALL_PS,
                               PHI2_FALL_PS, PHI2_RISE_PS, SET_PS, SWING, VREF, Period,
                               clock_points, enables, level_points, number, pwl_source)
from cesura.sizing import budget

COMMAND = "python -m cesura.pga.offset_study --out doc/offset_study.rst"
CONFIG = pathlib.Path("signoff/pga.toml")
LIMITS = "signoff/pga.limits.toml"
NETLIST = pathlib.Path("build/netlist/cesura_pga.spice")
STUDY = pathlib.Path("build/study/offset")
DECKS = STUDY / "decks"
STUDY_CONFIG = DECKS / "offset_study.toml"
RUNS = STUDY / "runs"
REFERENCE = STUDY / "reference"
OUT = "doc/offset_study.rst"
CORES = os.cpu_count() or 2

GAINS = tuple(sorted(budget.NETWORKS))
GAIN = 16
LOAD_PF = 2
MAX_STEP = "2u"
VIN_TOLERANCE = 2e-6
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
FAMILIES = ("vout_", "vin_", "vreset_", "offset_mv_")

TT = "tt"
FF = "ff_1v98_n40c"


class StudyError(Exception):
    """A study run that cannot be read or judged."""


@dataclass(frozen=True)
class Timing:
    """Clock timing of one period, in ps from its start."""

    edge_ps: int
    phi1_fall_ps: int
    phi2_rise_ps: int
    phi2_fall_ps: int
    read_ps: int
    stop_ps: int
    print_step: str

    @property
    def non_overlap_ps(self):
        return self.phi2_rise_ps - self.phi1_fall_ps - self.edge_ps


# The port clock, and the committed reset-offset deck's clock with its read time, end and print
# step
PORT = Timing(EDGE_PS, PHI1_FALL_PS, PHI2_RISE_PS, PHI2_FALL_PS, PHI2_FALL_PS, PERIOD_PS, "1u")
RESET = Timing(2_000, 30_000_000, 30_250_000, 62_000_000, 61_900_000, 61_950_000, "10n")


def port_split(edge_ps, non_overlap_ps):
    """Return the port clock with other edges and non-overlap, phi1 and the read unchanged."""
    return Timing(edge_ps, PHI1_FALL_PS, PHI1_FALL_PS + edge_ps + non_overlap_ps, PHI2_FALL_PS,
                  PHI2_FALL_PS, PERIOD_PS, "1u")


@dataclass(frozen=True)
class Variant:
    """One study deck: its clocks and, for each gain, its analyses as chains of periods.

    A period is (sign, tag): sign 0 holds vin at vref, and ±1 is the gain bench's period whose
    output is vref ± 0.4 V. A tagged period is read where the timing reads it. A variant with
    one timing a chain selects that chain's clocks in each analysis.
    """

    name: str
    about: str
    timings: tuple
    chains: tuple

    def tags(self):
        return [(tag, sign) for chain in self.chains for sign, tag in chain if tag]

    def timing(self, k):
        """Return the timing of chain k, counted from 1."""
        return self.timings[0] if len(self.timings) == 1 else self.timings[k - 1]


FIRST = (((0, "p1"),),)
SWEEP_EDGES_NS = (1, 2, 5, 10, 20)
VARIANTS = (
    Variant("first_reset",
            "first period with the committed reset-offset deck's clock", (RESET,), FIRST),
    Variant("first_reset_edges",
            "first period with 2 ns edges and 248 ns non-overlap on the port's phi1",
            (port_split(2_000, 248_000),), FIRST),
    Variant("first_edge_2ns",
            "first period with the port clock but 2 ns edges",
            (port_split(2_000, NON_OVERLAP_PS),), FIRST),
    Variant("first_gap_250ns",
            "first period with the port clock but 250 ns non-overlap",
            (port_split(EDGE_PS, 250_000),), FIRST),
    Variant("first_port",
            "first period with the port clock", (PORT,), FIRST),
    Variant("edge_sweep",
            "first period with the port clock and edges of 1 to 20 ns",
            tuple(port_split(ns * 1000, NON_OVERLAP_PS) for ns in SWEEP_EDGES_NS),
            tuple(((0, f"{ns}ns"),) for ns in SWEEP_EDGES_NS)),
    Variant("steady",
            "three periods at vin = vref with the port clock", (PORT,),
            (((0, "p1"), (0, "p2"), (0, "p3")),)),
    Variant("history",
            "a period with the output at vref + 0.4 V or vref - 0.4 V, then one at vin = vref",
            (PORT,), (((1, None), (0, "after_high")), ((-1, None), (0, "after_low")))),
    Variant("intercept",
            "a period at vin = vref, then vin = vref - 0.4 V/G and vref + 0.4 V/G", (PORT,),
            (((0, None), (1, "high"), (-1, "low")),)),
)
BY_NAME = {variant.name: variant for variant in VARIANTS}

# Variants run again at the corner of the largest offset
FF_VARIANTS = ("first_reset", "first_edge_2ns", "first_port", "edge_sweep", "steady",
               "intercept")

# Committed benches run beside the study as its end points
REFERENCE_BENCHES = ("reset_offset", "gain")


# Waveforms

def edge(start, low, high, edge_ps):
    """Return the EDGE_POINTS points of one edge from low to high over edge_ps."""
    steps = EDGE_POINTS - 1
    return [(start + edge_ps * i // steps, (low, high, i, steps)) for i in range(EDGE_POINTS)]


def single_period_clock(timing, phase):
    """Return the (ps, level) points of phi1 or phi2 over one period from the operating point."""
    if phase == 1:
        return [(0, (1, 1, 0, 1))] + edge(timing.phi1_fall_ps, 1, 0, timing.edge_ps)
    return ([(0, (0, 0, 0, 1))] + edge(timing.phi2_rise_ps, 0, 1, timing.edge_ps)
            + edge(timing.phi2_fall_ps, 1, 0, timing.edge_ps))


def clock_waves(timing, periods, phase):
    if timing == PORT:
        return clock_points(periods, phase)
    if periods != 1:
        raise StudyError("a clock other than the port's runs one period only")
    return single_period_clock(timing, phase)


def logic_level(low, high, i, steps):
    fraction = (low * (steps - i) + high * i) / steps
    if fraction == 0:
        return "0"
    if fraction == 1:
        return "{vdd}"
    return f"{{{fraction:g}*vdd}}"


def input_level(low, high, i, steps):
    return f"{(low * (steps - i) + high * i) / steps:.9g}"


# Decks

def scheduled_vin(gain, sign):
    return VREF if sign == 0 else Period(gain, sign).vin


def chain_length(variant):
    lengths = {len(chain) for chain in variant.chains}
    if len(lengths) != 1:
        raise StudyError(f"{variant.name}: chains of unequal length")
    return lengths.pop()


def names(variant):
    """Return the raw figures that a variant's deck prints."""
    return [f"{kind}_{tag}_g{gain}" for gain in GAINS for tag, _ in variant.tags()
            for kind in ("vreset", "vout", "vin")]


def series_sources(node, reference, name, count):
    """Return E sources in series from reference to node, one a chain, all off."""
    lines = []
    for k in range(1, count + 1):
        low = reference if k == 1 else f"{node}_sum{k - 1}"
        high = node if k == count else f"{node}_sum{k}"
        lines.append(f"E{name}{k} {high} {low} {name}{k} 0 0")
    return lines


def describe(timing):
    return [f"* phi1 falls at {number(timing.phi1_fall_ps)}, phi2 from "
            f"{number(timing.phi2_rise_ps)} to {number(timing.phi2_fall_ps)} of each period, "
            f"{timing.edge_ps / 1000:g} ns edges",
            f"* of {EDGE_POINTS} points, {timing.non_overlap_ps / 1000:g} ns non-overlap, read at "
            f"{number(timing.read_ps)}."]


def deck(variant, command=COMMAND):
    """Return the lines of one study deck."""
    periods, count = chain_length(variant), len(variant.chains)
    signed = any(sign for chain in variant.chains for sign, _ in chain)
    if len(variant.timings) not in (1, count):
        raise StudyError(f"{variant.name}: {len(variant.timings)} timings for {count} chains")
    if (signed or periods > 1) and set(variant.timings) != {PORT}:
        raise StudyError(f"{variant.name}: a chain of periods needs the port clock")
    lines = [f"* offset_{variant.name}: output offset of cesura_pga, {variant.about}",
             f"* Generated by cesura.pga.offset_study ({command}); do not edit.",
             ""]
    for timing in dict.fromkeys(variant.timings):
        lines += describe(timing)
    if periods > 1:
        lines.append(f"* {periods} periods of {number(PERIOD_PS)} an analysis; vin changes "
                     f"{number(SET_PS)} into phi1.")
    lines += ["* phi1 is high at time zero. The enables are DC levels scaled from vdd and set",
              "* before each analysis, so each gain starts from its own operating point in phi1.",
              ".option gmin=1e-15 method=gear",
              f".param vref = {VREF:g}",
              "Vdd vdd 0 {vdd}",
              "Vref vref 0 {vref}",
              "Ibias vdd ibias 1u",
              f"Cload vout 0 {LOAD_PF}p",
              "Xdut vdd 0 vin vref vout ibias phi1 phi2 ein0 ein1 efb0 efb1 efb2 efb3 efb4 "
              "cesura_pga",
              "",
              "* clocks"]
    if len(variant.timings) == 1:
        for phase in (1, 2):
            lines += pwl_source(f"Vphi{phase}", f"phi{phase}",
                                clock_waves(variant.timings[0], periods, phase), logic_level)
    else:
        # Drive each clock through sources in series, one a timing, and switch on one an analysis
        for phase in (1, 2):
            lines += series_sources(f"phi{phase}", "0", f"phi{phase}_", count)
            for k, timing in enumerate(variant.timings, start=1):
                lines += pwl_source(f"Vphi{phase}_{k}", f"phi{phase}_{k}",
                                    clock_waves(timing, periods, phase), logic_level)
    lines += ["", "* enables of gain 1"]
    lines += [f"E{pin} {pin} 0 vdd 0 {int(level)}" for pin, level in enables(1).items()]
    lines += ["", "* input"]
    if signed:
        # Scale a unit waveform a chain by 0.4 V / G, one chain at a time, to serve every gain
        lines += series_sources("vin", "vref", "unit", count)
        for k, chain in enumerate(variant.chains, start=1):
            lines += pwl_source(f"Vunit{k}", f"unit{k}",
                                level_points([-sign for sign, _ in chain]), input_level)
    else:
        lines += ["Vin vin 0 {vref}"]

    lines += ["", ".control"]
    for gain in GAINS:
        lines += ["", f"* gain {gain}"]
        lines += [f"alter e{pin} gain = {int(level)}" for pin, level in enables(gain).items()]
        for k, chain in enumerate(variant.chains, start=1):
            timing = variant.timing(k)
            lines += analysis_sources(variant, k, gain, signed)
            stop = timing.stop_ps if periods == 1 else periods * PERIOD_PS
            lines.append(f"tran {timing.print_step} {number(stop)} 0 {MAX_STEP}")
            for index, (sign, tag) in enumerate(chain):
                if not tag:
                    continue
                start = index * PERIOD_PS
                read = number(start + timing.read_ps)
                lines += [f"meas tran vreset_{tag}_g{gain} find v(vout) "
                          f"at={number(start + timing.phi1_fall_ps - 100_000)}",
                          f"meas tran vout_{tag}_g{gain} find v(vout) at={read}",
                          f"meas tran vin_{tag}_g{gain} find v(vin) at={read}"]
    lines += ["rusage time", "rusage totalcputime", ".endc", ".end", ""]
    return lines


def analysis_sources(variant, k, gain, signed):
    """Return the alters that switch on chain k's clocks and input at one gain."""
    count = len(variant.chains)
    lines = []
    if len(variant.timings) > 1:
        lines += [f"alter ephi{phase}_{j} gain = {int(j == k)}"
                  for phase in (1, 2) for j in range(1, count + 1)]
    if signed:
        lines += [f"alter eunit{j} gain = {SWING / gain if j == k else 0:.9g}"
                  for j in range(1, count + 1)]
    return lines


def write_decks(folder=DECKS, command=COMMAND):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for variant in VARIANTS:
        path = folder / f"offset_{variant.name}.sp"
        path.write_text("\n".join(deck(variant, command)))
        paths[variant.name] = path
        print(f"wrote {path}", flush=True)
    return paths


# Configuration

def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    raise StudyError(f"cannot write {value!r} into the study's configuration")


def study_config(text, decks, command=COMMAND):
    """Return a configuration with the sign-off's limits, library and spice, and decks alone."""
    base = tomllib.loads(text)
    if base.get("include") != LIMITS:
        raise StudyError(f"{CONFIG} does not include {LIMITS}")
    for section in ("library", "spice"):
        if section not in base:
            raise StudyError(f"{CONFIG} has no [{section}] section")
    lines = [f"# Generated by cesura.pga.offset_study ({command}); do not edit.",
             f"include = {toml_value(LIMITS)}"]
    for section in ("library", "spice"):
        lines += ["", f"[{section}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in base[section].items()]
    for name, path in decks.items():
        lines += ["", "[[bench]]", f"name = {toml_value('offset_' + name)}",
                  f"deck = {toml_value(str(path))}"]
    return "\n".join(lines) + "\n"


# Parsing

def parse_figures(text, wanted):
    """Return {name: value} of the wanted figures, each printed once as a finite number.

    A line that names a figure of the study's families but is not wanted fails too.
    """
    wanted = list(wanted)
    values = {}
    for line in text.splitlines():
        head = line.split("=")[0].strip()
        if "=" not in line or not head.startswith(FAMILIES):
            continue
        match = FIGURE.match(line)
        if not match:
            raise StudyError(f"unreadable line: {line.strip()}")
        name, number = match.groups()
        if name not in wanted:
            raise StudyError(f"unexpected figure: {line.strip()}")
        if name in values:
            raise StudyError(f"{name} printed twice")
        values[name] = finite_figure(number, line, StudyError)
    missing = [name for name in wanted if name not in values]
    if missing:
        raise StudyError(f"not printed: {', '.join(missing[:4])}")
    return values


def intercept_mv(held):
    """Return the offset in mV from [(sign, held output in V)] at vin = vref -/+ 0.4 V / G.

    The two inputs lie symmetric about vref, so the mean of the two outputs is the output at vref.
    """
    signs = sorted(sign for sign, _ in held)
    if signs != [-1, 1]:
        raise StudyError(f"the intercept needs one output of each sign, not signs {signs}")
    return (sum(volts for _, volts in held) / 2 - VREF) * 1e3


def offsets(variant, raw):
    """Return {gain: {column: offset in mV}} of one run, after checking its inputs."""
    signs = dict(variant.tags())
    table = {}
    for gain in GAINS:
        for tag, sign in signs.items():
            vin = raw[f"vin_{tag}_g{gain}"]
            expected = scheduled_vin(gain, sign)
            if abs(vin - expected) > VIN_TOLERANCE:
                raise StudyError(f"{variant.name}: vin_{tag}_g{gain} = {vin} V, "
                                 f"not {expected:.7g} V")
        row = {tag: (raw[f"vout_{tag}_g{gain}"] - VREF) * 1e3
               for tag, sign in signs.items() if sign == 0}
        if any(signs.values()):
            row["intercept"] = intercept_mv([(sign, raw[f"vout_{tag}_g{gain}"])
                                             for tag, sign in signs.items() if sign])
        table[gain] = row
    return table


def read_log(folder, bench, corner):
    log = pathlib.Path(folder) / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise StudyError(f"no run log {log}")
    text = log.read_text()
    corners = characterise.read_corners(LIMITS)
    characterise.check_header(text, characterise.expected_run(corners, corner, []), log)
    return log, text


def read_variant(folder, variant, corner):
    log, text = read_log(folder, f"offset_{variant.name}", corner)
    try:
        return offsets(variant, parse_figures(text, names(variant))), log, text
    except StudyError as error:
        raise StudyError(f"{log}: {error}") from None


def read_reference(folder, corner):
    """Return {bench: {gain: {"offset": mV}}} of the committed reset-offset and gain benches."""
    found, logs = {}, {}
    log, text = read_log(folder, "reset_offset", corner)
    values = review.parse_log(text)
    found["reset_offset"] = {g: {"offset": values[f"offset_mv_g{g}"]} for g in GAINS}
    logs["reset_offset"] = (log, text)
    log, text = read_log(folder, "gain", corner)
    try:
        lines = measure.judge_gain(text)
    except measure.BenchError as error:
        raise StudyError(f"{log}: {error}") from None
    values = parse_figures("\n".join(line for line in lines if line.startswith("offset_mv_")),
                           [f"offset_mv_g{g}" for g in GAINS])
    raw = measure.parse_values(text, measure.gain_names())
    for gain, (high, low) in measure.gain_pairs().items():
        again = intercept_mv([(1, raw[f"vhold_{high}"]), (-1, raw[f"vhold_{low}"])])
        if abs(again - values[f"offset_mv_g{gain}"]) > 1e-3:
            raise StudyError(f"{log}: gain {gain} offset {values[f'offset_mv_g{gain}']} mV, "
                             f"the intercept of its held outputs {again:.4f} mV")
    found["gain"] = {g: {"offset": values[f"offset_mv_g{g}"]} for g in GAINS}
    logs["gain"] = (log, text)
    return found, logs


# Runs

def signoff_sim(config, benches, out, corner, cores):
    """Run signoff sim on the schematic at one corner and return its wall and CPU seconds."""
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--corner", corner,
               "--samples", "0", "-j", str(min(cores, len(benches))), "--out", str(out)]
    return run_timed(command, StudyError)


def run_seconds(logs):
    """Return the elapsed seconds that each run's ngspice printed, by bench."""
    seconds = {}
    for bench, (log, text) in logs.items():
        try:
            seconds[bench] = cputime.read_seconds(text, log)[1]
        except cputime.TimingError as error:
            raise StudyError(str(error)) from None
    return seconds


def columns(name, table):
    """Return {column: {gain: mV}} of one variant's {gain: {tag: mV}}."""
    found = {}
    for gain, row in table.items():
        for tag, value in row.items():
            column = name if len(row) == 1 else f"{name}_{tag}"
            found.setdefault(column, {})[gain] = value
    return found


def corner_variants(corner):
    return [BY_NAME[name] for name in FF_VARIANTS] if corner == FF else list(VARIANTS)


def run_corner(corner, cores, simulate):
    """Run, or read, the study's decks and the two committed benches at one corner."""
    variants = corner_variants(corner)
    out, reference = RUNS / corner, REFERENCE / corner
    timing = {}
    if simulate:
        benches = [f"offset_{variant.name}" for variant in variants]
        timing["study"] = signoff_sim(STUDY_CONFIG, benches, out, corner, cores)
        timing["reference"] = signoff_sim(CONFIG, REFERENCE_BENCHES, reference, corner, cores)
    figures, runs, logs = {}, {}, {}
    for variant in variants:
        table, log, text = read_variant(out, variant, corner)
        for column, values in columns(variant.name, table).items():
            figures[column] = values
            runs[column] = log.parent
        logs[f"offset_{variant.name}"] = (log, text)
    try:
        found, reference_logs = read_reference(reference, corner)
    except CharacterisationError as error:
        raise StudyError(str(error)) from None
    for bench, table in found.items():
        figures[bench] = {gain: row["offset"] for gain, row in table.items()}
        runs[bench] = reference_logs[bench][0].parent
    # Time every run but the committed reset-offset deck, which prints no run time
    logs["gain"] = reference_logs["gain"]
    seconds = run_seconds(logs)
    for bench, spent in sorted(seconds.items()):
        print(f"  {corner} {bench}: {spent:.1f} s elapsed in ngspice", flush=True)
    for name, (wall, cpu) in timing.items():
        print(f"  {corner} {name} runs: wall {wall:.1f} s, CPU {cpu:.1f} s", flush=True)
    row = ", ".join(f"{column} {values[GAIN]:+.2f}" for column, values in figures.items())
    print(f"  {corner} gain {GAIN}: {row} mV", flush=True)
    return {"figures": figures, "runs": {c: str(path) for c, path in runs.items()},
            "seconds": seconds, "timing": {name: {"wall_s": wall, "cpu_s": cpu}
                                           for name, (wall, cpu) in timing.items()}}


# Page

FIRST_COLUMNS = (("reset_offset", "Reset-offset bench"), ("first_reset", "Reset-offset clock"),
                 ("first_reset_edges", "2 ns, 248 ns"), ("first_edge_2ns", "2 ns, 50 ns"),
                 ("first_gap_250ns", "10 ns, 250 ns"), ("first_port", "Port clock"))
CHAIN_COLUMNS = (("steady_p1", "Period 1"), ("steady_p2", "Period 2"), ("steady_p3", "Period 3"),
                 ("history_after_high", "After +0.4 V"), ("history_after_low", "After -0.4 V"),
                 ("intercept", "Intercept"), ("gain", "Gain bench"))
SWEEP_COLUMNS = tuple((f"edge_sweep_{ns}ns", f"{ns} ns") for ns in SWEEP_EDGES_NS)
LABELS = dict(FIRST_COLUMNS + CHAIN_COLUMNS + SWEEP_COLUMNS)

# Path from one bench to the other, each column with what changes from the one before
PATH = (("reset_offset", None),
        ("first_reset", "a 2 µs largest step in place of 5 µs"),
        ("first_reset_edges", "the port's phi1 length, print step and read time"),
        ("first_edge_2ns", "50 ns non-overlap in place of 248 ns"),
        ("first_port", "10 ns edges in place of 2 ns"),
        ("steady_p1", "the same first period in a three-period analysis"),
        ("steady_p3", "period 3 in place of period 1"),
        ("intercept", "the intercept of two signed outputs in place of vin = vref"),
        ("gain", "the gain bench's chain, with another gain in the period before"))

# Single-clock decks that the edge sweep repeats
SWEEP_TWINS = (("edge_sweep_2ns", "first_edge_2ns"), ("edge_sweep_10ns", "first_port"))

CORNER_TITLES = {TT: "tt", FF: "ff, 1.98 V, -40 °C"}
WIDTH = 88


def signed(value, digits):
    """Return a signed figure that never reads -0."""
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def paragraph(text):
    return textwrap.fill(text, WIDTH, break_on_hyphens=False, break_long_words=False)


def grid(header, rows):
    widths = [max(len(row[k]) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return out + [rule]


def gain_table(figures, columns):
    """Return the lines of a table of the offset at every gain, one column a run."""
    present = [(column, label) for column, label in columns if column in figures]
    if not present:
        return []
    rows = [[str(gain)] + [signed(figures[column][gain], 2) for column, _ in present]
            for gain in GAINS]
    return grid(["Gain"] + [label for _, label in present], rows) + [""]


def steps(figures, gain=GAIN):
    """Return [(change, from, to, mV)] along the path, over the columns that ran."""
    found, last, changes = [], None, []
    for column, change in PATH:
        if change:
            changes.append(change)
        if column not in figures:
            continue
        if last is not None:
            found.append((" and ".join(changes), last, column,
                          figures[column][gain] - figures[last][gain]))
        last, changes = column, []
    return found


def findings(figures, corner, gain=GAIN):
    """Return the paragraph that states what the runs at one corner show at one gain."""
    found = steps(figures, gain)
    total = figures["gain"][gain] - figures["reset_offset"][gain]
    change, _, _, largest = max(found, key=lambda step: abs(step[3]))
    rest = [abs(step[3]) for step in found if step[0] != change]
    text = (f"At {CORNER_TITLES[corner]} and gain {gain} the gain bench reads "
            f"{signed(figures['gain'][gain], 2)} mV and the reset-offset bench "
            f"{signed(figures['reset_offset'][gain], 2)} mV, {signed(total, 2)} mV apart. Of the "
            f"steps between them, the one to {change} moves the offset most, by "
            f"{signed(largest, 3)} mV, and none of the other {len(rest)} moves it by more than "
            f"{max(rest):.3f} mV.")
    if "first_gap_250ns" in figures and "first_reset_edges" in figures:
        edges = figures["first_gap_250ns"][gain] - figures["first_reset_edges"][gain]
        gap = figures["first_port"][gain] - figures["first_gap_250ns"][gain]
        text += (f" Taken in the other order, 10 ns edges move it by {signed(edges, 3)} mV with "
                 f"250 ns of non-overlap, and 50 ns of non-overlap then moves it by "
                 f"{signed(gap, 3)} mV.")
    if "history_after_high" in figures:
        history = [figures[f"history_after_{side}"][gain] - figures["steady_p2"][gain]
                   for side in ("high", "low")]
        text += (f" A period at vin = vref reads {signed(history[0], 3)} mV from period 2 of "
                 f"the three when the period before held the output at vref + 0.4 V, and "
                 f"{signed(history[1], 3)} mV when it held vref - 0.4 V.")
    sweep = [figures[column][gain] for column, _ in SWEEP_COLUMNS if column in figures]
    if len(sweep) == len(SWEEP_COLUMNS):
        twins = max(abs(figures[a][g] - figures[b][g]) for a, b in SWEEP_TWINS for g in GAINS
                    if a in figures and b in figures)
        text += (f" With the port clock and edges of "
                 f"{', '.join(map(str, SWEEP_EDGES_NS[:-1]))} and {SWEEP_EDGES_NS[-1]} ns, the "
                 f"offset is {', '.join(signed(value, 2) for value in sweep[:-1])} and "
                 f"{signed(sweep[-1], 2)} mV. The sweep's 2 ns and 10 ns columns read up to "
                 f"{twins:.2f} mV from the decks with one clock source that repeat those clocks, "
                 f"so differences of that size are not resolved by these runs.")
    return paragraph(text)


def target_note(data):
    """Return a note on the port clock's offsets beyond the design target, or nothing."""
    over = []
    for corner in (TT, FF):
        figures = data["corners"][corner]["figures"]
        worst = max(abs(value) for value in figures["gain"].values())
        if worst > review.TARGET_MV:
            over.append(f"{signed(worst, 2)} mV at {CORNER_TITLES[corner]}")
    if not over:
        return []
    return [paragraph(f"Note that with the port clock the gain bench's offset reaches "
                      f"{' and '.join(over)}, beyond the ±{review.TARGET_MV:g} mV design target "
                      f"that the reset-offset bench is held to."), ""]


def variant_columns(variant):
    """Return the table columns that one variant's run fills, as columns() names them."""
    tags = [tag for tag, sign in variant.tags() if sign == 0]
    tags += ["intercept"] if any(sign for _, sign in variant.tags()) else []
    return [variant.name] if len(tags) == 1 else [f"{variant.name}_{tag}" for tag in tags]


def column_bench(column):
    """Return the bench whose run made a column."""
    if column in REFERENCE_BENCHES:
        return column
    for variant in VARIANTS:
        if column in variant_columns(variant):
            return f"offset_{variant.name}"
    raise StudyError(f"no bench makes column {column}")


def runs_table(data):
    """Return the lines of the table that names the run of each column."""
    filled = {}
    for column, label in LABELS.items():
        filled.setdefault(column_bench(column), []).append(label)
    rows = []
    for variant in VARIANTS:
        bench = f"offset_{variant.name}"
        ran = [corner for corner in (TT, FF) if variant in corner_variants(corner)]
        rows.append([bench, ", ".join(filled[bench]), variant.about, data["decks"][variant.name],
                     ", ".join(ran)])
    for bench in REFERENCE_BENCHES:
        rows.append([bench, ", ".join(filled[bench]), f"the committed {bench} bench",
                     data["references"][bench], f"{TT}, {FF}"])
    return grid(["Bench", "Columns", "Runs", "Deck sha256", "Corners"], rows)


def page(data):
    """Return the generated page."""
    lines = [f".. Generated by cesura.pga.offset_study ({data['run']}); do not edit.",
             "",
             "Output offset under the two bench clocks",
             "========================================",
             "",
             paragraph("The reset of cesura_pga closes in phi1 and opens when phi1 falls, and "
                       "the charge that it leaves on the summing node moves the held output by "
                       "-Q/Cf in phi2. With vin at vref, the held output's distance from vref is "
                       "the amplifier's output offset. The reset-offset bench reads it in the "
                       "first period from the operating point, with 2 ns clock edges and 248 ns "
                       "of non-overlap. The gain bench reads it as the mean of two held outputs "
                       "at vin = vref -/+ 0.4 V/G in a chain of periods with the port clock "
                       "(10 ns edges, 50 ns non-overlap). The runs on this page take one bench "
                       "into the other a step at a time, so you can see which step moves the "
                       "offset."),
             ""]
    for corner in (TT, FF):
        lines += [findings(data["corners"][corner]["figures"], corner), ""]
    lines += target_note(data)

    lines += ["Runs", "----", "",
              paragraph(f"Every figure comes from one ngspice run a bench and corner on the "
                        f"schematic of cesura_pga (netlist sha256 {data['netlist']}), started by "
                        f"``{data['run']}``. The study's decks run as ``signoff sim "
                        f"{STUDY_CONFIG} BENCH... --schematic --corner CORNER --samples 0`` into "
                        f"{RUNS}/CORNER, and the committed reset_offset and gain benches run as "
                        f"``signoff sim {CONFIG} reset_offset gain`` with the same options into "
                        f"{REFERENCE}/CORNER. Each study deck holds one analysis for each gain "
                        f"and chain of periods, sets gmin to 1e-15 S with gear integration and "
                        f"takes a {MAX_STEP[:-1]} µs largest step. Each held output is read where "
                        f"phi2 starts to fall, or at 61.9 µs with the reset-offset clock as in "
                        f"its bench. The table names the bench that fills each column of the "
                        f"tables below."),
              ""]
    lines += runs_table(data) + [""]

    for corner in (TT, FF):
        figures = data["corners"][corner]["figures"]
        title = f"Offset at {CORNER_TITLES[corner]}"
        lines += [title, "-" * len(title), "",
                  "Output offset in mV, first period from the operating point:", ""]
        lines += gain_table(figures, FIRST_COLUMNS)
        lines += ["Output offset in mV, periods in a chain with the port clock:", ""]
        lines += gain_table(figures, CHAIN_COLUMNS)
        lines += ["Output offset in mV, first period with the port clock and other edges:", ""]
        lines += gain_table(figures, SWEEP_COLUMNS)

    title = f"From one bench to the other at gain {GAIN}"
    lines += [title, "-" * len(title), "",
              paragraph("Each row changes one thing from the run above it. Fewer runs were "
                        "made at ff, so a row there takes in the changes of the rows that it "
                        "spans."),
              ""]
    rows = []
    for corner in (TT, FF):
        for change, start, end, delta in steps(data["corners"][corner]["figures"]):
            rows.append([CORNER_TITLES[corner], change, f"{LABELS[start]} to {LABELS[end]}",
                         signed(delta, 3)])
    lines += grid(["Corner", "Change", "Columns", "Offset change (mV)"], rows)
    return "\n".join(lines) + "\n"


def validate(config):
    """Fail unless signoff reads the study's configuration."""
    run_timed(["signoff", "validate", str(config)], StudyError)


def study(out=OUT, cores=CORES, simulate=True):
    """Write the decks, run them at tt and at the largest offset's corner, and write the page."""
    command = f"python -m cesura.pga.offset_study --out {out}"
    decks = write_decks(command=command)
    STUDY_CONFIG.write_text(study_config(CONFIG.read_text(), decks, command))
    print(f"wrote {STUDY_CONFIG}", flush=True)
    if simulate:
        validate(STUDY_CONFIG)
    data = {"run": command, "netlist": deck_hash(NETLIST),
            "decks": {name: deck_hash(path) for name, path in decks.items()},
            "references": {bench: deck_hash(f"benches/{bench}.sp") for bench in REFERENCE_BENCHES},
            "corners": {corner: run_corner(corner, cores, simulate) for corner in (TT, FF)}}
    record = STUDY / "offset_study.json"
    record.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {record}", flush=True)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page(data))
    print(f"wrote {out}", flush=True)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("-j", "--jobs", type=int, default=CORES)
    parser.add_argument("--no-sim", action="store_true",
                        help="read the runs already in build/study/offset")
    args = parser.parse_args(argv)
    try:
        data = study(args.out, args.jobs, simulate=not args.no_sim)
    except (OSError, StudyError, CharacterisationError) as error:
        print(f"offset_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
