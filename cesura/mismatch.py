"""Mismatch characterisation of the nfet and pfet pairs and mirrors."""

import argparse
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys
import textwrap

from cesura import report, results
from cesura.measure import finite_figure, positive_figure, run_timed
from cesura.pelgrom import KitError

CONFIG = "signoff/primitives.toml"
LIMITS = "signoff/primitives.limits.toml"
SAMPLES = 40
CORNER = "tt"
CORES = os.cpu_count() or 2
OUT = results.path("mismatch")

PAIR_BENCH = "pair_offset"
MIRROR_BENCH = "mirror_error"
FIGURES = {PAIR_BENCH: ("vos_mv",), MIRROR_BENCH: ("ref_na", "out_na")}
DECKS = {PAIR_BENCH: "benches/pair_offset.sp", MIRROR_BENCH: "benches/mirror_error.sp"}


class MismatchError(Exception):
    """A sample is missing or printed something unusable."""


def runs_folder(bench):
    return pathlib.Path(f"build/signoff/primitives.sim.{bench}/spec/{bench}")


def parse_log(text, figures, cells):
    """Return {cell: {figure: value}} from one sample's run log."""
    line_form = re.compile(rf"^\s*({'|'.join(figures)})_(\w+?)\s*=\s*(\S+)\s*$")
    prefixes = tuple(f"{figure}_" for figure in figures)
    values = {cell: {} for cell in cells}
    for line in text.splitlines():
        match = line_form.match(line)
        if not match:
            if line.lstrip().startswith(prefixes):
                raise MismatchError(f"unreadable line: {line.strip()}")
            continue
        figure, cell, number = match.groups()
        if cell not in values:
            raise MismatchError(f"unknown cell {cell}: {line.strip()}")
        if figure in values[cell]:
            raise MismatchError(f"{figure}_{cell} printed twice")
        values[cell][figure] = finite_figure(number, line, MismatchError)
    for cell, printed in values.items():
        missing = [figure for figure in figures if figure not in printed]
        if missing:
            raise MismatchError(f"{cell}: {', '.join(missing)} not printed")
    return values




def sample_logs(folder, count, corner=CORNER):
    """Return the run logs of samples 1 to count, failing on a missing or extra run."""
    folder = pathlib.Path(folder)
    expected = [f"{corner}_sample_{k}" for k in range(1, count + 1)]
    found = {path.name for path in folder.iterdir() if path.is_dir()} if folder.is_dir() else set()
    missing = [name for name in expected if name not in found]
    extra = sorted(found - set(expected))
    if missing or extra:
        raise MismatchError(f"{folder}: missing runs {missing[:5]}, extra runs {extra[:5]}")
    logs = []
    for name in expected:
        log = folder / name / "run.log"
        if not log.is_file():
            raise MismatchError(f"{log} not written")
        logs.append(log.read_text())
    return logs


def spread(values):
    """Return (mean, sample standard deviation) of at least two values."""
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples give no standard deviation")
    return statistics.fmean(values), statistics.stdev(values)


def pair_table(logs, specs):
    """Return {cell: {"vos_mv": [...], "mean_mv", "sigma_mv"}} over the samples."""
    names = [spec.name for spec in specs]
    samples = [parse_log(text, FIGURES[PAIR_BENCH], names) for text in logs]
    table = {}
    for name in names:
        offsets = [sample[name]["vos_mv"] for sample in samples]
        mean, sigma = spread(offsets)
        table[name] = {"vos_mv": offsets, "mean_mv": mean, "sigma_mv": sigma}
    return table


def mirror_table(logs, specs):
    """Return {cell: {"error_pct": [...], "mean_pct", "sigma_pct"}} against each specified ratio."""
    names = [spec.name for spec in specs]
    samples = [parse_log(text, FIGURES[MIRROR_BENCH], names) for text in logs]
    table = {}
    for spec in specs:
        errors = []
        for sample in samples:
            printed = sample[spec.name]
            reference = positive_figure(printed["ref_na"], f"ref_na_{spec.name}", MismatchError)
            output = positive_figure(printed["out_na"], f"out_na_{spec.name}", MismatchError)
            errors.append(100 * (output / (spec.ratio * reference) - 1))
        mean, sigma = spread(errors)
        table[spec.name] = {"ratio": spec.ratio, "error_pct": errors, "mean_pct": mean,
                            "sigma_pct": sigma}
    return table


