"""Gain error of the amplifier, after each gain run."""

import sys

from cesura.measure.pga import main

sys.exit(main("gain"))
