"""Ratio error of every current mirror, after each mirror run."""

import sys

from cesura.measure.mirror import main

sys.exit(main())
