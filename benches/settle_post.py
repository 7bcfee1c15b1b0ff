"""Settling time of the amplifier, after each settle run."""

import sys

from cesura.measure.pga import main

sys.exit(main("settle"))
