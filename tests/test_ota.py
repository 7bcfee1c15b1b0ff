"""OTA generator, sizing and characterisation parsing"""

import dataclasses
import math
import pathlib
import re

import pytest

from cesura import characterise, netlist, results
from cesura.characterise import CharacterisationError
from cesura.pga import characterise_ota as bench
from cesura.pga import ota
from cesura.sizing import ota as sizing

BUILT = pathlib.Path("build/netlist/cesura_ota.spice")
RESULTS = results.path("ota")
KIT_MODELS = {netlist.NFET_MODEL, netlist.PFET_MODEL, netlist.MIM_MODEL}


@pytest.fixture(scope="module")
def sized():
    return sizing.size()


@pytest.fixture(scope="module")
def circuit(sized):
    return ota.circuit(sized)


# Generator

def test_ports(circuit):
    print(circuit.ports)
    assert circuit.ports == ["vdd", "vss", "inp", "inn", "out", "ibias", "o1"]


def test_only_kit_devices(circuit):
    models = {device.model for device in circuit.devices}
    print(sorted(models))
    assert models == KIT_MODELS


@pytest.mark.parametrize("writer", ["plain", "hdl21"])
def test_every_size_is_the_sizing_codes(sized, circuit, writer):
    if writer == "hdl21" and not netlist.have_hdl21():
        pytest.fail("Hdl21 is not installed in this environment")
    text = netlist.plain_spice(circuit) if writer == "plain" else netlist.hdl21_spice(circuit)
    written = netlist.parse_devices(text)
    expected = [(d.width, d.length) for d in sized.devices.values()] + [(sized.cc_side,) * 2]
    print(f"{writer}: {len(written)} devices")
    assert sorted((p["w"], p["l"]) for _, _, p in written) == sorted(expected)


def test_built_netlist_has_no_ideal_element(sized):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is not built: run 'make cells' first")
    text = BUILT.read_text()
    body = re.search(r"^\.subckt\s+cesura_ota\b.*?^\.ends", text, re.S | re.M | re.I)
    assert body, "no cesura_ota subcircuit"
    instances = []
    for line in body.group(0).splitlines()[1:-1]:
        word = line.strip()
        if not word or word.startswith(("*", "+")):
            continue
        instances.append(word)
        assert word[0].lower() == "x", f"not a kit instance: {word}"
    devices = netlist.parse_devices(text)
    print(f"{len(instances)} instances, all subcircuit calls")
    assert {model for model, _, _ in devices} == KIT_MODELS
    assert len(devices) == len(sized.devices) + 1


def test_pair_and_second_stage_connections(circuit):
    nodes = {device.name: device.nodes for device in circuit.devices}
    assert nodes["in_p"][1] == "inp" and nodes["in_n"][1] == "inn"
    assert nodes["in_p"][2] == nodes["in_n"][2] == "tail"
    assert nodes["casc_p"][0] == "o1" and nodes["drive"][:3] == ("out", "o1", "vdd")
    assert nodes["bias0"][:2] == ("ibias", "ibias")
    assert nodes["cc"] == ("zc", "out")
    assert nodes["rz"][0] == "zc" and nodes["rz"][2] == "o1"


def test_units_are_repeated_not_multiplied(circuit, sized):
    text = netlist.plain_spice(circuit)
    assert " m=" not in text and "mult=" not in text
    sinks = [d for d in circuit.devices if re.fullmatch(r"sink\d+", d.name)]
    print(f"{len(sinks)} sink units")
    assert len(sinks) * sizing.UNIT_A == pytest.approx(sizing.SECOND_STAGE_A)


def test_diode_stack_is_chained():
    nets = ota.stack_nets("d", 3, "top", "bottom")
    assert nets == [("top", "d_1"), ("d_1", "d_2"), ("d_2", "bottom")]


