"""The cells of the primitive library."""

from cesura.primitives import cap_array, guard_ring, matched, mim, tgate

UNIT_SIDES = {"mim_unit_4u0": 4.0, "mim_unit_5u0": 5.0, "mim_unit_7u0": 7.0}

PGA_GROUPS = {"ca": 32, "cb": 32, "cc": 32, "cd": 32,
              "cf8": 16, "cf4": 8, "cf2": 4, "cf1a": 2, "cf1b": 2}

ARRAYS = [
    cap_array.ArraySpec("cap_array_pair", 5.0, 2, 2, {"ca": 2, "cb": 2}),
    cap_array.ArraySpec("cap_array_binary", 5.0, 4, 8,
                        {"c2a": 2, "c4": 4, "c8": 8, "c16": 16, "c2b": 2}),
    cap_array.ArraySpec("cap_array_pga", 5.0, 10, 16, PGA_GROUPS),
    cap_array.ArraySpec("cap_array_pga_7u", 7.0, 10, 16, PGA_GROUPS),
]

RINGS = [
    guard_ring.RingSpec("guard_ring_p_4u", "p", 4.0),
    guard_ring.RingSpec("guard_ring_p_6u", "p", 6.0),
    guard_ring.RingSpec("guard_ring_p_10u", "p", 10.0),
    guard_ring.RingSpec("guard_ring_n_4u", "n", 4.0),
    guard_ring.RingSpec("guard_ring_n_6u", "n", 6.0),
    guard_ring.RingSpec("guard_ring_n_10u", "n", 10.0),
]

# The amplifier's switches use the widest gate
TGATES = [
    tgate.TgateSpec("tgate_1u", 1.0, 2.0),
    tgate.TgateSpec("tgate_4u", 4.0, 8.0),
    tgate.TgateSpec("tgate_16u", 16.0, 32.0),
]

# Nfet pairs: the largest is the amplifier's input pair, 12/1 um a side
PAIRS = [
    matched.PairSpec("diff_pair_n_2u", "abba", 0.5, 0.5),
    matched.PairSpec("diff_pair_n_4u", "abba", 1.0, 0.15),
    matched.PairSpec("diff_pair_n_12u", "abbaabba", 1.5, 1.0),
]

MIRRORS = [
    matched.MirrorSpec("mirror_n_1to1", "roor", 1, 2.0, 1.0),
    matched.MirrorSpec("mirror_n_1to2", "oro", 2, 2.0, 1.0),
    matched.MirrorSpec("mirror_n_1to4", "ooroo", 4, 2.0, 1.0),
]


def primitive_cells():
    """Yield (circuit, canvas, record) for every cell of the library."""
    for name, side in UNIT_SIDES.items():
        yield mim.unit_cell(name, side)
    for spec in ARRAYS:
        yield cap_array.build(spec)
    for spec in RINGS:
        yield guard_ring.build(spec)
    for spec in TGATES:
        yield tgate.build(spec)
    for spec in PAIRS:
        yield matched.build_pair(spec)
    for spec in MIRRORS:
        yield matched.build_mirror(spec)


def names():
    return list(UNIT_SIDES) + [spec.name for spec in ARRAYS + RINGS + TGATES + PAIRS + MIRRORS]


def geometry_plan():
    """Return, for every cell, the matched groups with their unit counts and the rings to prove."""
    plan = {name: {"groups": {"unit": 1}} for name in UNIT_SIDES}
    plan.update({spec.name: {"groups": dict(spec.groups)} for spec in ARRAYS})
    plan.update({spec.name: {"rings": 1} for spec in RINGS})

    plan.update({spec.name: {"groups": {"a": 2 * spec.units.count("a"),
                                        "b": 2 * spec.units.count("b")}, "rings": 1}
                 for spec in PAIRS})
    plan.update({spec.name: {"groups": {"r": 2 * spec.units.count("r"),
                                        "o": 2 * spec.units.count("o")}, "rings": 1}
                 for spec in MIRRORS})

    # Switches hold no matched group and no ring
    plan.update({spec.name: {} for spec in TGATES})
    return plan
