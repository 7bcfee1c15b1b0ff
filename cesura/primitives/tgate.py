"""Transmission-gate switch with its own inverter."""

from dataclasses import dataclass

from cesura import rules
from cesura.draw import Canvas
from cesura.netlist import Circuit
from cesura.primitives.mos import BUS, TAP, draw_mos, draw_tap_strip, mos_length, via1

# Keep the switch fingers at 4 um. Wider ones stretch the cell into a strip that
# is larger than the gate of 2 um fingers, and 4 um lies inside one width bin of
# the kit's models, away from the bin edges at 3 um and 5 um.
FINGER = 4.0             # widest finger of the switch devices, um
INVERTER = (0.42, 0.84)  # nfet and pfet widths of the local inverter
INVERTER_LENGTH = 0.15
ROW_GAP = 0.6            # between the nfet row's drain bus and the pfet row's source bus
COLUMN_GAP = 1.2         # between the switch and the inverter
GATE_ROOM = 0.6          # room for the switch pfet's gate contact beside its diffusion
EDGE = 0.4               # tap strips beyond the devices on the left
EN_ROOM = 0.6            # tap strips beyond the inverter on the right, for the en line
TAP_GAP = 0.45           # tap strips clear of the device rows
STRAP = 0.3              # met1 straps to the taps
OVERLAP = 0.1            # straps reach into the buses they join
LINE = 0.3               # met2 routing
PIN = 0.3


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


def build(spec):
    """Return the netlist, layout and record of one transmission gate."""
    circuit = Circuit(spec.name, ["a", "b", "en", "vdd", "vss"])
    n_count, n_width = fingers(spec.nwidth)
    p_count, p_width = fingers(spec.pwidth)
    for k in range(n_count):
        circuit.mos(f"mn{k}", "n", "b", "en", "a", "vss", n_width, spec.length)
    for k in range(p_count):
        circuit.mos(f"mp{k}", "p", "a", "enb", "b", "vdd", p_width, spec.length)
    circuit.mos("mni", "n", "enb", "en", "vss", "vss", INVERTER[0], INVERTER_LENGTH)
    circuit.mos("mpi", "p", "enb", "en", "vdd", "vdd", INVERTER[1], INVERTER_LENGTH)

    canvas = Canvas(spec.name)
    length = spec.length

    # Place the nfet row on y = 0 and the pfet row above it
    switch_n = draw_mos(canvas, "n", 0.0, 0.0, n_width, length, n_count)
    inverter_x = max(switch_n.outline[2], mos_length(length, p_count) + GATE_ROOM) + COLUMN_GAP
    inverter_n = draw_mos(canvas, "n", inverter_x, 0.0, INVERTER[0], INVERTER_LENGTH, 1)
    source_drop = switch_n.diff[1] - switch_n.outline[1]
    p_bottom = switch_n.outline[3] + ROW_GAP + source_drop
    switch_p = draw_mos(canvas, "p", 0.0, p_bottom, p_width, length, p_count)
    inverter_p = draw_mos(canvas, "p", inverter_x, p_bottom, INVERTER[1], INVERTER_LENGTH, 1)

    # Strap b between the rows and enb beside it
    b_strap = (switch_n.drain[0], switch_n.drain[3] - OVERLAP,
               switch_n.drain[2], switch_p.source[1] + OVERLAP)
    canvas.box("met1", *b_strap)
    enb_x0, enb_x1 = inverter_n.drain[0], inverter_n.drain[2]
    canvas.box("met1", enb_x0, inverter_n.drain[3] - OVERLAP, enb_x1, inverter_p.source[1] + OVERLAP)

    # Tie the inverter to the taps
    right = max(inverter_n.outline[2], inverter_p.outline[2]) + EN_ROOM
    left = min(switch_n.outline[0], switch_p.outline[0]) - EDGE
    tap_low = switch_n.outline[1] - TAP_GAP
    draw_tap_strip(canvas, "p", left, tap_low - TAP, right, tap_low)
    tap_high = max(switch_p.outline[3], inverter_p.outline[3]) + TAP_GAP
    draw_tap_strip(canvas, "n", left, tap_high, right, tap_high + TAP)
    canvas.box("met1", inverter_n.source[0], tap_low - TAP / 2, inverter_n.source[0] + STRAP,
               inverter_n.source[3])
    canvas.box("met1", inverter_p.drain[0], inverter_p.drain[1], inverter_p.drain[0] + STRAP,
               tap_high + TAP / 2)

    # Cover the pfet row and the n-tap with n-well
    well_bottom = min(switch_p.diff[1], inverter_p.diff[1]) - rules.DIFFTAP_8
    canvas.box("nwell", left - rules.DIFFTAP_10, well_bottom, right + rules.DIFFTAP_10,
               tap_high + TAP + rules.DIFFTAP_10)

    # Join a on met2 from the nfet sources to the pfet drains
    a_x = switch_p.drain[0] + rules.VIA_1A / 2 + rules.M2_5
    a_low = (switch_n.source[1] + switch_n.source[3]) / 2
    a_high = (switch_p.drain[1] + switch_p.drain[3]) / 2
    canvas.box("met2", a_x - LINE / 2, a_low - BUS / 2, a_x + LINE / 2, a_high + BUS / 2)
    via1(canvas, a_x, a_low)
    via1(canvas, a_x, a_high)

    # Route en on met2 to the three gates it drives
    en_x = right - LINE / 2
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
    canvas.pin("met2", "a", a_x - LINE / 2, a_low, a_x + LINE / 2, a_low + PIN)
    canvas.pin("met1", "b", *b_strap)
    canvas.pin("met2", "en", en_x - LINE / 2, centres[0][1], en_x + LINE / 2, centres[0][1] + PIN)
    for net, y in (("vss", tap_low - TAP / 2), ("vdd", tap_high + TAP / 2)):
        canvas.pin("met1", net, left + EDGE, y - PIN / 3, left + EDGE + 2 * PIN, y + PIN / 3)

    record = {"cell": spec.name, "kind": "tgate", "nfingers": n_count, "pfingers": p_count}
    return circuit, canvas, record
