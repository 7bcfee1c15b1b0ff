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

# Design targets; the unity-gain frequency is aimed 30 % over the 9 MHz floor,
# because the load on o1 and the second pole brought it 20 % under gm1/(2 pi Cc)
GBW_HZ = 12e6
CC_F = 0.45e-12
LOAD_F = 4.7e-12
IBIAS_A = 1e-6
SECOND_STAGE_A = 10e-6

# Every nfet current source is built from units of one size, so that narrow
# devices mirror exactly; the bias branches take one unit or half of one
UNIT_A = 0.5e-6
BRANCH_A = 0.25e-6

# Drain voltage kept across the input devices (four thermal voltages, where a
# device in weak inversion saturates) and across the mirror's lower devices
PAIR_VDS = 0.1
MIRROR_VSD = 0.25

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

PAIR_GM_ID = 22.0
RZ_GM_ID = 11.0
THERMAL_VOLTAGE = 0.02585
BOLTZMANN = 1.380649e-23

GRID = 0.01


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


def diode_stack(table, name, kind, length, vgs, current, reason):
    """Return the devices of a diode that drops vgs at current, stacked where one is too narrow.

    A stack of k devices in series with one gate behaves as one device k times as
    long, so each is k times the width that one device would need. The pfet
    tables hold no point below gm/ID 17 at L of 2 um and 4 um, so the stack
    stands in for the longer device.
    """
    gm_id = gm_id_for_vgs(table, length, vgs, vgs)
    point = table.at(length, vgs, gm_id)
    width = current / point["id_per_um"]
    count = max(1, math.ceil(0.42 / width - 1e-9))
    each = snap(width * count)
    return [Device(f"{name}{k}" if count > 1 else name, kind, each, length, current, gm_id, vgs,
                   f"{reason}; {count} in series" if count > 1 else reason, point)
            for k in range(count)]


def slope_factor(table, length):
    """Return the slope factor n from the largest gm/ID of the table, in weak inversion."""
    return 1 / (THERMAL_VOLTAGE * max(high for _, high in table.ranges(length, 0.9)))


