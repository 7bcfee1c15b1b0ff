"""Static CMOS gates for the switch drivers"""

LENGTH = 0.15
INVERTER = (0.42, 0.84)
NAND = (0.84, 0.84)
NOR = (0.42, 1.68)


def inverter(circuit, name, a, y, widths=INVERTER, vdd="vdd", vss="vss"):
    """Add an inverter from a to y."""
    n, p = widths
    circuit.mos(f"{name}_mn", "n", y, a, vss, vss, n, LENGTH)
    circuit.mos(f"{name}_mp", "p", y, a, vdd, vdd, p, LENGTH)


def nand2(circuit, name, a, b, y, widths=NAND, vdd="vdd", vss="vss"):
    """Add a two-input NAND of a and b onto y, with a at the output end of the nfet stack."""
    n, p = widths
    circuit.mos(f"{name}_mna", "n", y, a, f"{name}_x", vss, n, LENGTH)
    circuit.mos(f"{name}_mnb", "n", f"{name}_x", b, vss, vss, n, LENGTH)
    circuit.mos(f"{name}_mpa", "p", y, a, vdd, vdd, p, LENGTH)
    circuit.mos(f"{name}_mpb", "p", y, b, vdd, vdd, p, LENGTH)


def nor2(circuit, name, a, b, y, widths=NOR, vdd="vdd", vss="vss"):
    """Add a two-input NOR of a and b onto y, with a at the output end of the pfet stack."""
    n, p = widths
    circuit.mos(f"{name}_mna", "n", y, a, vss, vss, n, LENGTH)
    circuit.mos(f"{name}_mnb", "n", y, b, vss, vss, n, LENGTH)
    circuit.mos(f"{name}_mpa", "p", y, a, f"{name}_x", vdd, p, LENGTH)
    circuit.mos(f"{name}_mpb", "p", f"{name}_x", b, vdd, vdd, p, LENGTH)


def and2(circuit, name, a, b, y, y_bar):
    """Add a NAND and an inverter, giving y = a and b with its complement on y_bar."""
    nand2(circuit, f"{name}_nand", a, b, y_bar)
    inverter(circuit, f"{name}_inv", y_bar, y)


def sr_latch(circuit, name, set_input, reset_input, q, q_bar):
    """Add a set-reset latch of two NOR gates; set and reset must never be high together.

    q rises after q_bar falls when set rises, and falls before q_bar rises when reset rises.
    """
    nor2(circuit, f"{name}_q", reset_input, q_bar, q)
    nor2(circuit, f"{name}_qb", set_input, q, q_bar)
