"""Two-stage Miller OTA sizing by gm/ID"""

import math
from dataclasses import dataclass, field

from cesura.primitives import mim
from cesura.sizing import gmid

NFET = "nfet_01v8"
PFET = "pfet_01v8"
CORNER = "tt"
SUPPLY = 1.8
VREF = 0.9

# Design targets. The unity-gain frequency is aimed 55 % over the 9 MHz floor,
# because the pair in weak inversion loses gm at 85 C and the load on o1 and the
# second pole take a further 20 %.
GBW_HZ = 14e6
CC_F = 0.45e-12
LOAD_F = 4.7e-12
IBIAS_A = 1e-6
SECOND_STAGE_A = 12e-6

# Every nfet current source is built from units of one size and the second
# stage from pfet fingers of one size, so that narrow devices mirror exactly.
# Each bias branch carries one unit or one finger, and is sized for it.
UNIT_A = 0.5e-6

# Drain voltage kept across the input devices and across the mirror's lower
# devices: the saturation voltage that the models give at 85 C plus the 50 mV
# margin, with room for the spread of the cascode bias over temperature
PAIR_VDS = 0.125
MIRROR_VSD = 0.2

# The pfet cascodes' sources sit a mirror drain voltage below their bulk at
# vdd, and the tables hold bulk at source, so their source-gate voltage is
# raised by this allowance.
BODY_ALLOWANCE = 0.04

# Tail units left on during phi1 (of 7). A lower gm1 would keep the phi1 loop's
# crossover further below the pole of the reset switch and the summing node, but
# the offset that phi1 stores then differs from the one of phi2, so the study of
# the switches keeps every unit on; cut units are opened at their drains by an
# nfet switch that conducts outside phi1
PHI1_TAIL_UNITS = 7
TAIL_SWITCH = (1.0, 0.15)

# Inversion levels and lengths
PAIR_GM_ID = 23.0
UNIT_GM_ID = 16.0
LOAD_GM_ID = 17.0
CASCODE_LENGTH = 2.0
DRIVE_GM_ID = 15.5
DRIVE_LENGTH = 0.5
RZ_GM_ID = 23.0

# Nulling resistor over (1 + CL/Cc)/gm2. The zero then sits below the second
# pole, and its phase lead keeps the unity-gain frequency over 9 MHz at 85 C.
RZ_FACTOR = 1.5

# Triode conductance at zero drain voltage over the bias diode's gm at one
# geometry: the source transconductance gm + gmb of a diode in weak inversion
# with its source near o1 (the kit's models give 1.14 at 0.77 V, 0.5 uA)
TRIODE_PER_GM = 1.15

THERMAL_VOLTAGE = 0.02585
BOLTZMANN = 1.380649e-23

# Stacked pfet diodes are drawn at least this wide, because a narrower pfet
# leaves the table by tens of millivolts of gate voltage
STACK_MIN_WIDTH = 1.0

# Bias-line filter between the reference diode and every mirrored gate: nfets in
# triode with their gates on vdd and a MiM capacitor, with the units' gates.
# The corner keeps the diode's noise, which the sink mirror multiplies by 12,
# under the phi1 crossover. It is not lower, because the output couples into
# the filtered line through the sinks' gate-drain capacitance, and the line must
# recover within the settling time at the slow corner.
FILTER_CORNER_HZ = 150e3
FILTER_CAP_F = 0.4e-12
FILTER_WIDTH = 0.42
FILTER_LENGTH = 10.0

# Threshold of the filter devices over the table's, for sources a unit's gate
# voltage above their bulk (k1 of about 0.54 V^0.5 in the kit's models)
FILTER_BODY_SHIFT = 0.16

GRID = 0.01

# Unit groups whose gates are on the filtered bias line
MIRRORED = ("tail", "sink_vcn", "sink", "sink_vcp", "sink_rep")

# Regions of operation: every device in saturation is held to the margin check
SATURATION = "saturation"
TRIODE = "triode"
SERIES = "series"


