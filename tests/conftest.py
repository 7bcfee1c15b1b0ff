"""Shared fixtures."""

import pathlib

import klayout.db as kdb
import pytest

from cesura import rules

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture
def root():
    return ROOT


class Drawn:
    """A written and read-back layout, for looking at its layers."""

    def __init__(self, canvas, folder):
        path = folder / f"{canvas.name}.gds"
        canvas.write(path)
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def region(self, name):
        index = self.layout.find_layer(*rules.LAYERS[name])
        return kdb.Region(self.top.begin_shapes_rec(index))

    def texts(self, name):
        index = self.layout.find_layer(*rules.LAYERS[name])
        return [shape.text for shape in self.top.shapes(index).each() if shape.is_text()]


@pytest.fixture
def drawn(tmp_path):
    return lambda canvas: Drawn(canvas, tmp_path)
