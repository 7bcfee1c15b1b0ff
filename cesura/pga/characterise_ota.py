"""OTA characterisation on the schematic and after extraction"""

import argparse
import hashlib
import math
import os
import pathlib
import re
import shutil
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

# Sign-off corners, then the slow-cold and the fast-hot crossing
CORNERS = ("tt", "ss_1v62_85c", "ff_1v98_n40c", "sf", "fs")
CROSSINGS = (("ss_1v62_n40c", "ss_1v62_85c", ("temp=-40",)),
             ("ff_1v98_85c", "ff_1v98_n40c", ("temp=85",)))
CONDITIONS = [(corner, corner, ()) for corner in CORNERS] + list(CROSSINGS)

LEVELS_MV = tuple(range(300, 1501, 50))
GAIN_FIGURES = ("idd_ua", "vcn_v", "vcp_v", "o1_v", "vds_tail_v", "vds_in_v", "vds_casc_v",
                "out_centre_v", "rz_kohm", "gm2_us", "rf_mohm") + tuple(
                    f"gain_db_{mv}" for mv in LEVELS_MV)
FIGURES = {
    "ota_gain": GAIN_FIGURES,
    "ota_loop": ("ugf_g1_hz", "ugf_g64_hz", "ugf_phi1_hz", "gbw_hz", "pm_g1_deg", "pm_g64_deg",
                 "pm_phi1_deg"),
    "ota_noise": ("vn_1k_nv", "vn_100k_nv", "f_1k_hz", "f_100k_hz", "vn_phi1_uv",
                  "vn_phi1_t_uv", "vn_reset_uv", "vn_phi2_in_uv"),
    "ota_offset": ("vos_mv",),
    "ota_gain_extracted": ("idd_ua", "o1_v", "out_centre_v") + tuple(
        f"gain_db_{mv}" for mv in LEVELS_MV),
}
# Figures that may take either sign; every other one must be positive
SIGNED = ("vos_mv",)
BENCHES = ("ota_gain", "ota_loop", "ota_noise")
# The extracted netlist renumbers the devices, so its gain bench reads no device quantity
EXTRACTED_BENCHES = ("ota_gain_extracted", "ota_loop", "ota_noise")
EXTRACTED_MARK = re.compile(r"^\* cesura_ota, extracted by \S+", re.M)
DECKS = {bench: f"benches/{bench}.sp" for bench in FIGURES}
# The schematics that the decks instantiate
CELLS = ("cesura_ota", "tgate_16u")

# Design targets of the OTA; the supply current is held to the sizing's within
# the tolerance
VREF_MV = 900
EDGE_MV = 450
GAIN_CENTRE_DB = 90.0
GAIN_EDGE_DB = 84.0
GBW_HZ = 9e6
PM_DEG = 65.0
CURRENT_TOLERANCE = 0.05
VCN_V = (1.01, 1.20)
LOW_SUPPLY = 1.62
CENTRE_TOLERANCE_V = 0.01

# Saturation margin Vds - Vdsat of every device that the sizing holds in
# saturation, at the centre operating point of every condition
MARGIN_MV = 50.0
MARGIN_LINE = re.compile(r"^\s*sat_mv_(\w+)\s*=\s*(\S+)\s*$")

# Devices allowed under the margin, as {(condition, device): reason}; a listed
# device that keeps its margin fails too
LISTED_MARGINS = {}

# Lists of devices in the gain bench, by what the loop over them reads
DECK_LISTS = {"gm2_us": "fingers", "rf_mohm": "filter", "nfet_01v8[vdsat]": "margin n",
              "pfet_01v8[vdsat]": "margin p"}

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


def read_margins(text, names):
    """Return {device: Vds - Vdsat in mV} from one gain-bench log, every named device once.

    A margin printed for a device that is not named fails, as does a missing,
    repeated or garbled one.
    """
    found = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("sat_mv_"):
            continue
        match = MARGIN_LINE.match(line)
        if not match:
            raise CharacterisationError(f"unreadable line: {line.strip()}")
        name, number = match.groups()
        if name not in names:
            raise CharacterisationError(f"margin of {name}, which the sizing does not hold in "
                                        "saturation")
        if name in found:
            raise CharacterisationError(f"sat_mv_{name} printed twice")
        found[name] = finite_figure(number, line, CharacterisationError)
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"no operating-point margin of {', '.join(missing[:5])}")
    return {name: found[name] for name in names}


