"""Transmission-gate characterisation over corners and crossings."""

import argparse
import json
import pathlib
import re
import subprocess
import sys

from cesura.measure import positive_figure

CONFIG = "signoff/primitives.toml"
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
FIGURES = ("ron_max", "ron_vref", "leak_pa")
LINE = re.compile(r"^\s*(ron_max|ron_vref|leak_pa)_(tgate_\w+)\s*=\s*(\S+)\s*$")


class CharacterisationError(Exception):
    """A run gave no usable figures."""


def parse_log(text, cells):
    """Return {cell: {figure: value}} from one tgate run log."""
    values = {cell: {} for cell in cells}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            if line.lstrip().startswith(FIGURES) and "=" in line and "at=" not in line:
                raise CharacterisationError(f"unreadable line: {line.strip()}")
            continue
        figure, cell, number = match.groups()
        if cell not in values:
            raise CharacterisationError(f"unknown cell {cell}")
        values[cell][figure] = positive_figure(number, line, CharacterisationError)
    for cell, figures in values.items():
        missing = [f for f in FIGURES if f not in figures]
        if missing:
            raise CharacterisationError(f"{cell}: {', '.join(missing)} not printed")
    return values


def worst(table, cell, figure):
    """Return (condition, value) of the largest figure over all conditions."""
    label = max(table, key=lambda name: table[name][cell][figure])
    return label, table[label][cell][figure]


def run_condition(corner, at):
    command = ["signoff", "sim", CONFIG, "tgate", "--corner", corner]
    for item in at:
        command += ["--at", item]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacterisationError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    folders = [p for p in RUNS.iterdir() if p.is_dir()] if RUNS.is_dir() else []
    if len(folders) != 1:
        raise CharacterisationError(f"expected one run folder in {RUNS}, found {len(folders)}")
    return (folders[0] / "run.log").read_text()


def main(argv=None):
    from cesura import cells

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/characterise/tgate.json")
    args = parser.parse_args(argv)
    names = [spec.name for spec in cells.TGATES]
    table = {}
    try:
        for label, corner, at in CONDITIONS:
            table[label] = parse_log(run_condition(corner, at), names)
            vref = ", ".join(f"{n} {table[label][n]['ron_vref']:.4g}" for n in names)
            print(f"  {label}: on-resistance at vref {vref} ohm", flush=True)
    except (OSError, CharacterisationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"conditions": [c[0] for c in CONDITIONS], "figures": table},
                              indent=1) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