def run_bench(bench, samples):
    """Run the bench's samples with signoff and return their logs, wall and CPU seconds."""
    command = ["signoff", "sim", CONFIG, bench, "--samples", str(samples), "-j", str(CORES)]
    wall, cpu = run_timed(command, MismatchError)
    return sample_logs(runs_folder(bench), samples), wall, cpu


def signoff_version():
    result = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def characterise(out, samples=SAMPLES):
    from cesura import cells, pelgrom

    # Hash the decks, the cells' netlists and layouts and the corners before the run
    out = pathlib.Path(out)
    names = [spec.name for spec in cells.PAIRS + cells.MIRRORS]
    inputs = results.hashes(list(DECKS.values()) + [LIMITS] + results.cell_inputs(names))

    logs, wall, cpu = run_bench(PAIR_BENCH, samples)
    pairs = pair_table(logs, cells.PAIRS)
    for name, row in pairs.items():
        print(f"  {name}: offset sigma {row['sigma_mv']:.3f} mV, mean {row['mean_mv']:+.3f} mV",
              flush=True)
    print(f"  {samples} samples in {wall:.1f} s, CPU {cpu:.1f} s", flush=True)

    logs, wall, cpu = run_bench(MIRROR_BENCH, samples)
    mirrors = mirror_table(logs, cells.MIRRORS)
    for name, row in mirrors.items():
        print(f"  {name}: ratio error sigma {row['sigma_pct']:.3f} %, mean {row['mean_pct']:+.3f} %",
              flush=True)
    print(f"  {samples} samples in {wall:.1f} s, CPU {cpu:.1f} s", flush=True)

    # Estimate each figure from the kit's threshold mismatch of its own device
    print("Pelgrom estimates from the kit's nfet_01v8 and pfet_01v8 models", flush=True)
    models = {kind: pelgrom.kit_mismatch(device=device) for kind, device in pelgrom.DEVICES.items()}
    gm_id = pelgrom.gm_over_id([spec.name for spec in cells.MIRRORS], "build/netlist",
                               pathlib.Path("build/characterise/gm_id"),
                               kinds={spec.name: spec.kind for spec in cells.MIRRORS})
    for spec in cells.PAIRS:
        pairs[spec.name]["estimate_mv"] = pelgrom.pair_sigma_mv(spec, models[spec.kind])
    for spec in cells.MIRRORS:
        mirrors[spec.name]["gm_id"] = gm_id[spec.name]
        mirrors[spec.name]["estimate_pct"] = pelgrom.mirror_sigma_pct(spec, models[spec.kind],
                                                                      gm_id[spec.name])

    figures = {"config": CONFIG, "corner": CORNER, "samples": samples, "netlists": "extracted",
               "signoff": signoff_version(),
               "kit": {pelgrom.DEVICES[kind]: {"slope_v_um": model.slope, "length": model.length,
                                               "width": model.width, "area": model.area}
                       for kind, model in models.items()},
               "pairs": pairs, "mirrors": mirrors}
    written = results.write(out.stem, f"build/venv/bin/python -m cesura.mismatch run --out {out}",
                            inputs, figures, folder=out.parent)
    print(f"wrote {written}")


