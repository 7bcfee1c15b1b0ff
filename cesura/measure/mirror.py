"""Ratio error of every current mirror."""

import re

from cesura import cells
from cesura.measure import positive_figure, run_post

LINE = re.compile(r"^\s*(iout|iref)_(\S+)\s*=\s*(\S+)\s*$")
REFERENCE = 1e-6        # A, the bench's reference current
REFERENCE_TOLERANCE = 1e-3


class BenchError(Exception):
    """The bench output cannot be judged."""


def parse_currents(text):
    """Read every 'iout_CELL = value' and 'iref_CELL = value' line of an ngspice log, in A."""
    currents = {}
    for line in text.splitlines():
        if not line.lstrip().startswith(("iout_", "iref_")):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"unreadable line: {line.strip()}")
        side, cell, number = match.groups()
        value = positive_figure(number, line, BenchError)
        sides = currents.setdefault(cell, {})
        if side in sides:
            raise BenchError(f"{side}_{cell} printed twice")
        sides[side] = value
    return currents


def ratio_error(output, reference, ratio):
    """Return the output's error in percent against ratio times the reference."""
    return (output / (ratio * reference) - 1) * 100


def judge(text, mirrors=None):
    """Return the figure lines for one run, or raise BenchError."""
    mirrors = cells.MIRRORS if mirrors is None else mirrors
    currents = parse_currents(text)

    # Match the printed cells with the specified ones
    names = [spec.name for spec in mirrors]
    unknown = sorted(set(currents) - set(names))
    if unknown:
        raise BenchError(f"unknown cells {unknown}")

    lines = []
    for spec in mirrors:
        sides = currents.get(spec.name, {})
        for side in ("iref", "iout"):
            if side not in sides:
                raise BenchError(f"{side}_{spec.name} missing")

        # Refuse a run whose reference is not the bench's, such as a swapped output
        reference, output = sides["iref"], sides["iout"]
        if abs(reference / REFERENCE - 1) > REFERENCE_TOLERANCE:
            raise BenchError(f"iref_{spec.name} = {reference:g} A, not {REFERENCE:g} A")

        error = ratio_error(output, reference, spec.ratio)
        lines.append(f"ratio_{spec.name} = {output / reference:.6f}")
        lines.append(f"error_pct_{spec.name} = {error:.5f}")
        lines.append(f"ratio_error_pct = {error:.5f}")
    return lines


def main():
    return run_post("mirror", judge, BenchError)
