"""gm/ID tables of the 1.8 V transistors."""

import argparse
import bisect
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass

import numpy

from cesura import kit

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
TABLES = pathlib.Path(__file__).resolve().parent / "tables"
COMMAND = "python -m cesura.sizing.gmid --out cesura/sizing/tables"

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0)
DRAIN_VOLTAGES = (0.1, 0.2, 0.4, 0.9, 1.4)
WIDTH = 4.0
GATE_STEP = 0.01
GATE_POINTS = 181
SUPPLY = 1.8

# Sign-off corners, then the slow-cold crossing
CORNERS = ("tt", "ss_1v62_85c", "ff_1v98_n40c", "ss_1v62_n40c")
CROSSINGS = {"ss_1v62_n40c": ("ss_1v62_85c", -40.0)}

# Keep each slice from 10 nA/um up to the first point below 4 /V
CURRENT_FLOOR = 1e-8
GM_ID_FLOOR = 4.0

# Keep every second point below 10 /V, where the curves are straighter, to halve those rows
COARSE_GM_ID = 10.0

QUANTITIES = ("id", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
COLUMNS = ("l_um", "vds_v", "vgs_v", "vth_v", "gm_id", "id_a_per_um", "gm_gds",
           "cgg_ff_per_um", "cgs_ff_per_um", "cgd_ff_per_um")
KEYS = ("id_per_um", "gm_gds", "cgg_per_um", "cgs_per_um", "cgd_per_um", "vgs", "vth")
METADATA = re.compile(r"^# device (\w+), corner (\w+) \(process (\w+), (\S+) C, rescap (\w+)\), "
                      r"width (\S+) um, bulk at source$")


class SweepError(Exception):
    """An ngspice sweep did not give a usable table."""


class TableError(Exception):
    """A gm/ID table file is missing or not in the form that load expects."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    rescap: str


def read_corners(limits=LIMITS):
    """Return {name: Corner} of the table corners, from the specification's corner list."""
    try:
        listed = {c["name"]: c for c in tomllib.loads(pathlib.Path(limits).read_text())["corner"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"no corner list in {limits}: {error}") from None
    corners = {}
    for name in CORNERS:
        base, temp = CROSSINGS.get(name, (name, None))
        if base not in listed:
            raise SweepError(f"corner {base} is not in {limits}")
        spec = listed[base]
        res, cap = spec.get("res", "nom"), spec.get("cap", "nom")
        if res != cap:
            raise SweepError(f"corner {base} has res {res} and cap {cap}, the models take one")
        corners[name] = Corner(name, spec["process"], float(spec["temp"] if temp is None else temp),
                               res)
    return corners


# Sweep decks

def vector(index, device, quantity):
    return f"@m.xdut{index}.msky130_fd_pr__{device}[{quantity}]"


def deck(device, corner, length, drain_voltages):
    """Return an ngspice deck that sweeps the gate of one device per drain voltage.

    The pfet's source and bulk sit at the supply and its sources are written
    from there, so that the swept gate and drain voltages are magnitudes.
    """
    model = f"sky130_fd_pr__{device}"
    lines = [f"* gm/ID sweep of {device}, W {WIDTH:g} um, L {length:g} um, "
             f"{corner.name} ({corner.process}, {corner.temp:g} C)",
             kit.models(corner.process, corner.rescap).rstrip(),
             f".temp {corner.temp:g}"]
    if device == "nfet_01v8":
        lines.append("Vgate g 0 0")
        for k, vds in enumerate(drain_voltages):
            lines += [f"Vdrain{k} d{k} 0 {vds:g}",
                      f"Xdut{k} d{k} g 0 0 {model} w={WIDTH:g} l={length:g}"]
    elif device == "pfet_01v8":
        lines += [f"Vdd vdd 0 {SUPPLY:g}", "Vgate vdd g 0"]
        for k, vds in enumerate(drain_voltages):
            lines += [f"Vdrain{k} vdd d{k} {vds:g}",
                      f"Xdut{k} d{k} g vdd vdd {model} w={WIDTH:g} l={length:g}"]
    else:
        raise ValueError(f"unknown device {device}")
    vectors = " ".join(vector(k, device, q) for k in range(len(drain_voltages)) for q in QUANTITIES)
    top = (GATE_POINTS - 1) * GATE_STEP
    lines += [".control", f"save {vectors}", f"dc Vgate 0 {top:g} {GATE_STEP:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata sweep.txt {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(text, device, count):
    """Return one {quantity: array} per drain voltage from the sweep's wrdata file."""
    lines = text.splitlines()
    if not lines:
        raise SweepError("empty sweep file")
    names = lines[0].split()
    expected = [vector(k, device, q) for k in range(count) for q in QUANTITIES]
    if names[1:] != expected:
        raise SweepError(f"sweep columns {names[1:4]} ... are not the saved vectors")
    try:
        data = numpy.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SweepError(f"unreadable sweep row: {error}") from None
    if data.shape != (GATE_POINTS, len(names)):
        raise SweepError(f"sweep holds {data.shape} values, expected {GATE_POINTS} rows "
                         f"of {len(names)}")
    if not numpy.all(numpy.isfinite(data)):
        raise SweepError("sweep holds a value that is not finite")
    grid = numpy.arange(GATE_POINTS) * GATE_STEP
    if not numpy.allclose(data[:, 0], grid, atol=1e-6, rtol=0):
        raise SweepError("gate voltages of the sweep are not the requested grid")
    slices = []
    for k in range(count):
        columns = data[:, 1 + k * len(QUANTITIES):1 + (k + 1) * len(QUANTITIES)]
        found = {q: columns[:, i] for i, q in enumerate(QUANTITIES)}
        found["vgs"] = grid
        slices.append(found)
    return slices


def slice_rows(device, length, vds, sweep):
    """Return the table rows of one slice, trimmed to the range that sizing uses.

    gm/ID is the derivative of ln(ID) over the terminal Vgs, taken from the
    sweep itself, because the kit reports gm inside the source and drain
    resistance, so it reads high in strong inversion at short lengths. That
    resistance scales gm and gds alike, so gm/gds comes from the reported
    values. The kit also reports cgg, cgs and cgd without the overlap
    capacitances, so those are added. The pfet's threshold is stored as a
    magnitude.
    """
    current = sweep["id"]
    if numpy.any(current <= 0):
        raise SweepError(f"L {length:g} um, Vds {vds:g} V: a drain current is not positive")
    gm_id = numpy.gradient(numpy.log(current), sweep["vgs"])
    density = current / WIDTH

    # Keep the points that have a neighbour on each side
    inner = numpy.arange(1, GATE_POINTS - 1)
    above = inner[density[inner] >= CURRENT_FLOOR]
    if above.size == 0:
        raise SweepError(f"L {length:g} um, Vds {vds:g} V: no point reaches "
                         f"{CURRENT_FLOOR:g} A/um")
    start = above[0]
    below = numpy.nonzero(gm_id[start:GATE_POINTS - 1] < GM_ID_FLOOR)[0]
    end = start + below[0] if below.size else GATE_POINTS - 2
    rows = []
    for i in range(start, end + 1):
        if gm_id[i] < COARSE_GM_ID and (i - start) % 2 and i != end:
            continue
        if sweep["gm"][i] <= 0 or sweep["gds"][i] <= 0 or gm_id[i] <= 0:
            raise SweepError(f"L {length:g} um, Vds {vds:g} V, Vgs {sweep['vgs'][i]:.2f} V: "
                             "gm/ID, gm or gds is not positive")
        cgg = sweep["cgg"][i] + sweep["cgso"][i] + sweep["cgdo"][i] + sweep["cgbo"][i]
        cgs = -sweep["cgs"][i] + sweep["cgso"][i]
        cgd = -sweep["cgd"][i] + sweep["cgdo"][i]
        vth = abs(sweep["vth"][i]) if device == "pfet_01v8" else sweep["vth"][i]
        rows.append((length, vds, round(sweep["vgs"][i], 6), vth, gm_id[i],
                     density[i], sweep["gm"][i] / sweep["gds"][i],
                     cgg * 1e15 / WIDTH, cgs * 1e15 / WIDTH, cgd * 1e15 / WIDTH))
    return rows


def run_sweep(device, corner, length, drain_voltages, folder):
    """Run one sweep in its own folder and return its table rows."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / "sweep.txt").unlink(missing_ok=True)
    (folder / "sweep.sp").write_text(deck(device, corner, length, drain_voltages))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], capture_output=True, text=True,
                            cwd=folder)
    (folder / "sweep.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed in {folder}:\n{result.stderr[-2000:]}")
    try:
        text = (folder / "sweep.txt").read_text()
    except OSError:
        raise SweepError(f"ngspice wrote no sweep in {folder}") from None
    sweeps = read_sweep(text, device, len(drain_voltages))
    rows = []
    for vds, sweep in zip(drain_voltages, sweeps):
        rows += slice_rows(device, length, vds, sweep)
    return rows


# Table files

def number(value):
    return f"{value:.4g}"


def table_text(device, corner, rows):
    """Return the text of one table file."""
    lines = [f"# Generated by {COMMAND} from the kit's combined models. Do not edit.",
             f"# device {device}, corner {corner.name} (process {corner.process}, "
             f"{corner.temp:g} C, rescap {corner.rescap}), width {WIDTH:g} um, bulk at source"]
    if device == "pfet_01v8":
        lines.append("# vgs_v, vds_v and vth_v are source-gate, source-drain and threshold "
                     "magnitudes")
    lines.append(",".join(COLUMNS))
    for row in sorted(rows):
        lines.append(",".join([f"{row[0]:g}", f"{row[1]:g}", f"{row[2]:g}"]
                              + [number(value) for value in row[3:]]))
    return "\n".join(lines) + "\n"


class Slice:
    """The rows of one length and drain voltage, in rising Vgs.

    gm/ID need not fall monotonically with Vgs (the pfet's has a second hump),
    so a gm/ID is looked up at every crossing of the piecewise-linear curve
    and only a single crossing is an answer.
    """

    def __init__(self, rows):
        self.gm_id = rows[:, 4]
        self.values = {"vgs": rows[:, 2], "vth": rows[:, 3], "gm_gds": rows[:, 6],
                       "cgg_per_um": rows[:, 7] * 1e-15, "cgs_per_um": rows[:, 8] * 1e-15,
                       "cgd_per_um": rows[:, 9] * 1e-15}
        self.log_current = numpy.log(rows[:, 5])

    def crossings(self, gm_id):
        """Return the sorted positions (index plus fraction) where the curve takes gm_id.

        A flat segment at gm_id counts as two crossings, as it has no single point.
        """
        first, second = self.gm_id[:-1], self.gm_id[1:]
        inside = (numpy.minimum(first, second) <= gm_id) & (gm_id <= numpy.maximum(first, second))
        found = set()
        for i in numpy.nonzero(inside)[0]:
            if first[i] == second[i]:
                found.update((float(i), float(i + 1)))
            else:
                found.add(float(i + (gm_id - first[i]) / (second[i] - first[i])))
        return sorted(found)

    def ranges(self):
        """Return the gm/ID intervals, ascending, inside which the curve has one crossing.

        An end of an interval may itself have more than one crossing.
        """
        levels = sorted(set(self.gm_id.tolist()))
        single = [len(self.crossings((low + high) / 2)) == 1
                  for low, high in zip(levels, levels[1:])]
        intervals = []
        for (low, high), alone in zip(zip(levels, levels[1:]), single):
            if not alone:
                continue
            if intervals and intervals[-1][1] == low:
                intervals[-1] = (intervals[-1][0], high)
            else:
                intervals.append((low, high))
        return intervals

    def at(self, gm_id, where):
        """Return the quantities at the single crossing of gm_id, or raise ValueError."""
        positions = self.crossings(gm_id)
        if not positions:
            raise ValueError(f"{where}: gm/ID {gm_id:g} /V is outside the table's "
                             f"{self.gm_id.min():.4g} to {self.gm_id.max():.4g} /V")
        if len(positions) > 1:
            index = numpy.arange(len(self.gm_id))
            volts = ", ".join(f"{numpy.interp(position, index, self.values['vgs']):.3f}"
                              for position in positions[:4])
            raise ValueError(f"{where}: gm/ID {gm_id:g} /V is reached at more than one Vgs "
                             f"({volts} V)")
        i = min(int(positions[0]), len(self.gm_id) - 2)
        t = positions[0] - i
        values = {key: float((1 - t) * column[i] + t * column[i + 1])
                  for key, column in self.values.items()}

        # Interpolate the current as a logarithm, because d ln(ID)/dVgs is gm/ID itself
        values["id_per_um"] = math.exp((1 - t) * self.log_current[i]
                                       + t * self.log_current[i + 1])
        return values


def intersect(first, second):
    """Return the intersection of two ascending lists of closed intervals."""
    found = []
    for low, high in first:
        for other_low, other_high in second:
            start, stop = max(low, other_low), min(high, other_high)
            if start < stop:
                found.append((start, stop))
    return sorted(found)


class Table:
    """The gm/ID table of one device at one corner.

    Lengths are in um, voltages in V (magnitudes for the pfet), gm/ID in 1/V,
    currents in A and capacitances in F. Quantities are per um of width,
    measured on one finger `width` um wide (4 um) with the bulk at the source.
    The kit's models are binned in width as well, so the per-um figures hold
    for fingers of about that width. A narrower or wider finger carries another
    current density at the same Vgs, the pfet's most of all.
    """

    def __init__(self, device, corner, width, slices):
        self.device = device
        self.corner = corner
        self.width = width
        self.slices = slices
        self.lengths = tuple(sorted({length for length, _ in slices}))
        self.drain_voltages = tuple(sorted({vds for _, vds in slices}))

    def stored_length(self, length):
        """Return the stored length equal to length, or raise ValueError."""
        if not math.isfinite(length):
            raise ValueError(f"L {length} is not finite")
        for stored in self.lengths:
            if math.isclose(length, stored, rel_tol=1e-6):
                return stored
        listed = ", ".join(f"{stored:g}" for stored in self.lengths)
        raise ValueError(f"{self.device} {self.corner}: L {length:g} um is not in the table "
                         f"({listed} um)")

    def bracket(self, vds):
        """Return (lower, upper, weight) of the stored drain voltages around vds.

        upper is None when vds is a stored value. A vds outside raises ValueError.
        """
        if not math.isfinite(vds):
            raise ValueError(f"Vds {vds} is not finite")
        for stored in self.drain_voltages:
            if math.isclose(vds, stored, rel_tol=0, abs_tol=1e-9):
                return stored, None, 0.0
        low, high = self.drain_voltages[0], self.drain_voltages[-1]
        if not low < vds < high:
            raise ValueError(f"{self.device} {self.corner}: Vds {vds:g} V is outside the "
                             f"table's {low:g} V to {high:g} V")
        k = bisect.bisect_left(self.drain_voltages, vds)
        lower, upper = self.drain_voltages[k - 1], self.drain_voltages[k]
        return lower, upper, (vds - lower) / (upper - lower)

    def ranges(self, length, vds):
        """Return the gm/ID intervals (1/V, ascending) in which at() answers at length and vds.

        at() answers at every gm/ID strictly inside an interval. An end may be
        refused, where the curve turns back to that value elsewhere.
        """
        length = self.stored_length(length)
        lower, upper, _ = self.bracket(vds)
        found = self.slices[(length, lower)].ranges()
        if upper is not None:
            found = intersect(found, self.slices[(length, upper)].ranges())
        return found

    def at(self, length, vds, gm_id):
        """Return the device's quantities at one length, drain voltage and gm/ID.

        length must be one of the stored lengths (um), because the kit's models
        are binned in length and are not smooth across the bins. The quantities
        are interpolated in gm/ID along each stored drain voltage, then linearly
        in vds. ValueError is raised outside the table, and where a stored
        drain voltage reaches gm_id at more than one Vgs (see ranges()).

        Returns a dict: id_per_um (A/um), gm_gds, cgg_per_um, cgs_per_um and
        cgd_per_um (F/um), vgs and vth (V).
        """
        length = self.stored_length(length)
        lower, upper, weight = self.bracket(vds)
        if not math.isfinite(gm_id):
            raise ValueError(f"gm/ID {gm_id} is not finite")
        where = f"{self.device} {self.corner}, L {length:g} um, Vds {{:g}} V"
        first = self.slices[(length, lower)].at(gm_id, where.format(lower))
        if upper is None:
            return first
        second = self.slices[(length, upper)].at(gm_id, where.format(upper))
        return {key: (1 - weight) * first[key] + weight * second[key] for key in KEYS}

    def size(self, length, vds, gm_id, current):
        """Return the width in um that carries current (A) at length, vds and gm/ID.

        The width is exact for a device drawn as fingers of about `width` um.
        """
        if not (math.isfinite(current) and current > 0):
            raise ValueError(f"drain current {current} A is not a positive number")
        return current / self.at(length, vds, gm_id)["id_per_um"]


def parse(text, device, corner, where="table"):
    """Return the Table in the text of one table file, or raise TableError."""
    lines = text.splitlines()
    if len(lines) < 3 or not lines[0].startswith("# Generated by "):
        raise TableError(f"{where}: does not begin with the generator's line")
    metadata = METADATA.match(lines[1])
    if not metadata:
        raise TableError(f"{where}: unreadable second line {lines[1]!r}")
    if metadata.group(1) != device or metadata.group(2) != corner:
        raise TableError(f"{where}: holds {metadata.group(1)} at {metadata.group(2)}, "
                         f"not {device} at {corner}")
    try:
        width = float(metadata.group(6))
    except ValueError:
        raise TableError(f"{where}: unreadable width {metadata.group(6)}") from None
    if not (math.isfinite(width) and width > 0):
        raise TableError(f"{where}: width {width} is not positive")

    # Read the header and the rows
    body = [line for line in lines[2:] if not line.startswith("#")]
    if not body or body[0].split(",") != list(COLUMNS):
        raise TableError(f"{where}: the column line is not {','.join(COLUMNS)}")
    rows = {}
    for line in body[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{where}: {len(fields)} fields in {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{where}: unreadable row {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{where}: value that is not finite in {line!r}")
        if min(values[0], values[1], values[4], values[5], values[6], values[7]) <= 0:
            raise TableError(f"{where}: L, Vds, gm/ID, current, gm/gds or cgg is not "
                             f"positive in {line!r}")
        rows.setdefault((values[0], values[1]), []).append(values)

    # Require the whole grid, each slice in rising Vgs
    if not rows:
        raise TableError(f"{where}: no rows")
    lengths = sorted({length for length, _ in rows})
    drains = sorted({vds for _, vds in rows})
    for key in ((length, vds) for length in lengths for vds in drains):
        label = f"{where}: L {key[0]:g} um, Vds {key[1]:g} V"
        if key not in rows:
            raise TableError(f"{label}: no rows")
        found = numpy.array(rows[key])
        if len(found) < 2:
            raise TableError(f"{label}: fewer than two rows")
        if not numpy.all(numpy.diff(found[:, 2]) > 0):
            raise TableError(f"{label}: Vgs does not rise from row to row")
        rows[key] = Slice(found)
    return Table(device, corner, width, rows)


def load(device, corner, folder=None):
    """Return the Table of device ("nfet_01v8" or "pfet_01v8") at corner.

    corner is one of CORNERS: tt, ss_1v62_85c, ff_1v98_n40c, or the slow-cold
    crossing ss_1v62_n40c. A missing or garbled file raises TableError.
    """
    if device not in DEVICES:
        raise ValueError(f"unknown device {device}, the tables hold {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}, the tables hold {', '.join(CORNERS)}")
    path = pathlib.Path(folder or TABLES) / f"{device}_{corner}.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read the gm/ID table {path}: {error.strerror}") from None
    return parse(text, device, corner, str(path))


# Generator

def generate(out, runs, jobs):
    """Run every sweep, jobs at a time, and write one table per device and corner."""
    corners = read_corners()
    plan = [(device, corners[name], length) for device in DEVICES for name in CORNERS
            for length in LENGTHS]
    rows = {}
    done = 0
    began = time.monotonic()
    print(f"{len(plan)} sweeps, {jobs} at a time, in {runs}", flush=True)

    def sweep(device, corner, length):
        folder = pathlib.Path(runs) / f"{device}_{corner.name}_l{length:g}"
        start = time.monotonic()
        found = run_sweep(device, corner, length, DRAIN_VOLTAGES, folder)
        return found, time.monotonic() - start

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep, *job): job for job in plan}
        for future in concurrent.futures.as_completed(futures):
            device, corner, length = futures[future]
            try:
                found, seconds = future.result()
            except (OSError, SweepError) as error:
                pool.shutdown(cancel_futures=True)
                raise SweepError(f"{device} {corner.name} L {length:g} um: {error}") from None
            done += 1
            rows.setdefault((device, corner.name), []).extend(found)
            print(f"[{done:2d}/{len(plan)}] {device} {corner.name} L {length:g} um: "
                  f"{len(found)} rows in {seconds:.1f} s", flush=True)

    # Write each table and read it back through the lookup
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for (device, name), found in sorted(rows.items()):
        path = out / f"{device}_{name}.csv"
        path.write_text(table_text(device, corners[name], found))
        load(device, name, out)
        print(f"wrote {path} ({path.stat().st_size / 1024:.0f} KiB, {len(found)} rows)",
              flush=True)
    print(f"{len(plan)} sweeps in {time.monotonic() - began:.1f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Regenerate the gm/ID tables.")
    parser.add_argument("--out", default="build/sizing/tables")
    parser.add_argument("--runs", default="build/sizing/gmid")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        generate(args.out, args.runs, args.jobs)
    except (OSError, SweepError, TableError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
