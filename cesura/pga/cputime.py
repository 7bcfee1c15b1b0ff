"""Run time and run counts of the amplifier's benches."""

import argparse
import math
import pathlib
import re
import statistics
import sys
import tomllib

from cesura.pga import clocks

LINES = {"analysis": ("Total analysis time", re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")),
         "elapsed": ("Total elapsed time", re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$"))}

# Clock periods a run of each bench that signoff run reads
PERIODS = {"clocked": sum(len(analysis.schedule) for analysis in clocks.CLOCKED), "loop": 0}

# Cost of a clock period on an extracted netlist that a 2-core machine can carry
PERIOD_TARGET_S = 2.9

# The counts of a whole signoff run of the amplifier that a 2-core machine can carry: the
# clocked bench's 45 runs of 14 + 2 + 2 x 17 periods, the loop bench's 45 runs, and the
# faults with at most 3 x 45 runs of 720 periods in all
BUDGET = {"runs": 45 + 45 + 3 * 45, "periods": 45 * 50 + 720}

CONFIG = "signoff/pga.toml"
LIMITS = "signoff/pga.limits.toml"


class TimingError(Exception):
    """A run log without its timing lines, or counts that cannot be made."""


def read_seconds(text, where):
    """Return (analysis, elapsed) seconds of one ngspice log, each printed exactly once."""
    found = {"analysis": [], "elapsed": []}
    for line in text.splitlines():
        for name, (start, form) in LINES.items():
            if line.startswith(start):
                match = form.match(line)
                if not match:
                    raise TimingError(f"{where}: unreadable line: {line.strip()}")
                try:
                    value = float(match.group(1))
                except ValueError:
                    raise TimingError(f"{where}: unreadable line: {line.strip()}") from None
                if not math.isfinite(value) or value < 0:
                    raise TimingError(f"{where}: {line.strip()}")
                found[name].append(value)
    for name, values in found.items():
        if len(values) != 1:
            raise TimingError(f"{where}: {len(values)} lines of {name} time, expected one")
    return found["analysis"][0], found["elapsed"][0]


def bench_runs(folder, bench):
    """Return the run logs of one bench under a signoff output folder."""
    logs = sorted(pathlib.Path(folder).glob(f"**/spec/{bench}/*/run.log"))
    if not logs:
        raise TimingError(f"no run of {bench} under {folder}")
    return logs


def summarise(bench, times, periods):
    """Return the totals of one bench from its runs' (analysis, elapsed) seconds."""
    if not times:
        raise TimingError(f"{bench}: no runs")
    analysis = [a for a, _ in times]
    elapsed = [e for _, e in times]
    row = {"bench": bench, "runs": len(times), "periods": periods,
           "analysis_s": sum(analysis), "elapsed_s": sum(elapsed),
           "per_run_s": statistics.fmean(elapsed), "worst_run_s": max(elapsed)}
    if periods:
        row["per_period_s"] = statistics.fmean(analysis) / periods
        row["worst_period_s"] = max(analysis) / periods
    return row


def over_target(rows, target=PERIOD_TARGET_S):
    """Return the benches whose worst run costs more than the target a clock period."""
    return [row["bench"] for row in rows if row.get("worst_period_s", 0.0) > target]


def report(folder, benches=PERIODS):
    rows = []
    for bench, periods in benches.items():
        times = [read_seconds(log.read_text(), log) for log in bench_runs(folder, bench)]
        rows.append(summarise(bench, times, periods))
    return rows


# Counts

def bench_runs_by_rows(limits_text, benches=PERIODS):
    """Return {bench: runs} that the binding rows ask of a whole signoff run.

    A row runs its bench at every corner, or over its samples at tt alone; rows that share a
    bench share its runs.
    """
    data = tomllib.loads(limits_text)
    corners = len(data.get("corner", []))
    if not corners:
        raise TimingError("the limits name no corner")
    runs = {}
    for spec in data.get("spec", []):
        bench = spec.get("figure", "").partition(".")[0]
        if bench not in benches:
            continue
        kind = ("samples", spec["samples"]) if "samples" in spec else ("corners", corners)
        runs.setdefault(bench, {})[kind[0]] = kind[1]
    missing = sorted(set(benches) - set(runs))
    if missing:
        raise TimingError(f"no row reads {', '.join(missing)}")
    return {bench: sum(kinds.values()) for bench, kinds in runs.items()}


def counts(runs, periods=PERIODS):
    """Return the model reads and simulated clock periods of a whole run."""
    return {"runs": sum(runs.values()),
            "periods": sum(count * periods[bench] for bench, count in runs.items())}


def within_budget(found, budget=BUDGET):
    """Return the counts that exceed the budget, a line each."""
    return [f"{name}: {found[name]} against {budget[name]}" for name in budget
            if found[name] > budget[name]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the run time and counts of the benches.")
    parser.add_argument("folder", nargs="?", default="build/signoff/pga")
    args = parser.parse_args(argv)
    try:
        rows = report(args.folder)
        runs = bench_runs_by_rows(pathlib.Path(LIMITS).read_text())
    except (OSError, TimingError, tomllib.TOMLDecodeError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1

    # Print each bench, then the whole
    print(f"cputime: ngspice runs under {args.folder}, wall-clock seconds of single-threaded "
          "runs (CPU time where a run had its core)")
    for row in rows:
        line = (f"  {row['bench']}: {row['runs']} runs of {row['periods']} periods, "
                f"{row['elapsed_s'] / 60:.1f} min in all ({row['analysis_s'] / 60:.1f} min "
                f"of analysis), {row['per_run_s']:.1f} s a run (worst {row['worst_run_s']:.1f} s)")
        if row["periods"]:
            line += (f", {row['per_period_s']:.2f} s a period (worst run "
                     f"{row['worst_period_s']:.2f} s)")
        print(line)
    total = sum(row["elapsed_s"] for row in rows)
    print(f"  all benches: {total / 60:.1f} min, {total / 120:.1f} min on two cores")
    found = counts(runs)
    print(f"  counts of the rows: {found['runs']} model reads and {found['periods']} clock "
          f"periods, against {BUDGET['runs']} and {BUDGET['periods']} with the faults")
    for bench in over_target(rows):
        print(f"  note: the worst run of {bench} costs more than {PERIOD_TARGET_S:g} s a period")
    return 0


if __name__ == "__main__":
    sys.exit(main())
