"""Run time of the amplifier's transient benches."""

import argparse
import math
import pathlib
import re
import statistics
import sys

from cesura.pga import clocks

LINES = {"analysis": ("Total analysis time", re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")),
         "elapsed": ("Total elapsed time", re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$"))}
PERIODS = {"gain": len(clocks.GAIN_SCHEDULE), "settle": len(clocks.SETTLE_SCHEDULE),
           "supply": len(clocks.SUPPLY_SCHEDULE)}

# Cost of a clock period on an extracted netlist that a 2-core machine can carry
PERIOD_TARGET_S = 2.9


class TimingError(Exception):
    """A run log without its timing lines."""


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
    return {"bench": bench, "runs": len(times), "periods": periods,
            "analysis_s": sum(analysis), "elapsed_s": sum(elapsed),
            "per_run_s": statistics.fmean(elapsed),
            "per_period_s": statistics.fmean(analysis) / periods,
            "worst_period_s": max(analysis) / periods}


def report(folder, benches=PERIODS):
    rows = []
    for bench, periods in benches.items():
        times = [read_seconds(log.read_text(), log) for log in bench_runs(folder, bench)]
        rows.append(summarise(bench, times, periods))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the run time of the transient benches.")
    parser.add_argument("folder", nargs="?", default="build/signoff/pga")
    args = parser.parse_args(argv)
    try:
        rows = report(args.folder)
    except (OSError, TimingError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1

    # Print each bench, then the whole
    print(f"cputime: ngspice runs under {args.folder}, wall-clock seconds of single-threaded "
          "runs (CPU time where a run had its core)")
    for row in rows:
        print(f"  {row['bench']}: {row['runs']} runs of {row['periods']} periods, "
              f"{row['elapsed_s'] / 60:.1f} min in all ({row['analysis_s'] / 60:.1f} min "
              f"of analysis), {row['per_run_s']:.1f} s a run, {row['per_period_s']:.2f} s a "
              f"period (worst run {row['worst_period_s']:.2f} s)")
    total = sum(row["elapsed_s"] for row in rows)
    print(f"  all three: {total / 60:.1f} min, {total / 120:.1f} min on two cores")
    over = [row["bench"] for row in rows if row["per_period_s"] > PERIOD_TARGET_S]
    if over:
        print(f"  note: {', '.join(over)} cost more than {PERIOD_TARGET_S:g} s a period")
    return 0


if __name__ == "__main__":
    sys.exit(main())
