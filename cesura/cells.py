"""The cells of the primitive library."""

from cesura.primitives import cap_array, mim

UNIT_SIDES = {"mim_unit_4u0": 4.0, "mim_unit_5u0": 5.0, "mim_unit_7u0": 7.0}

PGA_GROUPS = {"ca": 32, "cb": 32, "cc": 32, "cd": 32,
              "cf8": 16, "cf4": 8, "cf2": 4, "cf1a": 2, "cf1b": 2}

ARRAYS = [
    cap_array.ArraySpec("cap_array_pair", 5.0, 2, 2, {"ca": 2, "cb": 2}),
    cap_array.ArraySpec("cap_array_binary", 5.0, 4, 8,
                        {"c2a": 2, "c4": 4, "c8": 8, "c16": 16, "c2b": 2}),
    cap_array.ArraySpec("cap_array_pga", 5.0, 10, 16, PGA_GROUPS),
]


def primitive_cells():
    """Yield (circuit, canvas, record) for every cell of the library."""
    for name, side in UNIT_SIDES.items():
        yield mim.unit_cell(name, side)
    for spec in ARRAYS:
        yield cap_array.build(spec)


def names():
    return list(UNIT_SIDES) + [spec.name for spec in ARRAYS]
