"""Phase margin of the amplifier's loop in both states."""

import re

from cesura.measure import finite_figure, positive_figure, run_post

STATES = ("phi2_g1", "phi1")
SUM_NAMES = {"phi2_g1": "sum_phi2_mv", "phi1": "sum_phi1_mv"}
DC_NAMES = {"phi2_g1": "dc_phi2_db", "phi1": "dc_phi1_db"}
FIGURES = ("sum_phi2_mv", "sum_phi1_mv", "dc_phi2_db", "dc_phi1_db",
           "ugf_phi2_g1_hz", "ugf_phi1_hz", "pm_phi2_g1_deg", "pm_phi1_deg")
SIGNED = ("sum_phi2_mv", "sum_phi1_mv", "dc_phi2_db", "dc_phi1_db", "pm_phi2_g1_deg",
          "pm_phi1_deg")
LINE = re.compile(rf"^\s*({'|'.join(FIGURES)})\s*=\s*(\S+)\s*$")

# Operating-point window of the summing node around vref, and the least loop gain
# at the sweep's lowest frequency that still shows a closed loop
SUM_WINDOW_MV = 50.0
LEAST_DC_DB = 40.0
SWEEP_HZ = (100.0, 1e9)


class BenchError(Exception):
    """The bench output cannot be judged."""


def parse(text):
    """Return {figure: value} from one loop run log, every figure printed exactly once."""
    values = {}
    for line in text.splitlines():
        head = line.strip().split("=")[0].strip()
        if head not in FIGURES:
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"unreadable line: {line.strip()}")
        name, number = match.groups()
        if name in values:
            raise BenchError(f"{name} printed twice")
        read = finite_figure if name in SIGNED else positive_figure
        values[name] = read(number, line, BenchError)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return values


def margins(values):
    """Return {state: phase margin} after checking each state's operating point and loop."""
    found = {}
    for state in STATES:
        offset = values[SUM_NAMES[state]]
        if abs(offset) > SUM_WINDOW_MV:
            raise BenchError(f"{state}: the summing node sits {offset:+.1f} mV from vref, "
                             f"more than {SUM_WINDOW_MV:g} mV")
        loop_db = values[DC_NAMES[state]]
        if loop_db < LEAST_DC_DB:
            raise BenchError(f"{state}: loop gain {loop_db:.1f} dB at {SWEEP_HZ[0]:g} Hz, "
                             f"under {LEAST_DC_DB:g} dB")
        crossover = values[f"ugf_{state}_hz"]
        if not SWEEP_HZ[0] < crossover < SWEEP_HZ[1]:
            raise BenchError(f"{state}: crossover {crossover:g} Hz outside the sweep")

        # A loop of the wrong sign reads above 180 degrees from the principal phase
        margin = values[f"pm_{state}_deg"]
        if not 0 < margin <= 180:
            raise BenchError(f"{state}: phase margin {margin:g} deg is outside 0 to 180, "
                             "so the loop is not a negative feedback loop at its crossover")
        found[state] = margin
    return found


def judge(text):
    """Return the figure lines for one run: pm_deg for phi2, then for phi1."""
    found = margins(parse(text))
    return [f"pm_deg = {found[state]:.4f}" for state in STATES]


def main():
    return run_post("loop", judge, BenchError)
