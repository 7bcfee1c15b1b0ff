"""Transient benches against finer simulator settings and the budgets."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time

from cesura import characterise, results
from cesura.measure import pga as measure
from cesura.pga import clocks, cputime

CONFIG = pathlib.Path("signoff/pga.toml")
LIMITS = "signoff/pga.limits.toml"
RUN = "make characterise"
RUNS = pathlib.Path("build/benchcheck")
OUT = results.path("benchcheck")
COMMAND = "python -m cesura.pga.benchcheck"

# What decides the figures: the decks (the fine, KLU and static decks are written by
# clocks.py), the schematics, the corners and the OTA's gains that the THD budget reads
INPUTS = ["benches/clocked.sp", "benches/ota_gain.sp", "cesura/pga/clocks.py", LIMITS,
          "doc/results/ota.json", "build/netlist/cesura_pga.spice",
          "build/netlist/cesura_ota.spice"]
BENCHES = ("clocked",)
CORES = os.cpu_count() or 2

# Differences allowed between the sign-off and the fine settings. Each is well under what
# the default gmin (about 1 % of gain and 21 us of settling) or a skipped clock edge (6 mV on
# one held sample) gave on the proxy amplifier.
TOLERANCES = {"error_pct": 0.02, "vhold_mv": 0.1, "settle_us": 0.5, "idd_pct": 1.0}

# The current budget must hold the bench within this ratio, which a factor of 2 breaks
CURRENT_RATIO = (0.75, 1.25)
GAIN_RATIO = (0.5, 2.0)


class CheckError(Exception):
    """A run that cannot be compared."""


def fine_config(text, folder):
    """Return the sign-off configuration with the transient decks taken from folder."""
    for bench in BENCHES:
        line = f'deck = "benches/{bench}.sp"'
        if text.count(line) != 1:
            raise CheckError(f"{CONFIG} holds {text.count(line)} lines {line}")
        text = text.replace(line, f'deck = "{folder}/{bench}.sp"')
    return text


def signoff_sim(config, benches, out, cores):
    """Run signoff sim at tt on the schematic and return its wall and CPU seconds."""
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--corner", "tt",
               "--samples", "0", "-j", str(cores), "--out", str(out)]
    print(" ".join(command), flush=True)
    start, before = time.monotonic(), os.times()
    result = subprocess.run(command, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    if result.returncode != 0:
        raise CheckError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return time.monotonic() - start, cpu


def traced(name):
    """Tell whether a figure's name names one gain or step, so that it is printed once.

    Slopes are left to the gain error, and harmonics to the distortion check.
    """
    return (bool(re.search(r"_(g\d+|rise|fall)$", name))
            and not name.startswith(("slope_", "hd2_", "hd3_", "thd_")))


def figures(lines):
    """Return {name: value} of the traced figure lines; a traced name printed twice must agree."""
    values = {}
    for line in lines:
        name, _, number = line.partition(" = ")
        if not traced(name):
            continue
        value = float(number)
        if name in values and values[name] != value:
            raise CheckError(f"{name} printed as {values[name]:g} and as {value:g}")
        values[name] = value
    return values


def read_bench(folder, bench, expected):
    """Return the figures and raw held outputs of one tt run of a bench."""
    log = pathlib.Path(folder) / "spec" / bench / "tt" / "run.log"
    if not log.is_file():
        raise CheckError(f"no run log {log}")
    text = log.read_text()
    characterise.check_header(text, expected, log)
    try:
        values = figures(measure.judge_clocked(text))
        raw = measure.parse_values(text, measure.clocked_names())
    except measure.BenchError as error:
        raise CheckError(f"{log}: {error}") from None
    for k in range(1, len(clocks.GAIN_SCHEDULE) + 1):
        values[f"vhold_mv_{k}"] = raw[f"vhold_{k}"] * 1e3
        values[f"vlate_mv_{k}"] = raw[f"vlate_{k}"] * 1e3
    for gain in clocks.SINE_GAINS:
        for j in range(1, clocks.SINE_SAMPLES + 1):
            values[f"sinehold_mv_g{gain}_{j}"] = raw[f"sinehold_g{gain}_{j}"] * 1e3
    return values


def read_harmonics(folder, bench, expected, gain=clocks.TOP_GAIN):
    """Return the fundamental, HD2, HD3 and THD that one tt run of the clocked bench prints."""
    log = pathlib.Path(folder) / "spec" / bench / "tt" / "run.log"
    try:
        lines = measure.judge_clocked(log.read_text())
    except measure.BenchError as error:
        raise CheckError(f"{log}: {error}") from None
    found = {}
    for line in lines:
        name, _, number = line.partition(" = ")
        for kind in ("fund_v", "hd2_dbc", "hd3_dbc", "thd_dbc"):
            if name == f"{kind}_g{gain}":
                found[kind] = float(number)
    return found


def tolerance(name, value):
    if name.startswith("error_pct"):
        return TOLERANCES["error_pct"]
    if name.startswith(("vhold_mv", "vlate_mv", "step_mv", "offset_mv", "hold_move_mv",
                        "sinehold_mv")):
        return TOLERANCES["vhold_mv"]
    if name.startswith("fund_v"):
        return TOLERANCES["vhold_mv"] / 1000
    if name.startswith("settle_us"):
        return TOLERANCES["settle_us"]
    if name.startswith("idd_ua"):
        return abs(value) * TOLERANCES["idd_pct"] / 100
    raise CheckError(f"no tolerance for {name}")


def compare(sign_off, fine):
    """Return (name, sign-off, fine, allowed, ok) for every figure of the sign-off run."""
    if not sign_off:
        raise CheckError("no figures to compare")
    if set(sign_off) != set(fine):
        raise CheckError(f"the runs print different figures: "
                         f"{sorted(set(sign_off) ^ set(fine))[:4]}")
    rows = []
    for name in sorted(sign_off):
        allowed = tolerance(name, fine[name])
        rows.append((name, sign_off[name], fine[name], allowed,
                     abs(sign_off[name] - fine[name]) <= allowed))
    return rows


def within(ratio, bounds):
    return bounds[0] <= ratio <= bounds[1]


def current_check(bench_ua, branches):
    """Return the budget's total and bias currents and whether the bench lies within the ratio."""
    from cesura.sizing import budget

    total = sum(b.current_ua for b in branches)
    ratio = bench_ua / total
    return {"bench_ua": bench_ua, "budget_ua": total, "bias_ua": budget.bias_current_ua(branches),
            "switching_ua": budget.switching_current_ua(branches), "ratio": ratio,
            "ok": within(ratio, CURRENT_RATIO)}