def deck_lists(text):
    """Return {list: [device, ...]} of the device loops in the gain bench's deck.

    Each loop is named by what its body reads (DECK_LISTS); a loop that reads
    none of them, or two loops of one name, fail.
    """
    lists = {}
    lines = text.splitlines()
    for k, line in enumerate(lines):
        match = re.match(r"^\s*foreach\s+dev\s+(.+)$", line)
        if not match:
            continue
        body = []
        for inner in lines[k + 1:]:
            if inner.strip() == "end":
                break
            body.append(inner)
        else:
            raise CharacterisationError(f"the loop over {match.group(1).split()[0]} has no end")
        kinds = {name for key, name in DECK_LISTS.items() if key in "\n".join(body)}
        if len(kinds) != 1:
            raise CharacterisationError(f"the loop over {match.group(1).split()[0]} reads "
                                        f"{len(kinds)} known figures")
        kind = kinds.pop()
        if kind in lists and not kind.startswith("margin"):
            raise CharacterisationError(f"two loops over the {kind}")
        lists.setdefault(kind, []).extend(match.group(1).split())
    return lists


def expected_lists(sized):
    """Return the device lists that the gain bench must hold for a sizing."""
    names = list(sized.devices)
    saturated = sized.saturated()
    return {"fingers": [n for n in names if re.fullmatch(r"drive\d+", n)],
            "filter": [n for n in names if re.fullmatch(r"rf\d+", n)],
            "margin n": [n for n in saturated if sized.devices[n].kind == "n"],
            "margin p": [n for n in saturated if sized.devices[n].kind == "p"]}


def check_deck(text, sized):
    """Fail unless the gain bench's device loops name exactly the sizing's devices."""
    found, expected = deck_lists(text), expected_lists(sized)
    for kind, names in expected.items():
        listed = found.get(kind, [])
        if sorted(listed) != sorted(names) or len(set(listed)) != len(listed):
            missing = sorted(set(names) - set(listed))
            extra = sorted(set(listed) - set(names))
            raise CharacterisationError(f"the gain bench's {kind} list differs from the sizing: "
                                        f"missing {missing[:5]}, extra {extra[:5]}")


def worst_margin(margins):
    """Return (device, mV) of the smallest margin; of equal margins, the first name in order."""
    if not margins:
        raise CharacterisationError("no margins to judge")
    name = min(margins, key=lambda device: (margins[device], device))
    return name, margins[name]


def judge_margins(table, names, conditions, target=MARGIN_MV, listed=None):
    """Return ({condition: (worst device, mV)}, failures) of the saturation margins.

    table is {condition: {device: mV}}. Every condition must hold exactly the
    named devices. A device under the target fails unless listed for that
    condition, and a listed device that keeps its margin fails too.
    """
    listed = LISTED_MARGINS if listed is None else listed
    missing = [label for label in conditions if label not in table]
    if missing:
        raise CharacterisationError(f"no margins at {', '.join(missing)}")
    worst, failures = {}, []
    for label in conditions:
        margins = table[label]
        if sorted(margins) != sorted(names):
            raise CharacterisationError(f"the margins at {label} are not those of the devices "
                                        "that the sizing holds in saturation")
        worst[label] = worst_margin(margins)
        for name in names:
            short = margins[name] < target
            if short and (label, name) not in listed:
                failures.append(f"{label}: {name} keeps {margins[name]:.1f} mV, under "
                                f"{target:g} mV")
            elif not short and (label, name) in listed:
                failures.append(f"{label}: {name} is listed but keeps {margins[name]:.1f} mV")
    for label, name in listed:
        if label not in conditions or name not in names:
            failures.append(f"{label}: {name} is listed but not judged")
    return worst, failures


def margin_report(table, names, conditions):
    """Return the margins as printed lines: a row for each device, then the worst of each."""
    width = max(len(name) for name in names)
    lines = [f"  {'device':<{width}} " + " ".join(f"{label:>14}" for label in conditions)]
    for name in names:
        lines.append(f"  {name:<{width}} "
                     + " ".join(f"{table[label][name]:14.1f}" for label in conditions))
    worst = [worst_margin(table[label]) for label in conditions]
    lines.append(f"  {'worst':<{width}} "
                 + " ".join(f"{f'{name} {value:.0f}':>14}" for name, value in worst))
    return lines


def group_margins(margins):
    """Return {group: (device, mV)} of the smallest margin in each group of devices."""
    groups = {}
    for name, value in margins.items():
        groups.setdefault(re.sub(r"\d+$", "", name), {})[name] = value
    return {group: worst_margin(members) for group, members in groups.items()}


def current_window(sized):
    """Return the supply-current target in uA: the sizing's total within the tolerance."""
    total = sum(sized.currents.values()) * 1e6
    return total * (1 - CURRENT_TOLERANCE), total * (1 + CURRENT_TOLERANCE)


def only_folders(folder, names):
    """Fail unless folder holds exactly the run folders named."""
    folder = pathlib.Path(folder)
    found = {path.name for path in folder.iterdir() if path.is_dir()} if folder.is_dir() else set()
    missing, extra = sorted(set(names) - found), sorted(found - set(names))
    if missing or extra:
        raise CharacterisationError(f"{folder}: missing runs {missing[:5]}, extra runs {extra[:5]}")