def test_unknown_group_fails(sized):
    devices = dict(sized.devices)
    devices["spare0"] = dataclasses.replace(devices["in_p"], name="spare0")
    broken = sizing.Sizing(devices, sized.cc_side, sized.cc_f, sized.rz_ohm, sized.gain_db,
                           sized.gbw_hz, sized.p2_hz, sized.currents)
    with pytest.raises(ValueError, match="spare"):
        ota.circuit(broken)


def test_current_budget(sized):
    total = sum(sized.currents.values()) * 1e6
    print(f"{total:.2f} uA")
    assert bench.CURRENT_UA[0] <= total <= bench.CURRENT_UA[1]


# Run-log parsing

def gain_log(**changes):
    values = {name: "1.0" for name in bench.FIGURES["ota_gain"]}
    values.update(changes)
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "Note: a line of ngspice"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_reads_every_figure():
    values = bench.parse_log(gain_log(idd_ua="1.5507e+01"), bench.FIGURES["ota_gain"])
    assert values["idd_ua"] == 15.507
    assert len(values) == len(bench.FIGURES["ota_gain"])


@pytest.mark.parametrize("changes", [
    {"idd_ua": None},             # missing figure
    {"gain_db_900": None},        # missing gain level
    {"vcn_v": "1.1x"},            # garbled number
    {"rz_kohm": "nan"},           # not finite
    {"gain_db_450": "inf"},       # not finite
    {"o1_v": "-0.4"},             # negative
    {"vds_in_v": "0"},            # zero
])
def test_bad_logs_fail(changes):
    print(changes)
    with pytest.raises(CharacterisationError):
        bench.parse_log(gain_log(**changes), bench.FIGURES["ota_gain"])


def test_duplicated_figure_fails():
    with pytest.raises(CharacterisationError, match="twice"):
        bench.parse_log(gain_log() + "idd_ua = 15.5\n", bench.FIGURES["ota_gain"])


def test_unreadable_line_fails():
    with pytest.raises(CharacterisationError, match="unreadable"):
        bench.parse_log(gain_log() + "idd_ua = 15.5 uA\n", bench.FIGURES["ota_gain"])


def test_empty_log_fails():
    with pytest.raises(CharacterisationError):
        bench.parse_log("", bench.FIGURES["ota_loop"])


def test_negative_offset_is_read():
    assert bench.parse_log("vos_mv = -1.25\n", ("vos_mv",)) == {"vos_mv": -1.25}


def write_run(folder, header, body):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"Circuit: * {header}\n{body}")


def test_run_is_matched_to_its_condition(tmp_path):
    corners = characterise.read_corners(bench.LIMITS)
    expected = characterise.expected_run(corners, "ss_1v62_85c", ["temp=-40"])
    write_run(tmp_path / "good", "run at ss, 1.62 v, -40 c", "vos_mv = 0.5\n")
    assert bench.read_run(tmp_path / "good", expected, ("vos_mv",)) == {"vos_mv": 0.5}
    write_run(tmp_path / "hot", "run at ss, 1.62 v, 85 c", "vos_mv = 0.5\n")
    with pytest.raises(CharacterisationError, match="ran at"):
        bench.read_run(tmp_path / "hot", expected, ("vos_mv",))
    with pytest.raises(CharacterisationError, match="no run log"):
        bench.read_run(tmp_path / "absent", expected, ("vos_mv",))


def test_crossing_folder_name():
    assert characterise.folder_name("ss_1v62_85c", ["temp=-40"]) == "ss_1v62_85c_temp_-40.0"


def test_missing_or_extra_run_folder_fails(tmp_path):
    for name in ("tt", "sf"):
        (tmp_path / name).mkdir()
    bench.only_folders(tmp_path, ["tt", "sf"])
    with pytest.raises(CharacterisationError, match="missing"):
        bench.only_folders(tmp_path, ["tt", "sf", "fs"])
    with pytest.raises(CharacterisationError, match="extra"):
        bench.only_folders(tmp_path, ["tt"])


# Figures from the runs

