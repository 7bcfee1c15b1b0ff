"""Output offset under the port clock and the earlier gain clock"""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass

from cesura import characterise
from cesura.characterise import CharacterisationError
from cesura.measure import finite_figure, run_timed
from cesura.measure import pga as measure
from cesura.pga import cputime, review
from cesura.pga.characterise_ota import deck_hash
from cesura.pga.clocks import (EDGE_POINTS, EDGE_PS, HOLD_PS, PERIOD_PS, PHI1_FALL_PS,
                               PHI2_FALL_PS, PHI2_RISE_PS, SET_PS, SWING, VREF, Period,
                               analog_level, clock_level, clock_points, enables, level_points,
                               number, pwl_source)
from cesura.pga.offsets import TARGET_MV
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
PENDING = pathlib.Path("signoff/pending")
DESIGN = "pga"
OUT = "doc/offset_study.rst"
CORES = os.cpu_count() or 2

GAINS = tuple(sorted(budget.NETWORKS))
GAIN = 16
LOAD_PF = 2
MAX_STEP = "2u"
VIN_TOLERANCE = 2e-6
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
FAMILIES = ("vout_", "vin_", "vreset_", "offset_mv_")
OFFSET_NAMES = tuple(f"offset_mv_g{gain}" for gain in GAINS)

# Largest difference allowed between the clocked bench's printed offset and the intercept
# of its held outputs, which it prints to 0.1 uV
AGREEMENT_MV = 1e-3

TT = "tt"
FF = "ff_1v98_n40c"
CORNERS = (TT, FF)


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


def clock(edge_ps, non_overlap_ps, phi1_fall_ps=PHI1_FALL_PS, period_ps=PERIOD_PS):
    """Return a clock built as the port's is, read where phi2 starts to fall.

    phi2 rises an edge and the non-overlap after phi1 falls, and falls as long before the
    period ends.
    """
    phi2_fall_ps = period_ps - non_overlap_ps - edge_ps
    return Timing(edge_ps, phi1_fall_ps, phi1_fall_ps + edge_ps + non_overlap_ps, phi2_fall_ps,
                  phi2_fall_ps, period_ps, "1u")


def with_edges(base, edge_ps):
    return clock(edge_ps, base.non_overlap_ps, base.phi1_fall_ps, base.stop_ps)


def with_non_overlap(base, non_overlap_ps):
    return clock(base.edge_ps, non_overlap_ps, base.phi1_fall_ps, base.stop_ps)


def ns(ps):
    return f"{ps / 1000:g} ns"


def clock_label(timing):
    return f"{ns(timing.edge_ps)}, {ns(timing.non_overlap_ps)}"


PORT = Timing(EDGE_PS, PHI1_FALL_PS, PHI2_RISE_PS, PHI2_FALL_PS, HOLD_PS, PERIOD_PS, "1u")

# Keep the gain bench's clock of commit c0aacc4 here, because the clock generator no longer
# gives it
EARLIER = Timing(10_000, 31_190_000, 31_250_000, 62_440_000, 62_440_000, 62_500_000, "1u")

# Offset at gain 16 that the gain bench read with that clock, in this study's runs at c0aacc4
EARLIER_GAIN_BENCH_MV = {TT: 14.11, FF: 25.94}

WIDE_NON_OVERLAP_PS = 250_000
PORT_WIDE = with_non_overlap(PORT, WIDE_NON_OVERLAP_PS)
EARLIER_WIDE = with_non_overlap(EARLIER, WIDE_NON_OVERLAP_PS)


