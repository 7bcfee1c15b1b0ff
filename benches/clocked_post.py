"""Gain error, settling and supply current of the amplifier, after each clocked run."""

import sys

from cesura.measure.pga import main

sys.exit(main())
