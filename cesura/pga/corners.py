"""Amplifier rows at the five corners on the schematic"""

import argparse
import json
import os
import pathlib
import shutil
import sys
import tomllib

from cesura import characterise
from cesura.characterise import CharacterisationError
from cesura.measure import loop as loop_measure
from cesura.measure import pga as measure
from cesura.measure import run_timed

CONFIG = "signoff/pga.toml"
LIMITS = "signoff/pga.limits.toml"
RUN = "make characterise"
RUNS = pathlib.Path("build/characterise/pga_corners")
OUT = "build/characterise/pga_corners.json"

# Each bench's judge, which turns its run log into figure lines
JUDGES = {"gain": measure.judge_gain, "settle": measure.judge_settle,
          "supply": measure.judge_supply, "loop": loop_measure.judge}


def rows(limits=LIMITS):
    """Return {bench: (row, figure, low, high)} of the binding rows that these benches print."""
    data = tomllib.loads(pathlib.Path(limits).read_text())
    found = {}
    for spec in data["spec"]:
        bench, _, figure = spec["figure"].partition(".")
        if bench in JUDGES and not spec.get("stretch", False):
            found[bench] = (spec["name"], figure, spec.get("min"), spec.get("max"))
    missing = sorted(set(JUDGES) - set(found))
    if missing:
        raise CharacterisationError(f"no binding row for the benches {', '.join(missing)}")
    return found


def values(lines, figure):
    """Return every value printed under figure in a judge's lines."""
    found = []
    for line in lines:
        name, sign, number = line.partition(" = ")
        if sign and name == figure:
            found.append(float(number))
    if not found:
        raise CharacterisationError(f"{figure} not printed")
    return found


def judge(figures, row):
    """Return (worst value, misses) of one bench's values at one corner against its row."""
    name, figure, low, high = row
    misses = [v for v in figures if (low is not None and v < low) or (high is not None and v > high)]
    if low is not None and high is not None:
        worst = max(figures, key=lambda v: max(low - v, v - high))
    elif low is not None:
        worst = min(figures)
    else:
        worst = max(figures)
    return worst, misses


def read_corner(folder, bench, expected):
    log = pathlib.Path(folder) / "spec" / bench / expected["corner"] / "run.log"
    if not log.is_file():
        raise CharacterisationError(f"no run log {log}")
    text = log.read_text()
    characterise.check_header(text, expected, log)
    try:
        return JUDGES[bench](text)
    except (measure.BenchError, loop_measure.BenchError) as error:
        raise CharacterisationError(f"{log}: {error}") from None


def run(out=OUT, cores=None):
    corners = characterise.read_corners(LIMITS)
    names = list(corners)
    table = rows()
    cores = cores or os.cpu_count()

    # Empty the runs, so that no earlier run is read
    shutil.rmtree(RUNS, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, *JUDGES, "--schematic", "--corner", ",".join(names),
               "--samples", "0", "-j", str(cores), "--out", str(RUNS)]
    wall, cpu = run_timed(command, CharacterisationError)
    print(f"  corners: {wall:.0f} s, CPU {cpu:.0f} s", flush=True)

    # Judge every bench at every corner against its locked row
    data = {"run": RUN, "timing": {"wall_s": wall, "cpu_s": cpu}, "figures": {}}
    failed = []
    for bench, row in table.items():
        for corner in names:
            expected = dict(characterise.expected_run(corners, corner, []), corner=corner)
            figures = values(read_corner(RUNS, bench, expected), row[1])
            worst, misses = judge(figures, row)
            data["figures"].setdefault(bench, {})[corner] = {"values": figures, "worst": worst}
            print(f"  {row[0]} at {corner}: worst {worst:.4g} of {len(figures)}", flush=True)
            if misses:
                failed.append(f"{row[0]} at {corner}: {', '.join(f'{v:.4g}' for v in misses)}")
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    if failed:
        raise CharacterisationError("outside the specification: " + "; ".join(failed))
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the amplifier's rows at every corner.")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        run(args.out)
    except (OSError, KeyError, ValueError, CharacterisationError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
