"""Layout drawing on klayout.db."""

import math

import klayout.db as kdb

from cesura import rules


def snap(value):
    """Round a coordinate in um to the manufacturing grid."""
    return round(value / rules.GRID) * rules.GRID


def snap_down(value):
    return math.floor(value / rules.GRID + 1e-9) * rules.GRID


class Canvas:
    """One top cell of a new layout, drawn in um."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = rules.LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, x0, y0, x1, y1):
        """Draw a rectangle given by two corners in um."""
        left, right = sorted((snap(x0), snap(x1)))
        bottom, top = sorted((snap(y0), snap(y1)))
        if right - left < rules.GRID or top - bottom < rules.GRID:
            raise ValueError(f"empty {layer} box in {self.name}")
        shape = kdb.DBox(left, bottom, right, top)
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def centred_box(self, layer, x, y, width, height):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, metal, net, x0, y0, x1, y1):
        """Mark a port: a pin shape and its text on the metal's pin purpose."""
        shape = self.box(f"{metal}.pin", x0, y0, x1, y1)
        text = kdb.DText(net, kdb.DTrans(shape.center().x, shape.center().y))
        self.cell.shapes(self.layer(f"{metal}.pin")).insert(text)
        self.cell.shapes(self.layer(f"{metal}.label")).insert(text)

    def via_array(self, via, x0, y0, x1, y1, size, space):
        """Fill a rectangle with as many cuts as fit, centred in it."""
        count_x = int((x1 - x0 + space) / (size + space) + 1e-9)
        count_y = int((y1 - y0 + space) / (size + space) + 1e-9)
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no room for {via} in {self.name}")
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        start_x = snap((x0 + x1 - span_x) / 2)
        start_y = snap((y0 + y1 - span_y) / 2)
        for i in range(count_x):
            for j in range(count_y):
                left = start_x + i * (size + space)
                bottom = start_y + j * (size + space)
                self.box(via, left, bottom, left + size, bottom + size)
        return count_x * count_y

    def boundary(self):
        """Return the bounding box of everything drawn, in um."""
        return self.cell.dbbox()

    def write(self, path):
        # Write no timestamps, so that the same cell gives the same bytes in every build
        options = kdb.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
