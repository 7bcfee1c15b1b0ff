"""Common-centroid MiM capacitor array with a dummy ring."""

from dataclasses import dataclass

from cesura import rules
from cesura.draw import Canvas, snap
from cesura.netlist import Circuit
from cesura.primitives.mim import draw_unit, plate_size, unit_pitch

# Routing pitches in um
TAB = 0.4            # met3 tab that carries a via2 off the plate
TAP_OFFSET = 0.5     # tab offset from the unit's centre line
STUB = 0.4           # met2 stub from the tab down or up to the track
TRACK = 0.32         # met1 track in a routing channel
TRACK_PITCH = 0.5
TRUNK = 0.4          # met2 trunk outside the ring
TRUNK_PITCH = 0.8
BRIDGE = 1.0         # met4 strap between top plates of one row
SPINE = 0.6          # met4 spine that joins the rows
LINK = 1.0           # met3 link between dummy plates
DUMMY_TAB = 0.45     # met3 tab that shorts a dummy's plates through via3
DUMMY_TAB_WIDTH = 0.6
PIN = 1.0
END = 0.25           # met1 tracks and met2 trunks past their last via


@dataclass(frozen=True)
class ArraySpec:
    name: str
    side: float      # capm side of one unit
    rows: int
    cols: int
    groups: dict     # group name -> unit count, in port order


