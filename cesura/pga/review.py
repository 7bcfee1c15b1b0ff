"""Reset-charge offset of the amplifier at every gain, corner and sample"""

import argparse
import json
import math
import pathlib
import re
import sys

from cesura import cells, characterise
from cesura.characterise import CharacterisationError
from cesura.measure import finite_figure
from cesura.pga.characterise_ota import CORNERS, LIMITS, deck_hash, only_folders, signoff_sim
from cesura.sizing import budget

RUN = "make characterise"
OUT = "build/characterise/reset_offset.json"
RUNS = pathlib.Path("build/characterise/reset_offset")
BENCH = "reset_offset"
DECK = "benches/reset_offset.sp"
SAMPLES = 40
UNIT_SIDE_UM = 7.0

GAINS = tuple(sorted(budget.NETWORKS))
FIGURES = tuple(f"{kind}_mv_g{gain}" for gain in GAINS for kind in ("offset", "step"))
LINE = re.compile(rf"^\s*({'|'.join(FIGURES)})\s*=\s*(\S+)\s*$")

# Design targets: the offset, and the offset with the full swing inside the range
# where the OTA's gain floors are characterised
TARGET_MV = 20.0
SWING_MV = 400.0
RANGE_MV = 450.0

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


def worst(offsets):
    """Return (label, value) of the offset of largest magnitude."""
    if not offsets:
        raise CharacterisationError("no offsets to judge")
    label = max(offsets, key=lambda name: abs(offsets[name]))
    return label, offsets[label]


def misses(label, offsets):
    """Return the design targets that {gain: offset in mV} misses, a line each."""
    found = []
    for gain, offset in offsets.items():
        if abs(offset) > TARGET_MV:
            found.append(f"{label}: gain {gain} offset {offset:+.2f} mV, target ±{TARGET_MV:g} mV")
        if abs(offset) + SWING_MV > RANGE_MV:
            found.append(f"{label}: gain {gain} offset {offset:+.2f} mV with ±{SWING_MV:g} mV "
                         f"of swing leaves vref ± {RANGE_MV:g} mV")
    return found


def offsets(values):
    return {gain: values[f"offset_mv_g{gain}"] for gain in GAINS}


def read_run(folder, expected):
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise CharacterisationError(f"no run log {log}")
    text = log.read_text()
    characterise.check_header(text, expected, log)
    return parse_log(text)


def run(out, samples=SAMPLES):
    """Run the bench at the corners and over the samples, and write the offsets."""
    corners = characterise.read_corners(LIMITS)
    unit_ff = budget.kit_mim().unit_ff(UNIT_SIDE_UM)
    timing, table, found = {}, {}, []

    # Run the corners
    wall, cpu = signoff_sim([BENCH], RUNS / "corners", ",".join(CORNERS))
    timing["corners"] = {"wall_s": wall, "cpu_s": cpu}
    group = RUNS / "corners" / "spec" / BENCH
    only_folders(group, CORNERS)
    for corner in CORNERS:
        values = read_run(group / corner, characterise.expected_run(corners, corner, []))
        errors = prediction_errors(values, unit_ff)
        if errors:
            raise CharacterisationError(f"{corner}: " + "; ".join(errors))
        table[corner] = dict(values, charge_fc=charge_fc(values, unit_ff))
        found += misses(corner, offsets(values))
        row = ", ".join(f"{values[f'offset_mv_g{g}']:+.2f}" for g in GAINS)
        print(f"  {corner}: offset {row} mV at gains {', '.join(map(str, GAINS))}; "
              f"charge {table[corner]['charge_fc']:+.2f} fC", flush=True)

    # Run the samples at tt
    wall, cpu = signoff_sim([BENCH], RUNS / "samples", "tt", samples=samples)
    timing["samples"] = {"wall_s": wall, "cpu_s": cpu}
    names = [f"tt_sample_{k}" for k in range(1, samples + 1)]
    group = RUNS / "samples" / "spec" / BENCH
    only_folders(group, names)
    expected = characterise.expected_run(corners, "tt", [])
    sampled = {name: read_run(group / name, expected) for name in names}
    worst_by_gain = {}
    for gain in GAINS:
        label, value = worst({name: v[f"offset_mv_g{gain}"] for name, v in sampled.items()})
        worst_by_gain[gain] = {"sample": label, "offset_mv": value}
        found += misses(f"tt, worst of {samples} samples ({label})", {gain: value})
        print(f"  tt, {samples} samples: gain {gain} worst {value:+.2f} mV ({label})", flush=True)
    for name, spent in timing.items():
        print(f"  {BENCH} {name}: {spent['wall_s']:.1f} s, CPU {spent['cpu_s']:.1f} s", flush=True)
    for line in found:
        print(f"  miss: {line}", flush=True)

    data = {"run": RUN, "deck": deck_hash(DECK), "unit_ff": unit_ff, "samples": samples,
            "timing": timing, "corners": table, "worst_over_samples": worst_by_gain,
            "sampled": sampled, "misses": found}
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {out}")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    try:
        run(args.out, args.samples)
    except (OSError, KeyError, ValueError, CharacterisationError) as error:
        print(f"reset_offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
