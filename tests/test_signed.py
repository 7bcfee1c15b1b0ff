"""Checks on the figures of a finished signoff run of the primitives."""

import pathlib
import re

import pytest

from cesura import cells, kit, results
from cesura.primitives import mim

pytestmark = pytest.mark.signed

RUN = pathlib.Path("build/signoff/primitives")


def kit_mim_parameters():
    """Read the nominal area capacitance and dimension offset of cap_mim_m3_1."""
    text = (kit.root() / "libs.tech/combined/continuous/parameters_cap_nom.spice").read_text()
    area = re.search(r"sw_cap_mim_ca\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    offset = re.search(r"sw_cap_mim_dw\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not area or not offset:
        pytest.fail("the kit's MiM parameters could not be read")
    return float(area.group(1)) * 1e15, float(offset.group(1)) * 1e6


def wiring_between(netlist, a, b):
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C") and {words[1], words[2]} == {a, b}:
            total += float(words[3]) * 1e15
    return total


def tgate_result():
    try:
        return results.read(results.path("tgate"))
    except results.ResultError as error:
        pytest.fail(f"{error}: run 'make characterise' and commit doc/results")


def bench_figure(corner, name, bench="caparray"):
    log = RUN / "spec" / bench / corner / "post.log"
    if not log.is_file():
        pytest.fail(f"no {bench} output at {corner}: run 'make signoff' first")
    for line in log.read_text().splitlines():
        if line.startswith(f"{name} ="):
            return float(line.split("=")[1])
    pytest.fail(f"{name} not printed at {corner}")


def test_unit_capacitance_against_the_kit_model():
    area, offset = kit_mim_parameters()
    print(f"kit: {area:g} fF/um2, offset {offset:g} um")
    assert area == pytest.approx(2.0) and offset == pytest.approx(0.15)

    # Ca (w + dw) (l + dw) for the amplifier's 5 um unit
    hand = mim.unit_capacitance_ff(5.0, area, offset)
    assert hand == pytest.approx(53.045, abs=1e-3)
    measured = bench_figure("tt", "unit_ff_mim_unit_5u0")
    wiring = wiring_between(RUN / "netlists" / "mim_unit_5u0.spice", "top", "bot")
    print(f"hand {hand:.3f} fF + wiring {wiring:.3f} fF, bench {measured:.3f} fF")
    assert measured == pytest.approx(hand + wiring, rel=0.005)
    assert measured == pytest.approx(hand, rel=0.1)
    assert wiring < 0.06 * hand


def test_tgate_resistance_against_an_rc_time_constant(tmp_path):
    # Charge 10 pF through the switch with a 10 mV step at vref, so that the
    # time constant gives the on-resistance by a second, independent analysis.
    # Start from the operating point: with uic the device charges are not in
    # equilibrium and the node moves before the step, which halves the reading.
    import subprocess

    swept = tgate_result()["figures"]["tt"]["tgate_16u"]["ron_vref"]
    netlist = RUN / "netlists" / "tgate_16u.spice"
    if not netlist.is_file():
        pytest.fail("no extracted tgate_16u: run 'make signoff' first")
    deck = tmp_path / "rc.sp"
    (tmp_path / ".spiceinit").write_text(kit.SPICEINIT)
    deck.write_text(
        "* tgate_16u time constant\n" + kit.models("tt")
        + f".include {netlist.resolve()}\n"
        + "Vdd vdd 0 1.8\nVen en 0 1.8\n"
        + "Va a 0 pwl(0 0.9 1n 0.9 1.001n 0.91)\nX1 a b en vdd 0 tgate_16u\nC1 b 0 10p\n"
        + ".temp 27\n.control\ntran 2p 60n\n"
        + "meas tran t63 when v(b)=0.906321 rise=1\nprint t63\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path)
    match = re.search(r"^t63\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or not match:
        pytest.fail(f"ngspice gave no time constant:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    resistance = (float(match.group(1)) - 1.0005e-9) / 10e-12
    print(f"swept {swept:.1f} ohm, time constant {resistance:.1f} ohm")
    assert resistance == pytest.approx(swept, rel=0.1)


def test_mirror_output_against_the_schematic_devices(tmp_path):
    # Find the reference's drain voltage first and then hold d_out at it with
    # a plain source, on the schematic devices, so that neither the bench's
    # E source nor the extraction is shared with the signoff figure.
    import subprocess

    spec = next(spec for spec in cells.MIRRORS if spec.name == "mirror_n_1to4")
    error = bench_figure("tt", f"error_pct_{spec.name}", "mirror")
    run_log = RUN / "spec" / "mirror" / "tt" / "run.log"
    printed = re.search(rf"^iout_{spec.name}\s*=\s*(\S+)", run_log.read_text(), re.M)
    if not printed:
        pytest.fail(f"iout_{spec.name} not printed at tt")
    bench = float(printed.group(1))
    netlist = pathlib.Path(f"build/netlist/{spec.name}.spice")
    if not netlist.is_file():
        pytest.fail(f"no schematic of {spec.name}: run 'make cells' first")
    deck = tmp_path / "mirror.sp"
    (tmp_path / ".spiceinit").write_text(kit.SPICEINIT)
    deck.write_text(
        f"* {spec.name} output current at 1 uA\n" + kit.models("tt")
        + f".include {netlist.resolve()}\n.option gmin=1e-15\n"
        + f"Vdd vdd 0 1.8\nIref vdd dref 1u\nVout dout 0 0.9\nX1 dref dout 0 {spec.name}\n"
        + ".temp 27\n.control\nop\nlet gate = v(dref)\nalter vout dc = gate\nop\n"
        + "let iout = -i(vout)\nlet drain_ref = v(dref)\nlet drain_out = v(dout)\n"
        + "print iout drain_ref drain_out\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path)
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
             for name in ("iout", "drain_ref", "drain_out")}
    if result.returncode != 0 or not all(found.values()):
        pytest.fail(f"ngspice gave no output current:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    direct, drain_ref, drain_out = (float(match.group(1)) for match in found.values())

    wanted = spec.ratio * 1e-6
    direct_error = (direct / wanted - 1) * 100
    print(f"{spec.name} at tt: d_ref {drain_ref:.4f} V, d_out {drain_out:.4f} V, "
          f"schematic {direct * 1e6:.5f} uA ({direct_error:+.4f} %), "
          f"signoff {bench * 1e6:.5f} uA ({error:+.5f} %), wanted {wanted * 1e6:g} uA")
    assert drain_out == pytest.approx(drain_ref, abs=1e-6)
    assert direct == pytest.approx(wanted, rel=0.01)
    assert bench == pytest.approx(direct, rel=0.005)
    assert error == pytest.approx(direct_error, abs=0.5)


def test_switch_resistance_matches_the_plan_review():
    # The review of the plan read a 1/2 um gate at 0.9 V as 19 kOhm at
    # ss, 1.62 V, 85 C and about 780 kOhm at ss, 1.62 V, -40 C
    figures = tgate_result()["figures"]
    hot = figures["ss_1v62_85c"]["tgate_1u"]["ron_vref"]
    cold = figures["ss_1v62_n40c"]["tgate_1u"]["ron_vref"]
    print(f"tgate_1u at vref: {hot:.0f} ohm hot, {cold:.0f} ohm cold")
    assert hot == pytest.approx(19e3, rel=0.1)
    assert cold == pytest.approx(780e3, rel=0.1)
    assert cold > 10 * hot


def test_sampled_noise_on_the_array_against_kt_over_c():
    # The extracted 16/32 um gate samples 8.6 pF at tt and 27 C
    import math
    import shutil
    import subprocess

    # Read only the tt run that this call made
    runs = pathlib.Path("build/signoff/primitives.sim.ktc/spec/ktc")
    shutil.rmtree(runs, ignore_errors=True)
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "ktc", "--corner", "tt"],
                            capture_output=True, text=True)
    folders = sorted(path.name for path in runs.iterdir()) if runs.is_dir() else []
    if result.returncode != 0 or folders != ["tt"]:
        pytest.fail(f"ktc bench did not run at tt alone ({folders}):\n{result.stdout}{result.stderr}")
    text = (runs / "tt" / "run.log").read_text()
    if not re.search(r"^Circuit:\s*\*\s*run at tt, 1\.8 v, 27 c\b", text, re.M | re.I):
        pytest.fail("the ktc log is not of a run at tt, 1.8 V, 27 C")
    match = re.search(r"^ktc_uv\s*=\s*(\S+)", text, re.M)
    if not match:
        pytest.fail("ktc_uv not printed")
    simulated = float(match.group(1))
    hand = math.sqrt(1.380649e-23 * 300.15 / 8.6e-12) * 1e6
    print(f"kT/C {hand:.2f} uV from the formula, {simulated:.2f} uV simulated")
    assert simulated == pytest.approx(hand, rel=0.15)


CHANNEL = re.compile(r"^(@m\.(\S+)\.msky130_fd_pr__[np]fet_01v8\[id\])\s*=\s*(\S+)\s*$", re.M)


def test_tgate_off_current_against_the_channel_currents(tmp_path):
    # The schematic's switch devices as bare kit devices at ff, 1.62 V, 85 C,
    # off, with a at vdd/2 and b 100 mV lower. Each device's drain current [id]
    # is its channel current alone, without the junction and GIDL currents to
    # the bulk, and it has no sign, so each device is placed with its drain
    # (nfet) or source (pfet) on a, the higher terminal, where it flows a to b.
    import subprocess

    from cesura import cells
    from cesura.primitives import tgate

    bench = tgate_result()["figures"]["ff_1v62_85c"]
    lines = ["* tgate switch devices, off", kit.models("ff", "low"), ".temp 85",
             ".option gmin=1e-15", "Vdd vdd 0 1.62", "Va a 0 0.81", "Vb b 0 0.71"]
    devices = {}
    for spec in cells.TGATES:
        n_count, n_width = tgate.fingers(spec.nwidth)
        p_count, p_width = tgate.fingers(spec.pwidth)
        print(f"{spec.name}: {n_count} nfet of {n_width:g} um, {p_count} pfet of {p_width:g} um")
        for k in range(n_count):
            devices[f"xn{k}_{spec.name}"] = spec.name
            lines.append(f"xn{k}_{spec.name} a 0 b 0 sky130_fd_pr__nfet_01v8"
                         f" w={n_width:g} l={spec.length:g}")
        for k in range(p_count):
            devices[f"xp{k}_{spec.name}"] = spec.name
            lines.append(f"xp{k}_{spec.name} b vdd a vdd sky130_fd_pr__pfet_01v8"
                         f" w={p_width:g} l={spec.length:g}")
    lines += [".control", "op"]
    for name in devices:
        model = "nfet" if name.startswith("xn") else "pfet"
        lines.append(f"print @m.{name}.msky130_fd_pr__{model}_01v8[id]")
    lines += [".endc", ".end"]
    (tmp_path / "channel.sp").write_text("\n".join(lines) + "\n")
    # Keep the kit's settings: without ng_nomodcheck, ngspice clamps some
    # model parameters and the channel currents move by about 0.4 %
    (tmp_path / ".spiceinit").write_text(kit.SPICEINIT + "set numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", "channel.sp"], capture_output=True, text=True,
                            cwd=tmp_path)
    printed = CHANNEL.findall(result.stdout)
    read = [name for _, name, _ in printed]
    if result.returncode != 0 or sorted(read) != sorted(devices):
        pytest.fail("ngspice gave no channel currents:\n"
                    f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    total = dict.fromkeys(bench, 0.0)
    for _, name, value in printed:
        total[devices[name]] += float(value) * 1e12
    for spec in cells.TGATES:
        figure = bench[spec.name]["leak_pa"]
        print(f"{spec.name}: bench {figure:.8g} pA, channel currents {total[spec.name]:.8g} pA,"
              f" {(figure / total[spec.name] - 1) * 100:+.2g} %")
        assert bench[spec.name]["leak_resolved"] is True
        assert total[spec.name] > 0
        assert figure == pytest.approx(total[spec.name], rel=0.01)


def test_tgate_junction_leakage_against_a_droop(tmp_path):
    # Let the leakage of b charge 1 pF for 100 ms with the gate off and a held at
    # b's starting voltage, so that C dV/dt gives the current by a second
    # analysis at ff, 1.62 V, 85 C. The pfet's junction in its n-well dominates
    # at mid-rail, so b rises.
    import subprocess

    bench = tgate_result()["figures"]["ff_1v62_85c"]["tgate_16u"]["junction_pa"]
    netlist = RUN / "netlists" / "tgate_16u.spice"
    if not netlist.is_file():
        pytest.fail("no extracted tgate_16u: run 'make signoff' first")
    (tmp_path / ".spiceinit").write_text(kit.SPICEINIT)
    (tmp_path / "droop.sp").write_text(
        "* tgate_16u junction leakage droop\n" + kit.models("ff", "low")
        + f".include {netlist.resolve()}\n.option gmin=1e-15 method=gear\n.temp 85\n"
        + "Vdd vdd 0 1.62\nVen en 0 0\nVa a 0 0.71\nX1 a b en vdd 0 tgate_16u\nC1 b 0 1p\n"
        + ".ic v(b)=0.71\n.control\ntran 1m 100m 0 1m\n"
        + "meas tran early find v(b) at=10m\nmeas tran late find v(b) at=100m\n"
        + "print early late\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "droop.sp"], capture_output=True, text=True,
                            cwd=tmp_path)
    found = [re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M) for name in ("early", "late")]
    if result.returncode != 0 or not all(found):
        pytest.fail(f"ngspice gave no droop:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    early, late = (float(match.group(1)) for match in found)
    current = (late - early) / 0.09 * 1e-12 * 1e12
    print(f"tgate_16u at ff, 1.62 V, 85 C: b rises {(late - early) * 1e3:.3f} mV in 90 ms, "
          f"{current:.4f} pA into b; bench {bench:.4f} pA")
    assert current == pytest.approx(bench, rel=0.1)
