"""Reading the kit's threshold mismatch and the Pelgrom estimates."""

import math

import pytest

from cesura import pelgrom
from cesura.primitives.matched import MirrorSpec, PairSpec

GLOBAL = """\
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
"""

SUBCKT = """\
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+ swx_vth = {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
* + deltox = sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.ends sky130_fd_pr__nfet_01v8
"""


PFET_GLOBAL = """\
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
"""

PFET_SUBCKT = """\
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.0230*8/l+0.9770)*(0.028*7/w+0.972)*(0.0005*56/(w*l)+0.9995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8
"""
PFET = pelgrom.DEVICES["p"]


def model():
    return pelgrom.read_vth_mismatch(SUBCKT, pelgrom.read_slope(GLOBAL))


def test_reads_the_slope_and_geometry_terms():
    read = model()
    assert read.slope == pytest.approx(3.356e-3)
    assert read.length == pytest.approx((0.064, 0.992))
    assert read.width == pytest.approx((0.245, 0.965))
    assert read.area == pytest.approx((0.056, 0.999))


def test_finger_sigma_of_a_short_finger():
    # (0.064/0.15 + 0.992) (0.245 + 0.965) (0.056/0.15 + 0.999) = 2.3557
    read = model()
    assert read.geometry(1.0, 0.15) == pytest.approx(2.3557, abs=1e-4)
    assert read.finger_sigma(1.0, 0.15) == pytest.approx(3.356e-3 * 2.3557 / math.sqrt(0.15),
                                                         rel=1e-4)
    assert read.device_sigma(1.0, 0.15, 4) == pytest.approx(read.finger_sigma(1.0, 0.15) / 2)


def test_agauss_spread_scales_the_slope():
    text = SUBCKT.replace("AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0", "AGAUSS(0,1.0,3)/sqrt(l*w*mult)+sw_vth0")
    assert pelgrom.read_vth_mismatch(text, 3e-3).slope == pytest.approx(1e-3)


@pytest.mark.parametrize("text", [
    "",
    ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.3x6e-03\n",
    GLOBAL + "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 1e-03\n",
    ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = -3.356e-03\n",
])
def test_bad_slope_fails(text):
    with pytest.raises(pelgrom.KitError):
        pelgrom.read_slope(text)


@pytest.mark.parametrize("old, new", [
    ("/sqrt(l*w*mult)+sw_vth0", "/sqrt(w*mult)+sw_vth0"),                  # another area law
    ("(0.035*7/w+0.965)", "(0.035*7/w+0.965)*(1+0.01/w)"),                # a fourth term
    ("* + deltox = sw", "+ deltox = sw"),                                 # a second draw
    (".subckt  sky130_fd_pr__nfet_01v8  d", ".subckt  sky130_fd_pr__nfet_01v9  d"),
    ("+ delvto = {swx_vth", "+ delvto = {0.5*swx_vth"),
])
def test_unexpected_model_fails(old, new):
    assert old in SUBCKT
    with pytest.raises(pelgrom.KitError):
        pelgrom.read_vth_mismatch(SUBCKT.replace(old, new), 3.356e-3)


def test_pair_estimate_is_root_two_of_one_side():
    read = model()
    spec = PairSpec("diff_pair_n_12u", "abbaabba", 1.5, 1.0)
    side = read.finger_sigma(1.5, 1.0) / math.sqrt(8)
    assert pelgrom.pair_sigma_mv(spec, read) == pytest.approx(math.sqrt(2) * side * 1e3)


def test_unequal_pair_fails():
    with pytest.raises(ValueError):
        pelgrom.pair_fingers(PairSpec("odd", "abb", 1.0, 1.0))


def test_mirror_estimate_combines_both_devices():
    # 2 reference and 8 output fingers: sqrt(1/2 + 1/8) of one finger, times gm/ID
    read = model()
    spec = MirrorSpec("mirror_n_1to4", "ooroo", 4, 2.0, 1.0)
    finger = read.finger_sigma(2.0, 1.0)
    expected = 100 * 20.0 * finger * math.sqrt(1 / 2 + 1 / 8)
    assert pelgrom.mirror_sigma_pct(spec, read, 20.0) == pytest.approx(expected)


def test_gm_id_deck_steps_every_mirror():
    deck = pelgrom.gm_id_deck(["mirror_n_1to1", "mirror_n_1to4"], "build/netlist",
                              "* models\n", 1e-6)
    print(deck)
    assert deck.startswith("* mirror gm/ID")
    assert "dc Iref 9.9e-07 1.01e-06 2e-08" in deck
    assert "X1 r1 o1 0 mirror_n_1to4" in deck and "F1 0 r1 Vsense 1" in deck


def pfet_model():
    return pelgrom.read_vth_mismatch(PFET_SUBCKT, pelgrom.read_slope(PFET_GLOBAL, PFET), PFET)


def test_pfet_draw_is_outside_the_geometry_terms():
    read = pfet_model()
    print(read)
    assert read.slope == pytest.approx(5.856e-3)
    assert read.geometry(1.0, 0.15) == 1.0 and read.geometry(0.42, 0.15) == 1.0
    assert read.finger_sigma(2.0, 1.0) == pytest.approx(5.856e-3 / math.sqrt(2.0))


