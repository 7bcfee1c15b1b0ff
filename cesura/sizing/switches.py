"""Switch sizing of the amplifier"""

import json
import math
import pathlib
import re
import resource
import subprocess
from dataclasses import replace

from cesura import kit, netlist
from cesura.pga import amplifier
from cesura.pga.sizes import BOOST_PF, CHOICE, DRIVE_WEIGHT, UNIT_SIDE
from cesura.primitives import mim
from cesura.sizing import ota as ota_sizing

ENABLE_ORDER = ["ein0", "ein1", "efb0", "efb1", "efb2", "efb3", "efb4"]


# Simulation conditions

CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_1v62_85c": ("ss", 1.62, 85, "high"),
    "ff_1v98_n40c": ("ff", 1.98, -40, "low"),
    "sf": ("sf", 1.8, 27, "nom"),
    "fs": ("fs", 1.8, 27, "nom"),
}
CROSSING = {"ss_1v62_n40c": ("ss", 1.62, -40, "high")}
VREF = 0.9
IBIAS_A = 1e-6
LOAD_F = 2e-12

# Clock of one 16 kHz period: phi1, a gap, phi2 and a gap, in seconds
PERIOD = 62.5e-6
PHI1_RISE = 0.5e-6
PHI1_FALL = 30.0e-6
PHI2_RISE = 31.0e-6
PHI2_FALL = 61.5e-6
EDGE = 2e-9
EDGE_POINTS = 5
HELD_BEFORE = 0.2e-6


def clock(rise, fall, high, periods):
    """Return a PWL clock with EDGE_POINTS points inside every edge."""
    points = [(0.0, 0.0)]
    for k in range(periods):
        start = k * PERIOD
        for edge, (low_level, high_level) in ((rise, (0.0, high)), (fall, (high, 0.0))):
            for i in range(EDGE_POINTS + 1):
                fraction = i / EDGE_POINTS
                points.append((start + edge + fraction * EDGE,
                               low_level + fraction * (high_level - low_level)))
    points.append((periods * PERIOD, 0.0))
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


def model_lines(process, rescap, binned=False):
    if not binned:
        return kit.models(process, rescap).rstrip()
    library = kit.root() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not library.is_file():
        raise FileNotFoundError(f"no binned library {library}")
    # The binned library has no separate resistor and capacitor corners
    return f".lib {library} {process}"


def enable_sources(enables):
    return [f"V{port} {port} 0 {{{'vdd' if level else '0'}}}" for port, level in enables.items()]