def sim_command(benches, corner, at=(), samples=None, schematic=True):
    """Return the signoff sim command of one group of runs, without its folder."""
    command = ["signoff", "sim", CONFIG, *benches] + (["--schematic"] if schematic else [])
    command += ["--corner", corner]
    for item in at:
        command += ["--at", item]
    if samples:
        command += ["--samples", str(samples)]
    return command


def signoff_sim(benches, out, corner, at=(), samples=None, schematic=True):
    """Run signoff sim and return its wall and CPU seconds."""
    command = sim_command(benches, corner, at, samples, schematic)
    command += ["-j", str(CORES), "--out", str(out)]
    return run_timed(command, CharacterisationError)


def check_extracted(folder):
    """Fail unless the run in folder simulated the extracted OTA, named exactly once."""
    cells = pathlib.Path(folder) / "cells.spice"
    if not cells.is_file():
        raise CharacterisationError(f"no cells netlist {cells}")
    found = len(EXTRACTED_MARK.findall(cells.read_text()))
    if found != 1:
        raise CharacterisationError(f"{cells} names the extracted cesura_ota {found} times, "
                                    "expected once")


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


def gain_figures(gain, noise):
    """Return the DC gain figures of one condition after checking its centre and noise points."""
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
            "gains_db": {str(mv): value for mv, value in gains.items()}}


def noise_figures(noise):
    return {name: noise[name] for name in FIGURES["ota_noise"] if not name.startswith("f_")}


def summarise(gain, loop, noise, margins):
    """Return the figures of one condition from its three runs and the gain run's margins."""
    return {**gain_figures(gain, noise),
            "idd_ua": gain["idd_ua"], "vcn_v": gain["vcn_v"], "vcp_v": gain["vcp_v"],
            "o1_v": gain["o1_v"], "vds_tail_v": gain["vds_tail_v"],
            "vds_in_v": gain["vds_in_v"], "vds_casc_v": gain["vds_casc_v"],
            "rz_kohm": gain["rz_kohm"], "gm2_us": gain["gm2_us"], "rf_mohm": gain["rf_mohm"],
            **{name: loop[name] for name in FIGURES["ota_loop"]},
            "vn_1k_nv": noise["vn_1k_nv"], "vn_100k_nv": noise["vn_100k_nv"],
            "vn_phi1_uv": noise["vn_phi1_uv"], "vn_phi1_t_uv": noise["vn_phi1_t_uv"],
            "vn_reset_uv": noise["vn_reset_uv"], "vn_phi2_in_uv": noise["vn_phi2_in_uv"],
            "margins_mv": dict(margins)}


def summarise_extracted(gain, loop, noise):
    """Return the figures of one condition from its three runs on the extracted OTA."""
    return {**gain_figures(gain, noise), "idd_ua": gain["idd_ua"], "o1_v": gain["o1_v"],
            **{name: loop[name] for name in FIGURES["ota_loop"]}, **noise_figures(noise)}


def misses(label, figures, supply, current_ua, edge_db=GAIN_EDGE_DB, cascode=True):
    """Return the design targets that one condition misses, a line each.

    Without cascode the NMOS cascode bias is not judged, because the extracted
    runs do not read it.
    """
    found = []
    if figures["gain_centre_db"] < GAIN_CENTRE_DB:
        found.append(f"{label}: gain {figures['gain_centre_db']:.1f} dB at vref")
    if figures["gain_edge_db"] < edge_db:
        found.append(f"{label}: gain {figures['gain_edge_db']:.1f} dB at vref ± 0.45 V")
    if figures["gbw_hz"] < GBW_HZ:
        found.append(f"{label}: unity-gain frequency {figures['gbw_hz'] / 1e6:.2f} MHz")
    if figures["pm_g1_deg"] < PM_DEG:
        found.append(f"{label}: phase margin {figures['pm_g1_deg']:.1f}° at gain 1")
    if not current_ua[0] <= figures["idd_ua"] <= current_ua[1]:
        found.append(f"{label}: supply current {figures['idd_ua']:.2f} µA")
    if (cascode and math.isclose(supply, LOW_SUPPLY)
            and not VCN_V[0] <= figures["vcn_v"] <= VCN_V[1]):
        found.append(f"{label}: NMOS cascode bias {figures['vcn_v']:.3f} V")
    return found


def offset_spread(values):
    if len(values) < 2:
        raise CharacterisationError(f"{len(values)} samples give no standard deviation")
    return statistics.fmean(values), statistics.stdev(values)


def condition_runs(root, benches, corners, check=None):
    """Yield (label, group, folder, expected, {bench: figures}) of every condition under root.

    A missing or extra run folder fails; check, if given, is called on each run folder.
    """
    for label, corner, at in CONDITIONS:
        group = pathlib.Path(root) / (label if at else "corners") / "spec"
        folder = characterise.folder_name(corner, list(at))
        expected = characterise.expected_run(corners, corner, list(at))
        runs = {}
        for bench in benches:
            only_folders(group / bench, [folder] if at else list(CORNERS))
            if check:
                check(group / bench / folder)
            runs[bench] = read_run(group / bench / folder, expected, FIGURES[bench])
        yield label, group, folder, expected, runs


