"""Transmission-gate switch with its own inverter."""

from dataclasses import dataclass

from cesura import rules
from cesura.draw import Canvas
from cesura.netlist import Circuit
from cesura.primitives.mos import TAP, draw_mos, draw_tap_strip, mos_length

FINGER = 2.0            # widest finger of the switch devices, um
INVERTER = (0.42, 0.84)  # nfet and pfet widths of the local inverter
ROW_GAP = 0.6           # between the nfet row's drain bus and the pfet row's source bus
COLUMN_GAP = 1.2        # between the switch and the inverter
LINE = 0.3              # met2 routing


@dataclass(frozen=True)
class TgateSpec:
    name: str
    nwidth: float        # total nfet width, um
    pwidth: float        # total pfet width, um
    length: float = 0.15


def fingers(width):
    """Split a total width into equal fingers of at most FINGER."""
    count = max(1, round(width / FINGER + 0.4999))
    return count, width / count


def via1(canvas, x, y):
    """Draw a via1 with square met1 and met2 landings."""
    half = rules.VIA_1A / 2
    canvas.box("via", x - half, y - half, x + half, y + half)
    landing = half + rules.M2_5
    for metal in ("met1", "met2"):
        canvas.box(metal, x - landing, y - landing, x + landing, y + landing)


def build(spec):
    """Return the netlist, layout and record of one transmission gate."""
    circuit = Circuit(spec.name, ["a", "b", "en", "vdd", "vss"])
    n_count, n_width = fingers(spec.nwidth)
    p_count, p_width = fingers(spec.pwidth)
    for k in range(n_count):
        circuit.mos(f"mn{k}", "n", "b", "en", "a", "vss", n_width, spec.length)
    for k in range(p_count):
        circuit.mos(f"mp{k}", "p", "a", "enb", "b", "vdd", p_width, spec.length)
    circuit.mos("mni", "n", "enb", "en", "vss", "vss", INVERTER[0], 0.15)
    circuit.mos("mpi", "p", "enb", "en", "vdd", "vdd", INVERTER[1], 0.15)

    canvas = Canvas(spec.name)
    length = spec.length

    # Place the nfet row on y = 0 and the pfet row above it
    switch_n = draw_mos(canvas, "n", 0.0, 0.0, n_width, length, n_count)
    inverter_x = max(switch_n.outline[2], mos_length(length, p_count) + 0.6) + COLUMN_GAP
    inverter_n = draw_mos(canvas, "n", inverter_x, 0.0, INVERTER[0], 0.15, 1)
    source_drop = switch_n.diff[1] - switch_n.outline[1]
    p_bottom = switch_n.outline[3] + ROW_GAP + source_drop
    switch_p = draw_mos(canvas, "p", 0.0, p_bottom, p_width, length, p_count)
    inverter_p = draw_mos(canvas, "p", inverter_x, p_bottom, INVERTER[1], 0.15, 1)

    # Strap b between the rows and enb beside it
    b_strap = (switch_n.drain[0], switch_n.drain[3] - 0.1, switch_n.drain[2], switch_p.source[1] + 0.1)
    canvas.box("met1", *b_strap)
    enb_x0, enb_x1 = inverter_n.drain[0], inverter_n.drain[2]
    canvas.box("met1", enb_x0, inverter_n.drain[3] - 0.1, enb_x1, inverter_p.source[1] + 0.1)

    # Tie the inverter to the taps
    right = max(inverter_n.outline[2], inverter_p.outline[2]) + 0.6
    left = min(switch_n.outline[0], switch_p.outline[0]) - 0.4
    tap_low = switch_n.outline[1] - 0.45
    draw_tap_strip(canvas, "p", left, tap_low - TAP, right, tap_low)
    tap_high = max(switch_p.outline[3], inverter_p.outline[3]) + 0.45
    draw_tap_strip(canvas, "n", left, tap_high, right, tap_high + TAP)
    canvas.box("met1", inverter_n.source[0], tap_low - TAP / 2, inverter_n.source[0] + 0.3,
               inverter_n.source[3])
    canvas.box("met1", inverter_p.drain[0], inverter_p.drain[1], inverter_p.drain[0] + 0.3,
               tap_high + TAP / 2)

    # Cover the pfet row and the n-tap with n-well
    well_bottom = min(switch_p.diff[1], inverter_p.diff[1]) - rules.DIFFTAP_8 - 0.12
    canvas.box("nwell", left - rules.DIFFTAP_10, well_bottom, right + rules.DIFFTAP_10,
               tap_high + TAP + rules.DIFFTAP_10)

    # Join a on met2 from the nfet sources to the pfet drains
    a_x = switch_p.drain[0] + rules.VIA_1A / 2 + rules.M2_5
    a_low = (switch_n.source[1] + switch_n.source[3]) / 2
    a_high = (switch_p.drain[1] + switch_p.drain[3]) / 2
    canvas.box("met2", a_x - LINE / 2, a_low - 0.2, a_x + LINE / 2, a_high + 0.2)
    via1(canvas, a_x, a_low)
    via1(canvas, a_x, a_high)

    # Route en on met2 to the three gates it drives
    en_x = right - 0.1
    gates = [switch_n.gate, inverter_n.gate, inverter_p.gate]
    centres = [((g[0] + g[2]) / 2, (g[1] + g[3]) / 2) for g in gates]
    for x, y in centres:
        via1(canvas, x, y)
        canvas.box("met2", x - LINE / 2, y - LINE / 2, en_x + LINE / 2, y + LINE / 2)
    low = min(y for _, y in centres)
    high = max(y for _, y in centres)
    canvas.box("met2", en_x - LINE / 2, low - LINE / 2, en_x + LINE / 2, high + LINE / 2)

    # Route enb on met2 from the inverter output to the switch pfet gate
    gate_x = (switch_p.gate[0] + switch_p.gate[2]) / 2
    gate_y = (switch_p.gate[1] + switch_p.gate[3]) / 2
    enb_y = (switch_n.drain[3] + switch_p.source[1]) / 2
    enb_x = (enb_x0 + enb_x1) / 2
    via1(canvas, gate_x, gate_y)
    via1(canvas, enb_x, enb_y)
    canvas.box("met2", gate_x - LINE / 2, enb_y - LINE / 2, gate_x + LINE / 2, gate_y + LINE / 2)
    canvas.box("met2", gate_x - LINE / 2, enb_y - LINE / 2, enb_x + LINE / 2, enb_y + LINE / 2)

    # Label the ports
    canvas.pin("met2", "a", a_x - LINE / 2, a_low, a_x + LINE / 2, a_low + 0.3)
    canvas.pin("met1", "b", *b_strap)
    canvas.pin("met2", "en", en_x - LINE / 2, centres[0][1], en_x + LINE / 2, centres[0][1] + 0.3)
    canvas.pin("met1", "vss", left + 0.2, tap_low - TAP / 2 - 0.1, left + 0.8, tap_low - TAP / 2 + 0.1)
    canvas.pin("met1", "vdd", left + 0.2, tap_high + TAP / 2 - 0.1, left + 0.8, tap_high + TAP / 2 + 0.1)

    record = {"cell": spec.name, "kind": "tgate", "nfingers": n_count, "pfingers": p_count}
    return circuit, canvas, record