@dataclass
class Device:
    name: str
    kind: str
    width: float
    length: float
    current: float
    gm_id: float
    vds: float
    reason: str
    point: dict = field(default_factory=dict)
    region: str = SATURATION

    @property
    def gm(self):
        return self.gm_id * self.current


@dataclass
class Sizing:
    devices: dict
    cc_side: float
    cc_f: float
    rz_ohm: float
    gain_db: float
    gbw_hz: float
    p2_hz: float
    currents: dict
    phi1_units: int = PHI1_TAIL_UNITS
    cf_side: float = 0.0
    cf_f: float = 0.0
    rf_ohm: float = 0.0

    def saturated(self):
        """Return the names of the devices meant to be in saturation, in order."""
        return [name for name, device in self.devices.items() if device.region == SATURATION]


def snap(width):
    """Round a width up to the sizing grid, at least the kit's minimum."""
    return round(max(0.42, math.ceil(width / GRID - 1e-9) * GRID), 2)


def mim_side(capacitance):
    """Return the side in um of the square MiM plate that gives capacitance (F)."""
    return math.sqrt(capacitance * 1e15 / 2.0) - 0.15


def sized(table, name, kind, length, vds, gm_id, current, reason):
    width = snap(table.size(length, vds, gm_id, current))
    point = table.at(length, vds, gm_id)
    return Device(name, kind, width, length, current, gm_id, vds, reason, point)


def matched_density(reference, name, current, vds, reason):
    """Return a device at the reference's current density, for a mirror or a replica."""
    width = snap(reference.width * current / reference.current)
    return Device(name, reference.kind, width, reference.length, current, reference.gm_id, vds,
                  reason, reference.point)


def copy(reference, name, vds, reason):
    """Return a device of the reference's own size and current."""
    return Device(name, reference.kind, reference.width, reference.length, reference.current,
                  reference.gm_id, vds, reason, reference.point)


def gm_id_for_vgs(table, length, vds, vgs):
    """Return the gm/ID at which a device of length and vds has the given gate voltage."""
    for low, high in table.ranges(length, vds):
        # Stay inside the interval, because its ends may be refused
        low, high = low + 1e-6 * (high - low), high - 1e-6 * (high - low)
        if not table.at(length, vds, high)["vgs"] <= vgs <= table.at(length, vds, low)["vgs"]:
            continue
        for _ in range(60):
            middle = 0.5 * (low + high)
            if table.at(length, vds, middle)["vgs"] > vgs:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)
    raise ValueError(f"no gm/ID gives Vgs {vgs:.3f} V at L {length:g} um")


def diode_stack(table, name, kind, length, vgs, current, reason, min_width=0.42):
    """Return the devices of a diode that drops vgs at current, stacked where one is too narrow.

    A stack of k devices in series with one gate behaves as one device k times as
    long, so each is k times the width that one device would need. Only the device
    at the diode end is saturated; the others are in triode by design.
    """
    gm_id = gm_id_for_vgs(table, length, vgs, vgs)
    point = table.at(length, vgs, gm_id)
    width = current / point["id_per_um"]
    count = max(1, math.ceil(min_width / width - 1e-9))
    each = snap(width * count)
    end = 0 if kind == "n" else count - 1
    return [Device(f"{name}{k}" if count > 1 else name, kind, each, length, current, gm_id, vgs,
                   f"{reason}; {count} in series" if count > 1 else reason, point,
                   SATURATION if k == end else SERIES)
            for k in range(count)]


def slope_factor(table, length):
    """Return the slope factor n from the largest gm/ID of the table, in weak inversion."""
    return 1 / (THERMAL_VOLTAGE * max(high for _, high in table.ranges(length, 0.9)))