def deck_hash(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()[:12]


def run(out, samples=SAMPLES):
    """Run every bench at every condition and the offset samples, and write the figures.

    Return the result; raise CharacterisationError after writing it when a
    device misses its saturation margin unlisted.
    """
    from cesura.sizing import ota as ota_sizing

    corners = characterise.read_corners(LIMITS)
    sized = ota_sizing.size()
    names = sized.saturated()
    timing = {}

    # Hold the gain bench's device lists to the sizing before anything runs
    check_deck(pathlib.Path(DECKS["ota_gain"]).read_text(), sized)

    # Hash the decks, the schematics and the corners before the run
    out = pathlib.Path(out)
    inputs = results.hashes(list(DECKS.values()) + [LIMITS]
                            + results.cell_inputs(CELLS, layout=False)
                            + [f"build/gds/{CELLS[0]}.gds"])

    # Run the sign-off corners, then each crossing
    timing["corners"] = signoff_sim(BENCHES, RUNS / "corners", ",".join(CORNERS))
    for label, corner, at in CROSSINGS:
        timing[label] = signoff_sim(BENCHES, RUNS / label, corner, at)

    table = {}
    for label, group, folder, expected, runs in condition_runs(RUNS, BENCHES, corners):
        text = (group / "ota_gain" / folder / "run.log").read_text()
        margins = read_margins(text, names)
        table[label] = summarise(runs["ota_gain"], runs["ota_loop"], runs["ota_noise"], margins)
        table[label]["vdd"] = expected["vdd"]
        row = table[label]
        device, margin = worst_margin(margins)
        print(f"  {label}: A {row['gain_centre_db']:.1f} dB, edges {row['gain_low_db']:.1f}/"
              f"{row['gain_high_db']:.1f} dB, GBW {row['gbw_hz'] / 1e6:.2f} MHz, PM "
              f"{row['pm_g1_deg']:.1f}/{row['pm_g64_deg']:.1f}/{row['pm_phi1_deg']:.1f} deg, "
              f"{row['idd_ua']:.2f} uA, least margin {margin:.0f} mV ({device})", flush=True)

    # Print and judge the saturation margins
    labels = [c[0] for c in CONDITIONS]
    margins = {label: table[label]["margins_mv"] for label in labels}
    print(f"saturation margin Vds - Vdsat in mV, target {MARGIN_MV:g} mV")
    print("\n".join(margin_report(margins, names, labels)), flush=True)
    _, failures = judge_margins(margins, names, labels)

    # Run the offset samples at tt
    timing["offset"] = signoff_sim(["ota_offset"], RUNS / "offset", "tt", samples=samples)
    sample_names = [f"tt_sample_{k}" for k in range(1, samples + 1)]
    folder = RUNS / "offset" / "spec" / "ota_offset"
    only_folders(folder, sample_names)
    expected = characterise.expected_run(corners, "tt", [])
    offsets = [read_run(folder / name, expected, FIGURES["ota_offset"])["vos_mv"]
               for name in sample_names]
    mean, sigma = offset_spread(offsets)
    print(f"  offset over {samples} samples: mean {mean:+.3f} mV, sigma {sigma:.3f} mV", flush=True)

    # Run the same conditions and samples on the extracted OTA
    root = RUNS / "extracted"
    if root.exists():
        shutil.rmtree(root)
    timing["extracted corners"] = signoff_sim(EXTRACTED_BENCHES, root / "corners",
                                              ",".join(CORNERS), schematic=False)
    for label, corner, at in CROSSINGS:
        timing[f"extracted {label}"] = signoff_sim(EXTRACTED_BENCHES, root / label, corner, at,
                                                   schematic=False)
    timing["extracted offset"] = signoff_sim(["ota_offset"], root / "offset", "tt",
                                             samples=samples, schematic=False)
    extracted = read_extracted(root, corners, samples)
    for label in labels:
        row, before = extracted["figures"][label], table[label]
        print(f"  extracted {label}: A {row['gain_centre_db']:.1f} dB "
              f"({before['gain_centre_db']:.1f}), edges {row['gain_low_db']:.1f}/"
              f"{row['gain_high_db']:.1f} dB, GBW {row['gbw_hz'] / 1e6:.2f} MHz "
              f"({before['gbw_hz'] / 1e6:.2f}), PM {row['pm_g1_deg']:.1f} deg "
              f"({before['pm_g1_deg']:.1f}), {row['idd_ua']:.2f} uA", flush=True)
    print(f"  extracted offset over {samples} samples: mean "
          f"{extracted['offset']['mean_mv']:+.3f} mV, sigma "
          f"{extracted['offset']['sigma_mv']:.3f} mV", flush=True)
    for group, (wall, cpu) in timing.items():
        print(f"  {group}: {wall:.1f} s, CPU {cpu:.1f} s", flush=True)

    figures = {"config": CONFIG, "netlists": "schematic", "samples": samples,
               "conditions": labels, "figures": table,
               "offset": {"vos_mv": offsets, "mean_mv": mean, "sigma_mv": sigma},
               "extracted": extracted, "runs": run_commands(samples)}
    written = results.write(
        out.stem, f"build/venv/bin/python -m cesura.pga.characterise_ota run --out {out}",
        inputs, figures, folder=out.parent)
    print(f"wrote {written}")
    if failures:
        raise CharacterisationError("saturation margin missed:\n" + "\n".join(failures))
    return results.read(written)


def run_commands(samples):
    """Return the signoff sim commands of the schematic and the extracted runs."""
    commands = {}
    for netlists, benches, schematic in (("schematic", BENCHES, True),
                                         ("extracted", EXTRACTED_BENCHES, False)):
        groups = [sim_command(benches, ",".join(CORNERS), schematic=schematic)]
        groups += [sim_command(benches, corner, at, schematic=schematic)
                   for _, corner, at in CROSSINGS]
        groups.append(sim_command(["ota_offset"], "tt", samples=samples, schematic=schematic))
        commands[netlists] = [" ".join(command) for command in groups]
    return commands


def read_extracted(root, corners, samples):
    """Return the extracted figures of every condition and the offset samples under root.

    Every run must hold the extracted OTA; a missing or extra run folder, a
    schematic run and a missing or garbled figure fail.
    """
    root = pathlib.Path(root)
    table = {}
    for label, _, _, expected, runs in condition_runs(root, EXTRACTED_BENCHES, corners,
                                                      check_extracted):
        table[label] = summarise_extracted(runs["ota_gain_extracted"], runs["ota_loop"],
                                           runs["ota_noise"])
        table[label]["vdd"] = expected["vdd"]

    # Read the offset samples at tt
    sample_names = [f"tt_sample_{k}" for k in range(1, samples + 1)]
    folder = root / "offset" / "spec" / "ota_offset"
    only_folders(folder, sample_names)
    expected = characterise.expected_run(corners, "tt", [])
    offsets = []
    for name in sample_names:
        check_extracted(folder / name)
        offsets.append(read_run(folder / name, expected, FIGURES["ota_offset"])["vos_mv"])
    mean, sigma = offset_spread(offsets)
    return {"netlists": "extracted", "conditions": [c[0] for c in CONDITIONS],
            "figures": table, "offset": {"vos_mv": offsets, "mean_mv": mean, "sigma_mv": sigma}}


# Figures of the extracted OTA that the page and the floors read
EXTRACTED_KEYS = ("gain_centre_db", "gain_low_db", "gain_high_db", "gain_edge_db", "gbw_hz",
                  "pm_g1_deg", "pm_g64_deg", "pm_phi1_deg", "vn_1k_nv", "vn_100k_nv",
                  "vn_phi1_t_uv", "vn_phi2_in_uv", "idd_ua", "vdd")


def extracted_figures(data):
    """Return {condition: figures} of a result's extracted runs, every condition and figure present.

    A result without extracted runs, a missing condition and a figure that is
    missing or not a finite number fail.
    """
    extracted = data.get("extracted")
    if not isinstance(extracted, dict):
        raise CharacterisationError("the result holds no extracted runs: run "
                                    f"'{data.get('command', 'make characterise')}'")
    table = extracted.get("figures", {})
    wanted = [c[0] for c in CONDITIONS]
    if extracted.get("conditions") != wanted:
        raise CharacterisationError(f"the extracted runs cover {extracted.get('conditions')}, "
                                    f"not {wanted}")
    for label in wanted:
        row = table.get(label)
        if not isinstance(row, dict):
            raise CharacterisationError(f"no extracted figures at {label}")
        for key in EXTRACTED_KEYS:
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise CharacterisationError(f"extracted {key} at {label} is {value!r}, "
                                            "not a number")
    sigma = extracted.get("offset", {}).get("sigma_mv")
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma):
        raise CharacterisationError(f"extracted offset sigma is {sigma!r}, not a number")
    return {label: table[label] for label in wanted}