def levels(low=100.0, high=100.0, **changes):
    gains = {mv: 100.0 for mv in bench.LEVELS_MV}
    gains.update({mv: low for mv in bench.LEVELS_MV if mv < 450})
    gains.update({mv: high for mv in bench.LEVELS_MV if mv > 1350})
    gains.update({int(mv): value for mv, value in changes.items()})
    return gains


def test_output_range_ends_at_the_floor():
    assert bench.output_range(levels(low=84.0, high=83.99)) == (300, 1350)
    assert bench.output_range(levels(low=83.99, high=84.0)) == (450, 1500)


def test_output_range_stops_at_a_dip():
    gains = levels(**{"600": 80.0})
    assert bench.output_range(gains) == (650, 1500)
    gains = levels(**{"1200": 80.0})
    assert bench.output_range(gains) == (300, 1150)


def test_output_range_fails_when_vref_is_under_the_floor():
    with pytest.raises(CharacterisationError):
        bench.output_range(levels(**{"900": 83.9}))


def condition(**changes):
    gain = {name: 1.0 for name in bench.FIGURES["ota_gain"]}
    gain.update({f"gain_db_{mv}": 100.0 for mv in bench.LEVELS_MV})
    gain["out_centre_v"] = 0.9
    loop = {name: 1.0 for name in bench.FIGURES["ota_loop"]}
    noise = {"vn_1k_nv": 300.0, "vn_100k_nv": 60.0, "f_1k_hz": 1e3, "f_100k_hz": 1e5,
             "vn_phi1_uv": 90.0, "vn_phi1_t_uv": 88.0, "vn_reset_uv": 10.0,
             "vn_phi2_in_uv": 30.0}
    for name, value in changes.items():
        for table in (gain, loop, noise):
            if name in table:
                table[name] = value
    return gain, loop, noise


@pytest.mark.parametrize("low, high", [(95.0, 91.0), (91.0, 95.0)])
def test_edge_gain_is_the_lower_edge_in_both_orders(low, high):
    figures = bench.summarise(*condition(gain_db_450=low, gain_db_1350=high))
    assert figures["gain_edge_db"] == 91.0


def test_output_off_vref_fails():
    with pytest.raises(CharacterisationError, match="not at vref"):
        bench.summarise(*condition(out_centre_v=0.92))


def test_noise_point_off_its_frequency_fails():
    with pytest.raises(CharacterisationError, match="ran at"):
        bench.summarise(*condition(f_100k_hz=1.1e5))


def passing(**changes):
    figures = {"gain_centre_db": 90.0, "gain_edge_db": 84.0, "gbw_hz": 9e6, "pm_g1_deg": 65.0,
               "idd_ua": 14.0, "vcn_v": 1.01}
    figures.update(changes)
    return figures


def test_targets_met_on_their_limits():
    assert bench.misses("x", passing(), 1.62) == []
    assert bench.misses("x", passing(idd_ua=16.0, vcn_v=1.20), 1.62) == []


@pytest.mark.parametrize("changes, supply", [
    ({"gain_centre_db": 89.99}, 1.8),
    ({"gain_edge_db": 83.99}, 1.8),
    ({"gbw_hz": 8.99e6}, 1.8),
    ({"pm_g1_deg": 64.99}, 1.8),
    ({"idd_ua": 13.99}, 1.8),
    ({"idd_ua": 16.01}, 1.8),
    ({"vcn_v": 1.009}, 1.62),
    ({"vcn_v": 1.201}, 1.62),
])
def test_targets_missed_just_past_each_limit(changes, supply):
    found = bench.misses("x", passing(**changes), supply)
    print(found)
    assert len(found) == 1


def test_cascode_window_holds_only_at_the_low_supply():
    assert bench.misses("x", passing(vcn_v=1.25), 1.98) == []


def test_offset_spread_needs_two_samples():
    with pytest.raises(CharacterisationError):
        bench.offset_spread([0.5])
    mean, sigma = bench.offset_spread([1.0, -1.0])
    assert mean == 0.0 and sigma == pytest.approx(math.sqrt(2))