def nearest_level(levels_mv, held_mv):
    """Return the characterised output level nearest a held output; the lower of two equals."""
    return min(sorted(levels_mv), key=lambda level: abs(level - held_mv))


def finite_gain_pct(gains_db, held_mv, gain=clocks.TOP_GAIN):
    """Return the budget's finite-gain error of the slope at one gain, from the OTA's gains.

    Each held output is short of ideal by 1 / (1 + A beta) at the OTA's gain there, so the
    slope between the two is short by the mean of the two.
    """
    from cesura.sizing import budget

    units_in, units_fb = budget.network_units(gain)
    beta = units_fb / budget.summing_units()
    errors = [budget.finite_gain_pct(gains_db[nearest_level(gains_db, level)], beta)
              for level in held_mv]
    return -sum(errors) / len(errors)


def ota_gains(folder, expected):
    """Return {output level in mV: open-loop gain in dB} of one tt run of ota_gain."""
    from cesura.pga import characterise_ota

    log = pathlib.Path(folder) / "spec" / "ota_gain" / "tt" / "run.log"
    values = characterise_ota.read_run(log.parent, expected,
                                       characterise_ota.FIGURES["ota_gain"])
    return {mv: values[f"gain_db_{mv}"] for mv in characterise_ota.LEVELS_MV}


