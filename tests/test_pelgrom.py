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
