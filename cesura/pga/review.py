"""Reset-charge offset of the amplifier at every gain, corner and sample"""

import argparse
import math
import pathlib
import re
import sys

from cesura import characterise, results
from cesura.characterise import CharacterisationError
from cesura.measure import finite_figure
from cesura.pga import offsets as offset_check
from cesura.pga import sizes
from cesura.pga.characterise_ota import CORNERS, LIMITS, only_folders, signoff_sim
from cesura.sizing import budget

RUN = "make characterise"
COMMAND = "python -m cesura.pga.review"
OUT = results.path("reset_offset")
RUNS = pathlib.Path("build/characterise/reset_offset")
BENCH = "reset_offset"
DECK = "benches/reset_offset.sp"
PENDING = "signoff/pending"
SAMPLES = 40

GAINS = offset_check.GAINS
FIGURES = tuple(f"{kind}_mv_g{gain}" for gain in GAINS for kind in ("offset", "step"))
LINE = re.compile(rf"^\s*({'|'.join(FIGURES)})\s*=\s*(\S+)\s*$")

# The charge is inferred at the top gain; the other gains must follow Q/Cf within
# this fraction of the predicted step, or this many millivolts for a small one
CHARGE_GAIN = 64
PREDICTION_FRACTION = 0.10
PREDICTION_FLOOR_MV = 0.3


def feedback_units(gain):
    return budget.network_units(gain)[1]


def parse_log(text):
    """Return {figure: value} of one run, every figure printed exactly once."""
    values = {}
    for line in text.splitlines():
        head = line.strip().split("=")[0].strip()
        if head not in FIGURES:
            continue
        match = LINE.match(line)
        if not match:
            raise CharacterisationError(f"unreadable line: {line.strip()}")
        name, number = match.groups()
        if name in values:
            raise CharacterisationError(f"{name} printed twice")
        values[name] = finite_figure(number, line, CharacterisationError)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise CharacterisationError(f"not printed: {', '.join(missing[:5])}")
    return values


def charge_fc(values, unit_ff, gain=CHARGE_GAIN):
    """Return the net charge into the summing node that the output step at one gain implies."""
    return -values[f"step_mv_g{gain}"] * feedback_units(gain) * unit_ff / 1000


def predicted_mv(charge, gain, unit_ff):
    return -charge * 1000 / (feedback_units(gain) * unit_ff)


def prediction_errors(values, unit_ff):
    """Return the gains whose output step departs from Q/Cf of the inferred charge."""
    charge = charge_fc(values, unit_ff)
    found = []
    for gain in GAINS:
        expected = predicted_mv(charge, gain, unit_ff)
        measured = values[f"step_mv_g{gain}"]
        allowed = max(PREDICTION_FRACTION * abs(expected), PREDICTION_FLOOR_MV)
        if abs(measured - expected) > allowed:
            found.append(f"gain {gain}: step {measured:+.2f} mV, Q/Cf gives {expected:+.2f} mV")
    return found


def misses(label, offsets):
    """Return the design targets that {gain: offset in mV} misses, a line each."""
    return (offset_check.target_misses(label, offsets)
            + offset_check.window_misses(label, offsets))


def offsets(values):
    return {gain: values[f"offset_mv_g{gain}"] for gain in GAINS}


def read_run(folder, expected):
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise CharacterisationError(f"no run log {log}")
    text = log.read_text()
    characterise.check_header(text, expected, log)
    return parse_log(text)


def run(out=OUT, samples=SAMPLES, pending=PENDING):
    """Run the bench at the corners and over the samples, write the offsets and judge them."""
    corners = characterise.read_corners(LIMITS)
    unit_ff = budget.kit_mim().unit_ff(sizes.UNIT_SIDE)
    inputs = results.hashes([DECK, LIMITS] + results.cell_inputs(["cesura_pga"], layout=False))
    table = {}

    # Run the corners
    wall, cpu = signoff_sim([BENCH], RUNS / "corners", ",".join(CORNERS))
    print(f"  {BENCH} corners: {wall:.1f} s, CPU {cpu:.1f} s", flush=True)
    group = RUNS / "corners" / "spec" / BENCH
    only_folders(group, CORNERS)
    for corner in CORNERS:
        values = read_run(group / corner, characterise.expected_run(corners, corner, []))
        errors = prediction_errors(values, unit_ff)
        if errors:
            raise CharacterisationError(f"{corner}: " + "; ".join(errors))
        table[corner] = dict(values, charge_fc=charge_fc(values, unit_ff))
        print(f"  {corner}: charge {table[corner]['charge_fc']:+.2f} fC from the step at gain "
              f"{CHARGE_GAIN}", flush=True)

    # Run the samples at tt
    wall, cpu = signoff_sim([BENCH], RUNS / "samples", "tt", samples=samples)
    print(f"  {BENCH} samples: {wall:.1f} s, CPU {cpu:.1f} s", flush=True)
    names = [f"tt_sample_{k}" for k in range(1, samples + 1)]
    group = RUNS / "samples" / "spec" / BENCH
    only_folders(group, names)
    expected = characterise.expected_run(corners, "tt", [])
    sampled = {name: read_run(group / name, expected) for name in names}

    # Judge every corner and sample against the window and the target
    judged = {name: offsets(values) for name, values in {**table, **sampled}.items()}
    print("\n".join(offset_check.summary(judged)), flush=True)
    failures = offset_check.judge(judged, pathlib.Path(pending).read_text())
    for line in failures:
        print(f"  FAIL {line}", flush=True)
    data = {"unit_ff": unit_ff, "samples": samples, "corners": table, "sampled": sampled,
            "failures": failures}
    print(f"wrote {results.write('reset_offset', COMMAND, inputs, data, out.parent)}")
    if failures:
        raise CharacterisationError(f"{len(failures)} offsets miss the window or the target")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        run(samples=args.samples)
    except (OSError, KeyError, ValueError, CharacterisationError, results.ResultError,
            offset_check.OffsetError) as error:
        print(f"reset_offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
