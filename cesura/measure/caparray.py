"""Ratio error of every capacitor array group."""

import re

from cesura import cells
from cesura.measure import positive_figure, run_post

LINE = re.compile(r"^\s*(cap_\S+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """The bench output cannot be judged."""


def parse_capacitances(text):
    """Read every 'cap_CELL__GROUP = value' line of an ngspice log, in fF."""
    values = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("cap_"):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"unreadable line: {line.strip()}")
        name, number = match.groups()
        value = positive_figure(number, line, BenchError)
        if "__" not in name:
            raise BenchError(f"no group in {name}")
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = value
    return values


def ratio_errors(capacitances, units):
    """Return each group's error in percent against its share of the array.

    A group's share is its unit count times the total capacitance of all
    groups divided by their total unit count.
    """
    if set(capacitances) != set(units):
        raise BenchError(f"groups {sorted(capacitances)} do not match {sorted(units)}")
    total_c = sum(capacitances.values())
    total_units = sum(units.values())
    errors = {}
    for group, value in capacitances.items():
        share = units[group] * total_c / total_units
        errors[group] = (value / share - 1) * 100
    return errors


def judge(text, arrays=None, unit_cells=None):
    """Return the figure lines for one run, or raise BenchError."""
    arrays = cells.ARRAYS if arrays is None else arrays
    unit_cells = cells.UNIT_SIDES if unit_cells is None else unit_cells
    values = parse_capacitances(text)
    lines = []
    expected = set()
    for name in unit_cells:
        key = f"cap_{name}__unit"
        expected.add(key)
        if key not in values:
            raise BenchError(f"{key} missing")
        lines.append(f"unit_ff_{name} = {values[key]:.4f}")
    for spec in arrays:
        measured = {}
        for group in spec.groups:
            key = f"cap_{spec.name}__{group}"
            expected.add(key)
            if key not in values:
                raise BenchError(f"{key} missing")
            measured[group] = values[key]
        for group, error in ratio_errors(measured, spec.groups).items():
            lines.append(f"ratio_{spec.name}__{group} = {error:.5f}")
            lines.append(f"ratio_error_pct = {error:.5f}")
    unknown = set(values) - expected
    if unknown:
        raise BenchError(f"unexpected figures {sorted(unknown)}")
    return lines


def main():
    return run_post("caparray", judge, BenchError)