@dataclass(frozen=True)
class Variant:
    """One study deck: its clocks and, for each gain, its analyses as chains of periods.

    A period is (sign, tag): sign 0 holds vin at vref, and ±1 is the clocked bench's period
    whose output is vref ± 0.4 V. A tagged period is read where the timing reads it. A variant
    with one timing a chain selects that chain's clocks in each analysis.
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
SWEEP = tuple(with_edges(PORT, edge * 1000) for edge in SWEEP_EDGES_NS)
VARIANTS = (
    Variant("first_port", "first period with the port clock", (PORT,), FIRST),
    Variant("first_port_wide",
            f"first period with the port clock's edges and {ns(WIDE_NON_OVERLAP_PS)} non-overlap",
            (PORT_WIDE,), FIRST),
    Variant("first_earlier_wide",
            f"first period with the earlier clock's edges and {ns(WIDE_NON_OVERLAP_PS)} "
            f"non-overlap", (EARLIER_WIDE,), FIRST),
    Variant("first_earlier", "first period with the earlier gain bench's clock", (EARLIER,),
            FIRST),
    Variant("edge_sweep",
            f"first period with the port clock's phi1 and non-overlap and edges of "
            f"{SWEEP_EDGES_NS[0]} to {SWEEP_EDGES_NS[-1]} ns", SWEEP,
            tuple(((0, f"{edge}ns"),) for edge in SWEEP_EDGES_NS)),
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

# Benches of the sign-off run beside the study as its end points
REFERENCE_BENCHES = ("reset_offset", "clocked")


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


logic_level = clock_level
input_level = analog_level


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
    try:
        characterise.check_header(text, characterise.expected_run(corners, corner, []), log)
    except CharacterisationError as error:
        raise StudyError(str(error)) from None
    return log, text


def read_variant(folder, variant, corner):
    log, text = read_log(folder, f"offset_{variant.name}", corner)
    try:
        return offsets(variant, parse_figures(text, names(variant))), log, text
    except StudyError as error:
        raise StudyError(f"{log}: {error}") from None


def read_reset_offset(folder, corner):
    """Return {gain: mV} of the reset-offset bench, with its log."""
    log, text = read_log(folder, "reset_offset", corner)
    try:
        values = review.parse_log(text)
    except CharacterisationError as error:
        raise StudyError(f"{log}: {error}") from None
    return {gain: values[f"offset_mv_g{gain}"] for gain in GAINS}, log, text


def clocked_offsets(post_text, run_text):
    """Return {gain: mV} that the clocked bench's post script printed.

    Each must agree with the intercept of the two held outputs in the run's own log.
    """
    printed = parse_figures(post_text, OFFSET_NAMES)
    try:
        raw = measure.parse_values(run_text, measure.gain_names())
        pairs = measure.gain_pairs()
    except measure.BenchError as error:
        raise StudyError(str(error)) from None
    found = {}
    for gain in GAINS:
        if gain not in pairs:
            raise StudyError(f"the clocked bench holds no pair of outputs at gain {gain}")
        high, low = pairs[gain]
        again = intercept_mv([(1, raw[f"vhold_{high}"]), (-1, raw[f"vhold_{low}"])])
        offset = printed[f"offset_mv_g{gain}"]
        if abs(again - offset) > AGREEMENT_MV:
            raise StudyError(f"gain {gain} offset {offset} mV printed, the intercept of its "
                             f"held outputs {again:.4f} mV")
        found[gain] = offset
    return found


def read_clocked(folder, corner):
    """Return {gain: mV} of the clocked bench, with its log."""
    log, text = read_log(folder, "clocked", corner)
    post = log.parent / "post.log"
    if not post.is_file():
        raise StudyError(f"no post log {post}")
    try:
        return clocked_offsets(post.read_text(), text), log, text
    except StudyError as error:
        raise StudyError(f"{log.parent}: {error}") from None


# Runs

ROW_LINE = re.compile(r"^row (\S+), (.*)$")
UNPRINTED = re.compile(r"^not measured: .*\bno line '\w+ = number' was printed")


def excused_rows(output, pending_text, design=DESIGN):
    """Return the rows that a failed signoff sim owes only to figures its benches do not print.

    Such a row must be on the pending list for the schematic. Any other row that is not met,
    or an output without such a row, fails.
    """
    listed = {line.split()[0] for line in pending_text.splitlines()
              if line.strip() and not line.lstrip().startswith("#")}
    rows, problems = [], []
    for line in output.splitlines():
        match = ROW_LINE.match(line.strip())
        if not match or match.group(2).startswith("met"):
            continue
        name, status = match.groups()
        if UNPRINTED.match(status) and f"{design}:spec:{name}/schematic" in listed:
            rows.append(name)
        else:
            problems.append(line.strip())
    if problems:
        raise StudyError("signoff sim: " + "; ".join(problems))
    if not rows:
        raise StudyError("signoff sim failed without a row to put it down to")
    return rows


def signoff_sim(config, benches, out, corner, cores):
    """Run signoff sim on the schematic at one corner.

    Return its wall and CPU seconds and the rows that its failed exit was put down to.
    """
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--corner", corner,
               "--samples", "0", "-j", str(min(cores, len(benches))), "--out", str(out)]
    print(" ".join(command), flush=True)
    start, before = time.monotonic(), os.times()
    result = subprocess.run(command, capture_output=True, text=True)
    after = os.times()
    wall = time.monotonic() - start
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)

    # Accept a failed exit that pending, unprinted rows alone explain
    rows = []
    if result.returncode != 0:
        try:
            rows = excused_rows(result.stdout, PENDING.read_text())
        except StudyError as error:
            raise StudyError(f"{' '.join(command)} failed ({error}):\n"
                             f"{result.stdout}{result.stderr}") from None
        print(f"  exit {result.returncode} from rows not measured and pending: "
              f"{', '.join(rows)}", flush=True)
    return wall, cpu, rows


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


def run_corner(corner, cores, simulate):
    """Run, or read, the study's decks and the two sign-off benches at one corner."""
    out, reference = RUNS / corner, REFERENCE / corner
    timing = {}
    if simulate:
        benches = [f"offset_{variant.name}" for variant in VARIANTS]
        timing["study"] = signoff_sim(STUDY_CONFIG, benches, out, corner, cores)
        timing["reference"] = signoff_sim(CONFIG, REFERENCE_BENCHES, reference, corner, cores)

    # Read the study's decks
    figures, runs, logs = {}, {}, {}
    for variant in VARIANTS:
        table, log, text = read_variant(out, variant, corner)
        for column, values in columns(variant.name, table).items():
            figures[column] = values
            runs[column] = log.parent
        logs[f"offset_{variant.name}"] = (log, text)

    # Read the two benches
    for bench, read in (("reset_offset", read_reset_offset), ("clocked", read_clocked)):
        values, log, text = read(reference, corner)
        figures[bench] = values
        runs[bench] = log.parent
        logs[bench] = (log, text)

    seconds = run_seconds(logs)
    for bench, spent in sorted(seconds.items()):
        print(f"  {corner} {bench}: {spent:.1f} s elapsed in ngspice", flush=True)
    for name, (wall, cpu, _) in timing.items():
        print(f"  {corner} {name} runs: wall {wall:.1f} s, CPU {cpu:.1f} s", flush=True)
    row = ", ".join(f"{column} {values[GAIN]:+.3f}" for column, values in figures.items())
    print(f"  {corner} gain {GAIN}: {row} mV", flush=True)
    return {"figures": figures, "runs": {c: str(path) for c, path in runs.items()},
            "seconds": seconds,
            "timing": {name: {"wall_s": wall, "cpu_s": cpu, "excused_rows": rows}
                       for name, (wall, cpu, rows) in timing.items()}}


