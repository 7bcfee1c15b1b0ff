"""Distortion of the held output from the OTA's finite gain"""

import math

from cesura.measure import thd

RANGE_V = 0.45
SWING_V = 0.4
SAMPLES = thd.SAMPLES_PER_PERIOD


class DistortionError(Exception):
    """A gain curve that cannot give a transfer."""


def booked_gain(centre_db, edge_db, range_v=RANGE_V):
    """Return the OTA's gain in dB against the output's distance from vref, square-law between floors."""
    def gain_db(deviation_v):
        return centre_db - (centre_db - edge_db) * (deviation_v / range_v) ** 2
    return gain_db


def table_gain(levels_db, vref=0.9):
    """Return the OTA's gain in dB against the output's distance from vref, linear in a table.

    levels_db maps the output level in mV to the gain in dB; a level outside the table fails.
    """
    points = sorted((float(mv) / 1000 - vref, float(db)) for mv, db in levels_db.items())
    if len(points) < 2:
        raise DistortionError("a gain table needs two levels")

    def gain_db(deviation_v):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= deviation_v <= x1:
                return y0 + (y1 - y0) * (deviation_v - x0) / (x1 - x0)
        raise DistortionError(f"no gain at {deviation_v * 1000:+.1f} mV from vref")
    return gain_db


def held_output(ideal_v, gain_db, beta, steps=30):
    """Return the held output's distance from vref for an ideal one, short by 1 / (1 + A beta)."""
    value = ideal_v
    for _ in range(steps):
        value = ideal_v * (1 - 1 / (1 + 10 ** (gain_db(value) / 20) * beta))
    return value


def harmonics(gain_db, beta, swing_v=SWING_V, samples=SAMPLES, phase=0.0):
    """Return the fundamental's amplitude, HD2, HD3 and THD (dBc) of one sine period of held outputs."""
    held = [held_output(-swing_v * math.sin(2 * math.pi * j / samples + phase), gain_db, beta)
            for j in range(samples)]
    return thd.distortion(held, samples, amplitude=swing_v)