def gain_check(bench_pct, predicted_pct, booked_pct):
    """Judge the gain error at the top gain against the OTA's own gains and the booked term.

    The ratio to the prediction from the OTA's gains catches a factor of 2 or a wrong sign;
    the booked term, at the budget's edge floor, catches an OTA whose own gain is low.
    """
    ratio = bench_pct / predicted_pct if predicted_pct else float("inf")
    return {"bench_pct": bench_pct, "budget_pct": predicted_pct, "ratio": ratio,
            "booked_pct": booked_pct, "ratio_ok": within(ratio, GAIN_RATIO),
            "booked_ok": abs(bench_pct) <= booked_pct,
            "ok": within(ratio, GAIN_RATIO) and abs(bench_pct) <= booked_pct}


def booked_finite_pct(edge_db, gain=clocks.TOP_GAIN):
    """Return the budget's finite-gain term at one gain, booked at the OTA's edge floor."""
    from cesura.sizing import budget

    units_in, units_fb = budget.network_units(gain)
    return budget.finite_gain_pct(edge_db, units_fb / budget.summing_units())


def corners_only(limits=LIMITS):
    """Return the limits' kind, kit and corners as TOML, without the specification's rows.

    signoff sim exits non-zero on a row that a bench does not measure yet, so the
    characterisation runs under a configuration that holds no row.
    """
    import tomllib

    data = tomllib.loads(pathlib.Path(limits).read_text())
    lines = [f'kind = "{data["kind"]}"', f'kit = "{data["kit"]}"']
    for corner in data["corner"]:
        lines += ["", "[[corner]]"]
        for key, value in corner.items():
            if isinstance(value, bool) or not isinstance(value, (str, int, float)):
                raise CheckError(f"corner {corner.get('name')}: {key} = {value!r}")
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
    return "\n".join(lines) + "\n"


def variant(name, settings=None):
    """Write a configuration without rows that runs the clocked deck, with other settings if given."""
    RUNS.mkdir(parents=True, exist_ok=True)
    corners = RUNS / "corners.toml"
    corners.write_text(corners_only())
    text = CONFIG.read_text()
    if text.count(f'include = "{LIMITS}"') != 1:
        raise CheckError(f"{CONFIG} does not include {LIMITS} once")
    text = text.replace(f'include = "{LIMITS}"', f'include = "{corners}"')
    if settings is not None:
        decks = RUNS / name
        clocks.write(decks, settings, f"python -m cesura.pga.clocks --out {decks} ({name})")
        text = fine_config(text, decks)
    config = RUNS / f"pga_{name}.toml"
    config.write_text(text)
    return config


def compared(sign_off, other, label):
    """Return the comparison rows and the names that failed, printing each."""
    rows, failed = compare(sign_off, other), []
    for name, coarse, finer, allowed, ok in rows:
        print(f"  {label} {name}: {coarse:.6g} against {finer:.6g} (within {allowed:.3g}) "
              f"{'ok' if ok else 'FAIL'}", flush=True)
        if not ok:
            failed.append(name)
    return rows, failed


# Distortion

# Harmonics are compared above the larger of this floor and the fine run's, and must agree
# within THD_AGREEMENT_DB there; below it each must sit under it
THD_FLOOR_DBC = -80.0
THD_AGREEMENT_DB = 3.0


def numerical_floor_dbc(sign_off, fine, fundamental_v, gain=clocks.TOP_GAIN):
    """Return, in dBc, the amplitude of a sine with the rms difference of the held samples."""
    names = [f"sinehold_mv_g{gain}_{j}" for j in range(1, clocks.SINE_SAMPLES + 1)]
    rms = math.sqrt(sum((sign_off[n] - fine[n]) ** 2 for n in names) / len(names)) / 1000
    return 20 * math.log10(math.sqrt(2) * rms / fundamental_v) if rms > 0 else -math.inf


def thd_agreement(bench, others, floor_dbc):
    """Return (rows, failures) of HD2 and HD3 of the bench against the other methods.

    Above the floor a harmonic of either side must agree with the bench within
    THD_AGREEMENT_DB; below it, both must sit under the floor.
    """
    rows, failures = [], []
    for kind in ("hd2_dbc", "hd3_dbc"):
        for label, other in others.items():
            ours, theirs = bench[kind], other[kind]
            if not all(map(math.isfinite, (ours, theirs))) and max(ours, theirs) > floor_dbc:
                raise CheckError(f"{kind} of {label}: {theirs} against {ours}")
            above = max(ours, theirs) > floor_dbc
            ok = abs(ours - theirs) <= THD_AGREEMENT_DB if above else True
            rows.append({"harmonic": kind, "method": label, "bench": ours, "other": theirs,
                         "above_floor": above, "ok": ok})
            if not ok:
                failures.append(f"{kind}: bench {ours:.1f} dBc, {label} {theirs:.1f} dBc")
    return rows, failures