# Page

FIRST_COLUMNS = (("reset_offset", "Reset-offset bench"), ("first_port", "Port clock"),
                 ("first_port_wide", clock_label(PORT_WIDE)),
                 ("first_earlier_wide", clock_label(EARLIER_WIDE)),
                 ("first_earlier", "Earlier clock"))
CHAIN_COLUMNS = (("steady_p1", "Period 1"), ("steady_p2", "Period 2"), ("steady_p3", "Period 3"),
                 ("history_after_high", "After +0.4 V"), ("history_after_low", "After -0.4 V"),
                 ("intercept", "Intercept"), ("clocked", "Clocked bench"))
SWEEP_COLUMNS = tuple((f"edge_sweep_{edge}ns", f"{edge} ns") for edge in SWEEP_EDGES_NS)
LABELS = dict(FIRST_COLUMNS + CHAIN_COLUMNS + SWEEP_COLUMNS)

# Clocks of the first-period decks, by column
CLOCKS = (("first_port", PORT), ("first_port_wide", PORT_WIDE),
          ("first_earlier_wide", EARLIER_WIDE), ("first_earlier", EARLIER))


@dataclass(frozen=True)
class Cause:
    """One change between two columns; causes of one kind change the same thing."""

    kind: str
    change: str
    setting: str
    start: str
    end: str

    def text(self):
        return f"{self.change}, {self.setting}" if self.setting else self.change