def extracted_floors(data, edge_db):
    """Return the gain floors that the extracted OTA misses, a line each."""
    found = []
    for label, row in extracted_figures(data).items():
        if row["gain_centre_db"] < GAIN_CENTRE_DB:
            found.append(f"{label}: extracted gain {row['gain_centre_db']:.1f} dB at vref")
        if row["gain_edge_db"] < edge_db:
            found.append(f"{label}: extracted gain {row['gain_edge_db']:.1f} dB at vref "
                         "± 0.45 V")
    return found


def judge_result(data, sized):
    """Print the saturation margins of a result and return its failures, a line each."""
    labels = data["conditions"]
    if labels != [c[0] for c in CONDITIONS]:
        raise CharacterisationError(f"the result holds the conditions {labels}, not "
                                    f"{[c[0] for c in CONDITIONS]}")
    names = sized.saturated()
    table = {}
    for label in labels:
        margins = data.get("figures", {}).get(label, {}).get("margins_mv")
        if not isinstance(margins, dict):
            raise CharacterisationError(f"the result holds no margins at {label}")
        table[label] = margins
    _, failures = judge_margins(table, names, labels)
    print(f"saturation margin Vds - Vdsat in mV, target {MARGIN_MV:g} mV")
    print("\n".join(margin_report(table, names, labels)))
    for line in failures:
        print(f"MISS {line}")
    return failures


