"""Review cases of the amplifier on its schematic: gain sign, forced offset and gain change"""

import os
import pathlib
import re
import subprocess
import time

from cesura import kit
from cesura.measure import finite_figure
from cesura.pga import clocks as port

NETLIST = pathlib.Path("build/netlist/cesura_pga.spice")
CELL = "cesura_pga"
FORCED_CELL = "cesura_pga_vos"
INPUT_DEVICE = "xota_in_n"
SUMMING_NET = "sum"
VREF = port.VREF
GAINS = port.GAINS
TIMEOUT_S = 900

# The port clock of every bench
PERIOD_US = port.PERIOD_PS / 1e6
PHI1_FALL_US = port.PHI1_FALL_PS / 1e6
PHI2_RISE_US = port.PHI2_RISE_PS / 1e6
PHI2_FALL_US = port.PHI2_FALL_PS / 1e6
EDGE_NS = port.EDGE_PS / 1000
SAMPLE_BEFORE_US = 0.1

# Gain changes of case R3: inside phi1 at the set-up limit, and just after phi1 falls
SETUP_US = 5.0
LATE_NS = 50.0

ENABLE_PORTS = port.ENABLE_PINS
ENABLES = {gain: tuple(int(port.enables(gain)[pin]) for pin in ENABLE_PORTS) for gain in GAINS}


class CaseError(Exception):
    """A case could not be run or read."""


def edge(start_us, low_to_high):
    """Return the PWL points of one edge that starts at start_us."""
    points = []
    steps = port.EDGE_POINTS - 1
    for k in range(port.EDGE_POINTS):
        level = k / steps if low_to_high else 1 - k / steps
        time_us = start_us + k * EDGE_NS / steps / 1000
        points.append(f"{time_us:.6f}u {{{level:g}*vdd}}")
    return points


def clocks(periods):
    """Return the PWL sources of phi1 and phi2 for a number of periods."""
    phi1, phi2 = ["0 {vdd}"], ["0 0"]
    for k in range(periods):
        start = k * PERIOD_US
        if k:
            phi1 += edge(start, True)
        phi1 += edge(start + PHI1_FALL_US, False)
        phi2 += edge(start + PHI2_RISE_US, True) + edge(start + PHI2_FALL_US, False)
    return [wrap("Vphi1 phi1 0 pwl(", phi1), wrap("Vphi2 phi2 0 pwl(", phi2)]


def wrap(head, points):
    lines, line = [], head
    for point in points:
        if len(line) + len(point) > 95:
            lines.append(line)
            line = "+"
        line += ("" if line.endswith("(") else " ") + point
    return "\n".join(lines + [line + ")"])


def sample_times(periods):
    """Return the times (us) at the end of each phi2."""
    return [k * PERIOD_US + PHI2_FALL_US - SAMPLE_BEFORE_US for k in range(periods)]


def forced_copy(text, vos_v, name=FORCED_CELL):
    """Return a copy of cesura_pga with a series source of vos_v at the OTA's inverting input.

    The copy is made for a test only. Its input device takes its gate from a new
    net that sits vos_v above the summing node.
    """
    lines = join_continuations(text)
    start = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{CELL}\s", line, re.I)]
    if len(start) != 1:
        raise CaseError(f"{len(start)} subcircuits {CELL} in the netlist")
    end = next((k for k in range(start[0], len(lines)) if lines[k].lower().startswith(".ends")),
               None)
    if end is None:
        raise CaseError(f"{CELL} has no .ends")
    body = lines[start[0]:end + 1]
    hits = [k for k, line in enumerate(body) if line.split()[0].lower() == INPUT_DEVICE]
    if len(hits) != 1:
        raise CaseError(f"{len(hits)} devices {INPUT_DEVICE} in {CELL}")
    words = body[hits[0]].split()
    if words[2] != SUMMING_NET:
        raise CaseError(f"{INPUT_DEVICE} has its gate on {words[2]}, not on {SUMMING_NET}")
    words[2] = "forced_gate"
    body[hits[0]] = " ".join(words)
    body.insert(hits[0] + 1, f"vforced forced_gate {SUMMING_NET} dc {vos_v:g}")
    body[0] = re.sub(rf"^(\.subckt\s+){CELL}\b", rf"\g<1>{name}", body[0], flags=re.I)
    return "* Test copy of cesura_pga with a forced input offset, written by cesura.pga.cases\n" \
        + "\n".join(body) + "\n"


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def header(process="tt", vdd=1.8, temp=27):
    return (f"* run at {process}, {vdd:g} v, {temp:g} c\n" + kit.models(process)
            + f".temp {temp:g}\n.param vdd={vdd:g} vref={VREF:g}\n"
            ".option gmin=1e-15 method=gear\n")


def enable_sources(gain, prefix="E"):
    return [f"{prefix}{port} {port} 0 vdd 0 {level}"
            for port, level in zip(ENABLE_PORTS, ENABLES[gain])]


def alter_enables(gain):
    return [f"alter e{port} gain = {level}" for port, level in zip(ENABLE_PORTS, ENABLES[gain])]


def dut(name, cell, vout, vin="vin"):
    return (f"X{name} vdd 0 {vin} vref {vout} ibias_{name} phi1 phi2 {' '.join(ENABLE_PORTS)} "
            f"{cell}\nIref_{name} vdd ibias_{name} 1u\nCl_{name} {vout} 0 2p")