# Prediction against the benches

def committed():
    try:
        return results.read(RESULTS)
    except results.ResultError as error:
        pytest.fail(f"{error}: run 'make characterise' and commit doc/results")


@pytest.mark.signed
def test_predicted_gain_and_unity_gain_frequency_at_tt(sized):
    measured = committed()["figures"]["tt"]
    print(f"DC gain: predicted {sized.gain_db:.1f} dB, bench {measured['gain_centre_db']:.1f} dB")
    print(f"unity-gain frequency: predicted {sized.gbw_hz / 1e6:.2f} MHz, "
          f"bench {measured['gbw_hz'] / 1e6:.2f} MHz")

    # Allow a factor of 1.41 (3 dB), so that a factor of 2 either way fails
    assert abs(sized.gain_db - measured["gain_centre_db"]) < 3.0
    assert 1 / math.sqrt(2) < sized.gbw_hz / measured["gbw_hz"] < math.sqrt(2)


@pytest.mark.signed
@pytest.mark.xfail(strict=True, reason="the OTA's noise factor is about 6, not the budget's 2, "
                   "so the phi2 term is about 1.8 times the estimate")
def test_phi2_noise_term_against_the_budget_at_tt(sized):
    measured = committed()["figures"]["tt"]["vn_phi2_in_uv"]
    estimate = sizing.phi2_noise_estimate(sized) * 1e6
    print(f"phi2 noise at gain 64: estimate {estimate:.1f} uV, bench {measured:.1f} uV")
    assert 1 / math.sqrt(2) < measured / estimate < math.sqrt(2)


def test_edge_target_from_the_budget_just_past_its_limit():
    assert bench.misses("x", passing(gain_edge_db=85.5), 1.8, edge_db=85.5) == []
    assert len(bench.misses("x", passing(gain_edge_db=85.49), 1.8, edge_db=85.5)) == 1


@pytest.fixture(scope="module")
def budget():
    from cesura.sizing import budget as budgets

    return budgets.compute(budgets.read_limits(), budgets.kit_mim(), budgets.binned_slope(),
                           progress=lambda text: None)


@pytest.mark.parametrize("deck", ["benches/ota_loop.sp", "benches/ota_noise.sp"])
def test_benches_use_the_budgets_boost_capacitor(budget, deck):
    text = pathlib.Path(deck).read_text()
    found = re.findall(r"^\.param\b.*\bcb\s*=\s*([0-9.]+)p\b", text, re.M)
    print(f"{deck}: Cb {found} pF, budget {budget.boost.boost_pf} pF")
    assert [float(value) for value in found] == [budget.boost.boost_pf]


@pytest.mark.signed
def test_reset_switch_noise_against_the_budget_at_tt(budget):
    measured = committed()["figures"]["tt"]["vn_reset_uv"]
    estimate = bench.reset_budget_uv(budget)
    print(f"reset switch's share on the summing node: budget {estimate:.1f} uV, "
          f"bench {measured:.1f} uV")

    # The closed loop takes a little off kT/C; a factor of 2 either way fails
    assert 0.5 < measured / estimate < 1.05


@pytest.mark.signed
@pytest.mark.xfail(strict=True, reason="above the phi1 crossover the second stage and the 1:20 "
                   "bias mirror reach the summing node unfiltered, so the OTA's phase-one share "
                   "is several times the budget's nf of 2 over Cc plus Cb")
def test_frozen_ota_noise_against_the_budget_at_tt(budget):
    tt = committed()["figures"]["tt"]
    measured = math.sqrt(tt["vn_phi1_t_uv"] ** 2 - tt["vn_reset_uv"] ** 2)
    estimate = bench.frozen_budget_uv(budget)
    print(f"OTA's phase-one share on the summing node: budget {estimate:.1f} uV, "
          f"bench {measured:.1f} uV")
    assert 1 / math.sqrt(2) < measured / estimate < math.sqrt(2)