# Documentation

CONDITION_NAMES = {"tt": "tt, 1.8 V, 27 °C", "ss_1v62_85c": "ss, 1.62 V, 85 °C",
                   "ff_1v98_n40c": "ff, 1.98 V, −40 °C", "sf": "sf, 1.8 V, 27 °C",
                   "fs": "fs, 1.8 V, 27 °C", "ss_1v62_n40c": "ss, 1.62 V, −40 °C",
                   "ff_1v98_85c": "ff, 1.98 V, 85 °C"}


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
    current = current_window(sizing)
    fingers = len(expected_lists(sizing)["fingers"])
    mirror_ratio = sum(1 for name in sizing.devices if re.fullmatch(r"sink\d+", name)) / sum(
        1 for name in sizing.devices if re.fullmatch(r"bias\d+", name))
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
        "second stage of equal fingers with an nfet sink, and a MiM Miller capacitor behind "
        "an nfet nulling resistor in triode. Every width and length comes from the gm/ID "
        "sizing code (cesura.sizing.ota) and the library's gm/ID tables. The figures below "
        "are from its schematic, and the section After extraction sets those of the "
        "extracted layout beside them.", 80)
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
        "The reference flows into a diode of two nfet units. A low-pass filter of nfets in "
        "triode, with their gates on vdd, and a MiM capacitor carries the diode's gate "
        "voltage to every mirrored unit: the tail, the sink and the sinks of the bias "
        f"branches. It keeps the diode's noise, which the sink mirror multiplies by "
        f"{mirror_ratio:g}, off the output above the filter's corner.", 80)
    lines += [""] + textwrap.wrap(
        f"The second stage is a row of {fingers} equal pfet fingers of one unit's current. "
        "One more finger as a diode holds a replica node at o1, and two fingers with their "
        "gates on the replica node feed the bias branches of the nfet cascode and of the "
        "nulling resistor. The nfet cascode gate is a diode that stands on the pair's own "
        "tail node, so it follows the input devices' gate voltage over the corners, and "
        "its branch returns through a unit of its own at the tail node. The pfet cascode "
        "gate is a pfet diode stack from vdd. The nulling resistor's gate is a diode in "
        "weak inversion on the replica node, so its resistance follows 1/gm of the second "
        "stage, which is close to weak inversion too. Every bias branch carries one unit "
        "or one finger and is sized for that current.", 80)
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
        "units and the second-stage fingers) or in series (the diode stacks and the "
        "filter).", 80)
    lines += [""] + textwrap.wrap(
        f"The Miller capacitor is one cap_mim_m3_1 of {sizing.cc_side:.2f} µm by "
        f"{sizing.cc_side:.2f} µm ({sizing.cc_f * 1e15:.0f} fF), and the filter capacitor "
        f"one of {sizing.cf_side:.2f} µm by {sizing.cf_side:.2f} µm "
        f"({sizing.cf_f * 1e15:.0f} fF).", 80)
    lines += ["", "Benches", "-------", ""]
    lines += textwrap.wrap(
        "Every bench runs with signoff sim on the schematic, and again on the extracted "
        "layout as the section After extraction describes. The DC gain is read at 1 Hz "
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
    lines += [""] + textwrap.wrap(
        "At the centre operating point the gain bench also prints Vds − Vdsat of every "
        "device that the sizing code holds in saturation, from the models' operating "
        "point, with the second stage's gm summed over its fingers and the filter's "
        "resistance summed over its devices. A test holds the bench's device lists to the "
        "sizing code. The stacked members of a diode and the triode devices are not "
        f"judged. A device that keeps less than {MARGIN_MV:g} mV fails the run unless it is "
        "listed in cesura.pga.characterise_ota, and so does a listed device that keeps its "
        "margin. The unit tests judge the committed result in the same way.", 80)
    crossings = ", ".join(f"at {corner} with ``{' '.join('--at ' + a for a in at)}``"
                          for _, corner, at in CROSSINGS)
    run = (f"Run: ``{data['command']}``, which runs ``signoff sim {data['config']} ota_gain "
           f"ota_loop ota_noise --schematic`` at the five corners, {crossings}, and "
           f"``ota_offset --samples {data['samples']}`` at tt. Its inputs are listed at the "
           "end.")
    lines += [""] + textwrap.wrap(run, 80)
    lines += ["", "Results", "-------", ""]
    header = ["Figure", "Target"] + [CONDITION_NAMES[c] for c in conditions]

    def row(name, target, key, form, scale=1.0):
        return [name, target] + [form.format(figures[c][key] * scale) for c in conditions]

    rz_target = ota_sizing.RZ_FACTOR * (1 + ota_sizing.LOAD_F / ota_sizing.CC_F)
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
        row("Supply current (µA)", f"{current[0]:.1f} to {current[1]:.1f}", "idd_ua", "{:.2f}"),
        row("NMOS cascode bias (V)", "1.01 to 1.20 at 1.62 V", "vcn_v", "{:.3f}"),
        row("First-stage output o1 (V)", "", "o1_v", "{:.3f}"),
        row("Input device drain-source (V)", "", "vds_in_v", "{:.3f}"),
        row("NMOS cascode drain-source (V)", "", "vds_casc_v", "{:.3f}"),
        row("Least saturation margin (mV)", f"≥ {MARGIN_MV:g}", "idd_ua", "{:.0f}"),
        row("Nulling resistor (kΩ)", "", "rz_kohm", "{:.1f}"),
        row("Rz × gm2", f"{rz_target:.1f}", "rz_kohm", "{:.1f}"),
        row("Bias filter resistance (MΩ)", "", "rf_mohm", "{:.2f}"),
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
    least = next(line for line in rows if line[0].startswith("Least saturation"))
    least[2:] = [f"{value:.0f} ({name})" for name, value in
                 (worst_margin(figures[c]["margins_mv"]) for c in conditions)]
    lines += report.grid(header, rows)
    offset = data["offset"]
    lines += [""] + textwrap.wrap(
        f"The input offset over {data['samples']} mismatch samples at tt has a standard "
        f"deviation of {offset['sigma_mv']:.2f} mV and a mean of {offset['mean_mv']:+.3f} mV.", 80)
    lines += extracted_section(data, conditions, current, edge_db)

    # Margins by group of devices
    lines += ["", "Saturation margins", "------------------", ""]
    lines += textwrap.wrap(
        "The table gives Vds − Vdsat in mV of each group of devices that the sizing code "
        "holds in saturation, the least of its members, against the target of "
        f"{MARGIN_MV:g} mV.", 80)
    lines += [""]
    grouped = {c: group_margins(figures[c]["margins_mv"]) for c in conditions}
    rows = [[group, str(len([n for n in sizing.saturated()
                             if re.sub(r"\d+$", "", n) == group]))]
            + [f"{grouped[c][group][1]:.0f}" for c in conditions]
            for group in grouped[conditions[0]]]
    lines += report.grid(["Group", "Devices"] + [CONDITION_NAMES[c] for c in conditions], rows)

    lines += ["", "Targets not reached", "-------------------", ""]
    missed = []
    for label in conditions:
        missed += misses(CONDITION_NAMES[label], figures[label], figures[label]["vdd"],
                         current, edge_db)
    table = {c: figures[c]["margins_mv"] for c in conditions}
    _, failures = judge_margins(table, sizing.saturated(), conditions)
    missed += [f"saturation margin, {line}" for line in failures]
    missed += [f"saturation margin at {label}: {name} is listed: {reason}"
               for (label, name), reason in LISTED_MARGINS.items()]
    tt = figures["tt"]
    frozen = math.sqrt(max(tt["vn_phi1_t_uv"] ** 2 - tt["vn_reset_uv"] ** 2, 0.0))
    if frozen > frozen_budget_uv(budget):
        missed.append(f"phase-one noise at tt: the OTA's share {frozen:.1f} µV against "
                      f"{frozen_budget_uv(budget):.1f} µV in the budget")
    if missed:
        lines += [f"- {line}" for line in missed]
    else:
        lines += ["Every design target above is reached at every condition."]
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
        "noise-summary run of the phi1 configuration at tt, the input pair gave the largest "
        "share, then the filter's own resistance, the sink units, the pfet load and the "
        "second-stage fingers, and the reference diode only a few percent. The kit's models "
        "give an nfet in weak inversion about twice the channel noise of 2qI, and the "
        "second stage's noise reaches the summing node unfiltered by the loop above the "
        "phi1 crossover, so the budget's noise factor of 2 is not reached.", 80)
    ratio = figures["tt"]["vn_phi2_in_uv"] / (ota_sizing.phi2_noise_estimate(sizing) * 1e6)
    lines += [""] + textwrap.wrap(
        f"The phi2 noise term at tt is {ratio:.1f} times the budget's estimate with a "
        "noise factor of 2, so the OTA's own noise factor is about "
        f"{2 * ratio ** 2:.0f}. In a noise-summary run of the gain-64 network at tt, "
        "the input pair gave three quarters, mostly thermal noise, and the pfet load most "
        "of the rest, which the budget's factor of 2 leaves out.", 80)
    lines += [""] + textwrap.wrap(
        "The phi1 margin is read with an ideal reset. The reset T-switch and its "
        "resistance at the slow-cold crossing will lower it, so the amplifier's loop "
        "bench judges it against the 55° row.", 80)
    lines += [""] + report.inputs_section(inputs)
    return "\n".join(lines) + "\n"


