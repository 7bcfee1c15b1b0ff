"""Output offset of the amplifier at every gain, corner and sample"""

import argparse
import pathlib
import re
import sys
import tomllib

from cesura import characterise
from cesura.characterise import CharacterisationError
from cesura.measure import finite_figure
from cesura.pga import clocks

BENCH = "clocked"
FOLDER = "build/signoff/pga"
LIMITS = "signoff/pga.limits.toml"
PENDING = "signoff/pending"

# The design target, and the range where the OTA's gain floors are characterised, which the
# offset and the full swing must stay inside
TARGET_MV = 20.0
SWING_MV = 1000 * clocks.SWING
RANGE_MV = 450.0

GAINS = clocks.GAINS
FIGURES = tuple(f"offset_mv_g{gain}" for gain in GAINS)
LINE = re.compile(r"^\s*(offset_mv_g\d+)\s*=\s*(\S+)\s*$")

# A target miss that stands on the pending list names the reset offset and its best figure
LISTED = re.compile(r"reset offset\b.*?\bbest figure ([+-]?\d+(?:\.\d+)?) mV")


class OffsetError(Exception):
    """Offsets that cannot be read or judged."""


def read_offsets(text, where):
    """Return {gain: offset in mV} of one run's figures, each printed exactly once."""
    values = {}
    for line in text.splitlines():
        head = line.split("=")[0].strip()
        if not head.startswith("offset_mv_"):
            continue
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            raise OffsetError(f"{where}: unreadable line: {line.strip()}")
        name, number = match.groups()
        if name in values:
            raise OffsetError(f"{where}: {name} printed twice")
        values[name] = finite_figure(number, f"{where}: {line}", OffsetError)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise OffsetError(f"{where}: not printed: {', '.join(missing)}")
    return {gain: values[f"offset_mv_g{gain}"] for gain in GAINS}


def window_misses(label, offsets):
    """Return a line for each gain whose offset with the full swing leaves the range."""
    return [f"{label}: gain {gain} offset {offset:+.2f} mV with ±{SWING_MV:g} mV of swing "
            f"leaves vref ± {RANGE_MV:g} mV"
            for gain, offset in offsets.items() if abs(offset) + SWING_MV > RANGE_MV]


def target_misses(label, offsets):
    return [f"{label}: gain {gain} offset {offset:+.2f} mV, target ±{TARGET_MV:g} mV"
            for gain, offset in offsets.items() if abs(offset) > TARGET_MV]


def worst(table):
    """Return (run, gain, offset) of the offset of largest magnitude; the first of equals."""
    if not table or not all(table.values()):
        raise OffsetError("no offsets to judge")
    cases = [(run, gain, offset) for run, offsets in table.items()
             for gain, offset in offsets.items()]
    return max(cases, key=lambda case: abs(case[2]))


def listed_miss(pending_text):
    """Return the best figure of a listed target miss of the reset offset, or None."""
    found = LISTED.findall(pending_text)
    if len(found) > 1:
        raise OffsetError(f"the pending list gives the reset offset {len(found)} times")
    return float(found[0]) if found else None


def judge(table, pending_text):
    """Return the failures of {run: {gain: offset}} against the window and the target."""
    failures = []
    for run, offsets in table.items():
        failures += window_misses(run, offsets)
    misses = [line for run, offsets in table.items() for line in target_misses(run, offsets)]
    listed = listed_miss(pending_text)
    run, gain, offset = worst(table)
    if misses and listed is None:
        failures += [f"{line} (not on signoff/pending)" for line in misses]
    elif misses and round(listed, 2) != round(offset, 2):
        failures.append(f"signoff/pending gives the reset offset's best figure as "
                        f"{listed:+.2f} mV, and the run gives {offset:+.2f} mV ({run}, "
                        f"gain {gain})")
    elif not misses and listed is not None:
        failures.append("signoff/pending lists a miss of the reset offset's target, and every "
                        "offset meets it: remove it")
    return failures


def run_names(limits_text, bench=BENCH):
    """Return the runs of a bench that a whole signoff run makes: the corners, then the samples."""
    data = tomllib.loads(limits_text)
    corners = [corner["name"] for corner in data.get("corner", [])]
    samples = {spec["samples"] for spec in data.get("spec", [])
               if spec.get("figure", "").startswith(f"{bench}.") and "samples" in spec}
    if not corners or len(samples) != 1:
        raise OffsetError(f"the limits give {len(corners)} corners and sample counts {samples} "
                          f"for {bench}")
    return corners + [f"tt_sample_{k}" for k in range(1, samples.pop() + 1)]


def read_folder(folder, limits=LIMITS, bench=BENCH):
    """Return {run: {gain: offset}} of every corner and sample of a signoff run folder."""
    names = run_names(pathlib.Path(limits).read_text(), bench)
    corners = characterise.read_corners(limits)
    group = pathlib.Path(folder) / "spec" / bench
    table = {}
    for name in names:
        run = group / name
        for log in ("run.log", "post.log"):
            if not (run / log).is_file():
                raise OffsetError(f"no {run / log}")
        corner = name if name in corners else "tt"
        try:
            characterise.check_header((run / "run.log").read_text(),
                                      characterise.expected_run(corners, corner, []), run)
        except CharacterisationError as error:
            raise OffsetError(str(error)) from None
        table[name] = read_offsets((run / "post.log").read_text(), run / "post.log")
    return table


def summary(table):
    """Return lines of the offsets at each corner and the worst over the samples per gain."""
    lines = []
    samples = {run: offsets for run, offsets in table.items() if "_sample_" in run}
    for run, offsets in table.items():
        if run not in samples:
            row = ", ".join(f"{offsets[g]:+.2f}" for g in GAINS)
            lines.append(f"  {run}: {row} mV at gains {', '.join(map(str, GAINS))}")
    for gain in GAINS if samples else ():
        run, _, offset = worst({run: {gain: offsets[gain]} for run, offsets in samples.items()})
        lines.append(f"  {len(samples)} samples at tt: gain {gain} worst {offset:+.2f} mV ({run})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=FOLDER)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--pending", default=PENDING)
    args = parser.parse_args(argv)
    try:
        table = read_folder(args.folder, args.limits)
        failures = judge(table, pathlib.Path(args.pending).read_text())
    except (OSError, OffsetError, tomllib.TOMLDecodeError) as error:
        print(f"offsets: {error}", file=sys.stderr)
        return 1
    print(f"offsets: output offset of {BENCH} under {args.folder}, target ±{TARGET_MV:g} mV, "
          f"window vref ± {RANGE_MV:g} mV with ±{SWING_MV:g} mV of swing")
    print("\n".join(summary(table)))
    for line in failures:
        print(f"  FAIL {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
