"""Every cell with a layout: the library's and the amplifier's"""

from cesura import cells
from cesura.pga import ota, ota_layout


def layout_cells():
    """Yield (circuit, canvas, record) for every cell with a layout."""
    yield from cells.primitive_cells()
    yield ota_layout.build()


def names():
    return cells.names() + [ota.NAME]


def geometry_plan():
    """Return the library's plan of geometric proofs with the OTA's added."""
    plan = cells.geometry_plan()

    # The OTA holds three matched structures in two rings
    plan[ota.NAME] = {"centroids": ota_layout.matched_groups(), "rings": 2}
    return plan