def transient_deck(title, netlist_path, corner, enables, vin, periods=2, binned=False,
                   extra=""):
    """Return a transient deck of cesura_pga that prints the held output of every period."""
    process, vdd, temp, rescap = (CORNERS | CROSSING)[corner]
    lines = [f"* {title}", model_lines(process, rescap, binned), f".include {netlist_path}",
             f".temp {temp:g}", f".param vdd={vdd:g}",
             ".option gmin=1e-15 method=gear",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vref vref 0 {VREF:g}", f"Vin vin 0 {vin:.9g}",
             f"Iref vdd ibias {IBIAS_A:g}",
             f"Vphi1 phi1 0 PWL({clock(PHI1_RISE, PHI1_FALL, vdd, periods)})",
             f"Vphi2 phi2 0 PWL({clock(PHI2_RISE, PHI2_FALL, vdd, periods)})"]
    lines += enable_sources(enables)
    lines += ["Xpga vdd vss vin vref vout ibias phi1 phi2 " + " ".join(ENABLE_ORDER)
              + " cesura_pga", f"Cload vout 0 {LOAD_F:g}", extra,
              f".tran 20n {periods * PERIOD:.9g} 0 5u", ".control", "run"]
    for k in range(periods):
        at = k * PERIOD + PHI2_FALL - HELD_BEFORE
        lines.append(f"meas tran held{k} find v(vout) at={at:.9g}")
        lines.append(f"meas tran sum{k} find v(xpga.sum) at={at:.9g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


HELD = re.compile(r"^\s*(held|sum)(\d+)\s*=\s*([-+0-9.eE]+)", re.M)


class RunError(Exception):
    """An ngspice run did not give its figures."""


def run_deck(folder, text, expected):
    """Run one deck with one thread in its own folder and return its measured figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True,
                            cwd=folder)
    (folder / "deck.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"ngspice failed in {folder}:\n{result.stderr[-1500:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([a-z_]+\d*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in expected if name not in figures]
    if missing:
        raise RunError(f"{folder}: no {', '.join(missing)} in the ngspice output")
    return figures


def write_variant(folder, choice=None, phi1_units=None, loop=False, edit=None):
    """Write a netlist of the amplifier with other switch sizes or phi1 tail units."""
    sized = ota_sizing.size() if phi1_units is None else ota_sizing.size(phi1_units=phi1_units)
    circuit = amplifier.circuit(loop=loop, choice=choice or CHOICE, sized=sized)
    if edit:
        edit(circuit)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{circuit.name}.spice"
    path.write_text(netlist.plain_spice(circuit))
    return path.resolve()


def loop_deck(title, netlist_path, corner, enables, phase, binned=False):
    """Return an AC deck of cesura_pga_lg that prints the loop's crossover and phase margin.

    The loop is broken between ota and fb by a probe source, and two copies of the
    amplifier take a voltage and a current injection there, from which the return
    ratio follows as (Tv Ti - 1) / (Tv + Ti + 2), so that neither side's loading
    is lost. A 1 GOhm resistor from sum to fb is the DC path of the summing node.
    """
    process, vdd, temp, rescap = (CORNERS | CROSSING)[corner]
    high, low = "{vdd}", "0"
    phi1, phi2 = (high, low) if phase == "phi1" else (low, high)
    lines = [f"* {title}", model_lines(process, rescap, binned), f".include {netlist_path}",
             f".temp {temp:g}", f".param vdd={vdd:g}", ".option klu",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vref vref 0 {VREF:g}", f"Vin vin 0 {VREF:g}",
             f"Vphi1 phi1 0 {phi1}", f"Vphi2 phi2 0 {phi2}"]
    lines += enable_sources(enables)
    for copy in ("v", "i"):
        lines += [f"Iref{copy} vdd ib{copy} {IBIAS_A:g}",
                  f"X{copy} vdd vss vin vref ota{copy} fb{copy} sum{copy} ib{copy} phi1 phi2 "
                  + " ".join(ENABLE_ORDER) + " cesura_pga_lg",
                  f"Rdc{copy} sum{copy} fb{copy} 1g", f"Cload{copy} fb{copy} 0 {LOAD_F:g}"]
    lines += ["Vprobev fbv otav dc 0 ac 1", "Vprobei fbi otai dc 0 ac 0", "Iinject 0 fbi dc 0 ac 1",
              ".control", "op", "let sum_dc = v(sumv)", "print sum_dc", "ac dec 20 100 1g",
              "let tv = -v(otav) / v(fbv)", "let ti = i(vprobei) / (1 - i(vprobei))",
              "let t = (tv * ti - 1) / (tv + ti + 2)", "let mt = mag(t)",
              "let pt = 180 + 180 / pi * cph(t)",
              "meas ac ugf_hz when mt=1 fall=1", "meas ac pm_deg find pt at=ugf_hz",
              "meas ac dc_gain find mt at=100", ".endc", ".end", ""]
    return "\n".join(lines)


# On-resistance budget

TGATE_JSON = pathlib.Path("doc/results/tgate.json")
CELLS = ("tgate_1u", "tgate_4u", "tgate_16u")
UNIT_F = mim.unit_capacitance_ff(UNIT_SIDE) * 1e-15
INPUT_UNITS = {"ca": 32, "cb": 32, "cc": 32, "cd": 32}
FEEDBACK_UNITS = {"cf8": 16, "cf4": 8, "cf2": 4, "cf1a": 2, "cf1b": 2}
SIGNOFF_CORNERS = tuple(CORNERS)
CROSSING_NAME = "ss_1v62_n40c"

# The gain-1 loop crosses over at up to 2.54 MHz (Two-stage Miller OTA, Results)
GAIN1_CROSSOVER_HZ = 2.54e6
FEEDBACK_LAG_DEG = 10.0
# An input switch settles the plate within a small part of the gain-64 settling
# target of 10 us, and a vref switch within a twentieth of the 29.5 us phase
INPUT_TAU_S = 0.2e-6
VREF_TAU_S = 29.5e-6 / 20
BOOST_LAG_DEG = 3.0
PHI1_CROSSOVER_HZ = 0.3e6
SHUNT_TAU_S = 0.1e-6
SHUNT_NODE_F = 50e-15


class BudgetError(Exception):
    """The characterised gates cannot be read."""


def read_gates(path=TGATE_JSON):
    """Return {condition: {cell: {ron_vref, ron_max}}} from the characterisation file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing: run 'make characterise' first")
    try:
        figures = json.loads(path.read_text())["figures"]
        table = {condition: {cell: {"ron_vref": float(figures[condition][cell]["ron_vref"]),
                                    "ron_max": float(figures[condition][cell]["ron_max"])}
                             for cell in CELLS}
                 for condition in SIGNOFF_CORNERS + (CROSSING_NAME,)}
    except (ValueError, KeyError, TypeError) as error:
        raise BudgetError(f"{path} is garbled: {error!r}") from None
    for condition, cells in table.items():
        for cell, values in cells.items():
            if not all(math.isfinite(v) and v > 0 for v in values.values()):
                raise BudgetError(f"{path}: {cell} at {condition} has no on-resistance")
    return table


def smallest(gates, condition, figure, capacitance, tau, cells=CELLS):
    """Return the smallest (cell, count) whose time constant with capacitance is within tau."""
    options = []
    for cell in cells:
        resistance = gates[condition][cell][figure]
        count = max(1, math.ceil(resistance * capacitance / tau - 1e-9))
        options.append((count * DRIVE_WEIGHT[cell], -CELLS.index(cell), cell, count))
    _, _, cell, count = min(options)
    return cell, count


def static_choice(gates):
    """Choose every switch but the reset from the on-resistance budget at the crossing."""
    crossing = CROSSING_NAME
    lag_tau = math.tan(math.radians(FEEDBACK_LAG_DEG)) / (2 * math.pi * GAIN1_CROSSOVER_HZ)
    boost_tau = math.tan(math.radians(BOOST_LAG_DEG)) / (2 * math.pi * PHI1_CROSSOVER_HZ)
    worst_signoff = max(SIGNOFF_CORNERS, key=lambda c: gates[c]["tgate_16u"]["ron_vref"])
    return {
        "input_vin": {g: smallest(gates, crossing, "ron_max", n * UNIT_F, INPUT_TAU_S)
                      for g, n in INPUT_UNITS.items()},
        "input_vref": {g: smallest(gates, crossing, "ron_vref", n * UNIT_F, VREF_TAU_S)
                       for g, n in INPUT_UNITS.items()},
        "feedback_out": {g: smallest(gates, crossing, "ron_vref", n * UNIT_F, lag_tau,
                                     cells=("tgate_16u",))
                         for g, n in FEEDBACK_UNITS.items()},
        "feedback_vref": {g: smallest(gates, crossing, "ron_vref", n * UNIT_F, VREF_TAU_S)
                          for g, n in FEEDBACK_UNITS.items()},
        "boost_switch": smallest(gates, worst_signoff, "ron_vref", BOOST_PF * 1e-12, boost_tau,
                                 cells=("tgate_16u",)),
        "shunt": smallest(gates, crossing, "ron_vref", SHUNT_NODE_F, SHUNT_TAU_S),
    }


def budget_lines(gates, choice):
    """Return the on-resistance budget as printed lines."""
    rows = [("input to vin", choice.input_vin, INPUT_UNITS, "ron_max"),
            ("input to vref", choice.input_vref, INPUT_UNITS, "ron_vref"),
            ("feedback to output", choice.feedback_out, FEEDBACK_UNITS, "ron_vref"),
            ("feedback to vref", choice.feedback_vref, FEEDBACK_UNITS, "ron_vref")]
    lines = [f"{'switch':<20} {'group':<5} {'cell':<10} {'count':>5} {'R crossing':>11} "
             f"{'R ss 85C':>9} {'tau crossing':>13} {'tau ss 85C':>11}"]
    for label, table, units, figure in rows:
        for group, (cell, count) in table.items():
            capacitance = units[group] * UNIT_F
            r_cross = gates[CROSSING_NAME][cell][figure] / count
            r_slow = gates["ss_1v62_85c"][cell][figure] / count
            lines.append(f"{label:<20} {group:<5} {cell:<10} {count:5d} {r_cross:9.4g} O "
                         f"{r_slow:7.4g} O {r_cross * capacitance * 1e9:10.3g} ns "
                         f"{r_slow * capacitance * 1e9:8.3g} ns")
    return lines


# Studies

RUN_FOLDER = pathlib.Path("build/study/switches")
JOBS = 3
RESET_CANDIDATES = ("tgate_1u", "tgate_4u", "tgate_16u")
OFFSET_EXPONENTS = (0, 4, 6)
OFFSET_LIMIT_V = 0.020
UNITS_FULL = 7
PHI1_UNIT_CANDIDATES = (7, 6, 5)

# The output side of the T-switch may be wider than the summing-node side, because
# its charge goes to the output and, once phi1 falls, the shunt takes it to vref
RESET_OUT_CANDIDATES = (("tgate_4u", 1), ("tgate_16u", 1), ("tgate_16u", 2))
PHI1_EXPONENTS = (0, 6)
MARGIN_DEG = 55.0
SUM_GUARD_V = 0.050
MISMATCH = {"input pair": ("ota_in_p", 1.10), "pfet load": ("ota_load_o", 1.10)}


def run_all(jobs, progress=print):
    """Run (label, folder, deck, expected) jobs, JOBS at a time, and return {label: figures}."""
    from concurrent.futures import ThreadPoolExecutor

    def one(job):
        label, folder, text, expected = job
        figures = run_deck(folder, text, expected)
        progress(f"  {label}: " + ", ".join(f"{k} {v:.5g}" for k, v in figures.items()),
                 flush=True)
        return label, figures

    with ThreadPoolExecutor(JOBS) as pool:
        return dict(pool.map(one, jobs))


def widen(device_name, factor):
    def edit(circuit):
        matches = [d for d in circuit.devices if d.name == device_name]
        if len(matches) != 1:
            raise ValueError(f"{device_name} is not one device of {circuit.name}")
        matches[0].params["w"] = round(matches[0].params["w"] * factor, 3)
    return edit


def offsets(figures):
    """Return the held output's offset from vref, in V, of the last period of a run."""
    last = max(int(k[4:]) for k in figures if k.startswith("held"))
    return figures[f"held{last}"] - VREF


def reset_study(folder, progress=print):
    """Run every reset candidate at every sign-off corner and gain, with vin at vref."""
    jobs = []
    for cell in RESET_CANDIDATES:
        choice = replace(CHOICE, reset=(cell, 1))
        path = write_variant(folder / f"reset_{cell}", choice, phi1_units=UNITS_FULL)
        for corner in SIGNOFF_CORNERS:
            for e in OFFSET_EXPONENTS:
                label = f"reset {cell} {corner} gain {2 ** e}"
                deck = transient_deck(f"reset offset, {cell}, {corner}, gain {2 ** e}", path,
                                      corner, amplifier.ENABLES[e], VREF)
                jobs.append((label, folder / f"reset_{cell}" / f"{corner}_e{e}", deck,
                             ["held1"]))
    results = run_all(jobs, progress)
    table = {cell: {corner: {2 ** e: offsets(results[f"reset {cell} {corner} gain {2 ** e}"])
                             for e in OFFSET_EXPONENTS} for corner in SIGNOFF_CORNERS}
             for cell in RESET_CANDIDATES}
    return table


def choose_reset(table, limit=OFFSET_LIMIT_V):
    """Return the widest candidate whose offset stays within limit at every corner and gain."""
    passing = [cell for cell in RESET_CANDIDATES
               if all(abs(v) <= limit for corner in table[cell].values() for v in corner.values())]
    if not passing:
        return None
    return max(passing, key=CELLS.index)


def design_key(units, reset_out):
    """Name one phi1 design: its tail units in phi1 and its output-side reset gates."""
    return f"{units} {reset_out[0]}x{reset_out[1]}"


def loop_study(folder, reset, designs, corners=SIGNOFF_CORNERS, binned=False, progress=print):
    """Run the phi1 loop at gains 1 and 64 and the phi2 loop at gain 1 for each design.

    A design is (tail units in phi1, output-side reset gates).
    """
    jobs = []
    for units, reset_out in designs:
        key = design_key(units, reset_out)
        name = key.replace(" ", "_")
        choice = replace(CHOICE, reset=reset, reset_out=reset_out)
        path = write_variant(folder / f"loop_{name}", choice, phi1_units=units, loop=True)
        cases = [("phi1", e) for e in PHI1_EXPONENTS] + [("phi2", 0)]
        for corner in corners:
            for phase, e in cases:
                label = f"loop {key} {corner} {phase} gain {2 ** e}{' binned' if binned else ''}"
                deck = loop_deck(label, path, corner, amplifier.ENABLES[e], phase, binned)
                jobs.append((label, folder / f"loop_{name}{'_binned' if binned else ''}"
                             / f"{corner}_{phase}_e{e}", deck, ["pm_deg", "ugf_hz", "sum_dc"]))
    return run_all(jobs, progress)


def design_candidates(units=PHI1_UNIT_CANDIDATES, outputs=RESET_OUT_CANDIDATES):
    return [(u, out) for u in units for out in outputs]


def choose_phi1_design(results, designs, corners=SIGNOFF_CORNERS, margin=MARGIN_DEG):
    """Return the passing design with the most tail units in phi1, then the narrowest output side.

    Every tail unit cut in phi1 shifts the offset that phi1 stores from the one of phi2,
    so the full tail comes first. None when no design keeps margin at every corner.
    """
    passing = []
    for units, reset_out in designs:
        key = design_key(units, reset_out)
        rows = [figures for label, figures in results.items()
                if label.startswith(f"loop {key} ") and label.split()[3] in corners]
        if not rows:
            raise ValueError(f"no loop runs for {key}")
        if all(r["pm_deg"] >= margin and abs(r["sum_dc"] - VREF) <= SUM_GUARD_V for r in rows):
            passing.append((units, reset_out))
    if not passing:
        return None
    return max(passing, key=lambda d: (d[0], -RESET_OUT_CANDIDATES.index(d[1])))


def final_study(folder, choice, units, progress=print):
    """Run the chosen design's offsets at every corner and with forced mismatch at tt."""
    jobs = []
    path = write_variant(folder / "final", choice, phi1_units=units)
    for corner in SIGNOFF_CORNERS:
        for e in OFFSET_EXPONENTS:
            jobs.append((f"final {corner} gain {2 ** e}", folder / "final" / f"{corner}_e{e}",
                         transient_deck(f"final offset, {corner}, gain {2 ** e}", path, corner,
                                        amplifier.ENABLES[e], VREF), ["held1"]))
    for label, (device, factor) in MISMATCH.items():
        key = label.replace(" ", "_")
        for tail in sorted({units, UNITS_FULL}):
            mismatched = write_variant(folder / f"mismatch_{key}_{tail}", choice, tail,
                                       edit=widen(device, factor))
            for e in (0, 6):
                jobs.append((f"mismatch {key} {tail} gain {2 ** e}",
                             folder / f"mismatch_{key}_{tail}" / f"e{e}",
                             transient_deck(f"forced {label} mismatch, gain {2 ** e}", mismatched,
                                            "tt", amplifier.ENABLES[e], VREF), ["held1"]))
    return run_all(jobs, progress)


def _stored(path, times=None):
    """Read a stored study and, from its printout beside it, the time it took."""
    if not path.is_file():
        raise BudgetError(f"{path} is missing: run without --reuse")
    printout = path.with_suffix(".out")
    match = re.search(r"^wall ([0-9.]+) cpu ([0-9.]+)$", printout.read_text(), re.M) \
        if printout.is_file() else None
    if match is None:
        raise BudgetError(f"{printout} gives no time for {path.name}")
    if times is not None:
        times[f"{path.stem} (stored)"] = (float(match.group(1)), float(match.group(2)))
    return json.loads(path.read_text())


def main(argv=None):
    import argparse
    import time

    parser = argparse.ArgumentParser(description="Size the amplifier's switches")
    parser.add_argument("--gates", default=str(TGATE_JSON))
    parser.add_argument("--out", default=str(RUN_FOLDER))
    parser.add_argument("--rst", help="write the generated doc section here")
    parser.add_argument("--reuse", action="store_true",
                        help="read the reset and loop studies from reset.json and loop.json "
                             "in the run folder instead of running them")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = {}
    times = {}

    def timed(name, work):
        start, before = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
        result = work()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        times[name] = (time.time() - start, after.ru_utime + after.ru_stime
                       - before.ru_utime - before.ru_stime)
        print(f"{name}: {times[name][0]:.0f} s wall, {times[name][1]:.0f} s CPU", flush=True)
        return result

    # Budget the static switches at the crossing
    try:
        gates = read_gates(args.gates)
    except BudgetError as error:
        print(f"switches: {error}")
        return 1
    static = static_choice(gates)
    print("On-resistance budget at the slow-cold crossing (ss, 1.62 V, -40 C)")
    print("\n".join(budget_lines(gates, CHOICE)))
    mismatch = [k for k, v in static.items() if getattr(CHOICE, k) != v]
    if mismatch:
        print(f"switches: the committed sizes differ from the budget in {', '.join(mismatch)}")
        return 1

    # Size the reset from its charge at every corner
    print("Reset candidates, held output offset with vin at vref")
    reset = (_stored(folder / "reset.json", times) if args.reuse
             else timed("reset", lambda: reset_study(folder)))
    chosen = choose_reset(reset)
    record["reset"] = reset
    record["reset_choice"] = chosen
    print(f"reset: {chosen} per side")
    if chosen is None or (chosen, 1) != CHOICE.reset:
        print(f"switches: the committed reset {CHOICE.reset} is not the study's {chosen}")
        return 1

    # Stabilise the phi1 loop around it
    designs = design_candidates()
    loops = (_stored(folder / "loop.json", times) if args.reuse
             else timed("loop", lambda: loop_study(folder, CHOICE.reset, designs)))
    chosen_design = choose_phi1_design(loops, designs)
    record["loop"] = loops
    if chosen_design is None:
        print("switches: no design keeps the phi1 margin at every corner")
        return 1
    units, reset_out = chosen_design
    record["phi1_units"] = units
    record["reset_out"] = list(reset_out)
    print(f"phi1: {units} tail units, output-side reset {reset_out[1]} {reset_out[0]}")
    if (units, reset_out) != (ota_sizing.PHI1_TAIL_UNITS, CHOICE.reset_out):
        print(f"switches: the committed design ({ota_sizing.PHI1_TAIL_UNITS} units, "
              f"{CHOICE.reset_out}) is not the study's")
        return 1

    # Check the chosen design's offsets and its loop at the crossing
    record["final"] = timed("final", lambda: final_study(folder, CHOICE, units))
    crossing = {}
    for binned in (False, True):
        crossing.update(timed(f"crossing{' binned' if binned else ''}", lambda: loop_study(
            folder, CHOICE.reset, [(units, reset_out)], corners=(CROSSING_NAME,),
            binned=binned)))
    record["crossing"] = crossing
    record["times"] = times
    (folder / "switches.json").write_text(json.dumps(record, indent=1))
    if args.rst:
        pathlib.Path(args.rst).write_text(render(record, gates))
        print(f"wrote {args.rst}")
    return 0


# Generated doc section

COMMAND = "python -m cesura.sizing.switches --rst doc/amplifier.rst"


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(c).ljust(w) for c, w in zip(header, widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule, ""])