EDGES = f"{ns(EARLIER.edge_ps)} edges in place of {ns(PORT.edge_ps)}"
WIDE = f"{ns(WIDE_NON_OVERLAP_PS)} non-overlap in place of {ns(PORT.non_overlap_ps)}"
CAUSES = (
    Cause("deck", "the study's deck, with its own print step and end, in place of the "
          "reset-offset bench", "", "reset_offset", "first_port"),
    Cause("edges", EDGES, f"with {ns(PORT.non_overlap_ps)} non-overlap", "first_port",
          "first_earlier"),
    Cause("edges", EDGES, f"with {ns(WIDE_NON_OVERLAP_PS)} non-overlap", "first_port_wide",
          "first_earlier_wide"),
    Cause("non-overlap", WIDE, f"with {ns(PORT.edge_ps)} edges", "first_port", "first_port_wide"),
    Cause("non-overlap", WIDE, f"with {ns(EARLIER.edge_ps)} edges", "first_earlier",
          "first_earlier_wide"),
    Cause("chain", "the same first period in a three-period analysis", "", "first_port",
          "steady_p1"),
    Cause("period", "period 3 in place of period 1", "", "steady_p1", "steady_p3"),
    Cause("history", "a period before that held vref + 0.4 V in place of vref", "", "steady_p2",
          "history_after_high"),
    Cause("history", "a period before that held vref - 0.4 V in place of vref", "", "steady_p2",
          "history_after_low"),
    Cause("intercept", "the intercept of two signed outputs in place of vin = vref", "",
          "steady_p3", "intercept"),
    Cause("bench", "the clocked bench's chain, with another gain in the period before", "",
          "intercept", "clocked"),
)

# Columns held to the design target, with their names in the page
TARGET_COLUMNS = (("first_earlier", "the earlier clock's first period"),
                  ("reset_offset", "the reset-offset bench"), ("clocked", "the clocked bench"))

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


def column(figures, name):
    if name not in figures:
        raise StudyError(f"no run gives column {name}")
    return figures[name]


def gain_table(figures, columns):
    """Return the lines of a table of the offset at every gain, one column a run."""
    rows = [[str(gain)] + [signed(column(figures, name)[gain], 2) for name, _ in columns]
            for gain in GAINS]
    return grid(["Gain"] + [label for _, label in columns], rows) + [""]


def causes(figures, gain=GAIN):
    """Return [(cause, mV)] of every cause at one gain."""
    return [(cause, column(figures, cause.end)[gain] - column(figures, cause.start)[gain])
            for cause in CAUSES]


def largest_cause(found):
    """Return the kind of the cause of largest magnitude, the first of equals."""
    return max(found, key=lambda item: abs(item[1]))[0].kind


def sweep_twins(figures):
    """Return the largest difference between a sweep column and a deck of the same clock."""
    differences = []
    for edge, timing in zip(SWEEP_EDGES_NS, SWEEP):
        for name, twin in CLOCKS:
            if twin == timing:
                differences += [abs(column(figures, f"edge_sweep_{edge}ns")[gain]
                                    - column(figures, name)[gain]) for gain in GAINS]
    return max(differences) if differences else None


