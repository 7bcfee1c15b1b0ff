"""Ratio error of every capacitor array group, after each caparray run."""

import sys

from cesura.measure.caparray import main

sys.exit(main())