def place(groups, rows, cols):
    """Assign every active position to a group, as point-symmetric pairs.

    Groups smaller than the largest are packed from the centre outwards,
    smallest first; groups of the largest size are interleaved over what is
    left.  Each position in the lower half is mirrored through the centre.
    """
    if rows % 2 or rows < 2 or cols < 1:
        raise ValueError("an array needs an even number of rows")
    for group, count in groups.items():
        if count < 2 or count % 2:
            raise ValueError(f"group {group} must hold an even number of units")
    if sum(groups.values()) != rows * cols:
        raise ValueError(f"{sum(groups.values())} units do not fill {rows} x {cols}")

    # Order the lower half from the centre outwards
    half = [(r, c) for r in range(rows // 2) for c in range(cols)]
    half.sort(key=lambda rc: (rows // 2 - 1 - rc[0], abs(2 * rc[1] - (cols - 1)), rc[1]))

    largest = max(groups.values())
    packed = sorted((g for g in groups if groups[g] < largest), key=lambda g: groups[g])
    spread = [g for g in groups if groups[g] == largest]

    # Pack the small groups, then deal out the largest ones in turn
    order = []
    for group in packed:
        order += [group] * (groups[group] // 2)
    remaining = {g: groups[g] // 2 for g in spread}
    while any(remaining.values()):
        for group in spread:
            if remaining[group]:
                order.append(group)
                remaining[group] -= 1

    placement = {}
    for (r, c), group in zip(half, order):
        placement[(r, c)] = group
        placement[(rows - 1 - r, cols - 1 - c)] = group
    return placement


def channel_groups(placement, rows, cols):
    """List, for each routing channel, the groups whose units tap into it."""
    channels = []
    for pair in range(rows // 2):
        members = {placement[(2 * pair + k, c)] for k in (0, 1) for c in range(cols)}
        channels.append(members)
    return channels


def build(spec):
    """Return the netlist, layout and group record of one array."""
    placement = place(spec.groups, spec.rows, spec.cols)
    group_names = list(spec.groups)
    channels = [sorted(members, key=group_names.index)
                for members in channel_groups(placement, spec.rows, spec.cols)]
    ports = ["top"] + [f"b_{g}" for g in group_names] + ["dummy"]
    circuit = Circuit(spec.name, ports)
    canvas = Canvas(spec.name)

    side = spec.side
    plate = plate_size(side)
    pitch_x = unit_pitch(side)
    gap = rules.CAPM_2B
    most_tracks = max(len(members) for members in channels)
    clear = TAB + rules.CAPM_11 - rules.CAPM_3
    channel = snap(max(clear, TRACK_PITCH * most_tracks + TRACK_PITCH))

    # Unit centres, ring included (index 0 and rows + 1 are dummies)
    xs = [(j - 1 - (spec.cols - 1) / 2) * pitch_x for j in range(spec.cols + 2)]
    ys = [0.0]
    for i in range(1, spec.rows + 2):
        row = i - 1
        separator = gap if row % 2 == 0 or row == spec.rows else channel
        ys.append(ys[-1] + plate + separator)
    middle = (ys[1] + ys[spec.rows]) / 2
    ys = [snap(y - middle) for y in ys]
    xs = [snap(x) for x in xs]

    groups = {g: [] for g in group_names}
    record = {"cell": spec.name, "kind": "cap_array", "side_um": side,
              "rows": spec.rows, "cols": spec.cols,
              "centroid": {"layer": "capm", "groups": groups}}
    last_row, last_col = spec.rows + 1, spec.cols + 1

    # Draw every unit and its device
    for i in range(spec.rows + 2):
        for j in range(spec.cols + 2):
            draw_unit(canvas, xs[j], ys[i], side)
            if i in (0, last_row) or j in (0, last_col):
                circuit.mim(f"d{i}_{j}", "dummy", "dummy", side, side)
            else:
                group = placement[(i - 1, j - 1)]
                circuit.mim(f"u{i}_{j}", "top", f"b_{group}", side, side)
                groups[group].append([xs[j], ys[i]])

    _draw_dummy_ring(canvas, xs, ys, spec, plate)
    bottom_pin = ys[0] - plate / 2 - DUMMY_TAB - 1.0 - PIN
    _draw_summing_node(canvas, xs, ys, spec, side, bottom_pin)
    _draw_bottom_plates(canvas, placement, channels, group_names, xs, ys, spec,
                        plate, bottom_pin)
    return circuit, canvas, record


def _draw_dummy_ring(canvas, xs, ys, spec, plate):
    last_row, last_col = spec.rows + 1, spec.cols + 1
    half = plate / 2
    ring = [(i, j) for i in range(last_row + 1) for j in range(last_col + 1)
            if i in (0, last_row) or j in (0, last_col)]

    # Short each dummy's plates through a tab that points out of the array
    for i, j in ring:
        x, y = xs[j], ys[i]
        if i == 0:
            direction = (0, -1)
        elif i == last_row:
            direction = (0, 1)
        else:
            direction = (-1, 0) if j == 0 else (1, 0)
        _dummy_tab(canvas, x, y, half, direction)

    # Link neighbouring dummy plates into one met3 ring
    for i, j in ring:
        if i in (0, last_row) and j < last_col:
            canvas.box("met3", xs[j] + half, ys[i] - LINK / 2, xs[j + 1] - half, ys[i] + LINK / 2)
        if j in (0, last_col) and i < last_row:
            canvas.box("met3", xs[j] - LINK / 2, ys[i] + half, xs[j] + LINK / 2, ys[i + 1] - half)

    # Mark the dummy net on the last link of the bottom row
    x = (xs[last_col - 1] + xs[last_col]) / 2
    canvas.pin("met3", "dummy", x - LINK / 3, ys[0] - LINK / 3, x + LINK / 3, ys[0] + LINK / 3)


def _dummy_tab(canvas, x, y, half, direction):
    dx, dy = direction
    width = DUMMY_TAB_WIDTH / 2
    capm_edge = half - rules.CAPM_3
    if dx:
        edge = x + dx * half
        canvas.box("met3", edge, y - width, edge + dx * DUMMY_TAB, y + width)
        canvas.box("met4", x + dx * capm_edge, y - width, edge + dx * DUMMY_TAB, y + width)
        via_x = edge + dx * DUMMY_TAB / 2
        canvas.centred_box("via3", via_x, y, rules.VIA3_1, rules.VIA3_1)
    else:
        edge = y + dy * half
        canvas.box("met3", x - width, edge, x + width, edge + dy * DUMMY_TAB)
        canvas.box("met4", x - width, y + dy * capm_edge, x + width, edge + dy * DUMMY_TAB)
        via_y = edge + dy * DUMMY_TAB / 2
        canvas.centred_box("via3", x, via_y, rules.VIA3_1, rules.VIA3_1)


def _draw_summing_node(canvas, xs, ys, spec, side, bottom_pin):
    half = side / 2
    spine_x = (xs[0] + xs[1]) / 2

    # Strap each row's top plates and reach the spine on the left
    for i in range(1, spec.rows + 1):
        y0, y1 = ys[i] - BRIDGE / 2, ys[i] + BRIDGE / 2
        canvas.box("met4", spine_x, y0, xs[1] - half, y1)
        for j in range(1, spec.cols):
            canvas.box("met4", xs[j] + half, y0, xs[j + 1] - half, y1)
        canvas.box("met4", xs[spec.cols] + half, y0, (xs[spec.cols] + xs[spec.cols + 1]) / 2, y1)

    # Run the spine between the left dummies and the first column, out past the ring
    top = ys[spec.rows] + BRIDGE / 2
    canvas.box("met4", spine_x - SPINE / 2, bottom_pin, spine_x + SPINE / 2, top)
    canvas.pin("met4", "top", spine_x - SPINE / 2, bottom_pin, spine_x + SPINE / 2, bottom_pin + PIN)


def _draw_bottom_plates(canvas, placement, channels, group_names, xs, ys, spec, plate,
                        bottom_pin):
    half = plate / 2
    trunk_start = xs[spec.cols + 1] + half + DUMMY_TAB + 1.0 + TRUNK / 2
    trunk_x = {g: snap(trunk_start + k * TRUNK_PITCH) for k, g in enumerate(group_names)}
    trunk_top = {}
    via1_half = rules.VIA_1A / 2

    for pair, members in enumerate(channels):
        lower, upper = 2 * pair + 1, 2 * pair + 2
        middle = (ys[lower] + half + ys[upper] - half) / 2
        track_y = {g: snap(middle + (k - (len(members) - 1) / 2) * TRACK_PITCH)
                   for k, g in enumerate(members)}
        leftmost = {}

        # Tap each unit: tab and via2 into the channel, stub to its track
        for row, direction, offset in ((lower, 1, -TAP_OFFSET), (upper, -1, TAP_OFFSET)):
            for j in range(1, spec.cols + 1):
                group = placement[(row - 1, j - 1)]
                x = snap(xs[j] + offset)
                edge = ys[row] + direction * half
                canvas.box("met3", x - TAB / 2, edge, x + TAB / 2, edge + direction * TAB)
                via_y = edge + direction * TAB / 2
                canvas.centred_box("via2", x, via_y, rules.VIA2_1A, rules.VIA2_1A)
                y_track = track_y[group]
                low, high = sorted((via_y, y_track))
                canvas.box("met2", x - STUB / 2, low - STUB / 2, x + STUB / 2, high + STUB / 2)
                canvas.box("via", x - via1_half, y_track - via1_half, x + via1_half, y_track + via1_half)
                leftmost[group] = min(leftmost.get(group, x), x)

        # Run each track out to its group's trunk
        for group, y_track in track_y.items():
            x_end = trunk_x[group]
            canvas.box("met1", leftmost[group] - END, y_track - TRACK / 2, x_end + END, y_track + TRACK / 2)
            canvas.box("via", x_end - via1_half, y_track - via1_half, x_end + via1_half, y_track + via1_half)
            trunk_top[group] = max(trunk_top.get(group, y_track), y_track)

    # Drop each trunk to its pin below the ring
    for group, x in trunk_x.items():
        canvas.box("met2", x - TRUNK / 2, bottom_pin, x + TRUNK / 2, trunk_top[group] + END)
        canvas.pin("met2", f"b_{group}", x - TRUNK / 2, bottom_pin, x + TRUNK / 2, bottom_pin + PIN)