def static_config(name="static"):
    """Write the deck of held outputs at DC inputs equal to the sine's samples, and its configuration."""
    decks = RUNS / name
    decks.mkdir(parents=True, exist_ok=True)
    deck = decks / "static.sp"
    analysis = clocks.Analysis("static", clocks.static_schedule(), "2u")
    text = "\n".join(clocks.clocked_deck(command=f"{COMMAND} (static transfer)",
                                         analyses=(analysis,)))
    deck.write_text(text.replace("* clocked: ", "* static: ", 1))
    config = variant(name)
    config.write_text(config.read_text() + f'\n[[bench]]\nname = "static"\ndeck = "{deck}"\n')
    return config


def static_harmonics(folder, expected):
    """Return the harmonics of the held outputs at the sine's sample values as DC inputs."""
    log = pathlib.Path(folder) / "spec" / "static" / "tt" / "run.log"
    if not log.is_file():
        raise CheckError(f"no run log {log}")
    text = log.read_text()
    characterise.check_header(text, expected, log)
    schedule = clocks.static_schedule()
    names = [f"{kind}_{k}" for k in range(1, len(schedule) + 1)
             for kind in ("statichold", "staticin")]
    try:
        values = measure.parse_values(text, names)
    except measure.BenchError as error:
        raise CheckError(f"{log}: {error}") from None
    for k, period in enumerate(schedule, start=1):
        if abs(values[f"staticin_{k}"] - period.vin) > measure.VIN_TOLERANCE:
            raise CheckError(f"staticin_{k} = {values[f'staticin_{k}']} V, not {period.vin:.7g} V")
    try:
        return measure.thd.distortion([values[f"statichold_{k}"]
                                       for k in range(1, len(schedule) + 1)])
    except measure.thd.DistortionError as error:
        raise CheckError(f"static transfer: {error}") from None


