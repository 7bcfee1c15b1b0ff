"""Switch sizing of the amplifier"""

import math
import pathlib
import re
import resource
import subprocess
from dataclasses import dataclass, field

from cesura import kit
from cesura.primitives import mim

ENABLE_ORDER = ["ein0", "ein1", "efb0", "efb1", "efb2", "efb3", "efb4"]

# Load of each cell's en input on a driver, in tgate_16u
DRIVE_WEIGHT = {"tgate_1u": 1 / 16, "tgate_4u": 1 / 4, "tgate_16u": 1}

UNIT_SIDE = 7.0
BOOST_PF = 14.5


def boost_units(boost_pf=BOOST_PF, side=UNIT_SIDE):
    return round(boost_pf * 1e3 / mim.unit_capacitance_ff(side))


@dataclass(frozen=True)
class Choice:
    input_vin: dict
    input_vref: dict
    feedback_out: dict
    feedback_vref: dict
    reset: tuple
    shunt: tuple
    boost_switch: tuple
    boost_units: int = field(default_factory=boost_units)


CHOICE = Choice(
    input_vin={"ca": ("tgate_16u", 1), "cb": ("tgate_16u", 1), "cc": ("tgate_16u", 1),
               "cd": ("tgate_16u", 1)},
    input_vref={"ca": ("tgate_16u", 1), "cb": ("tgate_16u", 1), "cc": ("tgate_16u", 1),
                "cd": ("tgate_16u", 1)},
    feedback_out={"cf8": ("tgate_16u", 4), "cf4": ("tgate_16u", 2), "cf2": ("tgate_16u", 1),
                  "cf1a": ("tgate_16u", 1), "cf1b": ("tgate_16u", 1)},
    feedback_vref={"cf8": ("tgate_4u", 1), "cf4": ("tgate_4u", 1), "cf2": ("tgate_4u", 1),
                   "cf1a": ("tgate_4u", 1), "cf1b": ("tgate_4u", 1)},
    reset=("tgate_4u", 1),
    shunt=("tgate_1u", 1),
    boost_switch=("tgate_16u", 1),
)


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
    level = kit.RESCAP[rescap]
    return "\n".join([f".lib {library} {process}",
                      f".lib {library} res_{level}", f".lib {library} cap_{level}"])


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
