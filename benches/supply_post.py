"""Supply current of the amplifier, after each supply run."""

import sys

from cesura.measure.pga import main

sys.exit(main("supply"))