def render(data):
    """Tabulate the simulated standard deviations against their Pelgrom estimates."""
    from cesura import cells, pelgrom

    if data["samples"] < 2:
        raise MismatchError("fewer than two samples")
    inputs = results.inputs_of(data, "the mismatch result")
    lines = [
        ".. Generated by cesura.mismatch (make doc) from make characterise; do not edit.",
        "",
        "Mismatch of the pairs and mirrors",
        "=================================",
        "",
        "Every figure is a standard deviation over fixed-seed mismatch samples at tt on",
        "the extracted netlists, set beside a Pelgrom estimate from the kit's own",
        "threshold mismatch for nfet_01v8 and pfet_01v8. The kit varies only the",
        "threshold of each device, by a slope over the square root of each finger's",
        "area. For nfet_01v8 that shift is multiplied by a geometry factor that grows",
        "for narrow and short fingers, and pfet_01v8 has no such factor. Every finger",
        "draws its own shift, so a device of n fingers has 1/√n of one finger's spread.",
        "",
    ]
    run = (f"Run: ``{data['command']}``, which runs ``signoff sim {data['config']} BENCH "
           f"--samples {data['samples']}`` for the benches pair_offset and mirror_error "
           f"({data['signoff']}, seeds 1 to {data['samples']}). Its inputs are listed at "
           "the end.")
    lines += textwrap.wrap(run, 80) + [
        "",
        "Differential pairs",
        "------------------",
        "",
        "Each side carries 300 nA. The drains of an nfet pair sit at 1.2 V with g_b at",
        "0.9 V, and those of a pfet pair at 0.3 V with g_b at 0.6 V. A loop sets g_a",
        "so that both sides carry equal currents, and the offset is v(g_a) − v(g_b).",
        "The estimate is √2 times one side's threshold spread.",
        "",
    ]
    rows = []
    for spec in cells.PAIRS:
        row = data["pairs"][spec.name]
        fingers = pelgrom.pair_fingers(spec)
        rows.append([spec.name, f"{fingers} × {spec.width:g}/{spec.length:g}",
                     f"{row['sigma_mv']:.2f}", f"{row['estimate_mv']:.2f}",
                     f"{row['sigma_mv'] / row['estimate_mv']:.2f}", f"{row['mean_mv']:+.2f}"])
    lines += report.grid(["Cell", "Fingers a side, W/L (µm)", "σ(Vos) (mV)", "Pelgrom (mV)",
                   "σ / Pelgrom", "Mean (mV)"], rows)
    lines += [
        "",
        "Current mirrors",
        "---------------",
        "",
        "1 µA is forced into d_ref (drawn out of it in a pfet mirror) and d_out is",
        "held at the voltage of d_ref. The error is Iout / (ratio × Iref) − 1 against",
        "the specified ratio. The estimate is gm/ID times the two devices' threshold",
        "spreads combined, with gm/ID of the reference at 1 µA from an operating-point",
        "run of the schematic at tt.",
        "",
    ]
    rows = []
    for spec in cells.MIRRORS:
        row = data["mirrors"][spec.name]
        rows.append([spec.name, f"1:{spec.ratio}",
                     f"{2 * spec.units.count('r')}/{2 * spec.units.count('o')}",
                     f"{row['gm_id']:.1f}", f"{row['sigma_pct']:.2f}", f"{row['estimate_pct']:.2f}",
                     f"{row['sigma_pct'] / row['estimate_pct']:.2f}", f"{row['mean_pct']:+.2f}"])
    lines += report.grid(["Cell", "Ratio", "Fingers r/o", "gm/ID (1/V)", "σ (%)", "Pelgrom (%)",
                   "σ / Pelgrom", "Mean (%)"], rows)
    lines += [
        "",
        f"Every finger of the mirrors is {cells.MIRRORS[0].width:g}/{cells.MIRRORS[0].length:g} µm.",
        f"With {data['samples']} samples a standard deviation is known to about",
        f"±{100 / math.sqrt(2 * (data['samples'] - 1)):.0f} % (one standard error).",
        "",
    ]
    lines += report.inputs_section(inputs)
    return "\n".join(lines) + "\n"




def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run the benches and write the figures")
    run.add_argument("--out", default=str(OUT))
    doc = commands.add_parser("doc", help="write the table for the documentation")
    doc.add_argument("source")
    doc.add_argument("target")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            characterise(args.out)
        else:
            data = results.read(args.source)
            text = render(data)
            report.require_fresh(data, data["command"])
            pathlib.Path(args.target).write_text(text)
            print(f"wrote {args.target}")
    except (OSError, KeyError, ValueError, MismatchError, KitError, report.ReportError,
            results.ResultError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