def _loop_row(results, prefix, corners):
    return [f"{results[f'{prefix} {c}'.replace('CORNER', c)]['pm_deg']:.1f}" for c in corners]


def render(record, gates):
    units = record["phi1_units"]
    reset_out = tuple(record["reset_out"])
    reset = record["reset_choice"]
    corners = list(SIGNOFF_CORNERS)
    out = [f".. Generated by cesura.sizing.switches ({COMMAND}); do not edit.", "",
           "Amplifier switches and phi1 loop", "=" * 32, ""]
    out += ["The switches of cesura_pga are transmission gates of the library. Every switch "
            "but the reset is sized from the on-resistance budget at the slow-cold crossing "
            "(ss, 1.62 V, -40 °C) below. The reset T-switch is sized first from its charge, "
            "and the phi1 loop is then made stable around it by the output side of the "
            "T-switch and, if needed, the tail current of phi1. "
            "Every figure comes from the run named in its section, on the schematic with "
            "the combined models unless stated.", ""]
    out += ["Each input group's bottom plate is on vin only while phi2 and its enable are "
            "high (a local NAND and inverter drive its two gates) and on vref otherwise. "
            "Each feedback group's bottom plate is on the output while its enable is high and "
            "on vref while it is low, in both phases. The reset is a T-switch of two gates "
            "closed in phi1, whose middle node is held on vref by a third gate from the "
            "complement of phi1. The boost capacitor's bottom plates are on the output, and "
            "its top plate is switched to o1 in phi1 and left floating in phi2. It then "
            "carries no load in phi2 and follows the output, so it returns to o1 in the next "
            "phi1 with only the output's change. During phi1 the OTA keeps "
            f"{units} of its {UNITS_FULL} tail units. The array's dummy ring is on vss.", "",
            "Gain settings (1 is high):", ""]
    out += [_table(["e", "Gain"] + list(ENABLE_ORDER),
                   [[e, amplifier.GAINS[e]] + [amplifier.ENABLES[e][port] for port in ENABLE_ORDER]
                    for e in sorted(amplifier.ENABLES)])]
    out += ["On-resistance budget", "-" * 20, "",
            "The input switches to vin must settle their group within "
            f"{INPUT_TAU_S * 1e6:g} µs (worst on-resistance from 0 V to vdd), the switches to "
            f"vref within {VREF_TAU_S * 1e6:.3g} µs, and every feedback switch must keep its "
            f"lag at the gain-1 crossover ({GAIN1_CROSSOVER_HZ / 1e6:g} MHz) within "
            f"{FEEDBACK_LAG_DEG:g}°. Resistances are from make characterise (extracted "
            "gates).", ""]
    header = ["Switch", "Group", "Cell", "Count", "R crossing (Ω)", "R ss 85 °C (Ω)",
              "τ crossing (ns)", "τ ss 85 °C (ns)"]
    table_rows = []
    for label, table, group_units, figure in (
            ("input to vin", CHOICE.input_vin, INPUT_UNITS, "ron_max"),
            ("input to vref", CHOICE.input_vref, INPUT_UNITS, "ron_vref"),
            ("feedback to output", CHOICE.feedback_out, FEEDBACK_UNITS, "ron_vref"),
            ("feedback to vref", CHOICE.feedback_vref, FEEDBACK_UNITS, "ron_vref")):
        for group, (cell, count) in table.items():
            capacitance = group_units[group] * UNIT_F
            r_cross = gates[CROSSING_NAME][cell][figure] / count
            r_slow = gates["ss_1v62_85c"][cell][figure] / count
            table_rows.append([label, group, cell, count, f"{r_cross:.4g}", f"{r_slow:.4g}",
                               f"{r_cross * capacitance * 1e9:.3g}",
                               f"{r_slow * capacitance * 1e9:.3g}"])
    out += [_table(header, table_rows)]
    out += [f"The boost capacitor ({CHOICE.boost_units} units of 7 µm, "
            f"{CHOICE.boost_units * UNIT_F * 1e12:.2f} pF) is switched to o1 by "
            f"{CHOICE.boost_switch[1]} {CHOICE.boost_switch[0]}, and the middle node of the "
            f"reset by {CHOICE.shunt[1]} {CHOICE.shunt[0]}.", ""]

    out += ["Reset charge", "-" * 12, "",
            "Each candidate is one gate per side of the T-switch. The table gives the held "
            "output's offset from vref with vin at vref at the end of the second period, with "
            "the full tail current in both phases (PWL clocks with 5 points per 2 ns edge, "
            "gmin 1e-15 S, gear, 5 µs largest step). The widest candidate within ±20 mV at "
            f"every corner and gain is chosen: {reset}.", ""]
    rows = []
    for cell, table in record["reset"].items():
        for gain in (1, 16, 64):
            rows.append([cell, gain] + [f"{table[c][str(gain)] * 1e3:+.1f}"
                                        if str(gain) in table[c] else
                                        f"{table[c][gain] * 1e3:+.1f}" for c in corners])
    out += [_table(["Reset", "Gain"] + [f"{c} (mV)" for c in corners], rows)]

    out += ["Phi1 loop", "-" * 9, "",
            "The loop is broken between ota and fb of cesura_pga_lg by a probe source and "
            "read by a voltage and a current injection with .option klu, with a 1 GΩ DC path "
            "from sum to fb. The boost capacitor's output plate is on ota, since it "
            "compensates the OTA, so the probe cuts only the phi1 loop. The table gives the "
            "phase margin (°) for each number of tail units left on in phi1 (of "
            f"{UNITS_FULL}) and each output side of the T-switch. The design with the most "
            f"units, then the narrowest output side, that keeps {MARGIN_DEG:g}° at every "
            f"corner is chosen: {units} units and {reset_out[1]} {reset_out[0]}.", ""]
    rows = []
    for tail, reset_side in design_candidates():
        key = design_key(tail, reset_side)
        for phase, gain in (("phi1", 1), ("phi1", 64), ("phi2", 1)):
            rows.append([tail, f"{reset_side[1]} {reset_side[0]}", f"{phase}, gain {gain}"] +
                        [f"{record['loop'][f'loop {key} {c} {phase} gain {gain}']['pm_deg']:.1f}"
                         for c in corners])
    out += [_table(["Tail units", "Output side", "Loop"] + corners, rows)]
    rows = []
    for key, results in (("combined", record["crossing"]),):
        for label, figures in results.items():
            rows.append([label.replace(f"loop {design_key(units, reset_out)} ", ""),
                         f"{figures['pm_deg']:.1f}",
                         f"{figures['ugf_hz'] / 1e3:.0f}"])
    out += ["At the slow-cold crossing, with the combined and the binned models:", "",
            _table(["Run", "Margin (°)", "Crossover (kHz)"], rows)]

    out += ["Offsets of the chosen design", "-" * 28, "",
            "Held output offset with vin at vref (mV), with the reset and phi1 tail chosen "
            "above:", ""]
    rows = [[gain] + [f"{(record['final'][f'final {c} gain {gain}']['held1'] - VREF) * 1e3:+.1f}"
                      for c in corners] for gain in (1, 16, 64)]
    out += [_table(["Gain"] + corners, rows)]
    out += ["A forced mismatch (one device 10 % wider) at tt, with the tail units of phi1 "
            "chosen above and with the full tail (mV). The offset moves by about the same "
            "at both gains, as Vos does, when phi1 keeps the tail of phi2:", ""]
    rows = []
    for label in MISMATCH:
        key = label.replace(" ", "_")
        for tail in sorted({units, UNITS_FULL}):
            rows.append([label, tail] + [
                f"{(record['final'][f'mismatch {key} {tail} gain {g}']['held1'] - VREF) * 1e3:+.1f}"
                for g in (1, 64)])
    out += [_table(["Mismatch", "Tail units in phi1", "Gain 1", "Gain 64"], rows)]
    out += ["CPU time", "-" * 8, "",
            _table(["Runs", "Wall (s)", "CPU (s)"],
                   [[k, f"{w:.0f}", f"{c:.0f}"] for k, (w, c) in record["times"].items()])]
    return "\n".join(out)


if __name__ == "__main__":
    import sys

    sys.exit(main())
