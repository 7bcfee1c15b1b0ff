"""Deliberate test bug: cut one segment out of a built guard ring.

The ring_gap fault runs this on a copy of the build. It removes a window
across the ring's right side on tap, li1 and met1, with every licon and mcon
within 0.2 um of it, so the ring stays connected and DRC-clean but is no
longer closed.
"""

import sys

import klayout.db as kdb

from cesura import rules
from cesura.primitives.mos import TAP

CUT = ["tap", "li1", "met1", "licon1", "mcon"]


def cut_ring(path, height=1.0):
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    tap = kdb.Region(top.begin_shapes_rec(layout.find_layer(*rules.LAYERS["tap"]))).merged()
    box = tap.bbox()
    dbu = layout.dbu

    # Take a window across the right side, level with the ring's centre
    middle = (box.bottom + box.top) // 2
    half = round(height / 2 / dbu)
    depth = round((TAP + 0.04) / dbu)
    window = kdb.Box(box.right - depth, middle - half, box.right + 1, middle + half)
    for name in CUT:
        index = layout.find_layer(*rules.LAYERS[name])
        shapes = top.shapes(index)
        region = kdb.Region(shapes)
        if name in ("licon1", "mcon"):
            kept = region.not_interacting(kdb.Region(window.enlarged(round(0.2 / dbu))))
        else:
            kept = region - kdb.Region(window)
        shapes.clear()
        shapes.insert(kept)
    layout.write(path)
    print(f"ring_gap: cut {height} um out of the ring in {path}")


if __name__ == "__main__":
    cut_ring(sys.argv[1])