def rises(values):
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def findings(figures, corner, gain=GAIN):
    """Return the paragraph that states what the runs at one corner show at one gain."""
    reset, clocked = column(figures, "reset_offset")[gain], column(figures, "clocked")[gain]
    text = (f"At {CORNER_TITLES[corner]} and gain {gain} the reset-offset bench reads "
            f"{signed(reset, 2)} mV and the clocked bench {signed(clocked, 2)} mV, "
            f"{signed(clocked - reset, 3)} mV apart. The first period reads "
            f"{signed(column(figures, 'first_port')[gain], 2)} mV with the port clock and "
            f"{signed(column(figures, 'first_earlier')[gain], 2)} mV with the earlier clock.")

    # Name the largest kind of change, then bound the rest
    found = causes(figures, gain)
    kind = largest_cause(found)
    same = [(cause, delta) for cause, delta in found if cause.kind == kind]
    others = [abs(delta) for cause, delta in found if cause.kind != kind]
    amounts = " and ".join(f"{signed(delta, 3)} mV {cause.setting}".rstrip()
                           for cause, delta in same)
    text += (f" Of the causes below, {same[0][0].change} moves the offset most, by {amounts}, "
             f"and no change of another kind moves it by more than {max(others):.3f} mV.")

    sweep = [column(figures, name)[gain] for name, _ in SWEEP_COLUMNS]
    edges = ", ".join(map(str, SWEEP_EDGES_NS[:-1])) + f" and {SWEEP_EDGES_NS[-1]} ns"
    values = ", ".join(signed(value, 2) for value in sweep[:-1]) + f" and {signed(sweep[-1], 2)}"
    trend = "rises" if rises(sweep) else "does not rise"
    text += (f" With edges of {edges} on the port clock's phi1 and non-overlap, the offset is "
             f"{values} mV, which {trend} with every slower edge.")
    twins = sweep_twins(figures)
    if twins is not None:
        text += (f" The sweep's columns read up to {twins:.2f} mV from the decks of one clock "
                 f"source that repeat their clocks, so differences of that size are not "
                 f"resolved by these runs.")
    return paragraph(text)


def worst(values):
    """Return the value of largest magnitude, the first of equals."""
    return max(values, key=abs)


def target_note(data):
    """Return a note on the columns whose offset is beyond the design target, or nothing."""
    over = []
    for name, label in TARGET_COLUMNS:
        for corner in CORNERS:
            value = worst(column(data["corners"][corner]["figures"], name).values())
            if abs(value) > TARGET_MV:
                over.append(f"{label} reaches {signed(value, 2)} mV at {CORNER_TITLES[corner]}")
    if not over:
        return []
    return [paragraph(f"Note that {' and '.join(over)}, beyond the ±{TARGET_MV:g} mV design "
                      f"target."), ""]


def variant_columns(variant):
    """Return the table columns that one variant's run fills, as columns() names them."""
    tags = [tag for tag, sign in variant.tags() if sign == 0]
    tags += ["intercept"] if any(sign for _, sign in variant.tags()) else []
    return [variant.name] if len(tags) == 1 else [f"{variant.name}_{tag}" for tag in tags]


def column_bench(name):
    """Return the bench whose run made a column."""
    if name in REFERENCE_BENCHES:
        return name
    for variant in VARIANTS:
        if name in variant_columns(variant):
            return f"offset_{variant.name}"
    raise StudyError(f"no bench makes column {name}")


def us(ps):
    return f"{ps / 1e6:g}"


def clocks_table():
    rows = [[LABELS[name], ns(timing.edge_ps), ns(timing.non_overlap_ps),
             us(timing.phi1_fall_ps), us(timing.phi2_rise_ps), us(timing.phi2_fall_ps)]
            for name, timing in CLOCKS]
    return grid(["Clock", "Edges", "Non-overlap", "phi1 falls (µs)", "phi2 rises (µs)",
                 "phi2 falls (µs)"], rows)


def runs_table(data):
    """Return the lines of the table that names the run of each column."""
    filled = {}
    for name, label in LABELS.items():
        filled.setdefault(column_bench(name), []).append(label)
    rows = [[f"offset_{variant.name}", ", ".join(filled[f"offset_{variant.name}"]),
             variant.about, data["decks"][variant.name]] for variant in VARIANTS]
    rows += [[bench, ", ".join(filled[bench]), f"the sign-off's {bench} bench",
              data["references"][bench]] for bench in REFERENCE_BENCHES]
    return grid(["Bench", "Columns", "Runs", "Deck sha256"], rows)


