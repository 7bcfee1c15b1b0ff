"""MOS transistor and substrate tap drawing."""

from dataclasses import dataclass

from cesura import rules
from cesura.draw import snap

# Source and drain strip between gates: a licon and its spacing to both gates,
# rounded up to the 0.29 um that the kit's netlists assume for ad and as
SD = 0.29
PAD = rules.LICON_1 + 2 * rules.LICON_8A      # poly, li and met1 pad on a gate contact
MET1_COLUMN = rules.CT_1 + 2 * rules.M1_4
BUS = rules.VIA_1A + 2 * rules.M2_5           # met1 source and drain buses, wide enough for via1
LANDING = rules.VIA_1A + 2 * rules.M2_5       # square met1 and met2 landing of a via1
GATE_BUS_GAP = 0.2                            # poly bus above the diffusion
BUS_GAP = 0.2                                 # drain bus above the gate pad
NPC_MARGIN = 0.06                             # gate contact beyond licon.14, so its npc clears licon.4
TAP = rules.LICON_1 + 2 * rules.LICON_7       # tap strip width
TAP_METAL = rules.LICON_1 + 2 * rules.LI_5    # li and met1 on a tap strip


@dataclass(frozen=True)
class MosGeometry:
    """Boxes of a drawn transistor, as (x0, y0, x1, y1) in um."""

    diff: tuple
    source: tuple
    drain: tuple
    gate: tuple
    outline: tuple
    gates: tuple


def mos_length(length, fingers):
    """Return the diffusion length along x of a multi-finger transistor."""
    return fingers * length + (fingers + 1) * SD


def cut_row(start, stop, size, space):
    """Return the lower edges of as many cuts as fit centred in [start, stop]."""
    count = int((stop - start + space) / (size + space) + 1e-9)
    if count < 1:
        raise ValueError("no room for a cut")
    span = count * size + (count - 1) * space
    first = snap((start + stop - span) / 2)
    return [first + k * (size + space) for k in range(count)]


def draw_contact_column(canvas, x, y0, y1):
    """Draw licon, li, mcon and met1 up a strip centred on x from y0 to y1."""
    half = rules.LICON_1 / 2
    licons = cut_row(y0, y1, rules.LICON_1, rules.LICON_2)
    for y in licons:
        canvas.box("licon1", x - half, y, x + half, y + rules.LICON_1)
    li_bottom = licons[0] - rules.LI_5
    li_top = licons[-1] + rules.LICON_1 + rules.LI_5
    canvas.box("li1", x - rules.LI_1 / 2, li_bottom, x + rules.LI_1 / 2, li_top)
    mcons = cut_row(li_bottom, li_top, rules.CT_1, rules.CT_2)
    for y in mcons:
        canvas.box("mcon", x - half, y, x + half, y + rules.CT_1)
    return mcons[0] - rules.M1_5, mcons[-1] + rules.CT_1 + rules.M1_5


