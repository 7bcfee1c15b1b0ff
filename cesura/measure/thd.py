"""Harmonic distortion of held samples"""

import math

# One input period of the 1 kHz sine holds 16 samples of the 16 kHz clock
SAMPLES_PER_PERIOD = 16
AMPLITUDE_V = 0.4
AMPLITUDE_TOLERANCE = 0.05


class DistortionError(Exception):
    """Held samples that cannot be judged."""


def bin_amplitude(samples, k):
    """Return the amplitude of DFT bin k of a record, as the peak of a sine."""
    n = len(samples)
    re_sum = sum(x * math.cos(2 * math.pi * k * i / n) for i, x in enumerate(samples))
    im_sum = sum(x * math.sin(2 * math.pi * k * i / n) for i, x in enumerate(samples))
    scale = 1 / n if 2 * k == n else 2 / n
    return math.hypot(re_sum, im_sum) * scale


def harmonics(samples, per_period=SAMPLES_PER_PERIOD):
    """Return {h: amplitude} of the fundamental (h = 1) and every harmonic below the clock's half.

    The record must hold whole input periods, so that every harmonic falls on its own bin.
    """
    if not samples:
        raise DistortionError("no held samples")
    for value in samples:
        if not isinstance(value, float) or not math.isfinite(value):
            raise DistortionError(f"a held sample of {value!r}")
    if len(samples) % per_period:
        raise DistortionError(f"{len(samples)} samples are not whole periods of {per_period}")
    periods = len(samples) // per_period
    return {h: bin_amplitude(samples, h * periods) for h in range(1, per_period // 2 + 1)}


def dbc(amplitude, fundamental):
    return 20 * math.log10(amplitude / fundamental) if amplitude > 0 else -math.inf


def distortion(samples, per_period=SAMPLES_PER_PERIOD, amplitude=AMPLITUDE_V,
               tolerance=AMPLITUDE_TOLERANCE):
    """Return the fundamental's amplitude, HD2, HD3 and THD in dBc of a record of held samples.

    A fundamental more than the tolerance from the intended amplitude fails, because the
    distortion is specified at that swing.
    """
    found = harmonics(samples, per_period)
    fundamental = found[1]
    if abs(fundamental - amplitude) > tolerance * amplitude:
        raise DistortionError(f"a fundamental of {fundamental:.4f} V, not {amplitude:g} V "
                              f"within {100 * tolerance:g} %")
    rest = math.sqrt(sum(value ** 2 for h, value in found.items() if h > 1))
    return {"fund_v": fundamental, "hd2_dbc": dbc(found[2], fundamental),
            "hd3_dbc": dbc(found[3], fundamental), "thd_dbc": dbc(rest, fundamental)}