def earlier_bench(data):
    """Return the paragraph on the earlier gain bench and this study's deck of its clock."""
    now = {corner: column(data["corners"][corner]["figures"], "first_earlier")[GAIN]
           for corner in CORNERS}
    return paragraph(
        f"The gain bench before the clocked bench ran the earlier clock, with "
        f"{ns(EARLIER.edge_ps)} edges, and read {signed(EARLIER_GAIN_BENCH_MV[TT], 2)} mV at "
        f"{CORNER_TITLES[TT]} and {signed(EARLIER_GAIN_BENCH_MV[FF], 2)} mV at "
        f"{CORNER_TITLES[FF]} at gain {GAIN}, in this study's runs at commit c0aacc4. The "
        f"study's deck of that clock (offset_first_earlier) now reads {signed(now[TT], 2)} and "
        f"{signed(now[FF], 2)} mV. The reset-offset bench ran {ns(PORT.edge_ps)} edges and read "
        f"less, and the study found that the edge rate alone explained the difference. The "
        f"port clock was therefore given {ns(PORT.edge_ps)} edges, and both benches now run "
        f"at it.")


def excused_note(data):
    """Return the sentence on rows that a reference run failed on and the study accepted."""
    found = {}
    for corner in CORNERS:
        for run in data["corners"][corner].get("timing", {}).values():
            for row in run["excused_rows"]:
                found.setdefault(row, []).append(CORNER_TITLES[corner])
    if not found:
        return ""
    rows = " and ".join(f"the {row} row at {' and '.join(corners)}"
                        for row, corners in found.items())
    return (f" The ``signoff sim`` command exits with a failure for {rows}, because the "
            f"clocked bench does not "
            f"print its figure yet and the row is on the pending list. The study accepts a "
            f"failed exit for such a row and for nothing else.")


