"""Transmission-gate characterisation over corners and crossings."""

import argparse
import decimal
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

from cesura import results
from cesura.measure import finite_figure, positive_figure

CONFIG = "signoff/primitives.toml"
LIMITS = "signoff/primitives.limits.toml"
DECK = "benches/tgate.sp"
OUT = results.path("tgate")
RUNS = pathlib.Path("build/signoff/primitives.sim.tgate/spec/tgate")

# Sign-off corners, then the crossings where the switches are weakest and leakiest
CONDITIONS = [
    ("tt", "tt", []),
    ("ss_1v62_85c", "ss_1v62_85c", []),
    ("ff_1v98_n40c", "ff_1v98_n40c", []),
    ("sf", "sf", []),
    ("fs", "fs", []),
    ("ss_1v62_n40c", "ss_1v62_85c", ["temp=-40"]),
    ("ff_1v62_85c", "ff_1v98_n40c", ["vdd=1.62", "temp=85"]),
]
FIGURES = ("ron_max", "ron_vref", "leak_pa", "leak_floor_pa", "junction_pa")
SIGNED = ("leak_pa",)
LINE = re.compile(r"^\s*(ron_max|ron_vref|leak_pa|leak_floor_pa|junction_pa)_(tgate_\w+)"
                  r"\s*=\s*(\S+)(?:\s+at\s*=\s*\S+)?\s*$")
HEADER = re.compile(
    r"^Circuit:\s*\*\s*run at\s+(\w+),\s*(\S+)\s*v,\s*(\S+)\s*c\b", re.IGNORECASE)


class CharacterisationError(Exception):
    """A run gave no usable figures."""


def half_step(number):
    """Return half a unit of the last digit printed in a number."""
    return decimal.Decimal(5).scaleb(decimal.Decimal(number).as_tuple().exponent - 1)


def parse_log(text, cells):
    """Return {cell: {figure: value}} from one tgate run log.

    Every printing of one figure must agree with the others within the
    rounding of their digits. The one printed with the most digits is kept.
    """
    printed = {cell: {} for cell in cells}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            if line.lstrip().startswith(FIGURES) and "=" in line:
                raise CharacterisationError(f"unreadable line: {line.strip()}")
            continue
        figure, cell, number = match.groups()
        if cell not in printed:
            raise CharacterisationError(f"unknown cell {cell}")
        if figure in SIGNED:
            finite_figure(number, line, CharacterisationError)
        else:
            positive_figure(number, line, CharacterisationError)
        value, step = decimal.Decimal(number), half_step(number)
        earlier = printed[cell].setdefault(figure, [])
        for other, other_step, other_line in earlier:
            if abs(value - other) > step + other_step:
                raise CharacterisationError(
                    f"{figure}_{cell} printed as two values: {other_line.strip()} | {line.strip()}")
        earlier.append((value, step, line))
    values = {}
    for cell, figures in printed.items():
        missing = [f for f in FIGURES if f not in figures]
        if missing:
            raise CharacterisationError(f"{cell}: {', '.join(missing)} not printed")
        read = {f: float(min(p, key=lambda item: item[1])[0]) for f, p in figures.items()}
        values[cell] = off_current(read, cell)
    return values


def off_current(figures, cell):
    """Replace an off current within its resolution by that bound.

    A current beyond the resolution in the sense b to a fails.
    """
    figures = dict(figures)
    current, floor = figures["leak_pa"], figures["leak_floor_pa"]
    if current < -floor:
        raise CharacterisationError(f"{cell}: {current:g} pA flows from b to a")
    figures["leak_resolved"] = current > floor
    if not figures["leak_resolved"]:
        figures["leak_pa"] = floor
    return figures


def worst(table, cell, figure):
    """Return (condition, value) of the largest figure over all conditions."""
    label = max(table, key=lambda name: table[name][cell][figure])
    return label, table[label][cell][figure]


