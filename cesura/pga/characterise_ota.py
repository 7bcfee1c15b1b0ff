"""OTA characterisation on the schematic"""

import argparse
import hashlib
import math
import os
import pathlib
import re
import statistics
import sys
import textwrap

from cesura import characterise, report, results
from cesura.characterise import CharacterisationError
from cesura.measure import finite_figure, positive_figure, run_timed

CONFIG = "signoff/pga.toml"
LIMITS = "signoff/pga.limits.toml"
OUT = results.path("ota")
RUNS = pathlib.Path("build/characterise/ota")
CORES = os.cpu_count() or 2
SAMPLES = 40

# Sign-off corners, then the slow-cold crossing
CORNERS = ("tt", "ss_1v62_85c", "ff_1v98_n40c", "sf", "fs")
CROSSING = ("ss_1v62_n40c", "ss_1v62_85c", ("temp=-40",))
CONDITIONS = [(corner, corner, ()) for corner in CORNERS] + [CROSSING]

LEVELS_MV = tuple(range(300, 1501, 50))
GAIN_FIGURES = ("idd_ua", "vcn_v", "vcp_v", "o1_v", "vds_tail_v", "vds_in_v", "vds_casc_v",
                "out_centre_v", "rz_kohm", "gm2_us") + tuple(f"gain_db_{mv}" for mv in LEVELS_MV)
FIGURES = {
    "ota_gain": GAIN_FIGURES,
    "ota_loop": ("ugf_g1_hz", "ugf_g64_hz", "ugf_phi1_hz", "gbw_hz", "pm_g1_deg", "pm_g64_deg",
                 "pm_phi1_deg"),
    "ota_noise": ("vn_1k_nv", "vn_100k_nv", "f_1k_hz", "f_100k_hz", "vn_phi1_uv",
                  "vn_phi1_t_uv", "vn_reset_uv", "vn_phi2_in_uv"),
    "ota_offset": ("vos_mv",),
}
# Figures that may take either sign; every other one must be positive
SIGNED = ("vos_mv",)
BENCHES = ("ota_gain", "ota_loop", "ota_noise")
DECKS = {bench: f"benches/{bench}.sp" for bench in FIGURES}
# The schematics that the decks instantiate
CELLS = ("cesura_ota", "tgate_16u")

# Design targets of the OTA
VREF_MV = 900
EDGE_MV = 450
GAIN_CENTRE_DB = 90.0
GAIN_EDGE_DB = 84.0
GBW_HZ = 9e6
PM_DEG = 65.0
CURRENT_UA = (14.0, 16.0)
VCN_V = (1.01, 1.20)
LOW_SUPPLY = 1.62
CENTRE_TOLERANCE_V = 0.01

def parse_log(text, figures):
    """Return {figure: value} from one run log, every figure printed exactly once."""
    line_form = re.compile(rf"^\s*({'|'.join(map(re.escape, figures))})\s*=\s*(\S+)\s*$")
    values = {}
    for line in text.splitlines():
        match = line_form.match(line)
        if not match:
            head = line.strip().split("=")[0].strip()
            if "=" in line and head in figures:
                raise CharacterisationError(f"unreadable line: {line.strip()}")
            continue
        name, number = match.groups()
        if name in values:
            raise CharacterisationError(f"{name} printed twice")
        if name in SIGNED or name.startswith("gain_db_"):
            values[name] = finite_figure(number, line, CharacterisationError)
        else:
            values[name] = positive_figure(number, line, CharacterisationError)
    missing = [name for name in figures if name not in values]
    if missing:
        raise CharacterisationError(f"not printed: {', '.join(missing[:5])}")
    return values


def read_run(folder, expected, figures):
    """Return the figures of one run folder after checking that it ran at the expected point."""
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise CharacterisationError(f"no run log {log}")
    text = log.read_text()
    characterise.check_header(text, expected, log)
    return parse_log(text, figures)


def only_folders(folder, names):
    """Fail unless folder holds exactly the run folders named."""
    folder = pathlib.Path(folder)
    found = {path.name for path in folder.iterdir() if path.is_dir()} if folder.is_dir() else set()
    missing, extra = sorted(set(names) - found), sorted(found - set(names))
    if missing or extra:
        raise CharacterisationError(f"{folder}: missing runs {missing[:5]}, extra runs {extra[:5]}")