def triode_conductance_per_square(table, length, vgs):
    """Return the channel conductance of one square at zero drain voltage and gate voltage vgs.

    It is k' (Vgs - Vth), with k' and Vth from the table's strongest inversion at
    the length and a drain voltage of 0.1 V, where the device is in triode:
    gm/ID is then 1/(Vgs - Vth - Vds/2).
    """
    vds = 0.1
    gm_id = min(start for start, _ in table.ranges(length, vds)) + 0.01
    point = table.at(length, vds, gm_id)
    overdrive = 1 / gm_id + vds / 2
    k_prime = point["id_per_um"] * length / ((overdrive - vds / 2) * vds)
    threshold = point["vgs"] - overdrive
    if vgs <= threshold:
        raise ValueError(f"Vgs {vgs:.3f} V is under the threshold {threshold:.3f} V")
    return k_prime * (vgs - threshold)


def size(corner=CORNER, supply=SUPPLY, phi1_units=PHI1_TAIL_UNITS):
    """Size every device of the OTA from the gm/ID tables at one corner."""
    n = gmid.load(NFET, corner)
    p = gmid.load(PFET, corner)
    devices = {}

    def add(device):
        devices[device.name] = device
        return device

    # Size the mirror units and count them for each branch
    tail_units = math.ceil(2 * 2 * math.pi * GBW_HZ * CC_F / PAIR_GM_ID / UNIT_A)
    counts = {"bias": round(IBIAS_A / UNIT_A), "tail": tail_units, "sink_vcn": 1,
              "sink": round(SECOND_STAGE_A / UNIT_A), "sink_vcp": 1, "sink_rep": 2}
    unit = sized(n, "unit", "n", 4.0, 0.2, UNIT_GM_ID, UNIT_A,
                 "moderate inversion, so that the tail keeps saturation at 0.2 V")
    reasons = {"bias": "diode for the 1 uA reference", "tail": "the pair's current",
               "sink_vcn": "the NMOS cascode-bias branch, which returns through the tail node",
               "sink": "second-stage sink", "sink_vcp": "PMOS cascode-bias branch",
               "sink_rep": "the replica finger and the nulling-resistor bias branch"}
    for name, count in counts.items():
        for k in range(count):
            add(Device(f"{name}{k}", "n", unit.width, unit.length, UNIT_A, unit.gm_id, unit.vds,
                       reasons[name], unit.point))
    if not 1 <= phi1_units <= counts["tail"]:
        raise ValueError(f"{phi1_units} tail units in phi1, of {counts['tail']}")

    # Size the input pair from the tail units
    pair_current = counts["tail"] * UNIT_A / 2
    pair = add(sized(n, "in_p", "n", 2.0, PAIR_VDS, PAIR_GM_ID, pair_current,
                     "weak inversion, where the models give the least channel noise per gm; "
                     "2 um for flicker noise, gain and matching"))
    add(matched_density(pair, "in_n", pair_current, PAIR_VDS, "the other half of the pair"))

    # Size the cascodes and the mirror
    cascode = add(sized(n, "casc_n", "n", CASCODE_LENGTH, 0.2, 20.0, pair_current,
                        "weak inversion for the lowest saturation voltage in the stack; 2 um "
                        "for a gate voltage that keeps the cascode bias low at 85 C"))
    add(matched_density(cascode, "casc_p", pair_current, 0.2, "the other half"))
    mirror = add(sized(p, "load_d", "p", 1.0, MIRROR_VSD, LOAD_GM_ID, pair_current,
                       "weak inversion, so that the diode side leaves the nfet cascode its "
                       "saturation at 1.62 V and -40 C"))
    add(matched_density(mirror, "load_o", pair_current, MIRROR_VSD, "the other half"))
    pcascode = add(sized(p, "lcasc_d", "p", 1.0, 0.9, 15.0, pair_current,
                         "moderate inversion for the cascode's gm against its drain"))
    add(matched_density(pcascode, "lcasc_o", pair_current, 0.9, "the other half"))

    # Build the second stage from fingers of one unit's current each
    fingers = counts["sink"]
    whole = sized(p, "drive", "p", DRIVE_LENGTH, supply - VREF, DRIVE_GM_ID, SECOND_STAGE_A, "")
    finger = matched_density(whole, "drive", UNIT_A, supply - VREF, "")
    for k in range(fingers):
        add(copy(finger, f"drive{k}", supply - VREF,
                 "second-stage finger; near weak inversion for a source-gate voltage low "
                 "enough for the first stage at 1.62 V, 0.5 um for a small load on o1"))

    # Set the PMOS cascode gate one mirror drain voltage below the cascode's own bias
    target = pcascode.point["vgs"] + MIRROR_VSD + BODY_ALLOWANCE
    for device in diode_stack(p, "vcp_diode", "p", 1.0, target, UNIT_A,
                              f"Vsg {target:.3f} V, the cascode's Vsg plus {MIRROR_VSD} V "
                              "for the mirror", STACK_MIN_WIDTH):
        add(device)

    # Set the NMOS cascode gate from the pair's own tail node, with no body
    # allowance, because the diode stands on the tail node too
    target = cascode.point["vgs"] + PAIR_VDS
    for device in diode_stack(n, "vcn_diode", "n", 4.0, target, UNIT_A,
                              f"Vgs {target:.3f} V above the tail node, the cascode's Vgs "
                              f"plus {PAIR_VDS} V for the input device"):
        add(device)

    # Copy one second-stage finger for the replica node and its two sources, so
    # that the replica node matches o1 without the offset of a narrower device
    add(copy(finger, "rep_diode", finger.point["vgs"],
             "one second-stage finger as a diode; holds the replica node at o1"))
    add(copy(finger, "src_vcn", 0.5, "one finger; feeds the NMOS cascode-bias diode"))
    add(copy(finger, "src_rz", 0.2, "one finger; feeds the nulling-resistor bias diode"))

    # Size the nulling resistor against the second stage's gm
    gm2 = fingers * finger.gm
    rz = RZ_FACTOR * (1 + LOAD_F / CC_F) / gm2

    # Bias the triode device from a diode in weak inversion, whose gate voltage
    # leaves the finger that feeds it in saturation when o1 is high
    rz_vgs = n.at(4.0, 0.8, RZ_GM_ID)["vgs"]
    stack = diode_stack(n, "rz_diode", "n", 4.0, rz_vgs, UNIT_A,
                        "weak inversion, low enough for its source to stay saturated; with "
                        "the second stage near weak inversion too, Rz follows 1/gm2")
    for device in stack:
        add(device)

    # Scale the triode device from the diode by W/L at the diode's length
    stack_ratio = stack[0].width / (stack[0].length * len(stack))
    conductance_per_ratio = TRIODE_PER_GM * stack[0].gm_id * UNIT_A / stack_ratio
    ratio = 1 / (rz * conductance_per_ratio)
    rz_length = stack[0].length * len(stack)
    add(Device("rz", "n", snap(ratio * rz_length), rz_length, 0.0, 0.0, 0.0,
               f"triode, {rz / 1e3:.0f} kOhm, {RZ_FACTOR:g} (1 + CL/Cc)/gm2, which puts the "
               "zero below the second pole", {}, TRIODE))

    # Size the bias-line filter for its corner with the mirrored gates' capacitance
    gates = sum(count for name, count in counts.items() if name in MIRRORED)
    gate_f = gates * unit.width * unit.point["cgg_per_um"]
    cf_side = round(mim_side(FILTER_CAP_F), 2)
    cf_f = mim.unit_capacitance_ff(cf_side) * 1e-15
    rf = 1 / (2 * math.pi * FILTER_CORNER_HZ * (cf_f + gate_f))
    per_square = triode_conductance_per_square(
        n, 4.0, supply - unit.point["vgs"] - FILTER_BODY_SHIFT)
    count = max(1, math.ceil(rf * per_square * FILTER_WIDTH / FILTER_LENGTH))
    for k in range(count):
        add(Device(f"rf{k}", "n", FILTER_WIDTH, FILTER_LENGTH, 0.0, 0.0, 0.0,
                   f"triode, gate on vdd, {rf / 1e6:.2f} MOhm in all for a "
                   f"{FILTER_CORNER_HZ / 1e3:g} kHz corner; {count} in series", {}, TRIODE))

    # Estimate the DC gain at the drain voltages of the centre operating point
    tail_node = VREF - pair.point["vgs"]
    o1 = supply - finger.point["vgs"]
    drains = {"in_p": PAIR_VDS, "casc_p": o1 - tail_node - PAIR_VDS, "load_o": MIRROR_VSD,
              "lcasc_o": supply - MIRROR_VSD - o1, "drive0": supply - VREF, "sink0": VREF}
    tables = {"n": n, "p": p}

    def intrinsic(name):
        device = devices[name]
        return tables[device.kind].at(device.length, drains[name], device.gm_id)["gm_gds"]

    def conductance(name):
        return devices[name].gm / intrinsic(name)

    # Count the cascodes' body transconductance, which adds (n - 1) gm because
    # their sources move with the signal
    rout_n = slope_factor(n, cascode.length) * intrinsic("casc_p") / conductance("in_p")
    rout_p = slope_factor(p, pcascode.length) * intrinsic("lcasc_o") / conductance("load_o")
    first = pair.gm * (rout_n * rout_p / (rout_n + rout_p))
    second = gm2 / ((conductance("drive0") + conductance("sink0")) * fingers)
    cc_side = round(mim_side(CC_F), 2)
    branches = sum(counts[name] for name in ("sink_vcn", "sink_vcp", "sink_rep")) * UNIT_A
    currents = {"reference": IBIAS_A, "tail": counts["tail"] * UNIT_A,
                "second stage": SECOND_STAGE_A, "bias branches": branches}
    return Sizing(devices, cc_side, mim.unit_capacitance_ff(cc_side) * 1e-15, rz,
                  20 * math.log10(first * second), pair.gm / (2 * math.pi * CC_F),
                  gm2 / (2 * math.pi * LOAD_F), currents, phi1_units, cf_side, cf_f, rf)


