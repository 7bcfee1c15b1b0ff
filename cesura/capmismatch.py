"""Mismatch of the amplifier's capacitor array."""

import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

from cesura import cells, kit, report, results
from cesura.measure import run_timed
from cesura.measure.caparray import BenchError, parse_capacitances
from cesura.mismatch import MismatchError, signoff_version, spread
from cesura.pelgrom import KitError, subckt_body

CONFIG = "signoff/primitives.toml"
LIMITS = "signoff/primitives.limits.toml"
BENCH = "caparray"
DECK = "benches/caparray.sp"
ARRAY = "cap_array_pga_7u"
SAMPLES = 40
CORNER = "tt"
CORES = os.cpu_count() or 2
OUT = results.path("capmismatch")

# Gain 16, the second input group of gain 32, and the two smallest groups
RATIOS = (("ca", "cf1a"), ("cb", "cf1a"), ("cf1a", "cf1b"))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODEL = "sky130_fd_pr__cap_mim_m3_1"


class CapMismatchError(Exception):
    """A sample or the kit's model cannot be read as expected."""


@dataclass(frozen=True)
class MimMismatch:
    """Random area error of one cap_mim_m3_1, as the kit's model gives it."""

    coefficient: float   # sw_mm_cmim: relative sigma times um
    offset_um: float     # sw_cap_mim_dw, added to each drawn side

    def unit_sigma(self, side):
        """Return the relative sigma of one square unit of side um."""
        return self.coefficient / (side + self.offset_um)

    def ratio_sigma(self, side, units_a, units_b):
        """Return the relative sigma of the ratio of two groups of independent units."""
        return self.unit_sigma(side) * math.sqrt(1 / units_a + 1 / units_b)


def one_parameter(text, pattern, name):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise CapMismatchError(f"{name} found {len(found)} times in the kit's models")
    return found[0]


def model_body(text):
    """Return the uncommented MiM subcircuit, continuation lines joined, without white space."""
    try:
        body = subckt_body(text, MODEL)
    except KitError as error:
        raise CapMismatchError(str(error)) from None
    return re.sub(r"\s+", "", body)


def read_mim_mismatch(global_text, capacitor_text, parameter_text):
    """Return the MiM mismatch from the texts of the global, capacitor and cap parameter files."""
    # Require the form that unit_sigma assumes
    body = model_body(capacitor_text)
    needed = ["wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}",
              "carea={sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
              "*sw_mm_cmim/sqrt(wc*lc*mult))}"]
    for part in needed:
        if part not in body:
            raise CapMismatchError(f"{MODEL} has no {part}: the mismatch formula has changed")

    number = one_parameter(global_text, rf"^\+?\s*sw_mm_cmim\s*=\s*({NUMBER})\s*(?:;.*)?$",
                           "sw_mm_cmim")
    coefficient = float(number)
    if not math.isfinite(coefficient) or coefficient <= 0:
        raise CapMismatchError(f"sw_mm_cmim = {number} is not a positive coefficient")

    base, delta = one_parameter(
        parameter_text,
        rf"^\.param\s+sw_cap_mim_dw\s*=\s*\{{({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\}}",
        "sw_cap_mim_dw")
    offset = (float(base) + float(delta)) * 1e6
    if not math.isfinite(offset) or not 0 <= offset < 1:
        raise CapMismatchError(f"sw_cap_mim_dw gives {offset} um, not a small offset")
    return MimMismatch(coefficient, offset)


def kit_mim_mismatch(root=None):
    """Read the MiM mismatch of the kit's combined models at the nominal capacitance."""
    folder = (pathlib.Path(root) if root else kit.root()) / "libs.tech/combined/continuous"
    try:
        texts = [(folder / name).read_text() for name in
                 ("models_global.spice", "models_capacitors.spice", "parameters_cap_nom.spice")]
    except OSError as error:
        raise CapMismatchError(f"the kit's models cannot be read: {error}") from None
    return read_mim_mismatch(*texts)


def within_factor(simulated, estimate, factor):
    """Return whether simulated lies strictly within estimate / factor and estimate * factor."""
    if not (simulated > 0 and estimate > 0 and factor > 1):
        raise CapMismatchError(f"cannot compare {simulated} with {estimate} by {factor}")
    return estimate / factor < simulated < estimate * factor


def runs_folder():
    return pathlib.Path(f"build/signoff/primitives.sim.{BENCH}/spec/{BENCH}")