def signoff_sim(benches, out, corner, at=(), samples=None):
    """Run signoff sim and return its wall and CPU seconds."""
    command = ["signoff", "sim", CONFIG, *benches, "--schematic", "--corner", corner,
               "-j", str(CORES), "--out", str(out)]
    for item in at:
        command += ["--at", item]
    if samples:
        command += ["--samples", str(samples)]
    return run_timed(command, CharacterisationError)


# Figures from the parsed runs

def output_range(gains, floor=GAIN_EDGE_DB):
    """Return (low_mv, high_mv) of the levels around vref where the gain stays at floor or more.

    A bound on the end of the swept grid is returned as that end.
    """
    if gains.get(VREF_MV, -math.inf) < floor:
        raise CharacterisationError(f"gain {gains.get(VREF_MV)} dB at vref is under {floor} dB")
    levels = sorted(gains)
    centre = levels.index(VREF_MV)
    low = high = centre
    while low > 0 and gains[levels[low - 1]] >= floor:
        low -= 1
    while high < len(levels) - 1 and gains[levels[high + 1]] >= floor:
        high += 1
    return levels[low], levels[high]


def summarise(gain, loop, noise):
    """Return the figures of one condition from its three runs."""
    if abs(gain["out_centre_v"] - VREF_MV / 1000) > CENTRE_TOLERANCE_V:
        raise CharacterisationError(f"the output sat at {gain['out_centre_v']} V, not at vref")
    for name, hertz in (("f_1k_hz", 1e3), ("f_100k_hz", 1e5)):
        if not math.isclose(noise[name], hertz, rel_tol=1e-6):
            raise CharacterisationError(f"noise point {name} ran at {noise[name]} Hz")
    gains = {mv: gain[f"gain_db_{mv}"] for mv in LEVELS_MV}
    low, high = output_range(gains)
    edges = [gains[VREF_MV - EDGE_MV], gains[VREF_MV + EDGE_MV]]
    return {"gain_centre_db": gains[VREF_MV], "gain_low_db": edges[0], "gain_high_db": edges[1],
            "gain_edge_db": min(edges), "range_low_v": low / 1000, "range_high_v": high / 1000,
            "gains_db": {str(mv): value for mv, value in gains.items()},
            "idd_ua": gain["idd_ua"], "vcn_v": gain["vcn_v"], "vcp_v": gain["vcp_v"],
            "o1_v": gain["o1_v"], "vds_tail_v": gain["vds_tail_v"],
            "vds_in_v": gain["vds_in_v"], "vds_casc_v": gain["vds_casc_v"],
            "rz_kohm": gain["rz_kohm"], "gm2_us": gain["gm2_us"],
            **{name: loop[name] for name in FIGURES["ota_loop"]},
            "vn_1k_nv": noise["vn_1k_nv"], "vn_100k_nv": noise["vn_100k_nv"],
            "vn_phi1_uv": noise["vn_phi1_uv"], "vn_phi1_t_uv": noise["vn_phi1_t_uv"],
            "vn_reset_uv": noise["vn_reset_uv"], "vn_phi2_in_uv": noise["vn_phi2_in_uv"]}


def misses(label, figures, supply, edge_db=GAIN_EDGE_DB):
    """Return the design targets that one condition misses, a line each."""
    found = []
    if figures["gain_centre_db"] < GAIN_CENTRE_DB:
        found.append(f"{label}: gain {figures['gain_centre_db']:.1f} dB at vref")
    if figures["gain_edge_db"] < edge_db:
        found.append(f"{label}: gain {figures['gain_edge_db']:.1f} dB at vref ± 0.45 V")
    if figures["gbw_hz"] < GBW_HZ:
        found.append(f"{label}: unity-gain frequency {figures['gbw_hz'] / 1e6:.2f} MHz")
    if figures["pm_g1_deg"] < PM_DEG:
        found.append(f"{label}: phase margin {figures['pm_g1_deg']:.1f}° at gain 1")
    if not CURRENT_UA[0] <= figures["idd_ua"] <= CURRENT_UA[1]:
        found.append(f"{label}: supply current {figures['idd_ua']:.2f} µA")
    if math.isclose(supply, LOW_SUPPLY) and not VCN_V[0] <= figures["vcn_v"] <= VCN_V[1]:
        found.append(f"{label}: NMOS cascode bias {figures['vcn_v']:.3f} V")
    return found


def offset_spread(values):
    if len(values) < 2:
        raise CharacterisationError(f"{len(values)} samples give no standard deviation")
    return statistics.fmean(values), statistics.stdev(values)