def phi2_noise_estimate(sizing, noise_factor=2.0, temperature=300.15):
    """Return the budget's phi2 noise term at the input at gain 64, in V rms.

    It is sqrt(nf kT beta (Csum/Cin)^2 / Cc) with 2 of 164 units in feedback and
    128 on the input.
    """
    beta, gain_factor = 2 / 164, 164 / 128
    return math.sqrt(noise_factor * BOLTZMANN * temperature * beta * gain_factor ** 2
                     / sizing.cc_f)


def report(sizing):
    """Return the sizes with their reasons and the predicted figures, as printed lines."""
    lines = [f"{'device':<10} {'kind':<4} {'W um':>7} {'L um':>5} {'I uA':>6} {'gm/ID':>6}  reason"]
    for d in sizing.devices.values():
        lines.append(f"{d.name:<10} {d.kind:<4} {d.width:7.2f} {d.length:5.2f} "
                     f"{d.current * 1e6:6.2f} {d.gm_id:6.1f}  {d.reason}")
    lines.append(f"Cc {sizing.cc_f * 1e12:.3f} pF ({sizing.cc_side:.2f} um side), "
                 f"Rz {sizing.rz_ohm / 1e3:.1f} kOhm")
    lines.append(f"bias filter: Cf {sizing.cf_f * 1e12:.3f} pF ({sizing.cf_side:.2f} um side), "
                 f"Rf {sizing.rf_ohm / 1e6:.2f} MOhm")
    lines.append(f"phi2 noise at gain 64: {phi2_noise_estimate(sizing) * 1e6:.1f} uV at the input "
                 "with a noise factor of 2")
    lines.append(f"predicted: DC gain {sizing.gain_db:.1f} dB, GBW {sizing.gbw_hz / 1e6:.2f} MHz, "
                 f"second pole {sizing.p2_hz / 1e6:.2f} MHz, supply "
                 f"{sum(sizing.currents.values()) * 1e6:.2f} uA")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report(size()))
