"""Bench post-processing."""

import math


def positive_figure(number, line, error):
    """Return a printed figure as a float, or raise error for a bad one."""
    try:
        value = float(number)
    except ValueError:
        raise error(f"not a number: {line.strip()}") from None
    if not math.isfinite(value) or value <= 0:
        raise error(f"not a positive figure: {line.strip()}")
    return value