def sign_deck(netlist, inputs):
    """Return the gain-sign deck: at gains 1 and 64, two inputs in both orders, two periods."""
    periods = 2
    times = sample_times(periods)
    lines = ["* gain sign of cesura_pga at gains 1 and 64, two inputs in both orders",
             header(), f".include {netlist}", "Vdd vdd 0 {vdd}", "Vref vref 0 {vref}",
             *clocks(periods), "Va va 0 0", "Vb vb 0 0",
             f"Vsel sel 0 pwl(0 0 {PERIOD_US + 8:g}u 0 {PERIOD_US + 8.01:g}u 1)",
             "Bvin vin 0 v = v(vref) + v(va) + (v(vb) - v(va)) * v(sel)",
             *enable_sources(1), dut("a", CELL, "vout"), ".control"]
    for gain in (1, 64):
        low, high = inputs[gain]
        for order, (first, second) in (("ab", (low, high)), ("ba", (high, low))):
            lines += alter_enables(gain)
            lines += [f"alter va dc = {first:g}", f"alter vb dc = {second:g}",
                      f"tran 10n {times[-1] + 0.05:g}u 0 5u"]
            for k, at in enumerate(times):
                lines.append(f"meas tran out_g{gain}_{order}_{k} find v(vout) at={at:g}u")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(netlist, forced, gains=(1, 64)):
    """Return the forced-offset deck: the product and the copy, vin at vref, one period a gain."""
    times = sample_times(1)
    lines = ["* output offset of cesura_pga and of a copy with a forced input offset",
             header(), f".include {netlist}", f".include {forced}", "Vdd vdd 0 {vdd}",
             "Vref vref 0 {vref}", "Vin vin 0 {vref}", *clocks(1), *enable_sources(1),
             dut("a", CELL, "vout"), dut("f", FORCED_CELL, "vout_f"), ".control"]
    for gain in gains:
        lines += alter_enables(gain)
        lines += [f"tran 10n {times[0] + 0.05:g}u 0 5u",
                  f"meas tran out_g{gain} find v(vout) at={times[0]:g}u",
                  f"meas tran forced_g{gain} find v(vout_f) at={times[0]:g}u"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def change_deck(netlist, forced, old, new, inputs):
    """Return the gain-change deck of case R3: two periods, old gain, then new gain.

    The enables move to the new gain either SETUP_US before phi1 falls in the
    second period or LATE_NS after it falls. Each run holds the product and the
    forced-offset copy.
    """
    periods = 2
    times = sample_times(periods)
    fall = PERIOD_US + PHI1_FALL_US
    early, late = fall - SETUP_US, fall + LATE_NS / 1000
    lines = ["* gain change of cesura_pga inside phi1 at the set-up limit and just after phi1 falls",
             header(), f".include {netlist}", f".include {forced}", "Vdd vdd 0 {vdd}",
             "Vref vref 0 {vref}", "Vin vin 0 {vref}", *clocks(periods),
             f"Vearly early 0 pwl(0 0 {early:g}u 0 {early + 0.002:g}u 1)",
             f"Vlate late 0 pwl(0 0 {late:g}u 0 {late + 0.002:g}u 1)",
             "Vpick pick 0 1", "Bstep step 0 v = v(pick) * v(early) + (1 - v(pick)) * v(late)"]
    for port, was, now in zip(ENABLE_PORTS, ENABLES[old], ENABLES[new]):
        lines.append(f"B{port} {port} 0 v = v(vdd) * ({was} + ({now} - {was}) * v(step))")
    lines += [dut("a", CELL, "vout"), dut("f", FORCED_CELL, "vout_f"), ".control"]
    runs = [("early_low", 1, inputs[0]), ("early_high", 1, inputs[1]), ("early_vref", 1, 0.0),
            ("late_vref", 0, 0.0)]
    for label, pick, offset in runs:
        lines += [f"alter vpick dc = {pick}", f"alter vin dc = {VREF + offset:g}",
                  f"tran 10n {times[-1] + 0.05:g}u 0 5u",
                  f"meas tran out_{label} find v(vout) at={times[-1]:g}u",
                  f"meas tran forced_{label} find v(vout_f) at={times[-1]:g}u"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_figures(text, names):
    """Return {name: value} of every name, each printed exactly once."""
    values = {}
    pattern = re.compile(rf"^\s*({'|'.join(map(re.escape, names))})\s*=\s*(\S+)\s*$")
    for line in text.splitlines():
        head = line.strip().split("=")[0].strip()
        if head not in names:
            continue
        match = pattern.match(line)
        if not match:
            raise CaseError(f"unreadable line: {line.strip()}")
        name, number = match.groups()
        if name in values:
            raise CaseError(f"{name} printed twice")
        values[name] = finite_figure(number, line, CaseError)
    missing = [name for name in names if name not in values]
    if missing:
        raise CaseError(f"not printed: {', '.join(missing[:5])}")
    return values


def run_deck(deck, folder, names, files=()):
    """Run one deck with ngspice in its own folder; return its figures and CPU seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    for name, text in files:
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)
    before = os.times()
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CaseError(f"{folder}: ngspice ran past {TIMEOUT_S} s") from None
    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error\b|failed!", log, re.M | re.I):
        raise CaseError(f"{folder}: ngspice failed, see run.log")
    print(f"  {folder.name}: {time.monotonic() - start:.1f} s, CPU {cpu:.1f} s", flush=True)
    return read_figures(log, names), cpu


def slope(low_in, high_in, low_out, high_out):
    """Return the slope of the held output against the input."""
    if high_in == low_in:
        raise CaseError("two equal inputs give no slope")
    return (high_out - low_out) / (high_in - low_in)