def size(corner=CORNER, supply=SUPPLY, phi1_units=PHI1_TAIL_UNITS):
    """Size every device of the OTA from the gm/ID tables at one corner."""
    n = gmid.load(NFET, corner)
    p = gmid.load(PFET, corner)
    devices = {}

    def add(device):
        devices[device.name] = device
        return device

    # Size the mirror units and count them for each branch
    tail_units = math.ceil((2 * 2 * math.pi * GBW_HZ * CC_F / PAIR_GM_ID + BRANCH_A) / UNIT_A)
    counts = {"bias": round(IBIAS_A / UNIT_A), "tail": tail_units,
              "sink": round(SECOND_STAGE_A / UNIT_A), "sink_vcp": 1, "sink_rep": 1}
    unit = sized(n, "unit", "n", 4.0, 0.2, 16.0, UNIT_A,
                 "moderate inversion, so that the tail keeps saturation at 0.2 V")
    reasons = {"bias": "diode for the 1 uA reference",
               "tail": "the pair's current and the NMOS cascode-bias branch, which returns "
                       "through the tail",
               "sink": "second-stage sink", "sink_vcp": "PMOS cascode-bias branch",
               "sink_rep": "the replica node's two branches"}
    for name, count in counts.items():
        for k in range(count):
            add(Device(f"{name}{k}", "n", unit.width, unit.length, UNIT_A, unit.gm_id, unit.vds,
                       reasons[name], unit.point))
    tail_current = counts["tail"] * UNIT_A
    if not 1 <= phi1_units <= counts["tail"]:
        raise ValueError(f"{phi1_units} tail units in phi1, of {counts['tail']}")

    # Size the input pair from what the tail leaves it
    pair_current = (tail_current - BRANCH_A) / 2
    pair = add(sized(n, "in_p", "n", 2.0, PAIR_VDS, PAIR_GM_ID, pair_current,
                     "weak inversion for gm per current; 2 um for flicker noise, gain and "
                     "matching"))
    add(matched_density(pair, "in_n", pair_current, PAIR_VDS, "the other half of the pair"))

    # Size the cascodes, mirror and second stage
    cascode = add(sized(n, "casc_n", "n", 0.5, 0.2, 20.0, pair_current,
                        "weak inversion for the lowest saturation voltage in the stack"))
    add(matched_density(cascode, "casc_p", pair_current, 0.2, "the other half"))
    mirror = add(sized(p, "load_d", "p", 1.0, MIRROR_VSD, 10.0, pair_current,
                       "strong inversion for low noise and matching in the load"))
    add(matched_density(mirror, "load_o", pair_current, MIRROR_VSD, "the other half"))
    pcascode = add(sized(p, "lcasc_d", "p", 1.0, 0.9, 15.0, pair_current,
                         "moderate inversion for the cascode's gm against its drain"))
    add(matched_density(pcascode, "lcasc_o", pair_current, 0.9, "the other half"))
    driver = add(sized(p, "drive", "p", 1.0, supply - VREF, 14.5, SECOND_STAGE_A,
                       "near weak inversion for a Vsg low enough for the first stage's "
                       "headroom at 1.62 V"))

    # Set the PMOS cascode gate one mirror drain voltage below the cascode's own bias
    target = pcascode.point["vgs"] + MIRROR_VSD + BODY_ALLOWANCE
    for device in diode_stack(p, "vcp_diode", "p", 1.0, target, BRANCH_A,
                              f"Vsg {target:.3f} V, the cascode's Vsg plus {MIRROR_VSD} V "
                              "for the mirror"):
        add(device)

    # Set the NMOS cascode gate from the pair's own tail node, with no body
    # allowance, because the diode stands on the tail node too
    target = cascode.point["vgs"] + PAIR_VDS
    for device in diode_stack(n, "vcn_diode", "n", 4.0, target, BRANCH_A,
                              f"Vgs {target:.3f} V above the tail node, the cascode's Vgs "
                              f"plus {PAIR_VDS} V for the input device"):
        add(device)

    # Copy the second stage at its density for the replica node
    add(matched_density(driver, "rep_diode", BRANCH_A, driver.point["vgs"],
                        "holds the replica node one driver Vsg below vdd, like o1"))
    add(matched_density(driver, "src_vcn", BRANCH_A, 0.5, "feeds the NMOS cascode-bias diode"))
    add(matched_density(driver, "src_rz", BRANCH_A, 0.2, "feeds the nulling-resistor bias diode"))

    # Size the nulling resistor against the second stage's gm
    gm2 = driver.gm
    rz = (1 + LOAD_F / CC_F) / gm2

    # Bias the triode device from a diode in strong inversion, where its square law holds
    rz_vgs = n.at(4.0, 0.8, RZ_GM_ID)["vgs"]
    stack = diode_stack(n, "rz_diode", "n", 4.0, rz_vgs, BRANCH_A,
                        "strong inversion, so that the triode device follows its square law")
    for device in stack:
        add(device)

    # Take the triode conductance at zero drain voltage as n times the diode's gm
    # per W/L, which is its source transconductance
    stack_ratio = stack[0].width / (stack[0].length * len(stack))
    conductance_per_ratio = slope_factor(n, 4.0) * stack[0].gm_id * BRANCH_A / stack_ratio
    ratio = 1 / (rz * conductance_per_ratio)
    rz_length = 4.0 if ratio < 0.42 else 1.0
    add(Device("rz", "n", snap(ratio * rz_length), rz_length, 0.0, 0.0, 0.0,
               f"triode, {rz / 1e3:.0f} kOhm, (1 + CL/Cc)/gm2 puts the zero on the second pole",
               {}))

    # Estimate the DC gain at the drain voltages of the centre operating point
    tail_node = VREF - pair.point["vgs"]
    o1 = supply - driver.point["vgs"]
    drains = {"in_p": PAIR_VDS, "casc_p": o1 - tail_node - PAIR_VDS, "load_o": MIRROR_VSD,
              "lcasc_o": supply - MIRROR_VSD - o1, "drive": supply - VREF, "sink0": VREF}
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
    second = driver.gm / (conductance("drive") + conductance("sink0") * counts["sink"])
    cc_side = round(mim_side(CC_F), 2)
    currents = {"reference": IBIAS_A, "tail": tail_current, "second stage": SECOND_STAGE_A,
                "bias branches": (counts["sink_vcp"] + counts["sink_rep"]) * UNIT_A}
    return Sizing(devices, cc_side, mim.unit_capacitance_ff(cc_side) * 1e-15, rz,
                  20 * math.log10(first * second), pair.gm / (2 * math.pi * CC_F),
                  gm2 / (2 * math.pi * LOAD_F), currents, phi1_units)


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
    lines.append(f"phi2 noise at gain 64: {phi2_noise_estimate(sizing) * 1e6:.1f} uV at the input "
                 "with a noise factor of 2")
    lines.append(f"predicted: DC gain {sizing.gain_db:.1f} dB, GBW {sizing.gbw_hz / 1e6:.2f} MHz, "
                 f"second pole {sizing.p2_hz / 1e6:.2f} MHz, supply "
                 f"{sum(sizing.currents.values()) * 1e6:.2f} uA")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report(size()))