def extracted_section(data, conditions, current, edge_db):
    """Return the section that sets the extracted figures beside the schematic's."""
    extracted = extracted_figures(data)
    figures = data["figures"]
    runs = data.get("runs", {})
    if sorted(runs) != ["extracted", "schematic"]:
        raise CharacterisationError("the result does not name its schematic and extracted runs")
    lines = ["", "After extraction", "----------------", ""]
    lines += textwrap.wrap(
        "The same conditions and mismatch samples are run on the netlist that Magic "
        "extracts from the OTA's layout, with its wiring capacitance but no wire "
        "resistance, while the "
        "benches' tgate_16u stays a schematic. The extracted netlist renumbers the "
        "devices, so the gain bench is replaced by ota_gain_extracted, which reads the "
        "supply current, o1 and the DC gain only. The loop, noise and offset benches are "
        "the same decks. In the table the first line of each figure is the schematic's, "
        "the second the extracted layout's.", 80)
    lines += [""]
    rows = []
    for name, target, key, form, scale in (
            ("DC gain at vref (dB)", "≥ 90", "gain_centre_db", "{:.1f}", 1.0),
            ("DC gain at vref − 0.45 V (dB)", f"≥ {edge_db:g}", "gain_low_db", "{:.1f}", 1.0),
            ("DC gain at vref + 0.45 V (dB)", f"≥ {edge_db:g}", "gain_high_db", "{:.1f}", 1.0),
            ("Unity-gain frequency (MHz)", "≥ 9", "gbw_hz", "{:.2f}", 1e-6),
            ("Phase margin, gain 1 (°)", "≥ 65", "pm_g1_deg", "{:.1f}", 1.0),
            ("Phase margin, gain 64 (°)", "", "pm_g64_deg", "{:.1f}", 1.0),
            ("Phase margin, phi1 (°)", "", "pm_phi1_deg", "{:.1f}", 1.0),
            ("Input noise at 1 kHz (nV/√Hz)", "", "vn_1k_nv", "{:.0f}", 1.0),
            ("Input noise at 100 kHz (nV/√Hz)", "", "vn_100k_nv", "{:.0f}", 1.0),
            ("Phase-one noise with the T-switch (µV rms)", "", "vn_phi1_t_uv", "{:.1f}", 1.0),
            ("Phi2 noise at gain 64, at the input (µV rms)", "", "vn_phi2_in_uv", "{:.1f}",
             1.0),
            ("Supply current (µA)", f"{current[0]:.1f} to {current[1]:.1f}", "idd_ua", "{:.2f}",
             1.0)):
        rows.append([f"{name}, schematic", target]
                    + [form.format(figures[c][key] * scale) for c in conditions])
        rows.append([f"{name}, extracted", target]
                    + [form.format(extracted[c][key] * scale) for c in conditions])
    lines += report.grid(["Figure", "Target"] + [CONDITION_NAMES[c] for c in conditions], rows)
    offset = data["extracted"]["offset"]
    lines += [""] + textwrap.wrap(
        f"After extraction the input offset over {data['samples']} mismatch samples at tt has a "
        f"standard deviation of {offset['sigma_mv']:.2f} mV and a mean of "
        f"{offset['mean_mv']:+.3f} mV, against {data['offset']['sigma_mv']:.2f} mV on the "
        "schematic.", 80)
    missed = []
    for label in conditions:
        missed += misses(CONDITION_NAMES[label], extracted[label], extracted[label]["vdd"],
                         current, edge_db, cascode=False)
    floors = (f"The gain floors are {GAIN_CENTRE_DB:g} dB at vref and the budget's "
              f"{edge_db:g} dB at vref ± 0.45 V. ")
    floors += ("The extracted layout misses at least one of them. "
               if extracted_floors(data, edge_db) else
               "The extracted layout meets both at every condition. ")
    floors += ("It misses these targets:" if missed
               else "It reaches every other target of the table too.")
    lines += [""] + textwrap.wrap(floors, 80)
    if missed:
        lines += [""] + [f"- {line}" for line in missed]
    lines += ["", "The schematic figures come from these runs:", ""]
    lines += [f"- ``{command}``" for command in runs["schematic"]]
    lines += ["", "The extracted figures come from these runs:", ""]
    lines += [f"- ``{command}``" for command in runs["extracted"]]
    return lines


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
    command = commands.add_parser("margins", help="judge the saturation margins of a result")
    command.add_argument("source", nargs="?", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            run(args.out)
        elif args.command == "margins":
            from cesura.sizing import ota as ota_sizing

            if judge_result(results.read(args.source), ota_sizing.size()):
                return 1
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