def draw_mos(canvas, kind, x0, y0, width, length, fingers):
    """Draw an nfet_01v8 or pfet_01v8 of several fingers with its diff at (x0, y0).

    Sources (even strips) run down to a met1 bus below the device, drains (odd
    strips) up to a bus above the gate bus, and the gates join on a poly bus
    that ends in a contact to the right of the diffusion.
    """
    implant = "nsdm" if kind == "n" else "psdm"
    x0, y0 = snap(x0), snap(y0)
    x1 = x0 + mos_length(length, fingers)
    y1 = y0 + width
    canvas.box("diff", x0, y0, x1, y1)
    canvas.box(implant, x0 - rules.NSD_5A, y0 - rules.NSD_5A, x1 + rules.NSD_5A, y1 + rules.NSD_5A)

    # Draw the gates and join them on a poly bus above the diffusion
    bus_bottom = y1 + GATE_BUS_GAP
    bus_top = bus_bottom + PAD
    contact_x = x1 + rules.LICON_14 + NPC_MARGIN + rules.LICON_1 / 2
    gates = []
    for f in range(fingers):
        gx = x0 + SD + f * (length + SD)
        canvas.box("poly", gx, y0 - rules.POLY_8, gx + length, bus_bottom)
        gates.append((gx, y0, gx + length, y1))
    first_gate = x0 + SD
    canvas.box("poly", first_gate, bus_bottom, contact_x + PAD / 2, bus_top)

    # Contact the gate bus through licon, li, mcon and met1
    gate = draw_gate_contact(canvas, contact_x, (bus_bottom + bus_top) / 2)

    # Contact every source and drain strip and run it to its bus
    source_top = y0 - rules.POLY_8 - rules.M1_2
    source_bottom = source_top - BUS
    drain_bottom = bus_top + BUS_GAP
    drain_top = drain_bottom + BUS
    columns = [x0 + SD / 2 + k * (length + SD) for k in range(fingers + 1)]
    for k, x in enumerate(columns):
        low, high = draw_contact_column(canvas, x, y0 + rules.LICON_5A, y1 - rules.LICON_5A)
        if k % 2 == 0:
            canvas.box("met1", x - MET1_COLUMN / 2, source_bottom, x + MET1_COLUMN / 2, high)
        else:
            canvas.box("met1", x - MET1_COLUMN / 2, low, x + MET1_COLUMN / 2, drain_top)
    left = columns[0] - MET1_COLUMN / 2
    right = columns[-1] + MET1_COLUMN / 2
    source = canvas.box("met1", left, source_bottom, right, source_top)
    drain_left = left
    drain_right = columns[-1 if fingers % 2 else -2] + MET1_COLUMN / 2
    drain = canvas.box("met1", drain_left, drain_bottom, drain_right, drain_top)

    outline = (x0 - rules.NSD_5A, source_bottom, contact_x + PAD / 2, drain_top)
    return MosGeometry(
        (x0, y0, x1, y1),
        _edges(source), _edges(drain), _edges(gate), outline, tuple(gates))


def draw_gate_contact(canvas, x, y):
    """Draw a poly pad centred on (x, y), contacted up to a met1 pad, and return the met1 pad."""
    canvas.centred_box("poly", x, y, PAD, PAD)
    canvas.centred_box("licon1", x, y, rules.LICON_1, rules.LICON_1)
    npc = rules.LICON_1 + 2 * rules.NPC_LICON
    canvas.centred_box("npc", x, y, npc, npc)
    canvas.centred_box("li1", x, y, PAD, PAD)
    canvas.centred_box("mcon", x, y, rules.CT_1, rules.CT_1)
    return canvas.centred_box("met1", x, y, PAD, PAD)


def via1(canvas, x, y):
    """Draw a via1 with square met1 and met2 landings."""
    half = rules.VIA_1A / 2
    canvas.box("via", x - half, y - half, x + half, y + half)
    for metal in ("met1", "met2"):
        canvas.centred_box(metal, x, y, LANDING, LANDING)


def _edges(box):
    return (box.left, box.bottom, box.right, box.top)


def draw_tap_strip(canvas, kind, x0, y0, x1, y1, extend=0.0):
    """Draw a contacted tap strip from (x0, y0) to (x1, y1).

    Contacts run along the longer side; li and met1 reach extend beyond the
    strip's ends so that strips meeting at a corner merge on every layer.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box("tap", x0, y0, x1, y1)
    canvas.box(implant, x0 - rules.NSD_5A, y0 - rules.NSD_5A, x1 + rules.NSD_5A, y1 + rules.NSD_5A)
    half_metal = TAP_METAL / 2
    size = rules.LICON_1
    if (x1 - x0) >= (y1 - y0):
        y = (y0 + y1) / 2
        start, stop = x0 + rules.LICON_7, x1 - rules.LICON_7
        for x in cut_row(start, stop, size, rules.LICON_2):
            canvas.box("licon1", x, y - size / 2, x + size, y + size / 2)
        for x in cut_row(start, stop, rules.CT_1, rules.CT_2):
            canvas.box("mcon", x, y - size / 2, x + size, y + size / 2)
        for layer in ("li1", "met1"):
            canvas.box(layer, x0 - extend, y - half_metal, x1 + extend, y + half_metal)
    else:
        x = (x0 + x1) / 2
        start, stop = y0 + rules.LICON_7, y1 - rules.LICON_7
        for y in cut_row(start, stop, size, rules.LICON_2):
            canvas.box("licon1", x - size / 2, y, x + size / 2, y + size)
        for y in cut_row(start, stop, rules.CT_1, rules.CT_2):
            canvas.box("mcon", x - size / 2, y, x + size / 2, y + size)
        for layer in ("li1", "met1"):
            canvas.box(layer, x - half_metal, y0 - extend, x + half_metal, y1 + extend)