def run(out=OUT, simulate=True):
    from cesura.sizing import budget

    corners = characterise.read_corners(LIMITS)
    expected = characterise.expected_run(corners, "tt", [])
    inputs = results.hashes(INPUTS)
    plain, fine = variant("sign_off"), variant("fine", clocks.FINE)
    klu = variant("klu", clocks.Settings(klu=True))
    static = static_config()

    # Time the sign-off and KLU decks alone, then run the fine deck
    if simulate:
        for label, config in (("sign_off", plain), ("klu", klu), ("fine", fine)):
            wall, cpu = signoff_sim(config, list(BENCHES), RUNS / "runs" / label, 1)
            print(f"  {label}: {cpu:.1f} s of CPU, {wall:.1f} s of wall time, models included",
                  flush=True)
        signoff_sim(static, ["static"], RUNS / "runs" / "static", 1)
    sign_off = read_bench(RUNS / "runs" / "sign_off", BENCHES[0], expected)

    # Compare every figure and held output with the fine settings and with KLU
    rows, failed = compared(sign_off, read_bench(RUNS / "runs" / "fine", BENCHES[0], expected),
                            "fine")
    klu_rows, klu_failed = compared(sign_off,
                                    read_bench(RUNS / "runs" / "klu", BENCHES[0], expected), "klu")
    data = {"settings": [dict(zip(("name", "sign_off", "fine", "allowed", "ok"), row))
                         for row in rows],
            "klu": {"agrees": not klu_failed, "differ": klu_failed,
                    "rows": [dict(zip(("name", "default", "klu", "allowed", "ok"), row))
                             for row in klu_rows]}}

    # Compare the harmonics at the top gain with the fine run, the static transfer and the budget
    bench = read_harmonics(RUNS / "runs" / "sign_off", BENCHES[0], expected)
    finer = read_harmonics(RUNS / "runs" / "fine", BENCHES[0], expected)
    fine_values = read_bench(RUNS / "runs" / "fine", BENCHES[0], expected)
    numerical = numerical_floor_dbc(sign_off, fine_values, bench["fund_v"])
    floor = max(THD_FLOOR_DBC, numerical)
    others = {"fine": finer, "static": static_harmonics(RUNS / "runs" / "static", expected),
              "budget": budget.thd_budget(budget.ota_edge_floor_db())["OTA at tt"]}
    thd_rows, thd_failed = thd_agreement(bench, others, floor)
    data["thd"] = {"gain": clocks.TOP_GAIN, "floor_dbc": floor, "numerical_floor_dbc": numerical,
                   "bench": bench, "others": others, "rows": thd_rows, "ok": not thd_failed}
    for row in thd_rows:
        print(f"  {row['harmonic']} at gain {clocks.TOP_GAIN}: bench {row['bench']:.1f} dBc, "
              f"{row['method']} {row['other']:.1f} dBc, floor {floor:.1f} dBc "
              f"({'above' if row['above_floor'] else 'below'}) {'ok' if row['ok'] else 'FAIL'}",
              flush=True)
    failed += thd_failed

    # Compare the current and gain-error budgets with the sign-off run
    values = {name: value for name, value, *_ in rows}
    branches = budget.current_budget()
    data["current"] = {}
    for gain in clocks.SUPPLY_WINDOWS:
        current = current_check(values[f"idd_ua_g{gain}"], branches)
        data["current"][str(gain)] = current
        print(f"  supply current at gain {gain} {current['bench_ua']:.3f} uA against the "
              f"budget's {current['budget_ua']:.3f} uA ({current['bias_ua']:.3f} uA of bias, "
              f"{current['switching_ua']:.3f} uA switching): ratio {current['ratio']:.3f} "
              f"{'ok' if current['ok'] else 'FAIL'}", flush=True)
    if simulate:
        signoff_sim(plain, ["ota_gain"], RUNS / "ota", 1)
    gains = ota_gains(RUNS / "ota", expected)
    high, low = measure.gain_pairs()[clocks.TOP_GAIN]
    held = [values[f"vhold_mv_{high}"], values[f"vhold_mv_{low}"]]
    edge_db = budget.ota_edge_floor_db()
    gain = gain_check(values[f"error_pct_g{clocks.TOP_GAIN}"], finite_gain_pct(gains, held),
                      booked_finite_pct(edge_db))
    gain["edge_floor_db"] = edge_db
    gain["held_mv"] = held
    gain["ota_db"] = [gains[nearest_level(gains, level)] for level in held]
    data["gain"] = gain
    print(f"  gain error at gain {clocks.TOP_GAIN} {gain['bench_pct']:+.4f} % against the "
          f"budget's finite-gain term {gain['budget_pct']:+.4f} % with the OTA's tt gains of "
          f"{gain['ota_db'][0]:.1f} dB and {gain['ota_db'][1]:.1f} dB at the held outputs: "
          f"ratio {gain['ratio']:.2f} {'ok' if gain['ratio_ok'] else 'FAIL'}; against the "
          f"booked term {gain['booked_pct']:.4f} % at the {edge_db:g} dB edge floor "
          f"{'ok' if gain['booked_ok'] else 'FAIL'}", flush=True)

    print(f"wrote {results.write('benchcheck', COMMAND, inputs, data, pathlib.Path(out).parent)}")
    verdict(failed, data)
    return data


def verdict(failed, data):
    """Raise CheckError for any comparison that failed."""
    if failed:
        raise CheckError(f"the sign-off settings differ from the fine ones in {', '.join(failed)}")
    if not all(check["ok"] for check in data["current"].values()):
        raise CheckError("the supply bench lies outside the current budget")
    if not data["gain"]["ok"]:
        raise CheckError(f"the gain error at gain {clocks.TOP_GAIN} disagrees with the budget")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--no-sim", action="store_true",
                        help="compare the runs already in build/benchcheck, without timing")
    args = parser.parse_args(argv)
    try:
        run(args.out, simulate=not args.no_sim)
    except (OSError, KeyError, ValueError, CheckError, characterise.CharacterisationError,
            results.ResultError) as error:
        print(f"benchcheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