def deck_hash(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()[:12]


def run(out, samples=SAMPLES):
    """Run every bench at every condition and the offset samples, and write the figures."""
    corners = characterise.read_corners(LIMITS)
    timing = {}

    # Hash the decks, the schematics and the corners before the run
    out = pathlib.Path(out)
    inputs = results.hashes(list(DECKS.values()) + [LIMITS]
                            + results.cell_inputs(CELLS, layout=False))

    # Run the sign-off corners, then the crossing
    timing["corners"] = signoff_sim(BENCHES, RUNS / "corners", ",".join(CORNERS))
    timing["crossing"] = signoff_sim(BENCHES, RUNS / "crossing", CROSSING[1], CROSSING[2])

    table = {}
    for label, corner, at in CONDITIONS:
        group = RUNS / ("crossing" if at else "corners") / "spec"
        folder = characterise.folder_name(corner, list(at))
        expected = characterise.expected_run(corners, corner, list(at))
        runs = {}
        for bench in BENCHES:
            names = ([characterise.folder_name(CROSSING[1], list(CROSSING[2]))] if at
                     else list(CORNERS))
            only_folders(group / bench, names)
            runs[bench] = read_run(group / bench / folder, expected, FIGURES[bench])
        table[label] = summarise(runs["ota_gain"], runs["ota_loop"], runs["ota_noise"])
        table[label]["vdd"] = expected["vdd"]
        row = table[label]
        print(f"  {label}: A {row['gain_centre_db']:.1f} dB, edges {row['gain_low_db']:.1f}/"
              f"{row['gain_high_db']:.1f} dB, GBW {row['gbw_hz'] / 1e6:.2f} MHz, PM "
              f"{row['pm_g1_deg']:.1f}/{row['pm_g64_deg']:.1f}/{row['pm_phi1_deg']:.1f} deg, "
              f"{row['idd_ua']:.2f} uA", flush=True)

    # Run the offset samples at tt
    timing["offset"] = signoff_sim(["ota_offset"], RUNS / "offset", "tt", samples=samples)
    names = [f"tt_sample_{k}" for k in range(1, samples + 1)]
    folder = RUNS / "offset" / "spec" / "ota_offset"
    only_folders(folder, names)
    expected = characterise.expected_run(corners, "tt", [])
    offsets = [read_run(folder / name, expected, FIGURES["ota_offset"])["vos_mv"]
               for name in names]
    mean, sigma = offset_spread(offsets)
    print(f"  offset over {samples} samples: mean {mean:+.3f} mV, sigma {sigma:.3f} mV", flush=True)
    for group, (wall, cpu) in timing.items():
        print(f"  {group}: {wall:.1f} s, CPU {cpu:.1f} s", flush=True)

    figures = {"config": CONFIG, "netlists": "schematic", "samples": samples,
               "conditions": [c[0] for c in CONDITIONS], "figures": table,
               "offset": {"vos_mv": offsets, "mean_mv": mean, "sigma_mv": sigma}}
    written = results.write(
        out.stem, f"build/venv/bin/python -m cesura.pga.characterise_ota run --out {out}",
        inputs, figures, folder=out.parent)
    print(f"wrote {written}")
    return results.read(written)


# Documentation

CONDITION_NAMES = {"tt": "tt, 1.8 V, 27 °C", "ss_1v62_85c": "ss, 1.62 V, 85 °C",
                   "ff_1v98_n40c": "ff, 1.98 V, −40 °C", "sf": "sf, 1.8 V, 27 °C",
                   "fs": "fs, 1.8 V, 27 °C", "ss_1v62_n40c": "ss, 1.62 V, −40 °C"}


def render(data, sizing=None, budget=None):
    """Write the OTA's figures against its design targets as reStructuredText."""
    from cesura.sizing import budget as budgets
    from cesura.sizing import ota as ota_sizing

    sizing = sizing or ota_sizing.size()
    budget = budget or budgets.compute(budgets.read_limits(), budgets.kit_mim(),
                                       budgets.binned_slope(), progress=lambda text: None)
    edge_db = max(GAIN_EDGE_DB, budget.edge_db)
    inputs = results.inputs_of(data, "the OTA result")
    figures = data["figures"]
    conditions = data["conditions"]
    lines = [
        ".. Generated by cesura.pga.characterise_ota (make doc) from make characterise; "
        "do not edit.",
        "",
        "Two-stage Miller OTA",
        "====================",
        "",
    ]
    lines += textwrap.wrap(
        "cesura_ota is the amplifier's OTA: an nfet input pair in weak inversion with "
        "nfet cascodes into a low-voltage cascode pfet mirror, a pfet common-source "
        "second stage with an nfet sink, and a MiM Miller capacitor behind an nfet "
        "nulling resistor in triode. Every width and length comes from the gm/ID sizing "
        "code (cesura.sizing.ota) and the library's gm/ID tables. The figures below are "
        "from its schematic.", 80)
    lines += ["", "Ports", "-----", ""]
    lines += report.grid(["Port", "Description"], [
        ["vdd, vss", "supply, 1.62 V to 1.98 V"],
        ["inp, inn", "non-inverting and inverting inputs, common mode at vref (0.9 V)"],
        ["out", "output, vref ± 0.45 V"],
        ["ibias", "1 µA reference current, sunk by the block into a diode-connected nfet"],
        ["o1", "first-stage output, for the boost capacitor that the amplifier switches "
               "between o1 and out during phi1"],
    ])
    lines += [""]
    lines += textwrap.wrap(
        "The boost capacitor and its phi1 switch are not part of the OTA. The amplifier "
        "connects the capacitor from o1 to out during phi1, so that it bypasses the "
        "nulling resistor.", 80)
    lines += ["", "Bias", "----", ""]
    lines += textwrap.wrap(
        "The reference is mirrored by nfet units of one size to the tail, the second-stage "
        "sink and the bias branches. The nfet cascode gate is a diode stack that stands on "
        "the pair's own tail node, so it follows the input devices' gate voltage over the "
        "corners. The pfet cascode gate is a pfet diode stack from vdd. The nulling "
        "resistor's gate is a diode stack on a replica node that a copy of the second "
        "stage holds one driver source-gate voltage below vdd, as o1 is, so its resistance "
        "follows 1/gm of the second stage.", 80)
    lines += ["", "Sizes", "-----", ""]
    groups = {}
    for device in sizing.devices.values():
        groups.setdefault(re.sub(r"\d+$", "", device.name), []).append(device)
    rows = []
    for name, members in groups.items():
        device = members[0]
        rows.append([name, device.kind, str(len(members)), f"{device.width:.2f}",
                     f"{device.length:g}",
                     f"{device.current * 1e6:.3g}" if device.current else "",
                     f"{device.gm_id:.1f}" if device.gm_id else "", device.reason])
    lines += report.grid(["Device", "Type", "Count", "W (µm)", "L (µm)", "I (µA) each",
                          "gm/ID (1/V)", "Reason"], rows)
    lines += [""] + textwrap.wrap(
        "A count above one is a set of equal devices in parallel (the current-source "
        "units) or in series (the diode stacks).", 80)
    lines += ["", f"The Miller capacitor is one cap_mim_m3_1 of {sizing.cc_side:.2f} µm by "
                  f"{sizing.cc_side:.2f} µm ({sizing.cc_f * 1e15:.0f} fF)."]
    lines += ["", "Benches", "-------", ""]
    lines += textwrap.wrap(
        "Every bench runs with signoff sim on the schematic. The DC gain is read at 1 Hz "
        "with the inputs at vref and the output held at each level by a DC feedback path "
        "through a 1 GH inductor, from 0.30 V to 1.50 V in steps of 50 mV. The output "
        "range is the span around vref over which the gain stays at 84 dB or more, and an "
        "end of the sweep is marked ≤ or ≥. The "
        "loop gain is read with the phi2 network of gain 1 (32 of 164 units of 102.2 fF "
        "in feedback, about 4.7 pF on the output with the 2 pF load), of gain 64 (2 of "
        "164 units) and with the phi1 load (the whole array and the 2 pF load in unity "
        f"feedback, with the budget's {budget.boost.boost_pf:g} pF boost capacitor from o1 to "
        "out and an ideal reset). The "
        "unity-gain frequency is that of the open-loop gain with the gain-1 load. The "
        "noise density is referred to the input. The phi1 noise is the output noise of "
        "the phi1 configuration integrated from 16 kHz to 1 GHz, which is what the array "
        "holds when phi1 ends, because the offset storage cancels what lies below the "
        "sample rate. The phi2 noise is the output noise of the gain-64 network (2 units "
        "of feedback, 128 of input on a grounded vin) from 16 kHz to 1 GHz, divided by "
        "64. The supply current includes the 1 µA reference.", 80)
    run = (f"Run: ``{data['command']}``, which runs ``signoff sim {data['config']} ota_gain "
           "ota_loop ota_noise --schematic`` at the five corners and at ss_1v62_85c with "
           f"``--at temp=-40``, and ``ota_offset --samples {data['samples']}`` at tt. Its "
           "inputs are listed at the end.")
    lines += [""] + textwrap.wrap(run, 80)
    lines += ["", "Results", "-------", ""]
    header = ["Figure", "Target"] + [CONDITION_NAMES[c] for c in conditions]

    def row(name, target, key, form, scale=1.0):
        return [name, target] + [form.format(figures[c][key] * scale) for c in conditions]

    rows = [
        row("DC gain at vref (dB)", "≥ 90", "gain_centre_db", "{:.1f}"),
        row("DC gain at vref − 0.45 V (dB)", f"≥ {edge_db:g}", "gain_low_db", "{:.1f}"),
        row("DC gain at vref + 0.45 V (dB)", f"≥ {edge_db:g}", "gain_high_db", "{:.1f}"),
        row("Output range, low end (V)", "≤ 0.45", "range_low_v", "{:.2f}"),
        row("Output range, high end (V)", "≥ 1.35", "range_high_v", "{:.2f}"),
        row("Unity-gain frequency (MHz)", "≥ 9", "gbw_hz", "{:.2f}", 1e-6),
        row("Phase margin, gain 1 (°)", "≥ 65", "pm_g1_deg", "{:.1f}"),
        row("Loop crossover, gain 1 (MHz)", "", "ugf_g1_hz", "{:.2f}", 1e-6),
        row("Phase margin, gain 64 (°)", "", "pm_g64_deg", "{:.1f}"),
        row("Loop crossover, gain 64 (kHz)", "", "ugf_g64_hz", "{:.0f}", 1e-3),
        row("Phase margin, phi1 (°)", "", "pm_phi1_deg", "{:.1f}"),
        row("Loop crossover, phi1 (kHz)", "", "ugf_phi1_hz", "{:.0f}", 1e-3),
        row("Supply current (µA)", "14 to 16", "idd_ua", "{:.2f}"),
        row("NMOS cascode bias (V)", "1.01 to 1.20 at 1.62 V", "vcn_v", "{:.3f}"),
        row("First-stage output o1 (V)", "", "o1_v", "{:.3f}"),
        row("Input device drain-source (V)", "", "vds_in_v", "{:.3f}"),
        row("NMOS cascode drain-source (V)", "", "vds_casc_v", "{:.3f}"),
        row("Nulling resistor (kΩ)", "", "rz_kohm", "{:.1f}"),
        row("Rz × gm2", f"{1 + 4.7 / (sizing.cc_f * 1e12):.1f}", "rz_kohm", "{:.1f}"),
        row("Input noise at 1 kHz (nV/√Hz)", "", "vn_1k_nv", "{:.0f}"),
        row("Input noise at 100 kHz (nV/√Hz)", "", "vn_100k_nv", "{:.0f}"),
        row("Noise frozen in phi1, ideal reset (µV rms)", "", "vn_phi1_uv", "{:.1f}"),
        row("Phase-one noise with the T-switch (µV rms)",
            f"{phase_one_budget_uv(budget):.1f} (budget)", "vn_phi1_t_uv", "{:.1f}"),
        row("Reset switch's share (µV rms)", f"{reset_budget_uv(budget):.1f} (budget)",
            "vn_reset_uv", "{:.1f}"),
        row("Phi2 noise at gain 64, at the input (µV rms)",
            f"{ota_sizing.phi2_noise_estimate(sizing) * 1e6:.1f} (budget, nf = 2)",
            "vn_phi2_in_uv", "{:.1f}"),
    ]
    ends = {"range_low_v": (LEVELS_MV[0], "≤ {:.2f}"),
            "range_high_v": (LEVELS_MV[-1], "≥ {:.2f}")}
    for line in rows:
        key = {"Output range, low end (V)": "range_low_v",
               "Output range, high end (V)": "range_high_v"}.get(line[0])
        if key:
            end, form = ends[key]
            line[2:] = [form.format(figures[c][key]) if round(figures[c][key] * 1000) == end
                        else f"{figures[c][key]:.2f}" for c in conditions]
    product = next(line for line in rows if line[0] == "Rz × gm2")
    product[2:] = [f"{figures[c]['rz_kohm'] * figures[c]['gm2_us'] * 1e-3:.1f}"
                   for c in conditions]
    lines += report.grid(header, rows)
    offset = data["offset"]
    lines += [""] + textwrap.wrap(
        f"The input offset over {data['samples']} mismatch samples at tt has a standard "
        f"deviation of {offset['sigma_mv']:.2f} mV and a mean of {offset['mean_mv']:+.3f} mV.", 80)
    lines += ["", "Targets not reached", "-------------------", ""]
    missed = []
    for label in conditions:
        missed += misses(CONDITION_NAMES[label], figures[label], figures[label]["vdd"], edge_db)
    if missed:
        lines += [f"- {line}" for line in missed]
    else:
        lines += ["Every design target above is reached at every condition."]
    tt = figures["tt"]
    frozen = math.sqrt(max(tt["vn_phi1_t_uv"] ** 2 - tt["vn_reset_uv"] ** 2, 0.0))
    lines += [""] + textwrap.wrap(
        f"The edge-gain target of {edge_db:g} dB is the floor that the gain budget sets for "
        f"{budget.side:g} µm units (Amplifier budgets). The phase-one noise is read on the "
        "summing node of the phi1 loop with the planned reset T-switch (two tgate_16u in "
        f"series, the shunt gate off), the array's {budget.side:g} µm units and the budget's "
        f"Cb of {budget.boost.boost_pf:g} pF, from the sample rate up. A copy with a "
        "noiseless single-pole OTA of the first stage's gm gives the reset switch's share. "
        f"At tt the switch leaves {tt['vn_reset_uv']:.1f} µV, against "
        f"{reset_budget_uv(budget):.1f} µV of kT/C on the summing node in the budget, a "
        "little less with the loop closed as expected. The OTA's own share is then "
        f"{frozen:.0f} µV, against {frozen_budget_uv(budget):.1f} µV in the budget. In a "
        "noise-summary run of the phi1 configuration at tt, the second-stage driver, the "
        "bias diode (mirrored 1:20 into the sink), the nfet cascodes and the input pair gave "
        "the largest shares, because above the phi1 crossover the second stage's noise "
        "reaches the output unfiltered by the loop.", 80)
    ratio = figures["tt"]["vn_phi2_in_uv"] / (ota_sizing.phi2_noise_estimate(sizing) * 1e6)
    lines += [""] + textwrap.wrap(
        f"The phi2 noise term at tt is {ratio:.1f} times the budget's estimate with a "
        "noise factor of 2, so the OTA's own noise factor is about "
        f"{2 * ratio ** 2:.0f}. In a noise-summary run of the gain-64 network at tt, "
        "the input pair gave the largest share, about equally from thermal and flicker "
        "noise above the sample rate, and the pfet load the next, which the budget's "
        "factor of 2 leaves out.", 80)
    lines += [""] + textwrap.wrap(
        "The phi1 margin is read with an ideal reset. The reset T-switch and its "
        "resistance at the slow-cold crossing will lower it, so the amplifier's loop "
        "bench judges it against the 55° row.", 80)
    lines += [""] + report.inputs_section(inputs)
    return "\n".join(lines) + "\n"


def typical_noise(budget):
    return next(n for n in budget.noise if n.temp_c == budget.limits.typical_temp)


def to_summing_node(budget):
    """Return the factor that takes an input-referred term at gain 64 to the summing node."""
    from cesura.sizing import budget as budgets

    inputs, _ = budgets.network_units(budgets.TOP_GAIN)
    return inputs / budgets.summing_units()


def reset_budget_uv(budget):
    return typical_noise(budget).reset_uv * to_summing_node(budget)


def frozen_budget_uv(budget):
    return typical_noise(budget).frozen_uv * to_summing_node(budget)


def phase_one_budget_uv(budget):
    return math.hypot(reset_budget_uv(budget), frozen_budget_uv(budget))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the OTA on its schematic.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="run the benches and write the figures")
    command.add_argument("--out", default=str(OUT))
    command = commands.add_parser("doc", help="write the OTA's page of the documentation")
    command.add_argument("source")
    command.add_argument("target")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            run(args.out)
        else:
            data = results.read(args.source)
            text = render(data)
            report.require_fresh(data, data["command"])
            pathlib.Path(args.target).write_text(text)
            print(f"wrote {args.target}")
    except (OSError, KeyError, ValueError, CharacterisationError, report.ReportError,
            results.ResultError) as error:
        print(f"characterise_ota: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