def page(data):
    """Return the generated page."""
    title = "Output offset and the clock edge"
    lines = [f".. Generated by cesura.pga.offset_study ({data['run']}); do not edit.",
             "",
             title,
             "=" * len(title),
             "",
             paragraph("The reset of cesura_pga closes in phi1 and opens when phi1 falls, and "
                       "the charge that it leaves on the summing node moves the held output by "
                       "-Q/Cf in phi2. With vin at vref, the held output's distance from vref is "
                       "the amplifier's output offset. A slower phi1 edge leaves more of the "
                       "reset's charge on the summing node, so the offset rises with the edge "
                       f"time. The port clock's edges are {ns(PORT.edge_ps)}, which the port "
                       "states as the slowest edge that it takes, and every bench runs at the "
                       "port clock. Your clock must therefore have edges of "
                       f"{ns(PORT.edge_ps)} or shorter."),
             "",
             paragraph("The reset-offset bench reads the offset in the first period from the "
                       "operating point. The clocked bench reads it as the mean of two held "
                       "outputs at vin = vref -/+ 0.4 V/G in a chain of periods. The boost "
                       "capacitor carries the last held output into the next phi1, so runs "
                       "that follow a period at vref + 0.4 V or vref - 0.4 V show whether that "
                       "history moves the offset. The runs on this "
                       "page compare the two benches, take the port clock into the earlier gain "
                       "bench's clock a step at a time, and sweep the edge time, so you can see "
                       "which change moves the offset. The clocks of the first-period runs are:"),
             ""]
    lines += clocks_table() + [""]
    lines += [paragraph(f"Every clock has a period of {us(PERIOD_PS)} µs, {EDGE_POINTS} points "
                        f"an edge, and phi1 high at time zero. The two clocks of "
                        f"{ns(WIDE_NON_OVERLAP_PS)} widen the non-overlap at both ends of phi2."),
              ""]
    lines += [earlier_bench(data), ""]
    for corner in CORNERS:
        lines += [findings(data["corners"][corner]["figures"], corner), ""]
    lines += target_note(data)

    lines += ["Runs", "----", "",
              paragraph(f"Every figure comes from one ngspice run a bench and corner on the "
                        f"schematic of cesura_pga (netlist sha256 {data['netlist']}), at "
                        f"{TT} and {FF}, started by ``{data['run']}``. The study's decks run as "
                        f"``signoff sim {STUDY_CONFIG} BENCH... --schematic --corner CORNER "
                        f"--samples 0`` into {RUNS}/CORNER, and the sign-off's reset_offset and "
                        f"clocked benches run as ``signoff sim {CONFIG} reset_offset clocked`` "
                        f"with the same options into {REFERENCE}/CORNER. Each study deck holds "
                        f"one analysis for each gain and chain of periods, sets gmin to 1e-15 S "
                        f"with gear integration and takes a {MAX_STEP[:-1]} µs largest step, as "
                        f"the benches do. Each held output is read where phi2 starts to fall. "
                        f"The clocked bench's offset is the figure that its post script prints, "
                        f"and it must agree with the intercept of the held outputs in the run's "
                        f"log within {AGREEMENT_MV * 1000:g} µV.{excused_note(data)} The table "
                        f"names the bench that fills each column of the tables below."),
              ""]
    lines += runs_table(data) + [""]

    for corner in CORNERS:
        figures = data["corners"][corner]["figures"]
        title = f"Offset at {CORNER_TITLES[corner]}"
        lines += [title, "-" * len(title), "",
                  "Output offset in mV, first period from the operating point:", ""]
        lines += gain_table(figures, FIRST_COLUMNS)
        lines += ["Output offset in mV, periods in a chain with the port clock:", ""]
        lines += gain_table(figures, CHAIN_COLUMNS)
        lines += ["Output offset in mV, first period with the port clock's phi1 and "
                  "non-overlap and other edges:", ""]
        lines += gain_table(figures, SWEEP_COLUMNS)

    title = f"Causes at gain {GAIN}"
    lines += [title, "-" * len(title), "",
              paragraph("Each row changes one thing between two runs and gives the change of "
                        "the offset."),
              ""]
    rows = []
    for corner in CORNERS:
        for cause, delta in causes(data["corners"][corner]["figures"]):
            rows.append([CORNER_TITLES[corner], cause.text(), LABELS[cause.start],
                         LABELS[cause.end], signed(delta, 3)])
    lines += grid(["Corner", "Change", "From", "To", "Offset change (mV)"], rows)
    return "\n".join(lines) + "\n"


def validate(config):
    """Fail unless signoff reads the study's configuration."""
    run_timed(["signoff", "validate", str(config)], StudyError)


def study(out=OUT, cores=CORES, simulate=True):
    """Write the decks, run them and the two benches at tt and ff_1v98_n40c, and write the page."""
    command = f"python -m cesura.pga.offset_study --out {out}"
    decks = write_decks(command=command)
    STUDY_CONFIG.write_text(study_config(CONFIG.read_text(), decks, command))
    print(f"wrote {STUDY_CONFIG}", flush=True)
    if simulate:
        validate(STUDY_CONFIG)
    data = {"run": command, "netlist": deck_hash(NETLIST),
            "decks": {name: deck_hash(path) for name, path in decks.items()},
            "references": {bench: deck_hash(f"benches/{bench}.sp") for bench in REFERENCE_BENCHES},
            "corners": {corner: run_corner(corner, cores, simulate) for corner in CORNERS}}
    record = STUDY / "offset_study.json"

    # Keep the timing and accepted exits of the runs that are read again
    before = json.loads(record.read_text()) if not simulate and record.is_file() else {}
    if all(before.get(key) == data[key] for key in ("netlist", "decks", "references")):
        for corner in CORNERS:
            data["corners"][corner]["timing"] = before["corners"][corner]["timing"]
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
        study(args.out, args.jobs, simulate=not args.no_sim)
    except (OSError, StudyError, CharacterisationError) as error:
        print(f"offset_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