def test_each_device_reads_its_own_slope():
    assert pelgrom.read_slope(PFET_GLOBAL) == pytest.approx(3.356e-3)
    assert pelgrom.read_slope(PFET_GLOBAL, PFET) == pytest.approx(5.856e-3)
    with pytest.raises(pelgrom.KitError):
        pelgrom.read_slope(GLOBAL, PFET)


def test_pfet_agauss_spread_scales_the_slope():
    text = PFET_SUBCKT.replace("AGAUSS(0,1.0,1)", "AGAUSS(0,1.0,2)")
    assert pelgrom.read_vth_mismatch(text, 5e-3, PFET).slope == pytest.approx(2.5e-3)


@pytest.mark.parametrize("old, new", [
    ("/sqrt(l*w*mult)}", "/sqrt(w*mult)}"),                               # another area law
    ("+0.9995)+sw_mm", "+0.9995)*(1+0.01/w)+sw_mm"),                     # a fourth term
    ("+0.9995)+sw_mm", "+0.9995)*(sw_mm"),                               # draw inside the terms
    ("+ delvto = {(sw", "+ delvto = {0.5*(sw"),
    (".subckt  sky130_fd_pr__pfet_01v8  d", ".subckt  sky130_fd_pr__pfet_01v9  d"),
    ("MC_MM_SWITCH*AGAUSS", "MC_MM_SWITCH*MC_MM_SWITCH*AGAUSS"),           # a second switch
])
def test_unexpected_pfet_model_fails(old, new):
    assert old in PFET_SUBCKT
    with pytest.raises(pelgrom.KitError) as caught:
        pelgrom.read_vth_mismatch(PFET_SUBCKT.replace(old, new), 5.856e-3, PFET)
    print(f"refused: {caught.value}")


def test_nfet_text_is_not_read_as_the_pfet():
    with pytest.raises(pelgrom.KitError):
        pelgrom.read_vth_mismatch(SUBCKT, 5.856e-3, PFET)


def test_pfet_pair_and_mirror_use_the_pfet_spread():
    read = pfet_model()
    pair = PairSpec("diff_pair_p_12u", "abbaabba", 1.5, 1.0, "p")
    assert pelgrom.pair_sigma_mv(pair, read) == pytest.approx(
        math.sqrt(2) * 5.856e-3 / math.sqrt(1.5 * 8) * 1e3)
    mirror = MirrorSpec("mirror_p_1to2", "oro", 2, 2.0, 1.0, "p")
    expected = 100 * 16.0 * read.finger_sigma(2.0, 1.0) * math.sqrt(1 / 2 + 1 / 4)
    assert pelgrom.mirror_sigma_pct(mirror, read, 16.0) == pytest.approx(expected)


def test_gm_id_deck_draws_a_pfet_reference_from_vdd():
    deck = pelgrom.gm_id_deck(["mirror_n_1to1", "mirror_p_1to4"], "build/netlist",
                              "* models\n", 1e-6, {"mirror_p_1to4": "p"})
    print(deck)
    assert "F0 0 r0 Vsense 1" in deck and "X0 r0 o0 0 mirror_n_1to1" in deck
    assert "F1 r1 0 Vsense 1" in deck and "X1 r1 o1 vdd mirror_p_1to4" in deck
    assert "Vdd vdd 0 1.8" in deck
    assert "Vdd" not in pelgrom.gm_id_deck(["mirror_n_1to1"], "build/netlist", "* models\n", 1e-6)


class Finished:
    def __init__(self, stdout):
        self.stdout, self.stderr, self.returncode = stdout, "", 0


@pytest.mark.parametrize("low, high, kind, fails", [
    (0.60, 0.61, "n", False), (0.61, 0.60, "n", True),
    (0.80, 0.79, "p", False), (0.79, 0.80, "p", True), (0.80, 0.80, "p", True),
])
def test_gm_id_follows_the_gate_drive(monkeypatch, tmp_path, low, high, kind, fails):
    monkeypatch.setattr(pelgrom.kit, "models", lambda *args, **kw: "* models\n")
    text = f"low_m = {low}\nhigh_m = {high}\n"
    monkeypatch.setattr(pelgrom.subprocess, "run", lambda *args, **kw: Finished(text))
    if fails:
        with pytest.raises(pelgrom.KitError):
            pelgrom.gm_over_id(["m"], tmp_path, tmp_path / "run", kinds={"m": kind})
        return
    value = pelgrom.gm_over_id(["m"], tmp_path, tmp_path / "run", kinds={"m": kind})["m"]
    print(f"{kind}: {low} V to {high} V gives gm/ID {value:.2f} /V")
    assert value == pytest.approx(math.log(1.01 / 0.99) / 0.01)


def test_gm_id_without_a_printed_edge_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pelgrom.kit, "models", lambda *args, **kw: "* models\n")
    monkeypatch.setattr(pelgrom.subprocess, "run", lambda *args, **kw: Finished("low_m = 0.8\n"))
    with pytest.raises(pelgrom.KitError):
        pelgrom.gm_over_id(["m"], tmp_path, tmp_path / "run", kinds={"m": "p"})