def read_corners(limits):
    """Return {name: corner} from the specification's limits file."""
    data = tomllib.loads(pathlib.Path(limits).read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def settings(at):
    """Split --at items into (key, number) pairs, sorted by key."""
    pairs = []
    for item in at:
        key, sign, number = item.partition("=")
        if not sign or key not in ("vdd", "temp"):
            raise CharacterisationError(f"unknown setting {item}")
        pairs.append((key, float(number)))
    return sorted(pairs)


def expected_run(corners, corner, at):
    """Return the process, supply and temperature that one condition must run at."""
    if corner not in corners:
        raise CharacterisationError(f"corner {corner} is not in the specification")
    spec = corners[corner]
    expected = {"process": spec["process"], "vdd": float(spec["vdd"]), "temp": float(spec["temp"])}
    expected.update(settings(at))
    return expected


def folder_name(corner, at):
    """Return the name signoff gives the run folder of a corner and its --at items."""
    return corner + "".join(f"_{key}_{number}" for key, number in settings(at))


def check_header(text, expected, where):
    """Require the log's circuit title to name the expected process, supply and temperature."""
    headers = [match for match in map(HEADER.match, text.splitlines()) if match]
    if len(headers) != 1:
        raise CharacterisationError(f"{where}: {len(headers)} run headers, expected one")
    process, vdd, temp = headers[0].groups()
    try:
        ran = {"process": process.lower(), "vdd": float(vdd), "temp": float(temp)}
    except ValueError:
        raise CharacterisationError(f"{where}: unreadable header {headers[0].group(0)}") from None
    if (ran["process"] != expected["process"]
            or not math.isclose(ran["vdd"], expected["vdd"], abs_tol=1e-9)
            or not math.isclose(ran["temp"], expected["temp"], abs_tol=1e-9)):
        raise CharacterisationError(
            f"{where} ran at {process}, {vdd} V, {temp} C, not at "
            f"{expected['process']}, {expected['vdd']:g} V, {expected['temp']:g} C")


def run_condition(label, corner, at, expected):
    """Run the bench at one condition and return the log of that run."""
    # Empty the runs, so that no earlier run is read
    if RUNS.exists():
        shutil.rmtree(RUNS)
    command = ["signoff", "sim", CONFIG, "tgate", "--corner", corner]
    for item in at:
        command += ["--at", item]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacterisationError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    folder = RUNS / folder_name(corner, at)
    log = folder / "run.log"
    if not log.is_file():
        raise CharacterisationError(f"{label}: no run log {log}")
    others = sorted(p.name for p in RUNS.iterdir() if p.is_dir() and p != folder)
    if others:
        raise CharacterisationError(f"{label}: other run folders in {RUNS}: {', '.join(others)}")
    text = log.read_text()
    check_header(text, expected, log)
    return text


def main(argv=None):
    from cesura import cells

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    names = [spec.name for spec in cells.TGATES]
    table = {}
    try:
        # Hash the deck, the gates' netlists and layouts and the corners before the run
        inputs = results.hashes([DECK, LIMITS] + results.cell_inputs(names))
        corners = read_corners(LIMITS)
        for label, corner, at in CONDITIONS:
            expected = expected_run(corners, corner, at)
            table[label] = parse_log(run_condition(label, corner, at, expected), names)
            vref = ", ".join(f"{n} {table[label][n]['ron_vref']:.4g}" for n in names)
            leak = ", ".join(f"{n} {'' if table[label][n]['leak_resolved'] else '<'}"
                             f"{table[label][n]['leak_pa']:.4g}" for n in names)
            print(f"  {label}: on-resistance at vref {vref} ohm, off current {leak} pA",
                  flush=True)
        written = results.write(
            out.stem, f"build/venv/bin/python -m cesura.characterise --out {out}", inputs,
            {"config": CONFIG, "netlists": "extracted",
             "conditions": [c[0] for c in CONDITIONS], "figures": table}, folder=out.parent)
    except (OSError, KeyError, ValueError, CharacterisationError, results.ResultError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
