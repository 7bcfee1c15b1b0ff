"""Bench post-processing."""

import math
import os
import pathlib
import subprocess
import sys
import time


def finite_figure(number, line, error):
    """Return a printed figure of either sign as a float, or raise error for a bad one."""
    try:
        value = float(number)
    except ValueError:
        raise error(f"not a number: {line.strip()}") from None
    if not math.isfinite(value):
        raise error(f"not a finite figure: {line.strip()}")
    return value


def positive_figure(number, line, error):
    """Return a printed figure as a float, or raise error for a bad one."""
    value = finite_figure(number, line, error)
    if value <= 0:
        raise error(f"not a positive figure: {line.strip()}")
    return value


def run_post(name, judge, error):
    """Print the figures that judge reads from the run's log; return the exit status."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = pathlib.Path(folder) / "run.log"
    try:
        lines = judge(log.read_text())
    except (OSError, error) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def run_timed(command, error):
    """Run a command, print it, and return its wall and CPU seconds; raise error if it fails."""
    print(" ".join(command), flush=True)
    start, before = time.monotonic(), os.times()
    result = subprocess.run(command, capture_output=True, text=True)
    after = os.times()
    wall = time.monotonic() - start
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    if result.returncode != 0:
        raise error(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return wall, cpu