def sample_logs(folder, count, corners, corner=CORNER):
    """Return the run logs of samples 1 to count.

    The bench feeds a row, so signoff also runs it once at each corner in the
    same folder; those runs are allowed and ignored, any other folder fails.
    """
    folder = pathlib.Path(folder)
    expected = [f"{corner}_sample_{k}" for k in range(1, count + 1)]
    found = {path.name for path in folder.iterdir() if path.is_dir()} if folder.is_dir() else set()
    missing = [name for name in expected if name not in found]
    extra = sorted(found - set(expected) - set(corners))
    if missing or extra:
        raise CapMismatchError(f"{folder}: missing runs {missing[:5]}, extra runs {extra[:5]}")
    logs = []
    for name in expected:
        log = folder / name / "run.log"
        if not log.is_file():
            raise CapMismatchError(f"{log} not written")
        logs.append(log.read_text())
    return logs


def group_capacitances(text, array, groups):
    """Return {group: fF} of one array from one run log."""
    try:
        values = parse_capacitances(text)
    except BenchError as error:
        raise CapMismatchError(str(error)) from None
    capacitances = {}
    for group in groups:
        key = f"cap_{array}__{group}"
        if key not in values:
            raise CapMismatchError(f"{key} not printed")
        capacitances[group] = values[key]
    return capacitances


def ratio_table(samples, ratios=RATIOS):
    """Return {"A/B": {"values", "mean", "sigma_pct"}} over the samples' group capacitances."""
    table = {}
    for a, b in ratios:
        values = [sample[a] / sample[b] for sample in samples]
        try:
            mean, sigma = spread(values)
        except MismatchError as error:
            raise CapMismatchError(str(error)) from None
        table[f"{a}/{b}"] = {"values": values, "mean": mean, "sigma_pct": 100 * sigma / mean}
    return table


def group_table(samples, groups):
    """Return {group: {"mean_ff", "sigma_pct"}} over the samples."""
    table = {}
    for group in groups:
        try:
            mean, sigma = spread([sample[group] for sample in samples])
        except MismatchError as error:
            raise CapMismatchError(str(error)) from None
        table[group] = {"mean_ff": mean, "sigma_pct": 100 * sigma / mean}
    return table


def run_samples(samples):
    """Run the bench's samples with signoff and return their logs, wall and CPU seconds."""
    command = ["signoff", "sim", CONFIG, BENCH, "--samples", str(samples), "-j", str(CORES)]
    wall, cpu = run_timed(command, CapMismatchError)
    corners = report.corner_names(LIMITS)
    return sample_logs(runs_folder(), samples, corners), wall, cpu


def characterise(out, samples=SAMPLES):
    spec = next((spec for spec in cells.ARRAYS if spec.name == ARRAY), None)
    if spec is None:
        raise CapMismatchError(f"{ARRAY} is not in the library")

    # Hash the deck, every cell that it runs and the corners before the run, because
    # each instance draws its mismatch in turn, so another cell moves this array's draws
    out = pathlib.Path(out)
    names = list(cells.UNIT_SIDES) + [array.name for array in cells.ARRAYS]
    inputs = results.hashes([DECK, LIMITS] + results.cell_inputs(names))

    # Run and read every sample
    logs, wall, cpu = run_samples(samples)
    measured = [group_capacitances(text, spec.name, spec.groups) for text in logs]
    groups = group_table(measured, spec.groups)
    ratios = ratio_table(measured)
    print(f"  {samples} samples of {spec.name} in {wall:.1f} s, CPU {cpu:.1f} s", flush=True)

    # Set each ratio beside the kit's formula
    model = kit_mim_mismatch()
    print(f"kit: sw_mm_cmim {100 * model.coefficient:g} %·um, offset {model.offset_um:g} um, "
          f"{100 * model.unit_sigma(spec.side):.4f} % for one {spec.side:g} um unit", flush=True)
    for a, b in RATIOS:
        row = ratios[f"{a}/{b}"]
        row["units"] = [spec.groups[a], spec.groups[b]]
        row["formula_pct"] = 100 * model.ratio_sigma(spec.side, spec.groups[a], spec.groups[b])
        print(f"  {a}/{b}: sigma {row['sigma_pct']:.4f} % of the mean {row['mean']:.5f}, "
              f"kit formula {row['formula_pct']:.4f} %", flush=True)

    figures = {"config": CONFIG, "bench": BENCH, "array": spec.name, "side_um": spec.side,
               "corner": CORNER, "samples": samples, "netlists": "extracted",
               "signoff": signoff_version(),
               "kit": {"coefficient_um": model.coefficient, "offset_um": model.offset_um,
                       "unit_sigma_pct": 100 * model.unit_sigma(spec.side)},
               "groups": groups, "ratios": ratios}
    written = results.write(out.stem, f"build/venv/bin/python -m cesura.capmismatch --out {out}",
                            inputs, figures, folder=out.parent)
    print(f"wrote {written}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        characterise(args.out)
    except (OSError, KeyError, ValueError, CapMismatchError, results.ResultError) as error:
        print(f"capmismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
